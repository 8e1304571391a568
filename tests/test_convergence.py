import math
from dataclasses import dataclass, field, replace
from types import SimpleNamespace

import numpy as np
import pytest

from ivsyncwindow import convergence, recovery
from ivsyncwindow.search import CAPTURE, REJECT, Search
from test_search import Bench as SearchBench, InlineExecutor

PS = 1e-12
VDD = 0.7
EDGE_TIME = 912.5 * PS
TP = 66.9 * PS
WINDOW = 0.93 * PS
OFFSET = 20 * PS


@dataclass
class Bench(SearchBench):
    stop_after: float = 450 * PS
    fit_from: float = 2e-17
    clock: object = field(default_factory=lambda: SimpleNamespace(ramp=25 * PS))

    def deck(self, separations):
        return tuple(separations), self.step

    def with_step(self, step):
        return replace(self, step=step)


class Synthetic:
    """A flip-flop whose wc moves with the step and whose tau at half step is scaled by tau_ratio."""

    def __init__(self, wc0, tau, tau_ratio=1.0, window_ratio=1.0):
        self.wc0, self.tau, self.tau_ratio, self.window_ratio = wc0, tau, tau_ratio, window_ratio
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
        values = {}
        for index, separation in enumerate(separations):
            distance = separation - self.wc(step)
            tr = TP + max(tau * math.log(window / max(abs(distance), 1e-30)), 0.0)
            if distance > 0:
                values.update({f"final{index}": 0.0, f"latch{index}": -VDD, f"tout{index}": EDGE_TIME + tr,
                               f"tlatchn{index}": EDGE_TIME + tr - OFFSET, f"tlatchp{index}": EDGE_TIME - 5 * PS})
            else:
                values.update({f"final{index}": VDD, f"latch{index}": VDD, f"tout{index}": 0.0,
                               f"tlatchp{index}": EDGE_TIME + tr - OFFSET})
        return values, f"deck{len(self.decks)}"


def edge_result(simulator, bench):
    wc = simulator.wc(bench.step)
    distances = np.logspace(math.log10(2e-17), -15, 12)
    fits = {}
    for side in (CAPTURE, REJECT):
        samples = [recovery.Sample(d, TP + simulator.tau * math.log(WINDOW / d), wc + (d if side == CAPTURE else -d))
                   for d in distances]
        fits[side] = recovery.fit_line(samples, TP, side, "synthetic")
    found = Search("cell", "corner", "rise", wc - 1e-19, wc + 1e-19, floor=2e-19)
    tp_point = SimpleNamespace(outcome=CAPTURE, tout=EDGE_TIME + TP, separation=wc + 150 * PS)
    return {"search": found, "wc": wc, "latch_sign": -1.0, "fits": fits, "tp_separation": wc + 150 * PS,
            "tp_point": tp_point, "latch_offsets": [(math.log(1e-18), OFFSET), (math.log(1e-14), OFFSET)]}


def test_half_step_runs_hold_the_fit_distances_and_the_tp_point():
    simulator = Synthetic(6.67 * PS, 13 * PS)
    bench = Bench()
    result = edge_result(simulator, bench)
    report = convergence.check(bench, simulator, result, {})

    half_decks = [d for d in simulator.decks if d[1] == 0.25 * PS and len(d[0]) == 1]
    separations = {d[0][0] for d in half_decks}
    wc_half = result["wc"] + report["wc_shift_ps"] * PS
    for side in (CAPTURE, REJECT):
        chosen = convergence.spread_over(result["fits"][side].samples)
        direction = 1 if side == CAPTURE else -1
        for sample in chosen:
            assert any(abs(s - (wc_half + direction * sample.distance)) < 1e-27 for s in separations)
    assert any(abs(s - (wc_half + 150 * PS)) < 1e-27 for s in separations)
    assert report["wc_shift_ps"] == pytest.approx(-2e-15 / PS, rel=1e-3)


def test_unchanged_law_agrees_to_the_bracket():
    # the half-step wc is known to a bracket of a hundredth of the nearest distance, which alone
    # moves C by a few tenths of a percent
    simulator = Synthetic(6.67 * PS, 13 * PS)
    bench = Bench()
    report = convergence.check(bench, simulator, edge_result(simulator, bench), {})
    assert report["passed"] and report["worst"] < 0.005


@pytest.mark.parametrize("ratio, passed", [(1.0115, False), (1.008, True), (0.9885, False), (0.992, True)])
def test_tau_spread_either_side_of_one_percent(ratio, passed):
    bench = Bench()
    simulator = Synthetic(6.67 * PS, 13 * PS, tau_ratio=ratio)
    report = convergence.check(bench, simulator, edge_result(simulator, bench), {})
    for side in (CAPTURE, REJECT):
        assert report["sides"][side]["spread"]["tau"] == pytest.approx(abs(ratio - 1), abs=0.0015)
    assert report["passed"] is passed
    if not passed:
        assert report["worst_item"].endswith("tau")


@pytest.mark.parametrize("ratio, passed", [(1.016, False), (1.005, True)])
def test_window_spread_either_side_of_one_percent(ratio, passed):
    bench = Bench()
    simulator = Synthetic(6.67 * PS, 13 * PS, window_ratio=ratio)
    report = convergence.check(bench, simulator, edge_result(simulator, bench), {})
    assert report["passed"] is passed
    if not passed:
        assert report["worst_item"].endswith("window")


def test_too_few_fit_points_fail():
    samples = [recovery.Sample(d, 1.0, 0.0) for d in (1e-17, 2e-17, 3e-17, 4e-17, 5e-17)]
    with pytest.raises(convergence.ConvergenceError, match="5 fit points"):
        convergence.spread_over(samples)
