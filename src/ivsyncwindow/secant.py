import math
from dataclasses import dataclass, field, replace
from itertools import combinations

from . import decks
from .latch import print_resolution
from .search import CAPTURE, REJECT, UNRESOLVED, Point, Runner, SearchError
from .testbench import SeparationBench

PS = 1e-12
# the differential is read on one grid for every corner: from READ_FIRST after the measured edge,
# READS_PER_OCTAVE reads a doubling of the time, so a read lies within 0.28 tau of any time from
# 16 tau on, whatever tau is, and runs made before tau is known share their reads with later ones
READ_FIRST = 5e-12
READS_PER_OCTAVE = 40
STEP_SHARE = 0.3
LINE_SHARE = 0.15
GROWTH_FROM_TAUS = 2
TAU_FROM_TAUS = 5
LATE_TAUS = 16
# the late read moves earlier, down to this, where the runs near wc leave the line range before 16 tau
LATE_FROM_TAUS = 12
GUIDE_RUNS = 3
LINE_RUNS = 5
FLOOR_MULTIPLE = 1.0
RUN_LIMIT = 40
START = 60e-12
SEED_START = 1e-14
SEED_WIDENING = 10
# the deck places the data edge to about 1e-23 s, so a narrower bracket holds no new separation
NARROWEST = 1e-22
# the corner's tau: the growth of two runs' difference over the later half of the time both stay
# inside the step range, taken once that half starts CORNER_FROM_TAUS tau after the edge and spans
# CORNER_SPAN_TAUS tau, with at least CORNER_READS reads
CORNER_FROM_TAUS = 2
CORNER_SPAN_TAUS = 3
CORNER_READS = 8
# the floor runs, as shares of the late line's linear range either side of its wc
FLOOR_SPREAD = (-0.5, -0.25, 0.25, 0.5)
# the stop time once tau is measured, and the time an unsettled run is given past its own growth
STOP_TAUS = 28
SETTLE_TAUS = 6


class SecantError(SearchError):
    pass


def read_time(index):
    return READ_FIRST * 2 ** (index / READS_PER_OCTAVE)


def read_times(stop_after):
    """Read times after the measured clock edge, from READ_FIRST up to the stop time."""
    if not stop_after >= READ_FIRST:
        raise SecantError(f"stop time {stop_after!r} s after the edge ends before the first read at {READ_FIRST:.0e} s")
    count = int(math.floor(READS_PER_OCTAVE * math.log2(stop_after / READ_FIRST) * (1 + 1e-12))) + 1
    return [read_time(k) for k in range(count)]


def index_at(times, time):
    """The first read at or after time, or None past the last read."""
    for index, value in enumerate(times):
        if value >= time * (1 - 1e-12):
            return index
    return None


def nearest_index(times, time):
    return min(range(len(times)), key=lambda k: abs(times[k] - time))


@dataclass
class SecantBench(SeparationBench):
    """A one-instance separation bench that also reads the master differential on the grid of read_times."""

    @property
    def reads(self):
        return read_times(self.stop_after)

    def deck(self, separations, step=None):
        if len(separations) != 1:
            raise SecantError(f"a secant deck holds one instance, not {len(separations)}")
        separation = separations[0]
        step = step or self.step
        data_mid = self.edge_time - separation
        data_ps = math.floor(data_mid / PS)
        nets = self.cell.nets("clk", "d0", "q0")
        return decks.render(
            "secant.sp.j2", cell=self.name, corner=self.corner, edge=self.edge, options=self.options,
            card=self.card, netlist=self.netlist, side_inputs=self.cell.side_levels(self.corner.vdd),
            clock_pwl=self.clock.points(self.stop), separation=separation, data_ps=data_ps,
            data_rest=data_mid - float(f"{data_ps}e-12"),
            ports=self.cell.port_line(self.ports, nets), tanh_scale=decks.tanh_scale(self.data_slew),
            load=self.load, step=step, stop=self.stop, end=decks.run_end(self.stop, step),
            master=self.cell.master, clock_start=self.clock_start,
            reads=[self.edge_time + time for time in self.reads])

    def expected(self, count):
        names, may_fail = SeparationBench.expected(count)
        return names + [f"diff_{k}" for k in range(len(self.reads))], may_fail


