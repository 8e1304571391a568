import math
from dataclasses import dataclass, field, replace

CAPTURE = "capture"
REJECT = "reject"
UNRESOLVED = "unresolved"


class SearchError(Exception):
    pass


@dataclass
class Point:
    separation: float
    outcome: str
    final: float
    latch: float
    tout: float | None
    tlatch_high: float | None
    tlatch_low: float | None
    key: str
    stage: int
    deck_size: int
    step: float
    stop: float
    # first output crossing after the measured clock edge starts, where one was measured
    tout_first: float | None = None

    @property
    def crossings_after_edge(self):
        """Output crossings after the measured edge starts: 0, 1, or 2 for two or more."""
        if self.tout_first is None:
            return 0
        return 2 if self.tout is not None and self.tout > self.tout_first else 1


@dataclass
class Search:
    cell: str
    corner: str
    edge: str
    lo: float
    hi: float
    points: list = field(default_factory=list)
    stages: int = 0
    floor: float | None = None
    floor_reason: str = ""
    batch_floor: float | None = None
    batch_floor_reason: str = ""
    deck_sizes: list = field(default_factory=list)

    @property
    def bracket(self):
        return self.hi - self.lo

    @property
    def wc(self):
        return 0.5 * (self.lo + self.hi)


def classify(final, latch, vdd, new_output):
    old_output = vdd - new_output
    if abs(latch) < 0.8 * vdd:
        return UNRESOLVED
    if abs(final - new_output) < 0.1 * vdd:
        return CAPTURE
    if abs(final - old_output) < 0.1 * vdd:
        return REJECT
    return UNRESOLVED


def crossing_counts(points, wc):
    """Runs per side whose output crossed half the supply more than once after the measured edge started.

    Tr of such a run is its last crossing. Unresolved runs are never counted, because they are never
    classified, and neither is a run that resolved to the other side of wc, which no side's fit reads.
    """
    counts = {CAPTURE: 0, REJECT: 0}
    for point in points:
        side = CAPTURE if point.separation > wc else REJECT
        if point.outcome == side and point.crossings_after_edge > 1:
            counts[side] += 1
    return counts


def monotonic(outcomes):
    """Outcomes ordered by separation must be rejects followed by captures."""
    seen_capture = False
    for outcome in outcomes:
        if outcome == CAPTURE:
            seen_capture = True
        elif outcome == REJECT and seen_capture:
            return False
    return True


def stage_separations(lo, hi, size, parallel):
    """New separations of one stage, and how they are split into decks."""
    if size == 1:
        count = parallel
        inner = [lo + (hi - lo) * (k + 1) / (count + 1) for k in range(count)]
        return inner, [[s] for s in inner]
    if size < 3:
        raise SearchError("a batch deck needs at least three instances: both bracket ends and one new separation")
    count = parallel * (size - 2)
    inner = [lo + (hi - lo) * (k + 1) / (count + 1) for k in range(count)]
    groups = [[lo, hi] + inner[d::parallel] for d in range(parallel)]
    return inner, groups


def shrink_factor(size, parallel):
    return (parallel if size == 1 else parallel * (size - 2)) + 1


def stage_cap(start, target, size, parallel, margin=4):
    return int(math.ceil(math.log(start / target) / math.log(shrink_factor(size, parallel)))) + margin


class Runner:
    """Runs separation decks of one bench and turns measures into points."""

    def __init__(self, bench, simulator):
        self.bench = bench
        self.simulator = simulator
        self.new_output = bench.cell.new_output_level(bench.edge, bench.corner.vdd)
        self.tally = {}
        self.doublings = 1
        self.keep_longer = False

    def run_group(self, separations, stage, bench=None):
        bench = bench or self.bench
        expected, may_fail = bench.expected(len(separations))
        values, key = self.simulator.run(bench.deck(separations), bench.files, expected, may_fail, tally=self.tally)
        return self.points(separations, values, key, stage, bench)

    def submit_group(self, separations, stage, bench=None):
        return self.simulator.executor.submit(self.run_group, separations, stage, bench)

    def points(self, separations, values, key, stage, bench):
        points = []
        vdd = bench.corner.vdd
        for index, separation in enumerate(separations):
            final = values[f"final{index}"]
            latch = values[f"latch{index}"]
            points.append(Point(
                separation=separation, outcome=classify(final, latch, vdd, self.new_output),
                final=final, latch=latch, tout=values.get(f"tout{index}"),
                tlatch_high=values.get(f"tlatchp{index}"), tlatch_low=values.get(f"tlatchn{index}"),
                tout_first=values.get(f"tfirst{index}"), key=key, stage=stage, deck_size=len(separations),
                step=bench.step, stop=bench.stop))
        return points

    def longer_stop(self, points, stop_after):
        """The stop time at which a deck with an unresolved instance runs again."""
        return 2 * stop_after

    def run_groups(self, groups, stage):
        """Run decks side by side; a deck with an unresolved instance runs again at a longer stop time."""
        futures = [self.submit_group(group, stage) for group in groups]
        results = [future.result() for future in futures]
        for index, points in enumerate(results):
            stop_after = self.bench.stop_after
            for _ in range(self.doublings):
                if not any(p.outcome == UNRESOLVED for p in points):
                    break
                stop_after = self.longer_stop(points, stop_after)
                points = self.run_group(groups[index], stage, replace(self.bench, stop_after=stop_after))
            if any(p.outcome == UNRESOLVED for p in points):
                bad = [f"{p.separation:.6e}" for p in points if p.outcome == UNRESOLVED]
                raise SearchError(f"{self.bench.name} {self.bench.corner.name} {self.bench.edge}: "
                                  f"instances at separations {', '.join(bad)} s settle to neither rail "
                                  f"at {stop_after / self.bench.stop_after:g} times the stop time")
            if self.keep_longer:
                self.bench = replace(self.bench, stop_after=stop_after)
            results[index] = points
        return results


