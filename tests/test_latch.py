import dataclasses
import json
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ivsyncwindow import cli, kit as kitlib, latch, testbench

PS = 1e-12
CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"
CASES = Path(__file__).parent / "cases" / "latch"


def printed(values):
    # ngspice prints a measure with seven significant digits
    return [float(f"{value:.6e}") for value in values]


def trajectories(times, tau, start, rail=0.35, stable=(0.0, 0.0), stable_tau=None):
    """Two runs that leave a saddle at -1 mV in opposite directions, each also relaxing along a stable mode."""
    stable_tau = stable_tau or tau / 2
    growth = start / 2 * np.exp(times / tau)
    decay = np.exp(-times / stable_tau)
    first = -1e-3 + rail * np.tanh(growth / rail) + stable[0] * decay
    second = -1e-3 - rail * np.tanh(growth / rail) + stable[1] * decay
    return printed(first), printed(second)


# growth-rate fit

@pytest.mark.parametrize("tau", [13.6 * PS, 119 * PS])
def test_growth_rate_of_a_synthetic_exponential(tau):
    times = np.arange(0, 24 * tau, tau / 4)
    first, second = trajectories(times, tau, 1e-6, stable=(3e-5, -1e-5))
    fit = latch.growth_rate(times, first, second)
    assert fit.tau == pytest.approx(tau, rel=5e-4)
    assert fit.efolds >= latch.MIN_EFOLDS
    assert fit.rate_spread <= latch.RATE_SPREAD

    # the stable mode's early stretch and the rails stay out of the range
    assert fit.start > 2 * tau
    assert fit.end_amplitude < 0.1


def test_growth_rate_fails_when_the_exponential_range_is_too_short():
    tau = 13.6 * PS
    times = np.arange(0, 24 * tau, tau / 4)
    first, second = trajectories(times, tau, 1e-6, rail=2e-5)
    with pytest.raises(latch.LatchError, match="e-folds of growth, fewer than 5"):
        latch.growth_rate(times, first, second)


def test_growth_rate_fails_when_the_runs_never_part():
    tau = 13.6 * PS
    times = np.arange(0, 24 * tau, tau / 4)
    first, _ = trajectories(times, tau, 1e-6)
    with pytest.raises(latch.LatchError, match="no exponential range"):
        latch.growth_rate(times, first, first)


def test_growth_rate_ignores_differences_below_the_print_resolution():
    tau = 13.6 * PS
    times = np.arange(0, 24 * tau, tau / 4)
    first, second = trajectories(times, tau, 1e-9)
    fit = latch.growth_rate(times, first, second)
    assert fit.start_amplitude >= latch.FLOOR_FACTOR * 1e-9
    assert fit.tau == pytest.approx(tau, rel=5e-4)


@pytest.mark.parametrize("rates, stretch", [
    ([np.nan, 1.0, 1.004, 1.0, 1.2, 1.2, np.nan], (1, 3)),
    ([np.nan, 1.2, 1.2, 1.0, 1.004, 1.0, np.nan], (3, 5)),
    ([1.0, 1.006, 1.0], (0, 0)),
    ([np.nan, -1.0, np.nan], None),
])
def test_flat_stretch_is_the_longest_within_the_spread(rates, stretch):
    assert latch.flat_stretch(np.array(rates)) == stretch


# comparison with the fitted tau

def fitted(capture, reject, edge=None):
    return {"rise": {"tau_ps": edge or max(capture, reject), "sides": {"capture": capture, "reject": reject}}}


@pytest.mark.parametrize("latch_tau, within", [(109.99, True), (110.01, False), (90.01, True), (89.99, False)])
def test_ten_percent_bound_both_directions(latch_tau, within):
    rows = latch.compare(latch_tau, fitted(100.0, 100.0))
    assert [row["within"] for row in rows] == [within] * 3
    assert rows[0]["agreement_pct"] == pytest.approx(latch_tau - 100.0)


@pytest.mark.parametrize("capture, reject, missed", [(100.0, 95.0, "reject"), (95.0, 100.0, "capture")])
def test_each_side_is_compared_on_its_own(capture, reject, missed):
    rows = latch.compare(105.0, fitted(capture, reject))
    assert {row["figure"] for row in rows if not row["within"]} == {missed}
    assert {row["figure"]: row["within"] for row in rows}["edge"]


