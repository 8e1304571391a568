import math
from concurrent.futures import Future
from dataclasses import dataclass

import pytest

from ivsyncwindow import cells, recovery, search as searching, table
from ivsyncwindow.kit import Corner
from ivsyncwindow.search import CAPTURE, REJECT, UNRESOLVED, SearchError
from ivsyncwindow.testbench import SeparationBench

VDD = 0.7
CORNER = Corner("tt_0p70v_25c", "tt", VDD, 25.0)
FLOP = cells.load()["DFFHQNx1_ASAP7_75t_R"]
PS = 1e-12


@dataclass
class Bench:
    """The parts of a separation bench that the search reads; a deck is its separations and stop time."""
    cell: cells.Cell = FLOP
    corner: Corner = CORNER
    edge: str = "rise"
    stop_after: float = 400 * PS
    step: float = 0.5 * PS
    phase: float = 300 * PS
    edge_time: float = 912.5 * PS
    files: tuple = ()

    @property
    def name(self):
        return self.cell.name

    @property
    def stop(self):
        return self.edge_time + self.stop_after

    def deck(self, separations):
        return tuple(separations), self.stop

    expected = staticmethod(SeparationBench.expected)


class InlineExecutor:
    def submit(self, function, *args):
        future = Future()
        try:
            future.set_result(function(*args))
        except Exception as error:
            future.set_exception(error)
        return future


LEVELS = {
    CAPTURE: (0.0, -VDD),
    REJECT: (VDD, VDD),
    "mid": (0.5 * VDD, -VDD),
    "weak latch": (0.0, -0.79 * VDD),
}


class Simulator:
    """Answers each instance from a rule (separation, deck, stop) -> level name."""

    def __init__(self, rule):
        self.rule = rule
        self.executor = InlineExecutor()
        self.decks = []

    def run(self, deck, files, expected, may_fail=(), tally=None):
        separations, stop = deck
        self.decks.append(deck)
        values = {}
        for index, separation in enumerate(separations):
            final, latch = LEVELS[self.rule(separation, separations, stop)]
            values[f"final{index}"] = final
            values[f"latch{index}"] = latch
        return values, f"deck{len(self.decks)}"


def threshold(wc):
    return lambda separation, separations, stop: CAPTURE if separation > wc else REJECT


def runner(rule, bench=None):
    return searching.Runner(bench or Bench(), Simulator(rule))


# classification

def test_settled_instances_are_classified():
    assert searching.classify(0.0, -VDD, VDD, 0.0) == CAPTURE
    assert searching.classify(VDD, VDD, VDD, 0.0) == REJECT
    assert searching.classify(VDD, VDD, VDD, VDD) == CAPTURE
    assert searching.classify(0.0, -VDD, VDD, VDD) == REJECT


@pytest.mark.parametrize("final, latch, outcome", [
    (0.5 * VDD, -VDD, UNRESOLVED),
    (0.0, -0.8 * VDD + 1e-6, UNRESOLVED),
    (0.0, -0.8 * VDD - 1e-6, CAPTURE),
    (0.1 * VDD + 1e-6, -VDD, UNRESOLVED),
    (0.1 * VDD - 1e-6, -VDD, CAPTURE),
    (0.9 * VDD - 1e-6, VDD, UNRESOLVED),
    (0.9 * VDD + 1e-6, VDD, REJECT),
    (VDD, 0.0, UNRESOLVED),
    (0.0, 0.0, UNRESOLVED),
])
def test_instance_between_rails_is_never_classified(final, latch, outcome):
    assert searching.classify(final, latch, VDD, 0.0) == outcome


def test_monotonic_in_both_orders():
    assert searching.monotonic([REJECT, REJECT, CAPTURE, CAPTURE])
    assert not searching.monotonic([REJECT, CAPTURE, REJECT, CAPTURE])
    assert not searching.monotonic([CAPTURE, REJECT])
    assert searching.monotonic([REJECT, CAPTURE])


# unresolved instances