def secant_bench(bench, stop_after=None):
    """The secant bench of a separation bench, with the stop time given or kept."""
    fields = {name: getattr(bench, name) for name in SeparationBench.__dataclass_fields__}
    if stop_after is not None:
        fields["stop_after"] = stop_after
    return SecantBench(**fields)


def differentials(values, count):
    """The master differential at each read of one run; a missing or unreadable read fails by name."""
    series = []
    for k in range(count):
        name = f"diff_{k}"
        if name not in values:
            raise SecantError(f"measure {name} is missing")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SecantError(f"measure {name} is {value!r}, not a number")
        series.append(float(value))
    return series


@dataclass
class Run:
    point: Point
    series: list
    phase: str = ""

    @property
    def separation(self):
        return self.point.separation

    @property
    def outcome(self):
        return self.point.outcome


class SecantRunner(Runner):
    """Runs secant decks one instance a deck.

    Until the corner's tau is known an unsettled instance runs again at twice the stop time, as
    often as doublings allows; once it is known (tau set), an unsettled instance runs once more
    with the time its own differential needs to grow from its last read to the supply at that
    tau, and SETTLE_TAUS tau more for the output, then fails.
    """

    tau = None

    def run_group(self, separations, stage, bench=None):
        bench = bench or self.bench
        expected, may_fail = bench.expected(len(separations))
        values, key = self.simulator.run(bench.deck(separations), bench.files, expected, may_fail, tally=self.tally)
        points = self.points(separations, values, key, stage, bench)
        return [Run(point, differentials(values, len(bench.reads))) for point in points]

    def longer_stop(self, runs, stop_after):
        if self.tau is None:
            return 2 * stop_after
        needed = stop_after
        for run in runs:
            if run.outcome != UNRESOLVED or not run.series:
                continue
            last = run.series[-1]
            growth = math.log(self.bench.corner.vdd / abs(last)) if last else math.log(1e12)
            needed = max(needed, read_time(len(run.series) - 1) + self.tau * (max(growth, 0.0) + SETTLE_TAUS))
        return max(needed, stop_after * (1 + 1 / READS_PER_OCTAVE))


# reading the differential

def exit_index(series, limit):
    """The last read at which a differential lies inside the linear range, or None."""
    for index in range(len(series) - 1, -1, -1):
        if abs(series[index]) <= limit:
            return index
    return None


def read_index(first, second, limit):
    """The latest read at which both differentials lie inside the linear range, or None."""
    for index in range(min(len(first), len(second)) - 1, -1, -1):
        if abs(first[index]) <= limit and abs(second[index]) <= limit:
            return index
    return None


def line_root(first, second, index):
    """Separation at which the straight line through two runs' differentials at one read is zero."""
    near, far = first.series[index], second.series[index]
    if near == far:
        raise SecantError(f"runs at {first.separation:.6e} and {second.separation:.6e} s read equal differentials "
                          f"({near:.6e} V) at read {index}, so their line has no root")
    return first.separation - near * (second.separation - first.separation) / (far - near)


def pair_step(runs, limit, times=None, tau=None):
    """Line root through the two runs that stay inside the linear range longest, at the latest read they share.

    Of the pairs that share that read, the one whose differentials there are smallest is taken.
    Given the read times and tau, the line's slope is carried forward by exp(t / tau) to the
    last read at which the nearer run is still inside the range, and the root is taken from
    that run alone there, where the differential's own offset counts for less. Returns the
    root, the read and the pair, or None where no two runs share a read inside the range.
    """
    best = None
    for first, second in combinations(runs, 2):
        index = read_index(first.series, second.series, limit)
        if index is None:
            continue
        rank = (index, -(abs(first.series[index]) + abs(second.series[index])))
        if best is None or rank > best[0]:
            best = (rank, first, second)
    if best is None:
        return None
    (index, _), first, second = best
    root = line_root(first, second, index)
    if times is None or tau is None or times[index] < GROWTH_FROM_TAUS * tau:
        return root, index, (first, second)
    near = min((first, second), key=lambda run: (-exit_index(run.series, limit), abs(run.series[index])))
    last = exit_index(near.series, limit)
    if last <= index:
        return root, index, (first, second)
    slope = (second.series[index] - first.series[index]) / (second.separation - first.separation)
    grown = slope * math.exp((times[last] - times[index]) / tau)
    return near.separation - near.series[last] / grown, last, (first, second)


