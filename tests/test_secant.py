import math
import random
from concurrent.futures import Future
from dataclasses import dataclass, replace

import pytest

from ivsyncwindow import cells, secant
from ivsyncwindow.kit import Corner
from ivsyncwindow.search import CAPTURE, REJECT, Point
from ivsyncwindow.secant import Run, SecantBench, SecantError

VDD = 0.7
CORNER = Corner("tt_0p70v_25c", "tt", VDD, 25.0)
FLOP = cells.load()["DFFHQNx1_ASAP7_75t_R"]
PS = 1e-12
TAU = 13.6 * PS
LIMIT = secant.STEP_SHARE * VDD
LINE_LIMIT = secant.LINE_SHARE * VDD
READS = secant.read_times(28 * TAU)
LATE = secant.index_at(READS, secant.LATE_TAUS * TAU)
EARLIER = secant.nearest_index(READS, READS[LATE] - TAU)


@dataclass
class Bench:
    """The parts of a secant bench that the search reads; a deck is its separations and stop time."""
    cell: cells.Cell = FLOP
    corner: Corner = CORNER
    edge: str = "rise"
    stop_after: float = 28 * TAU
    step: float = 0.5 * PS
    phase: float = 300 * PS
    edge_time: float = 912.5 * PS
    tau: float = TAU
    files: tuple = ()

    @property
    def name(self):
        return self.cell.name

    @property
    def stop(self):
        return self.edge_time + self.stop_after

    reads = SecantBench.reads

    def deck(self, separations):
        return tuple(separations), self.stop

    def expected(self, count):
        return SecantBench.expected(self, count)


class InlineExecutor:
    def submit(self, function, *args):
        future = Future()
        try:
            future.set_result(function(*args))
        except Exception as error:
            future.set_exception(error)
        return future


def printed(value):
    return float(f"{value:.6e}")


class Differential:
    """A master differential that grows as exp(t / tau) from wc, with an offset, an even-order term and the rails.

    Captures end negative, as on DFFHQNx1_ASAP7_75t_R. Each run's separation is moved by its own
    draw of noise, fixed by a seed, as the solver moves it.
    """

    def __init__(self, wc, offset=2e-3, gain=6.9e16, noise=0.0, seed=7, curvature=0.0):
        self.wc = wc
        self.offset = offset
        self.gain = gain
        self.curvature = curvature
        self.noise = noise
        self.random = random.Random(seed)

    def gain_at(self, time):
        return self.gain * math.exp((time - 15 * TAU) / TAU)

    def series(self, separation, times):
        moved = separation - self.wc + (self.random.gauss(0.0, self.noise) if self.noise else 0.0)
        values = []
        for t in times:
            limited = VDD * math.tanh((self.offset - self.gain_at(t) * moved) / VDD)
            values.append(limited - self.curvature * limited ** 2)
        return values, moved

    def root_at(self, time):
        return self.wc + self.offset / self.gain_at(time)


class Simulator:
    def __init__(self, differential, bench):
        self.differential = differential
        self.bench = bench
        self.executor = InlineExecutor()
        self.decks = []

    def run(self, deck, files, expected, may_fail=(), tally=None):
        separations, stop = deck
        self.decks.append(deck)
        [separation] = separations
        reads = replace(self.bench, stop_after=stop - self.bench.edge_time).reads
        series, moved = self.differential.series(separation, reads)
        capture = moved > 0
        values = {"final0": 0.0 if capture else VDD, "latch0": -VDD if capture else VDD}
        values.update({f"diff_{k}": printed(v) for k, v in enumerate(series)})
        if tally is not None:
            tally["runs"] = tally.get("runs", 0) + 1
        return values, f"deck{len(self.decks)}"


def search(differential, prior=None, run_limit=secant.RUN_LIMIT, tau=TAU, spread=True):
    bench = Bench()
    runner = secant.SecantRunner(bench, Simulator(differential, bench))
    return secant.search(runner, prior, tau, run_limit, spread), runner.bench


def made(separation, series, outcome=CAPTURE):
    point = Point(separation=separation, outcome=outcome, final=0.0, latch=-VDD, tout=None, tlatch_high=None,
                  tlatch_low=None, key="", stage=0, deck_size=1, step=0.5 * PS, stop=0.0)
    return Run(point, list(series))


# the search on synthetic differentials

