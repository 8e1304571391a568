import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ivsyncwindow import convergence, recovery, table
from ivsyncwindow.search import CAPTURE, REJECT, Search
from test_search import Bench as SearchBench, InlineExecutor

# the bisection method's finer-step search, so that these tests judge the report and its gate alone
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from bisection import BisectionLocate  # noqa: E402

PS = 1e-12
VDD = 0.7
EDGE_TIME = 912.5 * PS
TP = 66.9 * PS
WINDOW = 0.93 * PS
OFFSET = 20 * PS


@dataclass
class Bench(SearchBench):
    stop_after: float = 450 * PS
    clock: object = field(default_factory=lambda: SimpleNamespace(ramp=25 * PS))

    def deck(self, separations):
        return tuple(separations), self.step

    def with_step(self, step):
        return replace(self, step=step)

    @property
    def clock_start(self):
        return self.edge_time - self.clock.ramp / 2


class Synthetic:
    """A flip-flop whose wc moves with the step; at half step tau, C, Tp or the latch-to-output delay can change."""

    def __init__(self, wc0, tau, tau_ratio=1.0, window_ratio=1.0, tp_ratio=1.0, delay_shift=0.0, quarter=None,
                 branches=None):
        self.wc0, self.tau = wc0, tau
        # per step in ps: capture-side runs from a distance on behave as if that much farther from wc
        self.branches = branches or {}
        self.tau_ratio, self.window_ratio, self.tp_ratio, self.delay_shift = tau_ratio, window_ratio, tp_ratio, delay_shift
        # the quarter step's own tau and Tp ratios; without them it behaves as the half step
        self.quarter = quarter
        self.executor = InlineExecutor()
        self.decks = []

    def wc(self, step):
        return self.wc0 - 4e-15 * (1 - step / (0.5 * PS))

    def run(self, deck, files, expected, may_fail=(), tally=None):
        separations, step = deck
        self.decks.append(deck)
        half = step < 0.5 * PS
        tau = self.tau * (self.tau_ratio if half else 1.0)
        window = WINDOW * (self.window_ratio if half else 1.0)
        tp = TP * (self.tp_ratio if half else 1.0)
        if self.quarter is not None and step < 0.25 * PS:
            tau = self.tau * self.quarter.get("tau", 1.0)
            tp = TP * self.quarter.get("tp", 1.0)
            window = WINDOW * self.quarter.get("window", 1.0)
        delay = OFFSET + (self.delay_shift if half else 0.0)
        values = {}
        branch = self.branches.get(round(step / PS, 6))
        for index, separation in enumerate(separations):
            distance = separation - self.wc(step)
            if branch is not None and distance >= branch[0]:
                distance += branch[1]
            master = EDGE_TIME + TP - OFFSET + max(tau * math.log(window / max(abs(distance), 1e-30)), 0.0)
            if distance > 0:
                values.update({f"final{index}": 0.0, f"latch{index}": -VDD,
                               f"tout{index}": master + delay + (tp - TP),
                               f"tlatchn{index}": master, f"tlatchp{index}": EDGE_TIME - 5 * PS})
            else:
                values.update({f"final{index}": VDD, f"latch{index}": VDD, f"tout{index}": 0.0,
                               f"tlatchp{index}": master})
        return values, f"deck{len(self.decks)}"


def edge_result(simulator, bench):
    wc = simulator.wc(bench.step)
    distances = np.logspace(math.log10(2e-17), -15, 12)
    samples = {}
    for side in (CAPTURE, REJECT):
        samples[side] = []
        for d in distances:
            master = TP - OFFSET + simulator.tau * math.log(WINDOW / d)
            output = master + OFFSET if side == CAPTURE else None
            samples[side].append(recovery.Sample(d, master, wc + (d if side == CAPTURE else -d), output))
    fits, errors = recovery.fit_sides(samples[CAPTURE], samples[REJECT], TP, "synthetic", CAPTURE)
    assert not errors
    found = Search("cell", "corner", "rise", wc - 1e-19, wc + 1e-19, floor=2e-19)
    tp_point = SimpleNamespace(outcome=CAPTURE, tout=EDGE_TIME + TP, separation=wc + 150 * PS)
    return {"search": found, "wc": wc, "latch_sign": -1.0, "fits": fits, "tp_separation": wc + 150 * PS,
            "tp_point": tp_point, "nearest": 2e-17}


def checked(**change):
    bench = Bench()
    simulator = Synthetic(6.67 * PS, 13 * PS, **change)
    return convergence.check(bench, simulator, edge_result(simulator, bench),
                             {"search": {"deck_size": 1, "parallel": 2}}, BisectionLocate), simulator