def illinois_step(low, high, weights, limit, sign):
    """Regula falsi on the bracket ends at the latest read both share inside the linear range.

    Each end's value is scaled by its weight, which halves every time the other end moves
    again while it stays (the Illinois rule). None where the ends share no such read or
    their values there do not lie on the sides their outcomes give.
    """
    index = read_index(low.series, high.series, limit)
    if index is None:
        return None
    below = sign * low.series[index] * weights[0]
    above = sign * high.series[index] * weights[1]
    if not below < 0 < above:
        return None
    return low.separation + (high.separation - low.separation) * below / (below - above), index


@dataclass
class Line:
    """Least-squares line of the differential against separation at one read, with wc corrected for the offset."""
    index: int
    time: float
    root: float
    slope: float
    floor: float
    separations: list
    residuals: list
    wc: float = 0.0
    offset: float = 0.0
    earlier: int | None = None


def fit_line(separations, values, index, time=0.0):
    count = len(separations)
    if count < 3:
        raise SecantError(f"a line with a residual needs three runs, not {count}")
    mean_s = sum(separations) / count
    mean_v = sum(values) / count
    spread = sum((s - mean_s) ** 2 for s in separations)
    if spread == 0:
        raise SecantError(f"the {count} runs of the line at read {index} share one separation")
    slope = sum((s - mean_s) * (v - mean_v) for s, v in zip(separations, values)) / spread
    if slope == 0:
        raise SecantError(f"the line of {count} runs at read {index} is flat, so it has no root")
    residuals = [(v - mean_v - slope * (s - mean_s)) / slope for s, v in zip(separations, values)]
    # no floor below what the printed differentials resolve
    printed = max(print_resolution(v) for v in values) / abs(slope)
    floor = max(math.sqrt(sum(r * r for r in residuals) / (count - 2)), printed)
    root = mean_s - mean_v / slope
    return Line(index, time, root, slope, floor, list(separations), residuals, wc=root)


def late_line(runs, limit, index, sign, times=None, count=LINE_RUNS, earlier=None):
    """The line at the late read through every run inside the linear range there, or None.

    The same runs are read again at the read earlier (about one tau before; four reads before where
    it is not given), and the two roots give the offset that the
    differential holds at wc: with v = slope * (s - wc) + offset at both reads, wc is where the
    roots would meet at an infinite slope. None where fewer than count runs are inside the
    range, or where a slope has the wrong sense for the capture side, which happens only when
    the runs lie within the noise of one another.
    """
    inside = [run for run in runs if len(run.series) > index and abs(run.series[index]) <= limit]
    if len(inside) < count:
        return None
    separations = [run.separation for run in inside]
    line = fit_line(separations, [run.series[index] for run in inside], index, times[index] if times else 0.0)
    earlier = index - 4 if earlier is None else earlier
    before = fit_line(separations, [run.series[earlier] for run in inside], earlier)
    if sign * line.slope <= 0 or sign * before.slope <= 0 or line.slope == before.slope:
        return None
    line.wc = (line.root * line.slope - before.root * before.slope) / (line.slope - before.slope)
    line.offset = line.slope * (line.wc - line.root)
    line.earlier = earlier
    return line


def contradicting(runs, wc):
    """Distance from wc of the farthest run that resolved to the other side of it, or zero."""
    wrong = [abs(run.separation - wc) for run in runs
             if run.outcome in (CAPTURE, REJECT) and (run.outcome == CAPTURE) != (run.separation > wc)]
    return max(wrong, default=0.0)


def residual_floor(line, low, high):
    """The line's residual, or the distance by which its wc lies outside the bracket, where larger."""
    return max(line.floor, low - line.wc, line.wc - high)


def settled(line, separations, low, high, multiple=FLOOR_MULTIPLE, wrong=0.0):
    """The floor, and whether a run lies within multiple floors of the line's wc, where another run cannot tell more.

    The floor is the line's residual, or the distance by which wc lies outside the bracket, or
    that of the farthest run that resolved to the other side of wc (wrong), where larger, because
    outcomes that contradict the line are noise of that size.
    """
    floor = max(residual_floor(line, low, high), wrong)
    return floor, min(abs(s - line.wc) for s in separations) <= multiple * floor