def test_offset_is_corrected_and_the_root_stays_in_its_bracket():
    wc = 6.671 * PS
    differential = Differential(wc)
    found, bench = search(differential, spread=False)

    # read at 100 ps the offset puts the root 6e-17 s off and read at the late read 1e-20 s off
    assert differential.root_at(100 * PS) - wc > 5e-17
    assert differential.root_at(bench.reads[LATE]) - wc > 5e-21
    assert found.read_time == bench.reads[LATE]
    assert abs(found.line.root - differential.root_at(found.read_time)) < 1e-22
    assert abs(found.wc - wc) < 1e-22
    assert found.line.offset == pytest.approx(2e-3, rel=1e-3)

    # without noise the floor is the deck's resolution, or the print resolution of the differentials
    assert found.floor <= max(secant.NARROWEST, found.line.floor)
    assert found.line.floor < 1e-21
    assert len(found.line.separations) >= secant.GUIDE_RUNS

    lo, hi = None, None
    for run in found.runs:
        if run.phase != "bracket":
            assert lo < run.separation < hi
        if run.outcome == CAPTURE:
            hi = run.separation if hi is None else min(hi, run.separation)
        else:
            lo = run.separation if lo is None else max(lo, run.separation)
    assert (found.lo, found.hi) == (lo, hi)
    assert set(found.phases) <= {"bracket", "bisection", "illinois", "secant", "reflected", "late"}
    assert found.line.earlier == EARLIER
    assert sum(found.phases.values()) == len(found.runs) == len(found.separations) == len(found.series)
    assert found.simulator_runs["runs"] == len(found.runs)
    assert found.growth_tau == pytest.approx(TAU, rel=1e-3)


def test_seeded_search_starts_about_the_prior():
    wc = -3.09 * PS
    found, _ = search(Differential(wc), prior=wc + 2e-15, spread=False)
    assert found.separations[:2] == [wc + 2e-15 - secant.SEED_START, wc + 2e-15 + secant.SEED_START]
    assert found.phases["bracket"] == 2
    assert "bisection" not in found.phases
    assert abs(found.wc - wc) < 1e-22


def test_seed_on_the_wrong_side_widens_one_end():
    wc = 0.0
    found, _ = search(Differential(wc), prior=5e-13)
    bracket = found.separations[:found.phases["bracket"]]
    assert bracket == [5e-13 - 1e-14, 5e-13 + 1e-14, 5e-13 - 1e-13, 5e-13 - 1e-12]
    assert found.outcomes[:4] == [CAPTURE, CAPTURE, CAPTURE, REJECT]


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_noise_sets_the_floor(seed):
    wc = 6.671 * PS
    # the even-order term of the cell's differential, 0.36 / V
    found, _ = search(Differential(wc, noise=6.5e-20, seed=seed, curvature=0.36))
    assert found.phases["floor"] == len(secant.FLOOR_SPREAD)
    assert len(found.line.separations) >= secant.LINE_RUNS
    assert min(abs(s - found.wc) for s in found.separations) <= secant.FLOOR_MULTIPLE * found.floor
    assert 2e-20 < found.floor < 2e-19
    assert abs(found.wc - wc) < 3 * found.floor


def test_search_that_never_settles_fails_by_count():
    with pytest.raises(SecantError, match=r"5 runs and still no run within 1 floor"):
        search(Differential(6.671 * PS), run_limit=5)


def test_unsettled_run_is_run_again_at_twice_the_stop_before_tau_is_known():
    bench = Bench()
    simulator = Simulator(Differential(0.0), bench)
    original = simulator.run

    def slow(deck, *args, **kwargs):
        values, key = original(deck, *args, **kwargs)
        separations, stop = deck
        if separations == (0.0,) and stop < bench.edge_time + 2 * bench.stop_after:
            values["final0"] = 0.5 * VDD
        return values, key

    simulator.run = slow
    runner = secant.SecantRunner(bench, simulator)
    [[run]] = runner.run_groups([[0.0]], 0)
    assert [stop for _, stop in simulator.decks] == [bench.stop, bench.edge_time + 2 * bench.stop_after]
    assert len(run.series) == len(bench.reads) + secant.READS_PER_OCTAVE
    assert run.outcome == REJECT


def test_run_that_never_settles_fails_by_name():
    bench = Bench()
    simulator = Simulator(Differential(0.0), bench)
    original = simulator.run

    def stuck(deck, *args, **kwargs):
        values, key = original(deck, *args, **kwargs)
        values["latch0"] = 0.0
        return values, key

    simulator.run = stuck
    with pytest.raises(secant.SearchError, match=r"settle to neither rail at 2 times the stop time"):
        secant.search(secant.SecantRunner(bench, simulator))


