import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from ivsyncwindow import cli, delaychar, ngspice, table

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"


def verdict(tp=0.0001, tau=0.002, window=0.004):
    return {"worst_by_figure": {"tp": {"side": "capture", "spread": tp}, "tau": {"side": "reject", "spread": tau},
                                "window": {"side": "capture", "spread": window}}}


# convergence gate

@pytest.mark.parametrize("figure", ["tp", "tau"])
@pytest.mark.parametrize("spread, write", [(0.0101, False), (0.0099, True)])
def test_tp_or_tau_spread_past_one_percent_leaves_the_edge_out(figure, spread, write):
    gate = table.gate({"convergence": verdict(**{figure: spread})})
    assert gate["write"] is write
    assert (figure in gate["misses"]) is not write


@pytest.mark.parametrize("spread, listed", [(0.0101, True), (0.0099, False)])
def test_window_spread_is_listed_and_still_written(spread, listed):
    gate = table.gate({"convergence": verdict(window=spread)})
    assert gate["write"]
    assert (gate["window_miss"] is not None) is listed


@pytest.mark.parametrize("entry", [{}, {"convergence": None}, {"convergence": {"sides": {}}}])
def test_edge_without_a_convergence_verdict_fails(entry):
    with pytest.raises(ValueError, match="convergence"):
        table.gate(entry)


# failed runs keep earlier files

def args(build, *extra):
    return cli.main(["--build", str(build), "--cells", CELL, "--corners", CORNER, *extra])


def test_failed_char_keeps_the_earlier_file(tmp_path, monkeypatch, capsys):
    path = table.char_path(tmp_path, CELL, CORNER)
    path.parent.mkdir(parents=True)
    path.write_text('{"earlier": "good run"}\n')
    before = path.read_bytes()

    def fails(bench, simulator, settings):
        if bench.edge == "fall":
            raise RuntimeError("ngspice is not installed")
        return {"edge": bench.edge}

    monkeypatch.setattr(cli, "characterise_edge", fails)
    monkeypatch.setattr(delaychar, "characterise", lambda *a, **k: {"tables": {}})
    code = cli.main(["char", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER, "--workers", "1"])
    assert code != 0
    assert path.read_bytes() == before
    assert f"{CELL} {CORNER} fall: ngspice is not installed" in capsys.readouterr().err


def test_char_places_each_step_entry_in_the_file(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "characterise_edge", lambda bench, simulator, settings: {"edge": bench.edge})
    monkeypatch.setattr(delaychar, "characterise", lambda *a, **k: {"tables": {}})
    steps = cli.steps_for
    monkeypatch.setattr(cli, "steps_for", lambda cell: steps(cell) + (
        cli.Step("offset", ("interference", "offset"), lambda job: {"cell": job.cell.name}),))
    code = cli.main(["char", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER, "--workers", "1"])
    assert code == 0
    document = json.loads(table.char_path(tmp_path, CELL, CORNER).read_text())
    assert document["edges"] == {"rise": {"edge": "rise"}, "fall": {"edge": "fall"}}
    assert document["delay"] == {"tables": {}}
    assert document["interference"] == {"offset": {"cell": CELL}}
    assert document["conditions"]["clock_slew_ps"] == pytest.approx(20.0)
    assert document["corner"]["name"] == CORNER and document["cell"] == CELL


def test_char_without_one_step_keeps_the_earlier_file(tmp_path, monkeypatch, capsys):
    path = table.char_path(tmp_path, CELL, CORNER)
    path.parent.mkdir(parents=True)
    path.write_text('{"earlier": "good run"}\n')

    def fails(job):
        raise RuntimeError("offset deck aborted")

    monkeypatch.setattr(cli, "characterise_edge", lambda bench, simulator, settings: {"edge": bench.edge})
    monkeypatch.setattr(delaychar, "characterise", lambda *a, **k: {"tables": {}})
    steps = cli.steps_for
    monkeypatch.setattr(cli, "steps_for", lambda cell: steps(cell) + (cli.Step("offset", ("offset",), fails),))
    assert cli.main(["char", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER, "--workers", "1"]) != 0
    assert path.read_text() == '{"earlier": "good run"}\n'
    assert f"{CELL} {CORNER} offset: offset deck aborted" in capsys.readouterr().err