def growth_tau(first, second, times, earliest, last):
    """tau from the growth of the difference of two runs' differentials between two reads."""
    points = [(times[k], math.log(abs(first.series[k] - second.series[k]))) for k in range(earliest, last + 1)
              if first.series[k] != second.series[k]]
    if len(points) < 3:
        return None
    mean_t = sum(t for t, _ in points) / len(points)
    mean_l = sum(value for _, value in points) / len(points)
    rate = (sum((t - mean_t) * (value - mean_l) for t, value in points) /
            sum((t - mean_t) ** 2 for t, _ in points))
    return 1 / rate if rate > 0 else None


def corner_tau(runs, limit, times):
    """tau of the corner from the two runs that stay inside the step range longest, or None.

    Read together, two runs' differentials differ by the gain times their separation, so the
    offset that both hold drops out and the difference grows as exp(t / tau) while both are
    inside the range. Its growth is fitted over the later half of that time, and it counts once
    the half starts CORNER_FROM_TAUS tau after the edge, spans CORNER_SPAN_TAUS tau and holds
    CORNER_READS reads; of the pairs that qualify, the one that stays inside longest is taken.
    Returns tau, the two runs and the reads fitted.
    """
    best = None
    for first, second in combinations(runs, 2):
        last = read_index(first.series, second.series, limit)
        if last is None or first.separation == second.separation:
            continue
        start = index_at(times, times[last] / 2)
        if start is None or last - start + 1 < CORNER_READS:
            continue
        tau = growth_tau(first, second, times, start, last)
        if tau is None or times[start] < CORNER_FROM_TAUS * tau or times[last] - times[start] < CORNER_SPAN_TAUS * tau:
            continue
        if best is None or last > best[3]:
            best = (tau, first, second, last, start)
    if best is None:
        return None
    tau, first, second, last, start = best
    return tau, (first, second), (start, last)


# the search

@dataclass
class Secant:
    """One search: wc and the floor from the late line, the corner's tau, every run with the step that placed it."""
    cell: str
    corner: str
    edge: str
    tau: float | None
    step_limit: float
    line_limit: float
    prior: float | None = None
    runs: list = field(default_factory=list)
    lo: float | None = None
    hi: float | None = None
    sign: float = 0.0
    line: Line | None = None
    floor: float | None = None
    growth_tau: float | None = None
    wrong: float = 0.0
    tau_from: dict | None = None
    stop_after: float | None = None
    simulator_runs: dict = field(default_factory=dict)
    reason: str = "floor"

    @property
    def wc(self):
        if self.line is not None:
            return self.line.wc
        return None if self.lo is None else 0.5 * (self.lo + self.hi)

    @property
    def read_time(self):
        return self.line.time if self.line else None

    @property
    def separations(self):
        return [run.separation for run in self.runs]

    @property
    def outcomes(self):
        return [run.outcome for run in self.runs]

    @property
    def series(self):
        return [run.series for run in self.runs]

    @property
    def phases(self):
        counts = {}
        for run in self.runs:
            counts[run.phase] = counts.get(run.phase, 0) + 1
        return counts


def label(bench):
    return f"{bench.name} {bench.corner.name} {bench.edge}"


def run_one(runner, separation, phase, found):
    run = runner.run_groups([[separation]], len(found.runs))[0][0]
    run.phase = phase
    found.runs.append(run)
    return run


def find_ends(runner, found, prior):
    """Bracket ends that reject and capture, from plus and minus START, or about a prior wc.

    The end on the wrong side moves out (by 2 from zero, or by SEED_WIDENING from the prior),
    and the run it leaves becomes the other end, so every run is a new separation.
    """
    bench = runner.bench
    centre, reach, grow = (0.0, START, 2.0) if prior is None else (prior, SEED_START, SEED_WIDENING)
    lo, hi = [runs[0] for runs in runner.run_groups([[centre - reach], [centre + reach]], 0)]
    for run in (lo, hi):
        run.phase = "bracket"
        found.runs.append(run)
    while not (lo.outcome == REJECT and hi.outcome == CAPTURE):
        if lo.outcome == CAPTURE and hi.outcome == REJECT:
            raise SecantError(f"{label(bench)}: capture at {lo.separation:.3e} s and reject at {hi.separation:.3e} s; "
                              f"the data sense is reversed")
        reach *= grow
        if reach > 0.8 * bench.phase:
            raise SecantError(f"{label(bench)}: no flip within {0.8 * bench.phase:.3e} s of {centre:.6e} s")
        if lo.outcome == CAPTURE:
            hi, lo = lo, run_one(runner, centre - reach, "bracket", found)
        else:
            lo, hi = hi, run_one(runner, centre + reach, "bracket", found)
    return lo, hi