# steps

def steps(runs, sign=-1.0):
    return secant.Secant("cell", "corner", "rise", TAU, LIMIT, LINE_LIMIT, sign=sign, runs=runs)


def test_saturated_pair_falls_back_to_bisection():
    reads = 20
    low = made(-8 * PS, [VDD] * reads, REJECT)
    high = made(60 * PS, [-VDD] * reads)
    assert secant.pair_step([low, high], LIMIT) is None
    assert secant.illinois_step(low, high, [1.0, 1.0], LIMIT, -1.0) is None
    assert secant.next_step(steps([low, high]), low, high, None, [1.0, 1.0], None) == (26 * PS, "bisection")


def test_root_beyond_an_end_is_reflected_into_the_bracket():
    # both runs of the longest pair lie on the capture side, and their root lies 0.5e-15 s above it
    low = made(-1e-15, [0.02, 0.05, 0.3], REJECT)
    high = made(1e-15, [-0.02, -0.05, -0.3])
    near = made(2e-15, [-0.04, -0.001, -0.3])
    nearer = made(2.5e-15, [-0.05, -0.002, -0.3])
    root, index, pair = secant.pair_step([low, high, near, nearer], LIMIT)
    assert (root, index, pair) == (pytest.approx(1.5e-15), 1, (near, nearer))
    separation, phase = secant.next_step(steps([low, high, near, nearer]), low, high, None, [1.0, 1.0], None)
    assert (separation, phase) == (pytest.approx(0.5e-15), "reflected")


def test_root_reflected_past_the_other_end_falls_to_illinois():
    low = made(-1e-15, [0.02, 0.05, 0.3], REJECT)
    high = made(1e-15, [-0.02, -0.05, -0.3])
    near = made(2e-15, [-0.04, -0.001, -0.3])
    nearer = made(2.5e-15, [-0.05, -0.0006, -0.3])
    assert secant.pair_step([low, high, near, nearer], LIMIT)[0] == pytest.approx(3.25e-15)
    found = steps([low, high, near, nearer])
    separation, phase = secant.next_step(found, low, high, None, [1.0, 1.0], None)
    assert (separation, phase) == (pytest.approx(0.0, abs=1e-30), "illinois")

    # the Illinois halving of the end that stayed moves the step toward it
    separation, _ = secant.next_step(found, low, high, None, [1.0, 0.5], None)
    assert separation == pytest.approx(1e-15 / 3)


def test_illinois_needs_the_ends_on_their_own_sides():
    low = made(-1e-15, [0.02, -0.05], REJECT)
    high = made(1e-15, [-0.02, -0.06])
    assert secant.illinois_step(low, high, [1.0, 1.0], LIMIT, -1.0) is None
    assert secant.illinois_step(low, high, [1.0, 1.0], LIMIT, 1.0) is None


def test_slope_is_carried_to_the_nearer_run():
    # a pure exponential: the far run leaves the range first, and the nearer run alone places the root
    bench = Bench()
    differential = Differential(0.0, offset=0.0)
    far = made(2e-16, differential.series(2e-16, bench.reads)[0])
    near = made(-3e-17, differential.series(-3e-17, bench.reads)[0], REJECT)
    shared = secant.read_index(far.series, near.series, LIMIT)
    root, index, _ = secant.pair_step([far, near], LIMIT, bench.reads, TAU)
    assert index == secant.exit_index(near.series, LIMIT) > shared
    assert abs(root) < 1e-2 * 3e-17

    # with an offset the later read lands nearer wc than the read both share
    differential = Differential(0.0, offset=5e-3)
    far = made(2e-16, differential.series(2e-16, bench.reads)[0])
    near = made(-3e-17, differential.series(-3e-17, bench.reads)[0], REJECT)
    plain = secant.pair_step([far, near], LIMIT)[0]
    grown = secant.pair_step([far, near], LIMIT, bench.reads, TAU)[0]
    assert abs(grown) < 0.2 * abs(plain)


GROWTH_READ = secant.index_at(READS, secant.GROWTH_FROM_TAUS * TAU)


