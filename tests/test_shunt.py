import pytest

from ivsyncwindow import ngspice, testbench
from ivsyncwindow.kit import KitError
from ivsyncwindow.testbench import SeparationBench

from test_ngspice import log

NETLIST = """.subckt cell VSS VDD CLK D QN
c1 1 vss 0.00427454f
c2 3 vss 9.74077e-20
c3 4 vss 2e-19
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(NETLIST)
    return path


def test_smallest_capacitor_reads_suffixes_and_exponents(netlist):
    assert testbench.smallest_capacitor(netlist) == pytest.approx(9.74077e-20)
    assert testbench.spice_number("0.00427454f", "x") == pytest.approx(4.27454e-18)
    assert testbench.spice_number("1.5aF", "x") == pytest.approx(1.5e-18)


@pytest.mark.parametrize("share, refused", [(0.99e-3, False), (1.01e-3, True)])
def test_shunt_either_side_of_a_thousandth(netlist, share, refused):
    options = f"reltol=1e-3 cshunt={share * 9.74077e-20:.6e}"
    if refused:
        with pytest.raises(KitError, match="thousandth"):
            testbench.check_shunt(options, netlist, "cell")
    else:
        testbench.check_shunt(options, netlist, "cell")


def test_options_without_a_shunt_pass(netlist):
    testbench.check_shunt("reltol=1e-3 abstol=1e-12", netlist, "cell")


@pytest.mark.parametrize("options, message", [("cshunt=-1e-23", "outside"), ("cshunt=tiny", "not a number"),
                                              ("cshunt=1e-23 cshunt=1e-24", "more than once")])
def test_garbled_or_negative_shunt_fails(netlist, options, message):
    with pytest.raises(KitError, match=message):
        testbench.check_shunt(options, netlist, "cell")


def test_netlist_without_capacitors_or_with_a_bare_one_fails(tmp_path):
    path = tmp_path / "bare.sp"
    path.write_text(".subckt cell A B\n.ends\n")
    with pytest.raises(KitError, match="holds no capacitor"):
        testbench.check_shunt("cshunt=1e-23", path, "cell")
    path.write_text(".subckt cell A B\nc1 A B\n.ends\n")
    with pytest.raises(KitError, match="has no value"):
        testbench.check_shunt("cshunt=1e-23", path, "cell")


def test_every_rung_passes_the_shunt_check_on_every_listed_cell(kit, tmp_path):
    from ivsyncwindow import cells, kit as kitlib

    settings = testbench.load_settings()
    for name in cells.load():
        path = kitlib.write_prepared(kit, name, tmp_path)
        for rung in settings["ladder"].values():
            testbench.check_shunt(rung["options"], path, name)


def test_scan_flip_flop_abort_is_a_step_failure_and_its_deck_is_kept(tmp_path, monkeypatch):
    completed = type("Completed", (), {"returncode": 1, "stdout": log("scan_abort.log"), "stderr": ""})
    monkeypatch.setattr(ngspice.subprocess, "run", lambda *args, **kwargs: completed)
    expected, may_fail = SeparationBench.expected(1)
    with pytest.raises(ngspice.StepTooSmall, match='trouble with node "x0.n_m2_g"') as error:
        ngspice.run("* scan deck\n.end\n", expected, tmp_path / "model.osdi", tmp_path / "runs", may_fail)
    kept = [path for path in (tmp_path / "runs" / "failed").iterdir()]
    assert len(kept) == 1 and str(kept[0]) in str(error.value)
    assert (kept[0] / "deck.sp").read_text() == "* scan deck\n.end\n"
    assert "Timestep too small" in (kept[0] / "deck.log").read_text()


def test_scan_flip_flop_deck_with_the_shunt_has_every_measure():
    expected, may_fail = SeparationBench.expected(1)
    values, _, problems = ngspice.parse_output(log("scan_abort_cshunt.log"), expected, may_fail)
    assert problems == []
    assert values["final0"] == pytest.approx(0.7, abs=1e-3)


def test_other_failures_are_not_step_failures(tmp_path, monkeypatch):
    completed = type("Completed", (), {"returncode": 1, "stdout": log("unknown_subckt.log"), "stderr": ""})
    monkeypatch.setattr(ngspice.subprocess, "run", lambda *args, **kwargs: completed)
    with pytest.raises(ngspice.RunFailed) as error:
        ngspice.run("* deck\n.end\n", ["final"], tmp_path / "model.osdi", tmp_path / "runs")
    assert not isinstance(error.value, ngspice.StepTooSmall)


def test_scan_sweep_deck_aborts_with_the_base_rung_and_runs_with_a_charge_tolerance():
    expected, may_fail = SeparationBench.expected(1)
    reads = [f"diff_{k}" for k in range(237)]
    _, _, problems = ngspice.parse_output(log("scan_sweep_abort.log"), expected + reads, may_fail)
    assert any('Timestep too small' in problem and 'x0.n_m2_g' in problem for problem in problems)
    values, _, problems = ngspice.parse_output(log("scan_sweep_chgtol.log"), expected + reads, may_fail)
    assert problems == []
    assert values["final0"] == pytest.approx(0.7, abs=1e-3)
    assert len([name for name in values if name.startswith("diff_")]) == 237