def test_unresolved_deck_runs_once_more_at_twice_the_stop():
    bench = Bench()
    rule = lambda s, group, stop: "mid" if stop < bench.edge_time + 2 * bench.stop_after else CAPTURE
    run = runner(rule, bench)
    [points] = run.run_groups([[5 * PS]], 1)
    stops = [stop for _, stop in run.simulator.decks]
    assert stops == [bench.stop, bench.edge_time + 2 * bench.stop_after]
    assert [p.outcome for p in points] == [CAPTURE]
    assert points[0].stop == stops[1]


@pytest.mark.parametrize("level", ["mid", "weak latch"])
def test_unresolved_twice_fails_by_name(level):
    run = runner(lambda s, group, stop: level if s == 5 * PS else CAPTURE)
    with pytest.raises(SearchError, match=r"5\.000000e-12 s settle to neither rail"):
        run.run_groups([[4 * PS], [5 * PS]], 1)
    assert [deck[0] for deck in run.simulator.decks] == [(4 * PS,), (5 * PS,), (5 * PS,)]


def test_unresolved_point_never_reaches_the_search():
    wc = 6.695 * PS
    normal_stop = Bench().stop

    def rule(s, group, stop):
        if abs(s - wc) < 0.2 * PS and stop <= normal_stop:
            return "mid"
        return CAPTURE if s > wc else REJECT

    run = runner(rule)
    result = searching.search(run, target=1e-16)
    assert any(stop > normal_stop for _, stop in run.simulator.decks)
    assert all(p.outcome in (CAPTURE, REJECT) for p in result.points)
    assert result.lo < wc < result.hi


# stage layout

def test_stage_separations_single_instance():
    inner, groups = searching.stage_separations(0.0, 3.0, 1, 2)
    assert inner == [1.0, 2.0]
    assert groups == [[1.0], [2.0]]


@pytest.mark.parametrize("size, parallel", [(3, 1), (3, 2), (4, 2), (8, 3)])
def test_stage_separations_batch_repeats_both_ends(size, parallel):
    lo, hi = -2.0, 5.0
    inner, groups = searching.stage_separations(lo, hi, size, parallel)
    assert len(groups) == parallel
    assert len(inner) == parallel * (size - 2)
    for group in groups:
        assert len(group) == size
        assert group[:2] == [lo, hi]
    assert sorted(s for group in groups for s in group[2:]) == inner
    assert all(lo < s < hi for s in inner)
    gaps = [b - a for a, b in zip([lo] + inner, inner + [hi])]
    assert max(gaps) - min(gaps) < 1e-12


def test_two_instance_deck_is_refused():
    with pytest.raises(SearchError, match="at least three"):
        searching.stage_separations(0.0, 1.0, 2, 2)


def test_shrink_factor_and_stage_cap():
    assert searching.shrink_factor(1, 2) == 3
    assert searching.shrink_factor(3, 2) == 3
    assert searching.shrink_factor(4, 2) == 5
    assert searching.shrink_factor(8, 2) == 13
    # 120 ps to 1e-17 s is a ratio of 1.2e7: 14.8 stages of 3, 10.1 of 5, 6.4 of 13
    assert searching.stage_cap(120 * PS, 1e-17, 1, 2) == 15 + 4
    assert searching.stage_cap(120 * PS, 1e-17, 4, 2) == 11 + 4
    assert searching.stage_cap(120 * PS, 1e-17, 8, 2) == 7 + 4


@pytest.mark.parametrize("size, parallel, factor", [(1, 2, 3), (4, 2, 5), (3, 3, 4)])
def test_each_stage_shrinks_by_the_real_factor(size, parallel, factor):
    target = 1e-17
    result = searching.search(runner(threshold(6.695 * PS)), target, size=size, parallel=parallel)
    start = 120 * PS
    assert result.stages == math.ceil(math.log(start / target) / math.log(factor))
    assert result.bracket == pytest.approx(start / factor ** result.stages, rel=1e-6)
    assert result.deck_sizes == [size] * result.stages


# bracket

def test_bracket_found_at_once():
    lo, hi, points = searching.find_bracket(runner(threshold(6.695 * PS)))
    assert (lo, hi) == (-60 * PS, 60 * PS)
    assert [p.outcome for p in points] == [REJECT, CAPTURE]