@pytest.mark.parametrize("shared, grown", [(GROWTH_READ - 1, False), (GROWTH_READ, True)])
def test_slope_is_carried_only_from_reads_after_the_transient(shared, grown):
    last = GROWTH_READ + 10
    far = made(1e-15, [0.001 * (k + 1) if k <= shared else 0.5 for k in range(last + 5)])
    near = made(1e-16, [0.0001 * (k + 1) if k <= last else 0.5 for k in range(last + 5)])
    _, index, _ = secant.pair_step([far, near], LIMIT, READS, TAU)
    assert index == (last if grown else shared)
    # without tau the root stays at the read both share
    assert secant.pair_step([far, near], LIMIT, READS, None)[1] == shared


def test_equal_values_fail_by_name():
    first = made(1e-15, [0.01, 0.02])
    second = made(2e-15, [0.01, 0.02])
    with pytest.raises(SecantError, match=r"read equal differentials \(2\.000000e-02 V\) at read 1"):
        secant.pair_step([first, second], LIMIT)


@pytest.mark.parametrize("values, message", [
    ({"diff_0": 0.1}, "measure diff_1 is missing"),
    ({"diff_0": 0.1, "diff_1": math.nan}, "measure diff_1 is nan, not a number"),
    ({"diff_0": 0.1, "diff_1": "0.2"}, "measure diff_1 is '0.2', not a number"),
    ({"diff_0": True, "diff_1": 0.2}, "measure diff_0 is True, not a number"),
])
def test_garbled_measure_fails_by_name(values, message):
    with pytest.raises(SecantError, match=message):
        secant.differentials(values, 2)


def test_garbled_measure_from_the_simulator_fails_the_search():
    bench = Bench()
    simulator = Simulator(Differential(0.0), bench)
    original = simulator.run

    def garbled(*args, **kwargs):
        values, key = original(*args, **kwargs)
        del values["diff_7"]
        return values, key

    simulator.run = garbled
    with pytest.raises(SecantError, match="measure diff_7 is missing"):
        secant.search(secant.SecantRunner(bench, simulator))


# read time

@pytest.mark.parametrize("swap", [False, True])
def test_read_is_the_latest_both_share_in_the_linear_range(swap):
    # the far run leaves the range after read 3, the near one after read 5
    far = [0.5, 0.08, 0.09, 0.1, LIMIT * 1.01, 0.5, 0.7]
    near = [0.5, 0.01, 0.02, 0.04, 0.07, LIMIT, 0.3]
    first, second = (near, far) if swap else (far, near)
    assert secant.read_index(first, second, LIMIT) == 3
    assert secant.exit_index(far, LIMIT) == 3
    assert secant.exit_index(near, LIMIT) == 5


@pytest.mark.parametrize("swap", [False, True])
def test_pair_is_the_one_that_stays_longest(swap):
    far = made(1e-14, [0.5, 0.05, 0.2, 0.6])
    near = made(1e-16, [0.5, 0.01, 0.002, 0.02])
    nearer = made(-1e-16, [0.5, 0.01, -0.002, -0.019])
    runs = [far, nearer, near] if swap else [near, far, nearer]
    _, index, pair = secant.pair_step(runs, LIMIT)
    assert index == 3
    assert sorted(run.separation for run in pair) == [-1e-16, 1e-16]


def test_read_grid_is_geometric_and_covers_the_stop_time():
    reads = Bench().reads
    assert reads[0] == secant.READ_FIRST
    assert reads[secant.READS_PER_OCTAVE] == pytest.approx(2 * secant.READ_FIRST)
    assert reads[-1] <= 28 * TAU < reads[-1] * 2 ** (1 / secant.READS_PER_OCTAVE)
    assert Bench().expected(1)[0][-1] == f"diff_{len(reads) - 1}"
    # a read lies within 0.28 tau of any time from 16 tau on, whatever tau is
    for tau in (5 * PS, 13.6 * PS, 700 * PS):
        times = secant.read_times(40 * tau)
        late = secant.index_at(times, 16 * tau)
        assert times[late] - times[late - 1] < 0.28 * tau
    with pytest.raises(SecantError, match="ends before the first read"):
        secant.read_times(0.5 * secant.READ_FIRST)


def test_read_index_picks_the_first_read_at_or_after_a_time_and_none_past_the_last():
    times = [1.0, 2.0, 4.0]
    assert secant.index_at(times, 2.0) == 1
    assert secant.index_at(times, 2.1) == 2
    assert secant.index_at(times, 4.1) is None
    assert secant.nearest_index(times, 2.9) == 1 and secant.nearest_index(times, 3.1) == 2