def test_truncated_char_file_fails_by_name_and_keeps_the_table(tmp_path, capsys):
    path = table.char_path(tmp_path, CELL, CORNER)
    path.parent.mkdir(parents=True)
    path.write_text('{"generator": "ivsyncwindow char", "edges": {"rise": {"points": [')
    table_path = tmp_path / "json" / f"{CELL}.json"
    table_path.parent.mkdir(parents=True)
    table_path.write_text('{"corners": {}, "earlier": true}\n')
    before = table_path.read_bytes()
    code = cli.main(["fit", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER])
    assert code != 0
    assert str(path) in capsys.readouterr().err
    assert table_path.read_bytes() == before


def test_char_file_with_a_null_edge_fails_by_name(tmp_path, capsys):
    path = table.char_path(tmp_path, CELL, CORNER)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"edges": {"rise": None, "fall": None}}))
    assert cli.main(["fit", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER]) != 0
    assert str(path) in capsys.readouterr().err


def test_missing_edge_keeps_the_earlier_liberty(tmp_path, capsys):
    gated_table(tmp_path, write_rise=True)
    path = tmp_path / "json" / f"{CELL}.json"
    document = json.loads(path.read_text())
    del document["corners"][CORNER]["edges"]["fall"]
    path.write_text(json.dumps(document))
    lib = tmp_path / "lib" / CORNER / f"{CELL}.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text("library (earlier) { }\n")
    before = lib.read_bytes()
    assert cli.main(["lib", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER]) != 0
    assert lib.read_bytes() == before
    assert f"{CELL} {CORNER}: no fitted constants for fall data" in capsys.readouterr().err


def test_garbled_table_fails_by_name(tmp_path, capsys):
    path = tmp_path / "json" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text("{not json")
    assert cli.main(["lib", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER]) != 0
    assert str(path) in capsys.readouterr().err


def gated_table(tmp_path, write_rise):
    edge = {"gate": {"write": True, "misses": {}}, "tau_ps": 13.6, "window_ps": 1.0, "wc_ps": 6.67, "tp_ps": 66.9,
            "sides": {}, "fit_start": {}, "convergence": {}}
    rise = dict(edge, gate={"write": write_rise,
                            "misses": {} if write_rise else {"tau": {"side": "reject", "spread": 0.0101}}})
    table.write(tmp_path / "json" / f"{CELL}.json",
                {"corners": {CORNER: {"edges": {"rise": rise, "fall": edge},
                                      "delay": {"tables": {}, "capacitance": {}}}}})


def test_gated_cell_is_left_out_and_an_earlier_liberty_removed(tmp_path, monkeypatch):
    from ivsyncwindow import liberty
    gated_table(tmp_path, write_rise=False)
    lib = tmp_path / "lib" / CORNER / f"{CELL}.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text("library (earlier) { }\n")
    written = []
    monkeypatch.setattr(liberty, "write", lambda path, *rest: written.append(path))
    assert cli.main(["lib", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER]) == 0
    assert not lib.exists() and not written
    left_out = json.loads((tmp_path / "lib" / "left_out.json").read_text())
    assert left_out == {f"{CELL} {CORNER}": {"rise": {"tau": {"side": "reject", "spread": 0.0101}}}}


def test_cell_within_the_gate_is_written(tmp_path, monkeypatch):
    from ivsyncwindow import liberty
    gated_table(tmp_path, write_rise=True)
    written = []
    monkeypatch.setattr(liberty, "write", lambda path, *rest: written.append(Path(path)))
    assert cli.main(["lib", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER]) == 0
    assert written == [tmp_path / "lib" / CORNER / f"{CELL}.lib"]
    assert json.loads((tmp_path / "lib" / "left_out.json").read_text()) == {}


@pytest.mark.parametrize("name", ["ci_sample_garbled.toml", "missing.toml"])
def test_garbled_or_missing_sample_fails_by_name(name, capsys):
    path = Path(__file__).parent / "cases" / "config" / name
    assert cli.main(["fit", "--sample", str(path)]) != 0
    assert str(path) in capsys.readouterr().err


def test_entry_from_an_earlier_fit_fails_by_name(tmp_path, monkeypatch, capsys):
    # a table entry without the master-latch figures and the gate must be fitted again, not written or crashed on
    from ivsyncwindow import liberty
    gated_table(tmp_path, write_rise=True)
    path = tmp_path / "json" / f"{CELL}.json"
    document = json.loads(path.read_text())
    del document["corners"][CORNER]["edges"]["fall"]["gate"]
    path.write_text(json.dumps(document))
    written = []
    monkeypatch.setattr(liberty, "write", lambda path, *rest: written.append(path))
    assert cli.main(["lib", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER]) != 0
    assert not written
    assert f"{CELL} {CORNER} fall data: no gate; run ivsyncwindow fit again" in capsys.readouterr().err
    assert cli.main(["report", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER,
                     "--out", str(tmp_path / "report.md")]) != 0
    assert not (tmp_path / "report.md").exists()