def test_half_step_runs_hold_the_fit_distances_and_the_tp_point():
    report, simulator = checked()
    result = edge_result(simulator, Bench())
    separations = {d[0][0] for d in simulator.decks if d[1] == 0.25 * PS and len(d[0]) == 1}
    wc_half = result["wc"] + report["wc_shift_ps"] * PS
    for side in (CAPTURE, REJECT):
        direction = 1 if side == CAPTURE else -1
        for sample in convergence.spread_over(result["fits"][side].samples):
            assert any(abs(s - (wc_half + direction * sample.distance)) < 1e-27 for s in separations)
    assert any(abs(s - (wc_half + 150 * PS)) < 1e-27 for s in separations)
    assert report["wc_shift_ps"] == pytest.approx(-2e-15 / PS, rel=1e-3)


def test_unchanged_law_agrees_to_the_bracket():
    # the half-step wc is known to a bracket of a hundredth of the nearest distance, which alone
    # moves C by a few tenths of a percent
    report, _ = checked()
    gate = table.gate({"convergence": report})
    assert gate["write"] and gate["window_miss"] is None and report["worst"] < 0.005


@pytest.mark.parametrize("ratio, passed", [(1.0115, False), (1.008, True), (0.9885, False), (0.992, True)])
def test_tau_spread_either_side_of_one_percent(ratio, passed):
    report, _ = checked(tau_ratio=ratio)
    for side in (CAPTURE, REJECT):
        assert report["sides"][side]["spread"]["tau"] == pytest.approx(abs(ratio - 1), abs=0.0015)
    gate = table.gate({"convergence": report})
    assert gate["write"] is passed
    assert ("tau" in gate["misses"]) is not passed


@pytest.mark.parametrize("ratio, passed", [(1.0105, False), (1.0095, True)])
def test_tp_spread_either_side_of_one_percent(ratio, passed):
    report, _ = checked(tp_ratio=ratio)
    assert report["worst_by_figure"]["tp"]["spread"] == pytest.approx(ratio - 1, rel=1e-6)
    assert table.gate({"convergence": report})["write"] is passed


@pytest.mark.parametrize("ratio, passed", [(1.016, False), (1.005, True)])
def test_window_spread_is_reported_and_does_not_gate(ratio, passed):
    report, _ = checked(window_ratio=ratio)
    gate = table.gate({"convergence": report})
    assert gate["write"]
    assert (gate["window_miss"] is None) is passed
    if not passed:
        assert report["worst_item"].endswith("window")


def test_reject_side_takes_its_delay_from_the_half_step():
    # a latch-to-output delay 2 ps longer at half step moves Tp and every output crossing alike;
    # the reject side's C moves by exp(2 ps / tau), 17 %, if it borrowed the full-step delay
    report, _ = checked(delay_shift=2 * PS)
    assert report["sides"][REJECT]["spread"]["window"] < 0.005
    assert report["sides"][CAPTURE]["spread"]["window"] < 0.005


@pytest.mark.parametrize("order", [0, 1])
def test_worse_side_is_reported_in_either_order(order):
    figures = [{"spread": {"tp": 0.001, "tau": 0.004, "window": 0.02}},
               {"spread": {"tp": 0.002, "tau": 0.013, "window": 0.005}}]
    names = [CAPTURE, REJECT] if order == 0 else [REJECT, CAPTURE]
    sides = dict(zip(names, figures))
    result = convergence.verdict(sides)
    assert result["worst_by_figure"]["tau"] == {"side": names[1], "spread": 0.013}
    assert result["worst_by_figure"]["window"] == {"side": names[0], "spread": 0.02}
    assert result["worst_item"] == f"{names[0]} window"
    gate = table.gate({"convergence": result})
    assert not gate["write"] and gate["misses"] == {"tau": {"side": names[1], "spread": 0.013}}
    assert gate["window_miss"] == {"side": names[0], "spread": 0.02}


def test_too_few_fit_points_fail():
    samples = [recovery.Sample(d, 1.0, 0.0) for d in (1e-17, 2e-17, 3e-17, 4e-17, 5e-17)]
    with pytest.raises(convergence.ConvergenceError, match="5 fit points"):
        convergence.spread_over(samples)


# the quarter step decides where the half step misses

def steps_run(simulator):
    return sorted({round(step / PS, 6) for _, step in simulator.decks})


def test_half_step_within_the_bound_runs_no_quarter_step():
    report, simulator = checked(tau_ratio=1.008)
    assert "quarter" not in report and steps_run(simulator) == [0.25]
    gate = table.gate({"convergence": report})
    assert gate["write"] and gate["half_step_misses"] == {}


@pytest.mark.parametrize("half", [1.03, 0.97])
def test_quarter_step_that_agrees_with_the_full_step_writes_the_edge_and_lists_the_half_step(half):
    report, simulator = checked(tau_ratio=half, quarter={"tau": 1.0})
    assert steps_run(simulator) == [0.125, 0.25]
    assert report["quarter"]["divisor"] == 4 and report["quarter"]["half_step_ps"] == pytest.approx(0.125)
    gate = table.gate({"convergence": report})
    assert gate["write"] and gate["misses"] == {}
    assert gate["half_step_misses"]["tau"]["spread"] == pytest.approx(abs(half - 1), abs=0.0015)