def test_stop_before_the_late_read_fails():
    bench = Bench(stop_after=(secant.LATE_TAUS - 0.5) * TAU)
    with pytest.raises(SecantError, match="ends before the late read"):
        secant.search(secant.SecantRunner(bench, Simulator(Differential(0.0), bench)), tau=TAU)


# floor rule

def grown_runs(separations, moves, gain=-6.9e16, offset=0.0, wc=0.0):
    """Runs whose differential grows as exp(t / tau), each moved by its own amount of noise."""
    return [made(s, [gain * math.exp((READS[k] - READS[LATE]) / TAU) * (s + move - wc) + offset
                     for k in range(LATE + 1)]) for s, move in zip(separations, moves)]


def noisy_line(amplitude, spacing=1e-19):
    """Five runs 1, 3 and 5 spacings from zero, moved by noise that leaves the line through zero."""
    separations = [-3 * spacing, -spacing, spacing, 3 * spacing, 5 * spacing]
    pattern = [1, -1, -1, 1, 0]
    runs = grown_runs(separations, [amplitude * p for p in pattern], offset=2e-3)
    return secant.late_line(runs, LINE_LIMIT, LATE, -1.0, READS, earlier=EARLIER), separations


def test_floor_is_the_residual_referred_to_the_separation():
    line, _ = noisy_line(3e-20)
    assert line.wc == pytest.approx(0.0, abs=1e-30)
    assert line.root == pytest.approx(2e-3 / 6.9e16)
    assert line.offset == pytest.approx(2e-3)
    assert line.floor == pytest.approx(3e-20 * math.sqrt(4 / 3))


@pytest.mark.parametrize("share, ends", [(0.99, False), (1.01, True)])
def test_floor_rule_either_side_of_its_multiple(share, ends):
    # the nearest run is one spacing from wc, so the search ends once the floor reaches a spacing
    amplitude = share * 1e-19 * math.sqrt(3 / 4) / secant.FLOOR_MULTIPLE
    line, separations = noisy_line(amplitude)
    floor, done = secant.settled(line, separations, -1e-19, 1e-19)
    assert floor == pytest.approx(share * 1e-19 / secant.FLOOR_MULTIPLE)
    assert done is ends


@pytest.mark.parametrize("low, high", [(2e-19, 3e-19), (-3e-19, -2e-19)])
def test_wc_outside_the_bracket_sets_the_floor(low, high):
    line, separations = noisy_line(1e-21)
    floor, done = secant.settled(line, separations, low, high)
    assert floor == pytest.approx(2e-19)
    assert done


def test_line_needs_enough_runs_inside_the_range():
    runs = grown_runs([-1e-18, 1e-19, 1e-18, 1e-17], [0.0, 0.0, 0.0, 0.0])
    assert secant.late_line(runs[:2], LINE_LIMIT, LATE, -1.0, count=3) is None
    assert secant.late_line(runs, LINE_LIMIT, LATE, -1.0, count=4) is None
    line = secant.late_line(runs, LINE_LIMIT, LATE, -1.0, count=3)
    assert line.separations == [-1e-18, 1e-19, 1e-18]


def test_line_is_read_at_the_late_read_alone():
    # the run at 9e-19 s is inside the range one read later only, where the others have left it
    separations = [-3e-19, -1e-19, 1e-19, 3e-19, 5e-19]
    runs = grown_runs(separations, [0.0] * 5, offset=2e-3)
    late = made(-9e-19, [0.5] * (LATE + 1) + [0.01])
    line = secant.late_line(runs + [late], LINE_LIMIT, LATE, -1.0, READS, earlier=EARLIER)
    assert (line.index, line.earlier) == (LATE, EARLIER)
    assert line.time == READS[LATE]
    assert line.separations == separations
    assert line.wc == pytest.approx(0.0, abs=1e-30)


def test_line_of_the_wrong_sense_is_not_used():
    runs = grown_runs([-1e-19, 0.0, 1e-19], [0.0, 0.0, 0.0], gain=6.9e16)
    assert secant.late_line(runs, LINE_LIMIT, LATE, -1.0, count=3) is None
    assert secant.late_line(runs, LINE_LIMIT, LATE, 1.0, count=3) is not None


