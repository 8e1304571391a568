"""A converged point by the secant method on a synthetic flip-flop whose law bends far from wc."""
import math
from dataclasses import dataclass, replace

import pytest

from ivsyncwindow import char, convergence, secant
from ivsyncwindow.search import CAPTURE, REJECT
from test_secant import PS, TAU, VDD, Bench as SecantTestBench, Differential, InlineExecutor, printed

EDGE = 912.5 * PS
TP = 66.9 * PS
DELAY = 20 * PS
WINDOW = 0.9 * PS


@dataclass
class Bench(SecantTestBench):
    clock_start: float = EDGE - 12.5 * PS

    def with_step(self, step):
        return replace(self, step=step)

    def deck(self, separations):
        return tuple(separations), self.stop, self.step


class Flop:
    """Master differential, master crossing and output crossing of one run, from one law.

    Past bend_from the master crossing leaves the law by bend of tau an e-fold, as the output's
    delay does on the cells, so the fit trims the window there. At half the step wc moves by
    shift and every crossing by delay_shift.
    """

    def __init__(self, wc, bend_from=1e-15, bend=0.05, shift=2e-15, delay_shift=0.0, noise=5e-20, flipped=None):
        self.differential = Differential(wc, noise=noise, seed=3)
        # captures whose distance from wc lies in this band resolve as rejects (a second branch)
        self.flipped = flipped
        self.wc, self.bend_from, self.bend, self.shift, self.delay_shift = wc, bend_from, bend, shift, delay_shift
        self.executor = InlineExecutor()
        self.decks = []

    def master(self, distance):
        crossing = TP - DELAY + TAU * math.log(WINDOW / distance)
        if distance > self.bend_from:
            crossing += self.bend * TAU * math.log(distance / self.bend_from)
        return EDGE + max(crossing, 5 * PS)

    def run(self, deck, files, expected, may_fail=(), tally=None):
        separations, stop, step = deck
        self.decks.append(deck)
        [separation] = separations
        wc = self.wc - (self.shift if step < 0.5 * PS else 0.0)
        late = self.delay_shift if step < 0.5 * PS else 0.0
        self.differential.wc = wc
        reads = secant.read_times(stop - EDGE)
        series, moved = self.differential.series(separation, reads)
        distance = max(abs(moved), 1e-30)
        values = {f"diff_{k}": printed(v) for k, v in enumerate(series)}
        master = self.master(distance) + late
        if self.flipped and self.flipped[0] <= moved <= self.flipped[1]:
            moved = -moved
        if moved > 0:
            values.update({"final0": 0.0, "latch0": -VDD, "tout0": master + DELAY, "tfirst0": master + DELAY,
                           "tlatchn0": master, "tlatchp0": EDGE - 5 * PS})
        else:
            values.update({"final0": VDD, "latch0": VDD, "tlatchp0": master})
        if tally is not None:
            tally["runs"] = tally.get("runs", 0) + 1
        return values, f"deck{len(self.decks)}"


SETTINGS = {"search": {"stop_doublings": 7}}


@pytest.fixture(autouse=True)
def synthetic_benches(monkeypatch):
    """The synthetic bench reads the differential itself, so it stands in for the secant bench."""
    monkeypatch.setattr(secant, "secant_bench",
                        lambda bench, stop_after=None: bench if stop_after is None else replace(bench, stop_after=stop_after))


def bench():
    return Bench(stop_after=300 * PS, edge_time=EDGE)


def test_converged_point_measures_tau_and_reaches_the_fit_with_six_points_a_side():
    flop = Flop(6.67 * PS)
    result = char.characterise_edge(bench(), flop, SETTINGS)
    assert not result["errors"]
    found = result["search"]
    assert found.tau == pytest.approx(TAU, rel=0.03)
    assert found.tau_from["runs_before"] <= len(found.runs)
    assert result["bench"].stop_after == pytest.approx(secant.STOP_TAUS * found.tau_from["first_tau_s"]) or \
        result["bench"].stop_after >= secant.STOP_TAUS * found.tau
    for side in (CAPTURE, REJECT):
        fit = result["fits"][side]
        assert len(fit.samples) >= secant.FIT_SIDE_POINTS
        # the law bends past 1e-15 s, by 5 % of tau an e-fold, so the window ends about there
        assert fit.samples[-1].distance <= 1.5e-15
        assert fit.tau == pytest.approx(TAU, rel=2e-3)
    start = result["fit_start"]
    assert start["start_s"] == pytest.approx(char.FIT_START_FLOORS * found.floor)
    # the first six a side reached out to 1e-14 s and the trimmed window got points in its gaps
    assert any(start["replaced_s"][side] for side in (CAPTURE, REJECT))
    phases = {run.phase for run in found.runs}
    assert "floor" in phases