@pytest.mark.parametrize("wc, bracket", [(100 * PS, (-60 * PS, 120 * PS)), (-100 * PS, (-120 * PS, 60 * PS)),
                                         (200 * PS, (-60 * PS, 240 * PS))])
def test_bracket_widens_until_the_ends_differ(wc, bracket):
    lo, hi, _ = searching.find_bracket(runner(threshold(wc)))
    assert (lo, hi) == bracket


@pytest.mark.parametrize("wc", [250 * PS, -250 * PS])
def test_bracket_past_its_limit_fails(wc):
    run = runner(threshold(wc))
    with pytest.raises(SearchError, match="no flip between"):
        searching.find_bracket(run)
    assert max(abs(s) for deck in run.simulator.decks for s in deck[0]) <= 0.8 * run.bench.phase


def test_reversed_sense_fails():
    with pytest.raises(SearchError, match="reversed"):
        searching.find_bracket(runner(lambda s, group, stop: REJECT if s > 0 else CAPTURE))


# convergence

@pytest.mark.parametrize("wc", [6.695 * PS, -13.37 * PS, 59.9 * PS, 1e-19])
def test_search_converges_on_wc(wc):
    target = 1e-18
    result = searching.search(runner(threshold(wc)), target)
    assert result.lo < wc < result.hi
    assert result.bracket <= target
    assert result.floor == result.bracket
    assert result.floor_reason.startswith("not reached")
    assert result.stages <= searching.stage_cap(120 * PS, target, 1, 2)


def test_batch_search_converges_on_wc():
    wc = 6.695 * PS
    run = runner(threshold(wc))
    result = searching.search(run, 1e-18, size=4, parallel=2)
    assert result.lo < wc < result.hi <= result.lo + 1e-18
    batch = [deck for deck, _ in run.simulator.decks if len(deck) == 4]
    assert batch and all(deck[0] < deck[2] < deck[1] and deck[0] < deck[3] < deck[1] for deck in batch)



@pytest.mark.parametrize("parallel", [1, 2, 3])
def test_search_about_runs_the_given_decks_a_stage(parallel):
    wc = 6.695 * PS
    run = runner(threshold(wc))
    result = searching.search_about(run, wc + 3e-17, 1e-16, 1e-19, size=1, parallel=parallel)
    assert result.lo < wc < result.hi and result.bracket <= 1e-19
    narrowing = run.simulator.decks[2:]
    assert len(narrowing) == result.stages * parallel

# noise floor

def flip_once(wc, at_stage_separation):
    """Threshold at wc, except the first instance at the given separation gets the wrong outcome."""
    seen = []

    def rule(s, group, stop):
        truth = CAPTURE if s > wc else REJECT
        if s == at_stage_separation and not seen:
            seen.append(s)
            return REJECT if truth == CAPTURE else CAPTURE
        return truth
    return rule


@pytest.mark.parametrize("wc, wrong", [(30 * PS, 0), (-30 * PS, 1)])
def test_non_monotonic_single_instance_stops_at_floor(wc, wrong):
    # stage 1 splits (-60, 60) ps at -20 and 20 ps; a wrong lower or upper point gives capture below reject
    inner, _ = searching.stage_separations(-60 * PS, 60 * PS, 1, 2)
    result = searching.search(runner(flip_once(wc, inner[wrong])), 1e-18)
    assert result.stages == 1
    assert result.floor == pytest.approx(120 * PS)
    assert "not monotonic" in result.floor_reason
    assert (result.lo, result.hi) == (-60 * PS, 60 * PS)
    stage = {p.separation: p.outcome for p in result.points if p.stage == 1}
    assert stage == {inner[0]: CAPTURE, inner[1]: REJECT}