def test_flat_line_fails_by_name():
    with pytest.raises(SecantError, match="is flat"):
        secant.fit_line([1e-19, 2e-19, 3e-19], [0.01, 0.01, 0.01], LATE)
    with pytest.raises(SecantError, match="needs three runs"):
        secant.fit_line([1e-19, 2e-19], [0.01, 0.02], LATE)


# outer end and fit distances

def law_samples(distances, tau=13.6e-12, bend_from=None, bend=0.0):
    """Master crossings on a law of slope tau, bending by bend of tau per e-fold past bend_from."""
    from ivsyncwindow.recovery import Sample

    samples = []
    for distance in distances:
        crossing = 100e-12 - tau * math.log(distance / 1e-18)
        if bend_from is not None and distance > bend_from:
            crossing += bend * tau * math.log(distance / bend_from)
        samples.append(Sample(distance, crossing, distance, None))
    return samples


def test_outer_end_is_the_last_run_on_the_deepest_slope():
    samples = law_samples([1e-18, 1e-17, 1e-16, 1e-15, 1e-14], bend_from=1e-16, bend=0.05)
    assert secant.outer_end(samples) == pytest.approx(1e-16)


def test_outer_end_just_inside_and_just_past_one_percent():
    inside = law_samples([1e-18, 1e-17, 1e-16, 1e-15], bend_from=1e-16, bend=0.0099)
    past = law_samples([1e-18, 1e-17, 1e-16, 1e-15], bend_from=1e-16, bend=0.0101)
    assert secant.outer_end(inside) == pytest.approx(1e-15)
    assert secant.outer_end(past) == pytest.approx(1e-16)


def test_outer_end_with_too_few_runs_is_the_limit():
    assert secant.outer_end(law_samples([1e-17, 1e-15])) == secant.OUTER_LIMIT
    assert secant.outer_end(law_samples([1e-17, 1e-15, 1e-12])) == secant.OUTER_LIMIT


def test_spread_distances_are_even_in_ln_and_keep_both_ends():
    distances = secant.spread_distances(1e-18, 1e-13)
    assert len(distances) == secant.FIT_SIDE_POINTS
    assert distances[0] == pytest.approx(1e-18) and distances[-1] == pytest.approx(1e-13)
    ratios = [b / a for a, b in zip(distances, distances[1:])]
    assert max(ratios) == pytest.approx(min(ratios))


@pytest.mark.parametrize("start, end", [(1e-15, 1e-15), (1e-14, 1e-15), (0.0, 1e-15)])
def test_empty_fit_range_fails(start, end):
    with pytest.raises(secant.SecantError, match="is empty"):
        secant.spread_distances(start, end)


def test_outer_end_leaves_out_runs_nearer_than_the_fit_start():
    noisy = law_samples([5e-20, 1e-19]) + law_samples([1e-18, 1e-17, 1e-16, 1e-15], bend_from=1e-16, bend=0.05)
    noisy[0].resolving += 3e-12
    assert secant.outer_end(noisy, start=1e-18) == pytest.approx(1e-16)


def test_six_of_keeps_both_ends_and_spreads_in_ln():
    distances = [1e-18 * 10 ** (k / 4) for k in range(17)]
    chosen = secant.six_of(distances)
    assert len(chosen) == 6 and chosen[0] == distances[0] and chosen[-1] == distances[-1]
    assert secant.six_of(distances[:4]) == distances[:4]


def test_gap_fill_splits_the_widest_gaps_first():
    added = secant.gap_fill([1e-18, 1e-17, 1e-14], 2)
    assert added[0] == pytest.approx(math.sqrt(1e-17 * 1e-14))
    assert added[1] == pytest.approx(math.sqrt(1e-17 * math.sqrt(1e-17 * 1e-14)))
    with pytest.raises(secant.SecantError, match="no gap"):
        secant.gap_fill([1e-18], 1)


# the corner's tau

def growing(separation, tau=TAU, gain=1e10, offset=2e-3, transient=0.0):
    """A run whose differential grows as exp(t / tau) from its separation, with a faster start of transient."""
    series = []
    for t in READS:
        value = offset + gain * math.exp(t / tau + transient * math.exp(-t / (3 * PS))) * separation
        series.append(max(-VDD, min(VDD, value)))
    return made(separation, series, CAPTURE if separation > 0 else REJECT)