def orientation(low, high, where):
    """+1 where captures end with a positive differential, -1 where negative."""
    sign = math.copysign(1.0, high.point.latch)
    if math.copysign(1.0, low.point.latch) == sign:
        raise SecantError(f"{where}: the reject at {low.separation:.6e} s and the capture at {high.separation:.6e} s "
                          f"end with the master differential of one sign")
    return sign


def next_step(found, low, high, guide, weights, times):
    def inside(separation):
        return low.separation < separation < high.separation

    if guide is not None and inside(guide.wc):
        return guide.wc, "late"
    pair = pair_step(found.runs, found.step_limit, times, found.tau)
    if pair is not None:
        root = pair[0]
        if inside(root):
            return root, "secant"
        # a root beyond an end puts that end within about the overshoot of wc, so the overshoot is
        # taken back into the bracket; otherwise the far end of a one-sided approach never moves
        reflected = 2 * high.separation - root if root >= high.separation else 2 * low.separation - root
        if inside(reflected):
            return reflected, "reflected"
    illinois = illinois_step(low, high, weights, found.step_limit, found.sign)
    if illinois is not None and inside(illinois[0]):
        return illinois[0], "illinois"
    return 0.5 * (low.separation + high.separation), "bisection"


def grid(bench, runs):
    """Read times that cover the bench's stop time and the longest run made so far."""
    count = max([len(read_times(bench.stop_after))] + [len(run.series) for run in runs])
    return [read_time(k) for k in range(count)]


def measure_tau(runner, found, times):
    """Sets or refines the corner's tau from the runs so far, and the stop time that follows it.

    The first pair that qualifies (corner_tau) sets tau and the stop time; a later pair that stays
    inside the step range longer refines tau, and the stop time then only grows.
    """
    measured = corner_tau(found.runs, found.step_limit, times)
    if measured is None:
        return
    tau, (first, second), (start, last) = measured
    if found.tau_from is not None and times[last] <= found.tau_from["to_s"]:
        return
    first_time = found.tau_from is None
    found.tau = tau
    found.tau_from = {"separations_s": [first.separation, second.separation], "from_s": times[start],
                      "to_s": times[last], "runs_before": len(found.runs),
                      "provisional_stop_after_s": (runner.bench.stop_after if first_time else
                                                   found.tau_from["provisional_stop_after_s"]),
                      "first_tau_s": tau if first_time else found.tau_from["first_tau_s"]}
    runner.tau = tau
    runner.doublings = 1
    runner.keep_longer = False
    if first_time or STOP_TAUS * tau > runner.bench.stop_after:
        runner.bench = replace(runner.bench, stop_after=STOP_TAUS * tau)


def late_reach(found, times, late):
    """Distance from wc over which the differential at the late read stays inside the line range, or None.

    The slope comes from the widest pair of runs that share a read inside the step range from
    GROWTH_FROM_TAUS tau on, carried to the late read by exp(t / tau), because the runs on the late
    line itself may lie within the noise of one another.
    """
    best = None
    for first, second in combinations(found.runs, 2):
        if first.separation == second.separation:
            continue
        index = read_index(first.series, second.series, found.step_limit)
        if index is None or times[index] < GROWTH_FROM_TAUS * found.tau:
            continue
        width = abs(first.separation - second.separation)
        if best is None or width > best[0]:
            best = (width, first, second, index)
    if best is None:
        return None
    _, first, second, index = best
    if first.series[index] == second.series[index]:
        return None
    slope = (second.series[index] - first.series[index]) / (second.separation - first.separation)
    return found.line_limit / abs(slope * math.exp((times[late] - times[index]) / found.tau))