def test_tie_holds_a_side_input_at_another_level():
    sample = cli.kitlib.PROJECT_ROOT / "config" / "ci_sample.toml"
    arguments = SimpleNamespace(kit="asap7", sample=str(sample), cells=["SDFHx2_ASAP7_75t_R"], corners=[CORNER],
                                tie=["SI=1"])
    _, cells, _ = cli.select(arguments)
    assert cells["SDFHx2_ASAP7_75t_R"].side_inputs == {"SE": 0, "SI": 1.0}
    arguments.cells = [CELL]
    with pytest.raises(SystemExit, match=f"--tie SI=1: {CELL} has no side input SI"):
        cli.select(arguments)


@pytest.mark.parametrize("tie, words", [("SI=0.5", "must be 0 or 1"), ("SI=2", "must be 0 or 1"),
                                        ("SI=nan", "must be 0 or 1"), ("SI=-0.01", "must be 0 or 1"),
                                        ("SI=high", "not a number")])
def test_tie_level_outside_the_cell_lists_levels_is_refused(tie, words):
    sample = cli.kitlib.PROJECT_ROOT / "config" / "ci_sample.toml"
    arguments = SimpleNamespace(kit="asap7", sample=str(sample), cells=["SDFHx2_ASAP7_75t_R"], corners=[CORNER],
                                tie=[tie])
    with pytest.raises(SystemExit, match=f"--tie {tie}: .*{words}"):
        cli.select(arguments)


def test_char_file_records_the_side_input_levels():
    sample = cli.kitlib.PROJECT_ROOT / "config" / "ci_sample.toml"
    arguments = SimpleNamespace(kit="asap7", sample=str(sample), cells=["SDFHx2_ASAP7_75t_R"], corners=[CORNER],
                                tie=["SI=0"])
    kit, cells, corners = cli.select(arguments)
    cell = cells["SDFHx2_ASAP7_75t_R"]
    bench = SimpleNamespace(clock_slew=20e-12, data_slew=20e-12, load=2.88e-15, step=0.5e-12, options="reltol=1e-3",
                            phase=300e-12, cell=cell)
    assert cli.table.conditions(bench)["side_inputs"] == {"SE": 0, "SI": 0.0}


# delay steps per arc

LATCH = "DHLx1_ASAP7_75t_L"
GATE = "ICGx1_ASAP7_75t_SL"


@pytest.mark.parametrize("name, delays", [(CELL, ["delay"]), (LATCH, ["delay", "delay_data"]), (GATE, ["delay"])])
def test_one_delay_step_per_arc_then_both_edges(name, delays):
    steps = cli.steps_for(cli.celllib.load()[name])
    assert [step.name for step in steps] == delays + ["rise", "fall"]
    assert [step.place for step in steps] == [(delay,) for delay in delays] + [("edges", "rise"), ("edges", "fall")]


def test_latch_char_writes_the_data_arc_beside_the_clock_arc(tmp_path, monkeypatch):
    arcs = []

    def characterise(*args, arc=None, **kwargs):
        arcs.append(arc)
        return {"tables": {}, "related_pin": arc.related}

    monkeypatch.setattr(cli, "characterise_edge", lambda bench, simulator, settings: {"edge": bench.edge})
    monkeypatch.setattr(delaychar, "characterise", characterise)
    code = cli.main(["char", "--build", str(tmp_path), "--cells", LATCH, "--corners", CORNER, "--workers", "1"])
    assert code == 0
    assert sorted(arc.name for arc in arcs) == ["clock", "data"]
    document = json.loads(table.char_path(tmp_path, LATCH, CORNER).read_text())
    assert document["delay"]["related_pin"] == "CLK"
    assert document["delay_data"]["related_pin"] == "D"
    assert document["edges"] == {"rise": {"edge": "rise"}, "fall": {"edge": "fall"}}