@pytest.mark.parametrize("wc, wrong, capture, reject", [
    (0.5 * PS, 0, 0, 1),
    (0.5 * PS, 3, 2, 3),
    (-19 * PS, 2, 1, 2),
    (19 * PS, 1, 1, 2),
])
def test_non_monotonic_across_batch_decks_drops_to_single(wc, wrong, capture, reject):
    # stage 1 at K=4, P=2 puts -36 and 12 ps in deck 0 and -12 and 36 ps in deck 1; the offending
    # pair is capture first then reject in run order in the first two cases, and the reverse after
    inner, groups = searching.stage_separations(-60 * PS, 60 * PS, 4, 2)
    deck_of = {s: index for index, group in enumerate(groups) for s in group[2:]}
    assert inner[capture] < inner[reject]
    assert deck_of[inner[capture]] != deck_of[inner[reject]]

    result = searching.search(runner(flip_once(wc, inner[wrong])), 1e-18, size=4, parallel=2)
    stage = {p.separation: p.outcome for p in result.points if p.stage == 1}
    assert (stage[inner[capture]], stage[inner[reject]]) == (CAPTURE, REJECT)
    assert result.deck_sizes[0] == 4 and set(result.deck_sizes[1:]) == {1}
    assert result.batch_floor == pytest.approx(120 * PS)
    assert "4 instances a deck" in result.batch_floor_reason
    assert result.lo < wc < result.hi


def test_batch_end_that_changes_sides_marks_the_floor():
    wc = 0.5 * PS
    calls = []

    def rule(s, group, stop):
        if len(group) == 4 and s == group[0]:
            calls.append(s)
            if len(calls) == 2:
                return CAPTURE
        return CAPTURE if s > wc else REJECT

    result = searching.search(runner(rule), 1e-18, size=4, parallel=2)
    assert result.deck_sizes[:2] == [4, 1]
    assert "not monotonic" in result.batch_floor_reason


def test_drop_to_single_instance_still_reaches_target():
    wc = 0.5 * PS
    target = 1e-17
    inner, _ = searching.stage_separations(-60 * PS, 60 * PS, 8, 2)
    result = searching.search(runner(flip_once(wc, inner[1])), target, size=8, parallel=2)
    assert result.deck_sizes[0] == 8 and result.deck_sizes[1] == 1
    assert result.bracket <= target


def test_floor_after_drop_is_the_single_instance_one():
    wc = 0.5 * PS
    inner, _ = searching.stage_separations(-60 * PS, 60 * PS, 4, 2)
    result = searching.search(runner(flip_once(wc, inner[0])), 1e-15, size=4, parallel=2)
    assert result.deck_sizes[0] == 4 and result.bracket <= 1e-15
    assert result.floor == result.bracket


# repeated output crossings

EDGE = 912.5 * PS


def crossed(separation, outcome, tout=None, tout_first=None):
    return searching.Point(separation=separation, outcome=outcome, final=0.0, latch=0.0, tout=tout,
                           tlatch_high=None, tlatch_low=None, key="", stage=0, deck_size=1, step=0.5 * PS,
                           stop=0.0, tout_first=tout_first)


def test_crossings_after_the_measured_edge():
    assert crossed(5 * PS, CAPTURE, EDGE + 80 * PS, EDGE + 30 * PS).crossings_after_edge == 2
    assert crossed(5 * PS, CAPTURE, EDGE + 30 * PS, EDGE + 30 * PS).crossings_after_edge == 1
    assert crossed(5 * PS, CAPTURE, EDGE + 30 * PS).crossings_after_edge == 0
    assert crossed(5 * PS, CAPTURE).crossings_after_edge == 0


def test_run_with_a_later_last_crossing_counts_on_its_side():
    wc = 1 * PS
    twice = dict(tout=EDGE + 80 * PS, tout_first=EDGE + 30 * PS)
    assert searching.crossing_counts([crossed(5 * PS, CAPTURE, **twice)], wc) == {CAPTURE: 1, REJECT: 0}
    assert searching.crossing_counts([crossed(-5 * PS, REJECT, **twice)], wc) == {CAPTURE: 0, REJECT: 1}
    # a last crossing at the first is one crossing, and any later one is a repeat
    once = crossed(5 * PS, CAPTURE, EDGE + 30 * PS, EDGE + 30 * PS)
    just_later = crossed(5 * PS, CAPTURE, EDGE + 30 * PS + 1e-18, EDGE + 30 * PS)
    assert searching.crossing_counts([once], wc) == {CAPTURE: 0, REJECT: 0}
    assert searching.crossing_counts([just_later], wc) == {CAPTURE: 1, REJECT: 0}


