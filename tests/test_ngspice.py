import shutil
from pathlib import Path

import pytest

from ivsyncwindow import ngspice
from ivsyncwindow.testbench import SeparationBench

CASES = Path(__file__).parent / "cases" / "ngspice"


def log(name):
    return (CASES / name).read_text()


def test_separation_values():
    expected, may_fail = SeparationBench.expected(1)
    values, failed, problems = ngspice.parse_output(log("separation_capture.log"), expected, may_fail)
    assert problems == []
    assert failed == []
    assert values["final0"] == 1.323449e-07
    assert values["latch0"] == -0.6998973
    assert values["tout0"] == 9.79273e-10
    assert values["tfirst0"] == 9.79273e-10
    assert values["tlatchp0"] == 9.03877e-10
    assert values["tlatchn0"] == 9.14106e-10


def test_failed_measure_allowed_when_it_may_fail():
    expected, may_fail = SeparationBench.expected(1)
    values, failed, problems = ngspice.parse_output(log("separation_reject.log"), expected, may_fail)
    assert problems == []
    # QN never crosses after the measured edge, so the first crossing from there on fails too
    assert sorted(failed) == ["tfirst0", "tlatchn0"]
    assert "tlatchn0" not in values and "tfirst0" not in values
    assert values["final0"] == 0.6999999


def test_failed_measure_named_when_it_must_not_fail():
    values, failed, problems = ngspice.parse_output(
        log("separation_reject.log"), ["final0", "latch0", "tlatchn0"])
    assert problems == ["measure tlatchn0 failed"]


def test_rc_measure_fails():
    text = log("measure_fails.log")
    _, failed, problems = ngspice.parse_output(text, ["final", "tcross", "thalf"], ["tcross"])
    assert failed == ["tcross"]
    assert problems == []
    _, _, problems = ngspice.parse_output(text, ["final", "tcross", "thalf"], ["thalf"])
    assert problems == ["measure tcross failed"]


def test_missing_measure_is_a_problem():
    _, _, problems = ngspice.parse_output(log("separation_capture.log"), ["final0", "final1"])
    assert problems == ["measure final1 is missing"]


def test_missing_measure_that_may_fail_is_still_a_problem():
    _, _, problems = ngspice.parse_output(log("separation_capture.log"), ["final0", "tout1"], ["tout1"])
    assert problems == ["measure tout1 is missing"]


def test_timestep_too_small_is_a_problem():
    values, _, problems = ngspice.parse_output(log("timestep_abort.log"), ["final"])
    assert any("Timestep too small" in p for p in problems)
    assert "measure final is missing" in problems
    assert "final" not in values


def test_timestep_too_small_with_every_measure_present():
    text = log("separation_capture.log").replace(
        "No. of Data Rows", "doAnalyses: TRAN:  Timestep too small; time = 8.80625e-10\nNo. of Data Rows")
    expected, may_fail = SeparationBench.expected(1)
    _, _, problems = ngspice.parse_output(text, expected, may_fail)
    assert len(problems) == 1 and "Timestep too small" in problems[0]


def test_unknown_subckt_is_a_problem():
    _, _, problems = ngspice.parse_output(log("unknown_subckt.log"), ["final"])
    assert any("unknown subckt" in p for p in problems)
    assert "measure final is missing" in problems


def test_empty_output_is_a_problem():
    _, _, problems = ngspice.parse_output("", ["final0"])
    assert problems == ["measure final0 is missing"]


def test_run_keeps_ngspice_message(tmp_path, monkeypatch):
    completed = type("Completed", (), {"returncode": 1, "stdout": log("timestep_abort.log"), "stderr": ""})
    monkeypatch.setattr(ngspice.subprocess, "run", lambda *args, **kwargs: completed)
    with pytest.raises(ngspice.RunFailed) as error:
        ngspice.run("* deck\n.end\n", ["final"], tmp_path / "model.osdi", tmp_path / "runs")
    message = str(error.value)
    assert message.startswith("ngspice exit code 1")
    assert "Timestep too small" in message


def test_worker_folder_follows_its_root(tmp_path):
    first = ngspice.worker_folder(tmp_path / "one")
    second = ngspice.worker_folder(tmp_path / "two")
    assert first.parent == tmp_path / "one" and second.parent == tmp_path / "two"
    first.rmdir()
    assert ngspice.worker_folder(tmp_path / "one").is_dir()


# library and card paths with a space

def test_spiceinit_quotes_the_library(tmp_path):
    osdi = tmp_path / "kit dir" / "bsimcmg.osdi"
    assert f"osdi '{osdi}'\n" in ngspice.spiceinit(osdi).splitlines(keepends=True)


def test_spiceinit_refuses_a_single_quote(tmp_path):
    with pytest.raises(ngspice.RunFailed, match="single quote"):
        ngspice.spiceinit(tmp_path / "kit's dir" / "bsimcmg.osdi")


def test_unloaded_library_is_a_problem():
    _, _, problems = ngspice.parse_output(log("osdi_unquoted.log"), ["idrain"])
    assert 'Error opening osdi lib "/tmp/ivs": No such file or directory!' in problems
    assert "Error: Library /tmp/ivs couldn't be loaded!" in problems
    assert "measure idrain is missing" in problems


def test_paths_with_a_space_run(kit, tmp_path):
    models = tmp_path / "kit dir" / "models dir"
    models.mkdir(parents=True)
    (models / "bsimcmg.osdi").symlink_to(kit.osdi)
    card = models / "7nm_TT.pm"
    shutil.copyfile(kit.card("tt"), card)
    deck = log("one_fin.sp").replace("{card}", str(card))
    result = ngspice.run(deck, ["idrain"], models / "bsimcmg.osdi", tmp_path / "runs dir")
    assert 1e-5 < -result.values["idrain"] < 1e-4


def test_a_long_run_of_missing_measures_is_counted():
    problems = ["ngspice exit code 1"] + [f"measure diff_{k} is missing" for k in range(400)]
    short = ngspice.shortened(problems)
    assert short[0] == "ngspice exit code 1"
    assert short[1:9] == problems[1:9]
    assert short[-1] == "392 more measures missing or failed"
    # at the limit every measure is named
    assert ngspice.shortened(problems[:9]) == problems[:9]