def test_trimmed_side_without_replacements_fails_by_name(monkeypatch):
    # one evaluation and no round of added points
    monkeypatch.setattr(char, "REPLACE_ROUNDS", -1)
    result = char.characterise_edge(bench(), Flop(6.67 * PS), SETTINGS)
    assert any("points in the fit window" in error for error in result["errors"])


def test_half_step_runs_the_full_steps_distances_about_its_own_wc():
    flop = Flop(6.67 * PS)
    result = char.characterise_edge(bench(), flop, SETTINGS)
    report = convergence.check(result["bench"], flop, result, SETTINGS)
    assert report["divisor"] == 2
    assert report["wc_shift_ps"] == pytest.approx(-2e-15 / PS, abs=0.01 * result["nearest"] / PS)
    half = [deck for deck in flop.decks if deck[2] < 0.5 * PS]
    wc_half = result["wc"] + report["wc_shift_ps"] * PS
    for side in (CAPTURE, REJECT):
        direction = 1 if side == CAPTURE else -1
        for distance in report["sides"][side]["distances_ps"]:
            assert any(abs(deck[0][0] - (wc_half + direction * distance * PS)) < 1e-26 for deck in half)
        assert report["sides"][side]["spread"]["tau"] < 5e-3
    # the finer step's search ends at a hundredth of the nearest fit distance
    assert report["half_step_search_runs"] < len(result["search"].runs)


@pytest.mark.parametrize("delay_shift, passed", [(0.0, True), (0.02 * TP, False)])
def test_half_step_tp_spread_gates_the_edge(delay_shift, passed):
    flop = Flop(6.67 * PS, delay_shift=delay_shift)
    result = char.characterise_edge(bench(), flop, SETTINGS)
    report = convergence.check(result["bench"], flop, result, SETTINGS)
    assert (report["worst_by_figure"]["tp"]["spread"] <= 0.01) is passed


def found_with(residual, wrong, wc=0.0, width=1e-22):
    from types import SimpleNamespace

    line = SimpleNamespace(floor=residual, wc=wc)
    return SimpleNamespace(line=line, floor=max(residual, wrong), wrong=wrong, wc=wc, lo=wc - width, hi=wc + width,
                           reason="floor")


@pytest.mark.parametrize("residual, wrong, start", [
    (1e-20, 0.0, 1e-17),
    (1e-20, 5e-19, 5e-17),    # the run on the other side decides, a hundred times its distance out
    (1e-19, 2e-19, 1e-16),    # the scatter decides, a thousand floors out
])
def test_fit_start_from_the_scatter_or_a_run_on_the_other_side(residual, wrong, start):
    assert char.fit_start(found_with(residual, wrong)) == pytest.approx(start)


def test_cpu_seconds_read_from_the_cache_entries_and_none_where_one_lacks_them():
    from types import SimpleNamespace

    entries = {"a": {"run_s": 1.5}, "b": {"run_s": 2.0}, "c": {"values": {}}}
    simulator = SimpleNamespace(cache=SimpleNamespace(get=entries.get))
    points = [SimpleNamespace(key=key) for key in ("a", "b")]
    assert char.cpu_seconds(simulator, points) == 3.5
    assert char.cpu_seconds(simulator, points + [SimpleNamespace(key="c")]) is None
    assert char.cpu_seconds(simulator, points + [SimpleNamespace(key="d")]) is None
    assert char.cpu_seconds(SimpleNamespace(), points) is None


def test_fit_start_of_a_search_ended_in_the_noise_is_a_thousand_floors():
    found = found_with(1e-20, 3e-20)
    found.reason = "noise"
    assert char.fit_start(found) == pytest.approx(1000 * found.floor)