def test_unresolved_run_never_counts():
    twice = dict(tout=EDGE + 80 * PS, tout_first=EDGE + 30 * PS)
    points = [crossed(5 * PS, UNRESOLVED, **twice), crossed(-5 * PS, UNRESOLVED, **twice)]
    assert searching.crossing_counts(points, 0.0) == {CAPTURE: 0, REJECT: 0}


@pytest.mark.parametrize("captures, rejects", [(2, 1), (1, 2)])
def test_sides_are_counted_apart_in_both_orders(captures, rejects):
    twice = dict(tout=EDGE + 80 * PS, tout_first=EDGE + 30 * PS)
    points = ([crossed((k + 1) * PS, CAPTURE, **twice) for k in range(captures)]
              + [crossed(-(k + 1) * PS, REJECT, **twice) for k in range(rejects)]
              + [crossed(9 * PS, CAPTURE, EDGE + 30 * PS, EDGE + 30 * PS)])
    assert searching.crossing_counts(points, 0.0) == {CAPTURE: captures, REJECT: rejects}


def test_point_from_a_file_without_the_first_crossing_counts_none():
    stored = {"separation": 5 * PS, "outcome": CAPTURE, "final": 0.0, "latch": -0.7, "tout": EDGE + 80 * PS,
              "tlatch_high": EDGE + 40 * PS, "tlatch_low": None, "key": "deck1", "stage": 3, "deck_size": 1,
              "step": 0.5 * PS, "stop": EDGE + 400 * PS}
    point = searching.Point(**stored)
    assert point.tout_first is None
    assert searching.crossing_counts([point], 0.0) == {CAPTURE: 0, REJECT: 0}


def test_runner_reads_the_first_crossing_of_each_instance():
    run = runner(threshold(0.0))
    values = {"final0": 0.0, "latch0": -VDD, "tout0": EDGE + 80 * PS, "tfirst0": EDGE + 30 * PS,
              "final1": VDD, "latch1": VDD}
    first, second = run.points([5 * PS, -5 * PS], values, "deck1", 1, run.bench)
    assert first.tout_first == EDGE + 30 * PS and first.crossings_after_edge == 2
    assert second.tout_first is None and second.crossings_after_edge == 0


def test_fitted_edge_counts_the_tp_run_with_the_fit_runs():
    fit = recovery.SideFit(side=CAPTURE, tau=13 * PS, tau_stderr=0.01 * PS, window=1 * PS, window_spread=0.004,
                           worst_residual=0.0004, worst_distance=1e-16)
    twice = dict(tout=EDGE + 80 * PS, tout_first=EDGE + 30 * PS)
    corner_tau = {"tau_s": 13 * PS, "measured": True, "from_s": 40 * PS, "to_s": 90 * PS, "runs_before": 12,
                  "provisional_stop_after_s": 300 * PS, "stop_after_s": 364 * PS, "late_read_s": 210 * PS,
                  "offset_v": 2e-3, "growth_tau_s": 13.1 * PS}
    spread = {"side": CAPTURE, "spread": 0.001}
    raw = {"wc_s": 0.0, "floor_s": 1e-19, "floor_reason": "", "nearest_s": 1e-17, "fit_start": {}, "stages": 20,
           "bracket_s": 1e-19, "stop_after_s": 400 * PS, "corner_tau": corner_tau, "counts": {"runs": 3},
           "convergence": {"worst_by_figure": {"tp": spread, "tau": spread, "window": spread}},
           "points": [crossed(-5 * PS, REJECT, **twice)], "search_points": [crossed(-6 * PS, REJECT, EDGE, EDGE)],
           "tp_point": crossed(-150 * PS, REJECT, **twice)}
    entry = table.edge_entry(raw, 60 * PS, {CAPTURE: fit, REJECT: fit})
    assert entry["multiple_crossings"] == {CAPTURE: 0, REJECT: 2}


def test_run_on_the_wrong_side_of_wc_never_counts():
    twice = dict(tout=EDGE + 80 * PS, tout_first=EDGE + 30 * PS)
    points = [crossed(5 * PS, REJECT, **twice), crossed(-5 * PS, CAPTURE, **twice)]
    assert searching.crossing_counts(points, 0.0) == {CAPTURE: 0, REJECT: 0}