@pytest.mark.parametrize("half, quarter", [(1.03, 1.02), (1.03, 0.98), (0.97, 1.02), (0.97, 0.98)])
def test_all_three_steps_apart_leave_the_edge_out(half, quarter):
    report, _ = checked(tau_ratio=half, quarter={"tau": quarter})
    gate = table.gate({"convergence": report})
    assert not gate["write"]
    assert gate["misses"]["tau"]["step"] == "quarter"
    assert gate["misses"]["tau"]["spread"] == pytest.approx(abs(quarter - 1), abs=0.0015)


@pytest.mark.parametrize("quarter, passed", [(1.0098, True), (1.0102, False), (0.9902, True), (0.9898, False)])
def test_full_step_against_the_quarter_step_either_side_of_one_percent(quarter, passed):
    # Tp carries the ratio exactly, so the hair either side of the bound is seen as it is set
    report, _ = checked(tp_ratio=1.02, quarter={"tp": quarter})
    assert report["quarter"]["worst_by_figure"]["tp"]["spread"] == pytest.approx(abs(quarter - 1), rel=1e-6)
    gate = table.gate({"convergence": report})
    assert gate["write"] is passed
    assert "tp" in gate["half_step_misses"]


def test_garbled_quarter_step_report_fails():
    report, _ = checked(tau_ratio=1.03, quarter={"tau": 1.0})
    report["quarter"] = {"sides": {}}
    with pytest.raises(ValueError, match="quarter-step report"):
        table.gate({"convergence": report})


@pytest.mark.parametrize("half_window, quarter_window, listed", [(1.05, 1.0, False), (1.0, 1.03, True)])
def test_window_spread_is_the_quarter_steps_where_it_decides(half_window, quarter_window, listed):
    report, _ = checked(tau_ratio=1.03, window_ratio=half_window, quarter={"tau": 1.0, "window": quarter_window})
    gate = table.gate({"convergence": report})
    assert gate["write"]
    assert (gate["window_miss"] is not None) is listed


BRANCH = (4e-16, 4.2e-16)


def test_half_step_branch_that_fails_its_own_fit_is_overruled_by_the_quarter_step():
    report, simulator = checked(branches={0.25: BRANCH})
    assert steps_run(simulator) == [0.125, 0.25]
    assert report["divisor"] == 4 and "residual" in report["half_step_failure"]
    gate = table.gate({"convergence": report})
    assert gate["write"] and gate["misses"] == {}
    assert "residual" in gate["half_step_misses"]["fit"]["message"]


def test_branch_at_both_finer_steps_fails_the_edge():
    with pytest.raises(convergence.ConvergenceError, match="quarter step too"):
        checked(branches={0.25: BRANCH, 0.125: BRANCH})


def test_quarter_step_that_misses_after_a_failed_half_step_leaves_the_edge_out():
    report, _ = checked(branches={0.25: BRANCH}, quarter={"tau": 1.02})
    gate = table.gate({"convergence": report})
    assert not gate["write"] and gate["misses"]["tau"]["step"] == "quarter"


def test_half_step_failure_without_the_quarter_steps_figures_fails():
    report, _ = checked(tau_ratio=1.0)
    report["half_step_failure"] = "residual"
    with pytest.raises(ValueError, match="half-step failure"):
        table.gate({"convergence": report})


def test_step_check_never_finds_the_laws_reach(monkeypatch):
    def refuse(*args, **kwargs):
        raise recovery.FitError("the law misses its nearest sample")

    bench = Bench()
    simulator = Synthetic(6.67 * PS, 13 * PS)
    result = edge_result(simulator, bench)
    settings = {"search": {"deck_size": 1, "parallel": 2}}
    monkeypatch.setattr(recovery, "law_reach", refuse)
    report = convergence.check(bench, simulator, result, settings, BisectionLocate)
    assert table.gate({"convergence": report})["write"]
    _, errors = recovery.fit_sides(result["fits"][CAPTURE].samples, result["fits"][REJECT].samples, TP, "x", CAPTURE)
    assert errors and "nearest sample" in str(errors[0])


def test_quarter_step_whose_own_fit_fails_after_a_half_step_miss_leaves_the_edge_undecided():
    # the half step's tau misses; the quarter step's capture-side runs lie on a branch
    bench = Bench()
    simulator = Synthetic(6.67 * PS, 13 * PS, tau_ratio=1.02, quarter={"tau": 1.0},
                          branches={0.125: (1e-16, 3e-16)})
    with pytest.raises(convergence.FinerStepsFailed, match="leaves the edge to the quarter step"):
        convergence.check(bench, simulator, edge_result(simulator, bench), {"search": {"deck_size": 1, "parallel": 2}},
                          BisectionLocate)