def law_points(jitter=None, count=13):
    from ivsyncwindow.recovery import Sample

    samples = []
    for k in range(count):
        distance = 1e-17 * 10 ** (k / 4)
        crossing = 400 * PS - TAU * math.log(distance / 1e-17) + (jitter or {}).get(k, 0.0)
        samples.append(Sample(distance, crossing, distance, None))
    return samples


def test_side_window_of_a_clean_law_starts_at_the_nearest_point():
    window = char.side_window(law_points())
    assert window[0].distance == pytest.approx(1e-17) and len(window) == 13


def test_side_window_moves_its_start_past_crossings_that_scatter():
    # the second point crosses a third of tau early, as at tt_0p40v_25c
    window = char.side_window(law_points({1: -0.3 * TAU}))
    assert window[0].distance > 1e-17 * 10 ** 0.25
    assert window[-1].distance / window[0].distance >= char.WINDOW_SPAN
    assert char.fits_law(window)


@pytest.mark.parametrize("order", [0, 1])
def test_side_window_without_a_decade_takes_the_longest_lawful_stretch(order):
    samples = law_points(count=4)
    shuffled = samples[::-1] if order else samples
    window = char.side_window(shuffled)
    assert [sample.distance for sample in window] == [sample.distance for sample in samples]


def test_both_finer_steps_failing_move_the_fit_start_out_once(monkeypatch):
    from types import SimpleNamespace

    from ivsyncwindow import cli

    calls, checks = [], []

    def characterise(bench, simulator, settings, start_floors=char.FIT_START_FLOORS):
        calls.append(start_floors)
        found = SimpleNamespace(tau=TAU, stop_after=28 * TAU, floor=1e-20)
        return {"errors": [], "search": found, "wc": 0.0, "nearest": start_floors * 1e-20, "tp": TP, "fits": {},
                "counts": {"runs": 1}, "wall_s": 0.0, "bench": bench, "fit_start": {}}

    def check(bench, simulator, result, settings):
        checks.append(result["nearest"])
        if len(checks) == 1:
            raise convergence.FinerStepsFailed("half step: residual; at the quarter step too: residual")
        return {"worst": 0.001, "worst_item": "capture tau", "wc_shift_ps": 0.0}

    monkeypatch.setattr(char, "characterise_edge", characterise)
    monkeypatch.setattr(convergence, "check", check)
    monkeypatch.setattr(cli.table, "serialise_edge", lambda result: {"fit_start": result["fit_start"]})
    entry = cli.characterise_edge(bench(), None, SETTINGS)
    assert calls == [char.FIT_START_FLOORS, char.FIT_START_FLOORS * char.FINER_RETRY]
    assert "quarter step too" in entry["fit_start"]["moved_by_finer_steps"]

    # a second failure fails the edge
    checks.clear()
    calls.clear()
    monkeypatch.setattr(convergence, "check", lambda *args: (_ for _ in ()).throw(
        convergence.FinerStepsFailed("again")))
    with pytest.raises(convergence.FinerStepsFailed):
        cli.characterise_edge(bench(), None, SETTINGS)
    assert len(calls) == 2


def test_fit_run_on_the_other_side_moves_the_fit_start_a_hundred_times_its_distance_out():
    probe = char.characterise_edge(bench(), Flop(6.67 * PS, bend=0.0), SETTINGS)
    start = probe["fit_start"]["start_s"]
    flop = Flop(6.67 * PS, bend=0.0, flipped=(0.9 * start, 1.1 * start))
    result = char.characterise_edge(bench(), flop, SETTINGS)
    assert result["fit_start"]["wrong_fit_s"] == pytest.approx(start, rel=1e-6)
    assert result["fit_start"]["start_s"] == pytest.approx(char.BRANCH_MARGIN * start, rel=1e-6)
    assert min(sample.distance for window in result["samples"].values() for sample in window) >= 0.99 * 100 * start


@pytest.mark.parametrize("outer, start, end", [(1e-14, 1e-16, 1e-14), (1e-14, 1e-14, 1e-12), (1e-14, 1.2e-14, 1.2e-12),
                                               (1.0001e-14, 1e-14, 1.0001e-14)])
def test_a_fit_start_at_or_past_the_outer_end_gets_a_window_two_decades_wide(outer, start, end):
    assert char.wider(outer, start) == pytest.approx(end)