def find_bracket(runner, start=60e-12, limit=None):
    limit = limit or 0.8 * runner.bench.phase
    lo, hi = -start, start
    while True:
        points = [p for group in runner.run_groups([[lo], [hi]], 0) for p in group]
        outcomes = [p.outcome for p in points]
        if outcomes == [REJECT, CAPTURE]:
            return lo, hi, points
        if outcomes == [CAPTURE, REJECT]:
            raise SearchError(f"{runner.bench.name}: capture at {lo:.3e} s and reject at {hi:.3e} s; "
                              f"the data sense is reversed")
        if max(abs(lo), hi) * 2 > limit:
            raise SearchError(f"{runner.bench.name} {runner.bench.corner.name} {runner.bench.edge}: no flip "
                              f"between {lo:.3e} and {hi:.3e} s")
        if outcomes[0] == CAPTURE:
            lo *= 2
        else:
            hi *= 2


def search(runner, target, size=1, parallel=2, batch_floor=None):
    """Find a bracket around wc and narrow it until it is below target, the floor or the stage cap."""
    bench = runner.bench
    lo, hi, points = find_bracket(runner)
    result = Search(bench.name, bench.corner.name, bench.edge, lo, hi, points=list(points))
    return narrow(runner, result, target, size, parallel, batch_floor)


def narrow(runner, result, target, size=1, parallel=2, batch_floor=None):
    """Shrink a bracket whose ends reject and capture, keeping every point in result."""
    stage = result.stages
    cap = stage + stage_cap(result.bracket, target, size, parallel)
    result.floor = None
    while result.bracket > target and stage < cap:
        stage += 1
        deck_size = size if size == 1 or batch_floor is None or result.bracket > batch_floor else 1
        _, groups = stage_separations(result.lo, result.hi, deck_size, parallel)
        results = runner.run_groups(groups, stage)
        result.deck_sizes.append(deck_size)
        stage_points = [p for group in results for p in group]
        result.points.extend(stage_points)

        # bracket ends keep their outcomes, and each deck and the whole stage stay monotonic
        known = {result.lo: REJECT, result.hi: CAPTURE}
        consistent = True
        for group_points in results:
            for point in group_points:
                if point.separation in known and point.outcome != known[point.separation]:
                    consistent = False
            if not monotonic([p.outcome for p in sorted(group_points, key=lambda p: p.separation)]):
                consistent = False
        merged = sorted([(s, o) for s, o in known.items()] +
                        [(p.separation, p.outcome) for p in stage_points if p.separation not in known])
        if not monotonic([o for _, o in merged]):
            consistent = False

        if not consistent:
            reason = f"outcomes not monotonic in separation at stage {stage} ({deck_size} instances a deck)"
            if deck_size > 1:
                # the batch floor is reached: go on with one instance a deck and a cap for that shrink
                result.batch_floor = result.bracket
                result.batch_floor_reason = reason
                size = 1
                batch_floor = result.bracket
                cap = stage + stage_cap(result.bracket, target, 1, parallel)
                continue
            result.floor = result.bracket
            result.floor_reason = reason
            break

        for (s1, o1), (s2, o2) in zip(merged, merged[1:]):
            if o1 == REJECT and o2 == CAPTURE:
                result.lo, result.hi = s1, s2
                break

    result.stages = stage
    if result.floor is None:
        result.floor = result.bracket
        if result.bracket > target:
            result.floor_reason = f"stage cap of {cap} reached above the target bracket"
        else:
            result.floor_reason = "not reached: outcomes stayed monotonic down to the final bracket"
    return result


def search_about(runner, centre, start, target, size=1, parallel=2, limit=1e-12):
    """A fresh search whose first bracket is centre ± start, widened by decades until its ends straddle the flip."""
    points = []
    while True:
        lo, hi = centre - start, centre + start
        ends = [p for group in runner.run_groups([[lo], [hi]], 0) for p in group]
        points.extend(ends)
        if [p.outcome for p in ends] == [REJECT, CAPTURE]:
            break
        start *= 10
        if start > limit:
            raise SearchError(f"{runner.bench.name} {runner.bench.corner.name} {runner.bench.edge}: at step "
                              f"{runner.bench.step:.4e} s wc lies more than {limit:.1e} s from {centre:.6e} s")
    found = Search(runner.bench.name, runner.bench.corner.name, runner.bench.edge, lo, hi, points=points)
    return narrow(runner, found, target, size, parallel)