def test_corner_tau_comes_from_the_growth_of_two_runs_difference():
    # the offset both runs hold drops out of their difference, and the early transient is left out
    runs = [growing(1e-15, transient=0.5), growing(-1e-15, transient=0.5)]
    tau, pair, (start, last) = secant.corner_tau(runs, LIMIT, READS)
    assert tau == pytest.approx(TAU, rel=1e-3)
    assert READS[start] >= secant.CORNER_FROM_TAUS * tau
    assert READS[last] - READS[start] >= secant.CORNER_SPAN_TAUS * tau


@pytest.mark.parametrize("order", [0, 1])
def test_corner_tau_takes_the_pair_that_stays_inside_longest(order):
    near = [growing(1e-16), growing(-1e-16)]
    far = [growing(3e-14, tau=1.2 * TAU), growing(2e-14, tau=1.2 * TAU)]
    runs = near + far if order else far + near
    tau, pair, _ = secant.corner_tau(runs, LIMIT, READS)
    assert sorted(run.separation for run in pair) == [-1e-16, 1e-16]
    assert tau == pytest.approx(TAU, rel=1e-3)


def test_corner_tau_waits_for_a_pair_that_stays_inside_long_enough():
    # inside the step range until about 5 tau: the later half starts before 2 tau or spans less than 3 tau
    runs = [growing(2e-13), growing(-2e-13)]
    assert secant.corner_tau(runs, LIMIT, READS) is None
    assert secant.corner_tau([growing(1e-16)], LIMIT, READS) is None


class Stub:
    def __init__(self, stop_after):
        self.bench = Bench(stop_after=stop_after)
        self.tau, self.doublings, self.keep_longer = None, 7, True


def test_tau_is_refined_by_a_longer_pair_and_the_stop_only_grows():
    found = steps([growing(3e-15), growing(-3e-15)])
    found.tau, found.tau_from = None, None
    runner = Stub(300 * PS)
    secant.measure_tau(runner, found, READS)
    assert found.tau == pytest.approx(TAU, rel=1e-3)
    assert runner.bench.stop_after == pytest.approx(secant.STOP_TAUS * found.tau)
    assert (runner.doublings, runner.keep_longer, runner.tau) == (1, False, found.tau)
    first, stop = found.tau, runner.bench.stop_after

    # a pair inside the range for longer refines tau; with a smaller tau the stop stays
    found.runs += [growing(1e-17, tau=0.9 * TAU), growing(-1e-17, tau=0.9 * TAU)]
    secant.measure_tau(runner, found, READS)
    assert found.tau == pytest.approx(0.9 * TAU, rel=1e-3)
    assert runner.bench.stop_after == stop
    assert found.tau_from["first_tau_s"] == first

    # a pair that leaves the range sooner changes nothing, whatever its tau
    found.runs += [growing(5e-15, tau=1.2 * TAU), growing(-5e-15, tau=1.2 * TAU)]
    secant.measure_tau(runner, found, READS)
    assert found.tau == pytest.approx(0.9 * TAU, rel=1e-3)

    # a longer pair with a larger tau lengthens the stop
    found.runs += [growing(1e-18, tau=1.05 * TAU), growing(-1e-18, tau=1.05 * TAU)]
    secant.measure_tau(runner, found, READS)
    assert found.tau == pytest.approx(1.05 * TAU, rel=1e-3)
    assert runner.bench.stop_after == pytest.approx(secant.STOP_TAUS * found.tau)


def test_unsettled_run_after_tau_gets_the_time_its_own_growth_needs():
    runner = secant.SecantRunner(Bench(), None)
    runner.tau = TAU
    stuck = made(0.0, [1e-3] * len(READS), "unresolved")
    needed = READS[-1] + TAU * (math.log(VDD / 1e-3) + secant.SETTLE_TAUS)
    assert runner.longer_stop([stuck], 28 * TAU) == pytest.approx(needed)
    # a run that would settle sooner than the stop still runs a little longer
    early = made(0.0, [0.5 * VDD] * 10, "unresolved")
    assert runner.longer_stop([early], 28 * TAU) == pytest.approx(28 * TAU * (1 + 1 / secant.READS_PER_OCTAVE))
    runner.tau = None
    assert runner.longer_stop([stuck], 28 * TAU) == 56 * TAU