def test_both_edges_are_compared():
    entries = latch.load_fitted(CASES / "fitted_good.json", [CORNER])[CORNER]
    rows = latch.compare(10.4, entries)
    assert [(row["edge"], row["figure"]) for row in rows] == [
        ("rise", "capture"), ("rise", "reject"), ("rise", "edge"),
        ("fall", "capture"), ("fall", "reject"), ("fall", "edge")]
    assert [row["within"] for row in rows] == [True, True, True, True, True, True]


# fitted table input

@pytest.mark.parametrize("case, message", [
    ("fitted_garbled.json", "does not parse"),
    ("fitted_no_reject.json", r"corners\.tt_0p70v_25c\.edges\.rise has no tau_ps for the edge and both sides"),
    ("fitted_null_edge.json", r"corners\.tt_0p70v_25c\.edges\.fall is missing or not a table \(at fall\)"),
    ("fitted_tau_text.json", r"sides\.reject\.tau_ps = '10\.0' is not a positive number"),
])
def test_unusable_fitted_table_fails_by_name(case, message):
    with pytest.raises(ValueError, match=message) as error:
        latch.load_fitted(CASES / case, [CORNER])
    assert case in str(error.value)


def test_corner_missing_from_the_fitted_table_fails_by_name():
    with pytest.raises(ValueError, match=r"fitted_good\.json: corners\.tt_0p50v_25c"):
        latch.load_fitted(CASES / "fitted_good.json", ["tt_0p50v_25c"])


def test_verb_without_a_fitted_table_fails_by_name(tmp_path, capsys):
    code = cli.main(["latch", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER, "--workers", "1"])
    assert code != 0
    assert str(tmp_path / "json" / f"{CELL}.json") in capsys.readouterr().err


def test_verb_with_a_garbled_fitted_table_fails_by_name(tmp_path, capsys):
    path = tmp_path / "json" / f"{CELL}.json"
    path.parent.mkdir()
    shutil.copy(CASES / "fitted_garbled.json", path)
    code = cli.main(["latch", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER, "--workers", "1"])
    assert code != 0
    error = capsys.readouterr().err
    assert str(path) in error and "does not parse" in error


# storage nets

def test_listed_subnodes_match_the_netlist(kit, cells, tmp_path):
    for name in (CELL, "DFFLQNx2_ASAP7_75t_SL"):
        path = latch.storage_netlist(kit, cells[name], tmp_path)
        header = [line for line in path.read_text().splitlines() if line.startswith(f".subckt {name} ")]
        assert header == [f".subckt {name} VSS VDD CLK D QN N_M6_g N_M5_g"]


def with_subnodes(cell, net, change):
    nodes = {key: list(value) for key, value in cell.master_subnodes.items()}
    change(nodes[net])
    return dataclasses.replace(cell, master_subnodes=nodes)


@pytest.mark.parametrize("change, message", [
    (lambda nodes: nodes.remove("N_8_9"), "N_8_9 of net N_M6_g is not listed"),
    (lambda nodes: nodes.append("N_7_3"), r"N_7_3 \(listed for N_M6_g\) is not on that net"),
    (lambda nodes: nodes.append("N_8_99"), r"N_8_99 \(listed for N_M6_g\) is not in the netlist"),
])
def test_subnode_list_that_does_not_match_the_netlist_fails_by_name(kit, cells, tmp_path, change, message):
    cell = with_subnodes(cells[CELL], "N_M6_g", change)
    with pytest.raises(kitlib.KitError, match=message):
        latch.storage_netlist(kit, cell, tmp_path)


# deck

@pytest.fixture
def bench(kit, cells, tmp_path):
    corner = kitlib.make_corner("tt", 0.7, 25, 0.7)
    netlist = latch.storage_netlist(kit, cells[CELL], tmp_path)
    return latch.make_bench(cells[CELL], corner, "low", netlist, kit, testbench.load_settings(), 13.6 * PS)