def late_index(runs, limit, times, tau, latest):
    """The late read: the latest read from LATE_FROM_TAUS tau up to latest at which GUIDE_RUNS runs are inside limit.

    Where the runs nearest wc all leave the line range before latest (at tt_0p50v_25c with falling
    data they left it between 14.9 and 16.2 tau, in no order of separation), the line is read
    before they leave. Where no read from LATE_FROM_TAUS tau holds GUIDE_RUNS runs, it is latest.
    """
    earliest = index_at(times, LATE_FROM_TAUS * tau)
    for index in range(latest, (earliest if earliest is not None else latest) - 1, -1):
        if sum(1 for run in runs if len(run.series) > index and abs(run.series[index]) <= limit) >= GUIDE_RUNS:
            return index
    return latest


def noise_line(found, times, latest):
    """The late line at the latest read from GROWTH_FROM_TAUS tau up to latest that holds LINE_RUNS runs, or None."""
    earliest = index_at(times, GROWTH_FROM_TAUS * found.tau) or 0
    for index in range(latest, earliest - 1, -1):
        earlier = nearest_index(times, times[index] - found.tau)
        if earlier >= index:
            continue
        line = late_line(found.runs, found.line_limit, index, found.sign, times, LINE_RUNS, earlier)
        if line is not None:
            return line
    return None


def floor_runs(runner, found, guide, late, times, low, high):
    """Runs spread over the late line's range about the guide's wc; returns the bracket ends they leave.

    Runs the search placed lie within a few floors of one another, where the solver's error is
    nearly the same from run to run, so their residual understates it. FLOOR_SPREAD places runs at
    those shares of the range that the read at LATE_TAUS tau takes as linear (late_reach) either
    side of the wc of the first line through three runs, and the floor is then the residual of
    the line through them all.
    """
    reach = late_reach(found, times, late) or found.line_limit / abs(guide.slope)
    separations = [guide.wc + share * reach for share in FLOOR_SPREAD]
    for group in runner.run_groups([[s] for s in separations], len(found.runs)):
        run = group[0]
        run.phase = "floor"
        found.runs.append(run)
        # a run outside the bracket, or one that contradicts its end, leaves the bracket as it is
        # and counts toward the floor (contradicting)
        if low.separation < run.separation < high.separation:
            if run.outcome == CAPTURE:
                high = run
            else:
                low = run
    return low, high