def test_late_reach_carries_the_widest_pairs_slope_to_the_late_read():
    differential = Differential(0.0, offset=0.0)
    runs = [made(s, differential.series(s, READS)[0], CAPTURE if s > 0 else REJECT) for s in (-1e-15, 1e-15, 1e-19)]
    found = steps(runs)
    reach = secant.late_reach(found, READS, LATE)
    assert reach == pytest.approx(LINE_LIMIT / (differential.gain_at(READS[LATE])), rel=0.02)
    # no pair shares a read inside the range after 2 tau
    assert secant.late_reach(steps([made(-1e-12, [VDD] * 300, REJECT), made(1e-12, [-VDD] * 300)]), READS, LATE) is None


def test_narrow_bracket_without_a_late_line_ends_at_its_midpoint():
    wc = 1.5 * PS
    bench = Bench()
    runner = secant.SecantRunner(bench, Simulator(Differential(wc), bench))
    coarse = secant.search(runner, prior=wc + 3e-16, tau=TAU, spread=False, narrowest=1.5e-14)
    assert coarse.reason == "bracket"
    assert coarse.line is None
    assert coarse.wc == pytest.approx(0.5 * (coarse.lo + coarse.hi))
    assert coarse.floor == coarse.hi - coarse.lo < 1.5e-14


# runs on the wrong side

@pytest.mark.parametrize("order", [0, 1])
def test_contradicting_gives_the_farthest_wrong_run_in_either_order(order):
    near = made(2e-20, [0.0], REJECT)
    far = made(-5e-20, [0.0], CAPTURE)
    runs = [near, far] if order else [far, near]
    assert secant.contradicting(runs + [made(1e-19, [0.0]), made(-1e-19, [0.0], REJECT)], 0.0) == 5e-20
    assert secant.contradicting([made(1e-19, [0.0])], 0.0) == 0.0


def test_wrong_run_sets_the_floor_just_past_the_residual():
    line, separations = noisy_line(1e-21)
    below = secant.settled(line, separations, -1e-19, 1e-19, wrong=0.99 * line.floor)[0]
    above = secant.settled(line, separations, -1e-19, 1e-19, wrong=1.01 * line.floor)[0]
    assert below == line.floor and above == 1.01 * line.floor


# the late read

def leaving(separation, exit_time):
    """A run inside the line range until exit_time, then at the rail."""
    return made(separation, [0.01 if t <= exit_time else VDD for t in READS])


def test_late_read_moves_before_the_runs_near_wc_leave_the_line_range():
    latest = LATE
    runs = [leaving(s, 14.9 * TAU) for s in (-1e-21, 1e-21, 2e-21)] + [leaving(5e-21, 15.5 * TAU)]
    index = secant.late_index(runs, LINE_LIMIT, READS, TAU, latest)
    assert READS[index] <= 14.9 * TAU < READS[index + 1]
    # with three runs inside at 16 tau it is the read at 16 tau
    runs += [leaving(s, 17 * TAU) for s in (-2e-21, 3e-21, 4e-21)]
    assert secant.late_index(runs, LINE_LIMIT, READS, TAU, latest) == latest


def test_late_read_never_moves_before_its_earliest():
    runs = [leaving(s, 8 * TAU) for s in (-1e-21, 1e-21, 2e-21)]
    assert secant.late_index(runs, LINE_LIMIT, READS, TAU, LATE) == LATE


def drifting_simulator(bench, leave_taus):
    """Every run leaves the line range leave_taus tau after the edge, whatever its separation."""
    simulator = Simulator(Differential(0.0), bench)
    original = simulator.run

    def drifting(deck, *args, **kwargs):
        values, key = original(deck, *args, **kwargs)
        for k, t in enumerate(bench.reads):
            if t > leave_taus * TAU:
                values[f"diff_{k}"] = math.copysign(VDD, values[f"diff_{k}"] or 1.0)
        return values, key

    simulator.run = drifting
    return simulator


def test_search_whose_runs_leave_the_range_early_ends_on_a_line_read_before_they_leave():
    bench = Bench()
    found = secant.search(secant.SecantRunner(bench, drifting_simulator(bench, 8)), tau=TAU, run_limit=120)
    assert found.reason == "noise"
    assert found.line.time <= 8 * TAU
    assert len(found.line.separations) >= secant.LINE_RUNS
    assert abs(found.wc) <= 3 * found.floor


def test_search_without_any_line_before_the_runs_leave_fails():
    bench = Bench()
    with pytest.raises(SecantError, match="so the search has no floor"):
        secant.search(secant.SecantRunner(bench, drifting_simulator(bench, 1.5)), tau=TAU, run_limit=120)