def pwl(deck, name):
    match = re.search(rf"^{name} \S+ 0 PWL\((.*)\)$", deck, re.M)
    numbers = [float(word) for word in match.group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_deck_holds_the_clock_and_releases_the_switch(bench):
    stop = bench.stop(1e-6)
    deck = bench.deck(-1.25e-3, stop)

    assert re.search(r"^SJOIN joint N_M5_g release 0 latchswitch$", deck, re.M)
    assert re.search(r"^\.model latchswitch sw ", deck, re.M)
    offset = re.search(r"^VOFFSET N_M6_g joint DC (\S+)$", deck, re.M)
    assert float(offset.group(1)) == -1.25e-3
    assert re.search(r"^X0 vss vdd clk d q N_M6_g N_M5_g DFFHQNx1_ASAP7_75t_R$", deck, re.M)
    assert re.search(r"^\.tran \S+ \S+ uic$", deck, re.M)

    # one rising edge to the latching level, held to the end
    clock = pwl(deck, "VCLK")
    changes = [(a, b) for a, b in zip(clock, clock[1:]) if a[1] != b[1]]
    assert len(changes) == 1 and changes[0][1][1] == 0.7
    assert clock[-1] == (pytest.approx(stop, rel=1e-6), 0.7)
    assert changes[0][1][0] < bench.release

    # the switch control falls through its threshold right at the release time
    control = pwl(deck, "VRELEASE")
    assert control[0][1] == 1 and control[-1][1] == 0
    assert control[1][0] == pytest.approx(bench.release, rel=1e-12)
    assert control[2][0] - control[1][0] == pytest.approx(latch.OPENING)

    grid = [float(t) for t in re.findall(r"^\.measure tran grid\d+ find \S+ at=(\S+)$", deck, re.M)]
    assert grid[0] == pytest.approx(bench.release) and grid[-1] <= stop
    assert len(re.findall(r"^\.measure tran probe\d+ find v\(x0\.N_\w+\) at=", deck, re.M)) == 20 + 17


def test_clock_of_a_falling_edge_cell_is_held_low(kit, cells, tmp_path):
    corner = kitlib.make_corner("tt", 0.7, 25, 0.7)
    name = "DFFLQNx2_ASAP7_75t_SL"
    netlist = latch.storage_netlist(kit, cells[name], tmp_path)
    bench = latch.make_bench(cells[name], corner, "high", netlist, kit, testbench.load_settings(), 7.6 * PS)
    deck = bench.deck(0.0, bench.stop(1e-6))
    clock = pwl(deck, "VCLK")
    assert clock[0][1] == 0.7 and clock[-1][1] == 0.0
    assert re.search(r"^VD d 0 0\.7$", deck, re.M)


# offset search on a stand-in simulator

class Saddle:
    """Answers latch decks from a saddle at offset critical whose unstable mode grows with tau."""

    def __init__(self, critical, tau, flip=None):
        self.critical = critical
        self.tau = tau
        self.flip = flip
        self.executor = ThreadPoolExecutor(max_workers=2)
        self.workers = 2
        self.counts = {"runs": 0, "cached": 0, "failed": 0, "run_s": 0.0}
        self.decks = 0

    def run(self, deck, files, expected, may_fail=(), tally=None):
        self.decks += 1
        offset = float(re.search(r"^VOFFSET \S+ joint DC (\S+)$", deck, re.M).group(1))
        release = float(re.search(r"^VRELEASE release 0 PWL\(0 1 (\S+) 1 ", deck, re.M).group(1))
        times = {name: float(at) for name, at in re.findall(r"^\.measure tran (\w+) find .* at=(\S+)$", deck, re.M)}
        distance = offset - self.critical
        if self.flip is not None and abs(offset - self.flip) < 1e-4:
            distance = -distance

        def level(time):
            growth = distance * math.exp(max(time - release, 0.0) / self.tau)
            return -1e-3 + 0.7 * math.tanh(growth / 0.7)

        values = {name: float(f"{level(at):.6e}") for name, at in times.items()}
        if tally is not None:
            tally["runs"] = tally.get("runs", 0) + 1
        return values, None


def test_search_brackets_the_critical_offset_and_fits_tau(bench):
    simulator = Saddle(critical=-1.234e-3, tau=14.1 * PS)
    bracket, fit, spreads = latch.measure(bench, simulator)
    assert bracket.low.offset < -1.234e-3 < bracket.high.offset
    assert bracket.width <= latch.TARGET_WIDTH * bench.vdd
    assert bracket.low.side(bench.vdd) == -bracket.high.side(bench.vdd)
    assert fit.tau == pytest.approx(14.1 * PS, rel=1e-3)
    assert set(spreads) == {"N_M6_g", "N_M5_g"}


@pytest.mark.parametrize("critical", [-0.3, 0.3])
def test_search_widens_to_a_far_critical_offset(bench, critical):
    simulator = Saddle(critical=critical * bench.vdd / 4, tau=13.6 * PS)
    bracket, _, _ = latch.measure(bench, simulator)
    assert bracket.low.offset < critical * bench.vdd / 4 < bracket.high.offset


def test_search_fails_when_outcomes_are_not_monotonic(bench):
    span = latch.START_SPAN * bench.vdd
    simulator = Saddle(critical=-2 * span / 3 - 1e-4, tau=13.6 * PS, flip=span / 3)
    with pytest.raises(latch.LatchError, match="not monotonic in offset"):
        latch.measure(bench, simulator)


def test_run_that_reaches_neither_rail_fails_after_one_longer_run(bench):
    simulator = Saddle(critical=-1e-3, tau=13.6 * PS)
    search = latch.OffsetSearch(bench, simulator)
    with pytest.raises(latch.LatchError, match="settles to neither rail"):
        search.run(-1e-3, 1e-3, 0)
    assert simulator.decks == 2


# the verb on a stand-in simulator

def verb(tmp_path, monkeypatch, tau):
    path = tmp_path / "json" / f"{CELL}.json"
    path.parent.mkdir(exist_ok=True)
    shutil.copy(CASES / "fitted_good.json", path)
    monkeypatch.setattr(latch, "Simulator", lambda kit, build, workers: Saddle(critical=-1.1e-3, tau=tau))
    return cli.main(["latch", "--build", str(tmp_path), "--cells", CELL, "--corners", CORNER, "--workers", "2"])


def test_verb_writes_the_comparison_of_both_edges(tmp_path, monkeypatch, capsys):
    assert verb(tmp_path, monkeypatch, 10.4 * PS) == 0
    document = json.loads((tmp_path / "latch" / f"{CELL}.json").read_text())
    level = document["corners"][CORNER]["data"]["low"]
    assert level["tau_ps"] == pytest.approx(10.4, rel=1e-3)
    assert level["critical_offset_v"][0] < -1.1e-3 < level["critical_offset_v"][1]
    assert [(row["edge"], row["figure"]) for row in level["comparison"] if row["within"]] == [
        ("rise", "capture"), ("rise", "reject"), ("rise", "edge"),
        ("fall", "capture"), ("fall", "reject"), ("fall", "edge")]
    assert re.search(r"low\s+rise\s+reject\s+10\.000\s+10\.[34]\d\d\s+\+[34]\.\d\d %\s+ok", capsys.readouterr().out)


def test_verb_fails_by_name_on_a_miss(tmp_path, monkeypatch, capsys):
    assert verb(tmp_path, monkeypatch, 10.4 * 1.6 * PS) != 0
    error = capsys.readouterr().err
    assert f"MISS {CELL} {CORNER} fall data reject" in error
    assert f"MISS {CELL} {CORNER} rise data capture" in error


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_verb_reports_a_factor_of_two_as_a_miss(tmp_path, monkeypatch, capsys, factor):
    assert verb(tmp_path, monkeypatch, 10.4 * factor * PS) != 0
    error = capsys.readouterr().err
    assert error.count("MISS") == 6 and "FAILED" not in error


def test_failed_search_keeps_the_earlier_file(tmp_path, monkeypatch, capsys):
    path = tmp_path / "latch" / f"{CELL}.json"
    path.parent.mkdir()
    path.write_text('{"earlier": "good run"}\n')
    monkeypatch.setattr(latch, "START_SPAN", 1e-6)
    monkeypatch.setattr(latch, "WIDEN_STEPS", 0)
    assert verb(tmp_path, monkeypatch, 10.4 * PS) != 0
    assert "go to the same rail" in capsys.readouterr().err
    assert path.read_text() == '{"earlier": "good run"}\n'