def search(runner, prior=None, tau=None, run_limit=RUN_LIMIT, spread=True, narrowest=NARROWEST):
    """wc from the master differential, ended at a noise floor measured on the runs themselves.

    Every run is one instance a deck, classified by its outcome at the stop time as in the
    bisection. Its outcome alone moves a bracket end, and every step lies strictly inside the
    bracket.

    tau of the corner is measured by the search itself (corner_tau) unless it is given: until it
    is, an instance that has not settled runs again at twice the stop time, as often as the
    runner's doublings allow, and the steps use no tau. Once it is, the stop time becomes STOP_TAUS
    tau after the edge, and an unsettled instance runs once more from its own growth and then fails.

    The master differential is read on the fixed grid of read_times. Two ranges of it are taken
    as linear in the separation. Steps use STEP_SHARE of the supply (0.21 V at 0.70 V) and the
    late line LINE_SHARE (0.105 V). On DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c the differential's
    even-order term moved the root of two runs placed either side of wc by 3 to 4 % of their
    distance at 0.1 V and by 6 to 8 % at 0.2 to 0.3 V, and its slope divided by exp(t / tau)
    stayed within 4 % from 2 tau to 11 tau after the edge.

    Each step is the first of these that lies inside the bracket:

    * the wc of the late line (below) once three runs are on it,
    * the root of the line through the two runs that stay inside the step range longest, at
      the latest read they share; from 2 tau on, once tau is known, the slope is carried by
      exp(t / tau) to the last read at which the nearer of them is still inside the range and
      the root is taken from that run there,
    * that root reflected about the bracket end it overshoots,
    * regula falsi on the bracket ends with the Illinois halving,
    * the bracket's midpoint.

    The late line is the least-squares line through every run inside the line range at the late
    read (late_index): the first read from LATE_TAUS (16) tau after the edge, or earlier, down to
    LATE_FROM_TAUS tau, where the runs near wc leave the range before. At wc the differential still holds an offset of a
    few millivolts, so the same runs are read again at the read nearest one tau earlier, and wc is
    where the two roots meet for a constant offset. Over 51 runs 2e-21 s apart about wc on the cell
    above (``bench/search_cost.py --scan`` at commit 0eebd7b, reads every tau / 4), the root read at 15 tau lay
    7.7e-20 s (rising data) and 3.6e-20 s (falling data) and the one read at 16 tau 2.8e-20 and
    1.3e-20 s on the reject side of the corrected wc. Sixteen runs at random within 2e-19 s of wc
    scattered about the line by 5.5e-20 s rms with rising data and by 1.3e-20 s rms with falling data.

    The floor is the root-mean-square residual of the late line, referred to the separation
    (n - 2 degrees of freedom), or the distance by which its wc lies outside the bracket where
    that is larger. The search ends once LINE_RUNS (five) runs are on the line and one of them
    lies within FLOOR_MULTIPLE (one) floor of its wc, because a further run there would land
    within the scatter of the runs already made. A bracket that narrows below narrowest (by default
    NARROWEST, 1e-22 s) first also ends the search, with at least that floor, at the wc of the line
    through three runs or, where fewer reached the late read, at the bracket's midpoint: a finer
    step's search about a known wc needs its wc only to a hundredth of the nearest fit distance.

    With spread, four runs go out over the late line's range (floor_runs) as soon as three runs
    are on it, so that the line and its floor rest on runs spread over that range and not only
    on the runs the steps placed within the noise of one another; the search of a finer step
    about a known wc (spread False) keeps the floor of its own runs.
    """
    bench = runner.bench
    where = label(bench)
    found = Secant(bench.name, bench.corner.name, bench.edge, tau, STEP_SHARE * bench.corner.vdd,
                   LINE_SHARE * bench.corner.vdd, prior)
    measuring = tau is None
    if tau is not None:
        runner.tau = tau
    before = dict(runner.tally)

    low, high = find_ends(runner, found, prior)
    found.sign = orientation(low, high, where)
    kept = [0, 0]
    line = None
    while True:
        times = grid(runner.bench, found.runs)
        if measuring:
            measure_tau(runner, found, times)
            times = grid(runner.bench, found.runs)
        guide = None
        if found.tau is not None:
            latest = index_at(times, LATE_TAUS * found.tau)
            if latest is None:
                raise SecantError(f"{where}: the stop time {runner.bench.stop_after:.4e} s after the edge ends before "
                                  f"the late read at {LATE_TAUS} tau ({LATE_TAUS * found.tau:.4e} s)")
            late = late_index(found.runs, found.line_limit, times, found.tau, latest)
            earlier = nearest_index(times, times[late] - found.tau)
            line = late_line(found.runs, found.line_limit, late, found.sign, times, LINE_RUNS, earlier)
            if line is not None:
                floor, done = settled(line, found.separations, low.separation, high.separation,
                                      wrong=contradicting(found.runs, line.wc))
                if done:
                    break
            guide = line or late_line(found.runs, found.line_limit, late, found.sign, times, GUIDE_RUNS, earlier)
            if spread and guide is not None and "floor" not in found.phases:
                low, high = floor_runs(runner, found, guide, latest, times, low, high)
                continue
        if len(found.runs) >= run_limit:
            raise SecantError(f"{where}: {len(found.runs)} runs and still no run within {FLOOR_MULTIPLE:g} floor of "
                              f"the late wc; bracket {low.separation:.9e} to {high.separation:.9e} s"
                              + ("" if found.tau is not None else "; the corner's tau is not measured"))
        if high.separation - low.separation < narrowest:
            # a bracket that narrows first ends the search on the late line, or on a line read earlier
            # (noise_line), or for a finer step on the guide or the bracket's midpoint
            width = high.separation - low.separation
            found.reason = "bracket"
            if spread and line is None:
                # fewer than five runs are inside the line range at the late read: the runs near wc
                # left it early, so the line is read as late as five of them allow, and its residual is
                # the scatter they show; three runs alone give no residual worth the name
                line = noise_line(found, times, latest)
                found.reason = "noise"
                if line is None:
                    raise SecantError(f"{where}: bracket {low.separation:.9e} to {high.separation:.9e} s is narrower "
                                      f"than {narrowest:.1e} s before {LINE_RUNS} runs were inside the line range at "
                                      f"the late read, and no read from {GROWTH_FROM_TAUS} tau holds a line of "
                                      f"{LINE_RUNS} runs, so the search has no floor")
            line = line or guide
            floor = max(settled(line, found.separations, low.separation, high.separation,
                                wrong=contradicting(found.runs, line.wc))[0], narrowest) if line is not None else width
            break
        weights = [0.5 ** max(0, kept[0] - 1), 0.5 ** max(0, kept[1] - 1)]
        separation, phase = next_step(found, low, high, guide, weights, times)
        run = run_one(runner, separation, phase, found)
        if run.outcome == CAPTURE:
            high = run
            kept = [kept[0] + 1, 0]
        else:
            low = run
            kept = [0, kept[1] + 1]

    found.line, found.floor = line, floor
    found.lo, found.hi = low.separation, high.separation
    found.wrong = contradicting(found.runs, found.wc)
    found.stop_after = runner.bench.stop_after
    if line is not None:
        on_line = [run for run in found.runs if run.separation in line.separations]
        first, second = min(on_line, key=lambda r: r.separation), max(on_line, key=lambda r: r.separation)
        earliest = index_at(times, TAU_FROM_TAUS * found.tau)
        last = read_index(first.series, second.series, found.line_limit)
        if earliest is not None and last is not None and last > earliest:
            found.growth_tau = growth_tau(first, second, times, earliest, last)
    found.simulator_runs = {key: runner.tally.get(key, 0) - before.get(key, 0) for key in ("runs", "cached", "run_s")}
    return found