def test_latch_without_its_data_arc_keeps_the_earlier_file(tmp_path, monkeypatch, capsys):
    path = table.char_path(tmp_path, LATCH, CORNER)
    path.parent.mkdir(parents=True)
    path.write_text('{"earlier": "good run"}\n')

    def characterise(*args, arc=None, **kwargs):
        if arc.name == "data":
            raise RuntimeError("data arc calibration did not settle")
        return {"tables": {}}

    monkeypatch.setattr(cli, "characterise_edge", lambda bench, simulator, settings: {"edge": bench.edge})
    monkeypatch.setattr(delaychar, "characterise", characterise)
    assert cli.main(["char", "--build", str(tmp_path), "--cells", LATCH, "--corners", CORNER, "--workers", "1"]) != 0
    assert path.read_text() == '{"earlier": "good run"}\n'
    assert f"{LATCH} {CORNER} delay_data: data arc calibration did not settle" in capsys.readouterr().err


@pytest.mark.parametrize("content", ["{}\n", '{"corners": null}\n', "[]\n"])
@pytest.mark.parametrize("verb", ["lib", "report"])
def test_lib_and_report_on_a_fitted_table_without_corners_fail_by_name(tmp_path, capsys, content, verb):
    path = tmp_path / "json" / f"{CELL}.json"
    path.parent.mkdir()
    path.write_text(content)
    extra = ["--out", str(tmp_path / "report.md")] if verb == "report" else []
    assert cli.main([verb, "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER] + extra) == 2
    assert f"fitted table {path} has no table of corners" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists() and not (tmp_path / "lib").exists()


@pytest.mark.parametrize("verb", ["char", "playback", "latch"])
@pytest.mark.parametrize("value, words", [("-1", "-1 is not a positive"), ("0", "0 is not a positive"),
                                          ("two", "'two' is not a whole number")])
def test_workers_below_one_or_not_a_number_name_the_option(capsys, verb, value, words):
    with pytest.raises(SystemExit):
        cli.main([verb, "--workers", value])
    message = capsys.readouterr().err
    assert "--workers" in message and words in message


def test_one_worker_is_accepted():
    assert cli.worker_count("1") == 1


# two fits of different corners at once

def test_fits_of_two_corners_in_turn_keep_both_and_every_earlier_corner(tmp_path):
    path = tmp_path / "json" / f"{CELL}.json"
    cli.table.write(path, {"generator": "ivsyncwindow fit", "cell": CELL, "units": {"time": "ps"},
                           "corners": {"ss_0p63v_100c": {"edges": "earlier"}}})
    # both processes have fitted their corner before either writes, the order that lost a corner
    first, second = {"tt_0p70v_25c": {"edges": "first"}}, {"ff_0p77v_0c": {"edges": "second"}}
    cli.table.merge_fitted(CELL, path, first)
    cli.table.merge_fitted(CELL, path, second)
    corners = cli.table.read_fitted(path)["corners"]
    assert corners == {"ss_0p63v_100c": {"edges": "earlier"}, "tt_0p70v_25c": {"edges": "first"},
                       "ff_0p77v_0c": {"edges": "second"}}


def test_a_writer_waits_for_the_lock_held_by_another(tmp_path):
    import fcntl
    import threading

    path = tmp_path / "json" / f"{CELL}.json"
    path.parent.mkdir()
    lock = path.parent / f".{path.name}.lock"
    with open(lock, "a") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        writer = threading.Thread(target=cli.table.merge_fitted, args=(CELL, path, {"tt_0p70v_25c": {}}))
        writer.start()
        writer.join(0.5)
        assert writer.is_alive() and not path.exists()
        # the other writer lands its corner while this one waits
        cli.table.write(path, {"corners": {"ff_0p77v_0c": {}}})
        fcntl.flock(held, fcntl.LOCK_UN)
    writer.join()
    assert set(cli.table.read_fitted(path)["corners"]) == {"ff_0p77v_0c", "tt_0p70v_25c"}


def test_fit_into_a_table_that_is_not_a_table_fails_and_leaves_it(tmp_path):
    path = tmp_path / "json" / f"{CELL}.json"
    path.parent.mkdir()
    path.write_text("[]\n")
    with pytest.raises(ValueError, match="has no table of corners"):
        cli.table.merge_fitted(CELL, path, {"tt_0p70v_25c": {}})
    assert path.read_text() == "[]\n"


# Ctrl-C during char

def test_interrupted_char_stops_new_runs_and_writes_no_file(tmp_path, monkeypatch, capsys):
    import threading

    seen = {}
    running = threading.Event()

    def interrupt(job):
        running.wait()
        raise KeyboardInterrupt

    def later_run(job):
        running.set()
        job.simulator.stopped.wait()
        try:
            job.simulator.run("* deck\n.end\n", [], ["final"])
        except ngspice.RunFailed as error:
            seen["message"] = str(error)
            raise
        seen["message"] = "ran"

    steps = (cli.Step("rise", ("edges", "rise"), interrupt), cli.Step("fall", ("edges", "fall"), later_run))
    monkeypatch.setattr(cli, "steps_for", lambda cell: steps)
    monkeypatch.setattr(cli.celllib, "check_prepared", lambda *args: None)
    code = cli.main(["char", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER, "--workers", "1"])
    assert code == 130
    assert "interrupted" in seen["message"]
    assert "characterisation interrupted after 0 ngspice runs" in capsys.readouterr().out
    assert not (tmp_path / "char").exists()


# checks merged by corner

def test_check_records_of_other_corners_are_kept(tmp_path):
    path = tmp_path / "playback" / "cell.json"
    first = {"points": [{"corner": "tt_0p70v_25c", "tr": 1.0}], "corners": {"tt_0p70v_25c": {"a": 1}}}
    second = {"points": [{"corner": "ff_0p77v_0c", "tr": 2.0}], "corners": {"ff_0p77v_0c": {"a": 2}}}
    table.merge_corners(path, first, {"tt_0p70v_25c"}, "record")
    merged = table.merge_corners(path, second, {"ff_0p77v_0c"}, "record")
    assert [point["corner"] for point in merged["points"]] == ["tt_0p70v_25c", "ff_0p77v_0c"]
    assert set(json.loads(path.read_text())["corners"]) == {"tt_0p70v_25c", "ff_0p77v_0c"}


def test_check_record_of_a_corner_run_again_replaces_it(tmp_path):
    path = tmp_path / "cell.json"
    table.merge_corners(path, {"points": [{"corner": "tt_0p70v_25c", "tr": 1.0}]}, {"tt_0p70v_25c"}, "record")
    merged = table.merge_corners(path, {"points": [{"corner": "tt_0p70v_25c", "tr": 3.0}]}, {"tt_0p70v_25c"},
                                 "record")
    assert merged["points"] == [{"corner": "tt_0p70v_25c", "tr": 3.0}]


@pytest.mark.parametrize("text, words", [("{", "does not parse"), ("[]", "is not a table"),
                                         ('{"points": 3}', "garbled points"), ('{"points": [1]}', "not a table")])
def test_garbled_check_record_fails_by_name_and_is_kept(tmp_path, text, words):
    path = tmp_path / "cell.json"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        table.merge_corners(path, {"points": [{"corner": "tt_0p70v_25c"}]}, {"tt_0p70v_25c"}, "playback record")
    assert path.read_text() == text


@pytest.mark.parametrize("order", [0, 1])
def test_playback_worst_of_a_kept_corner_stays(tmp_path, order):
    from ivsyncwindow import playback

    path = tmp_path / "cell.json"
    runs = [({"points": [{"corner": "tt_0p70v_25c"}], "worst": {"tt_0p70v_25c rise": {"error_ps": 1.0}}},
             {"tt_0p70v_25c"}),
            ({"points": [{"corner": "ff_0p77v_0c"}], "worst": {"ff_0p77v_0c rise": {"error_ps": 2.0}}},
             {"ff_0p77v_0c"})]
    if order:
        runs.reverse()
    for document, corners in runs:
        merged = table.merge_corners(path, document, corners, "record", finish=playback.keep_worst)
    assert set(merged["worst"]) == {"tt_0p70v_25c rise", "ff_0p77v_0c rise"}


@pytest.mark.parametrize("order", [0, 1])
def test_timed_path_worst_covers_the_kept_corners(tmp_path, order):
    from ivsyncwindow import timedpath

    path = tmp_path / "cell.json"
    runs = [{"corners": {"tt_0p70v_25c": {"rows": [{"error_pct": 2.0}]}}},
            {"corners": {"ff_0p77v_0c": {"rows": [{"error_pct": -11.0}]}}}]
    if order:
        runs.reverse()
    for document in runs:
        merged = table.merge_corners(path, document, set(document["corners"]), "record",
                                     finish=timedpath.summarise)
    assert merged["worst"] == {"error_pct": -11.0}
    assert merged["misses"] == [{"error_pct": -11.0}]