# a converged point

FIT_SIDE_POINTS = 6
FIT_START_FLOORS = 1000
OUTER_LIMIT = 1e-14
REPLACE_ROUNDS = 2


def outer_end(samples, start=0.0, limit=OUTER_LIMIT, agreement=0.01):
    """Farthest distance of a side's kept runs whose master slope is still within agreement of the deepest one.

    The slope between each pair of neighbouring runs from start to limit is the change of master
    crossing per e-fold of distance. Runs nearer than start lie in the noise and are left out.
    Where the runs give fewer than two such slopes, the limit is the end.
    """
    usable = sorted((s for s in samples if start <= s.distance <= limit), key=lambda s: s.distance)
    slopes = []
    for near, far in zip(usable, usable[1:]):
        span = math.log(far.distance / near.distance)
        if span > 0:
            slopes.append((far.distance, (near.resolving - far.resolving) / span))
    if len(slopes) < 2:
        return limit
    deepest = slopes[0][1]
    end = slopes[0][0]
    for distance, slope in slopes[1:]:
        if abs(slope - deepest) > agreement * abs(deepest):
            break
        end = distance
    return end


def spread_distances(start, end, count=FIT_SIDE_POINTS):
    """count distances spread evenly in ln from start to end, both included."""
    if not end > start > 0:
        raise SecantError(f"fit range {start:.3e} to {end:.3e} s is empty")
    return [start * (end / start) ** (k / (count - 1)) for k in range(count)]


def gap_fill(distances, count):
    """count new distances, each at the middle in ln of the widest gap left between the ones given."""
    chosen = sorted(distances)
    added = []
    for _ in range(count):
        if len(chosen) < 2:
            raise SecantError(f"{len(chosen)} distances leave no gap to fill")
        near, far = max(zip(chosen, chosen[1:]), key=lambda pair: pair[1] / pair[0])
        middle = math.sqrt(near * far)
        added.append(middle)
        chosen = sorted(chosen + [middle])
    return added


def six_of(distances, count=FIT_SIDE_POINTS):
    """count of the distances, the nearest and farthest among them, spread as evenly in ln as they allow."""
    ordered = sorted(distances)
    if len(ordered) <= count:
        return ordered
    logs = [math.log(d) for d in ordered]
    targets = [logs[0] + (logs[-1] - logs[0]) * k / (count - 1) for k in range(count)]
    chosen = []
    for target in targets:
        index = min((i for i in range(len(ordered)) if ordered[i] not in chosen), key=lambda i: abs(logs[i] - target))
        chosen.append(ordered[index])
    return sorted(chosen)
