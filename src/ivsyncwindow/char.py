import math
import time

from . import recovery, secant
from .search import CAPTURE, REJECT
from .secant import FIT_SIDE_POINTS, SecantError

PS = 1e-12
# the fit starts FIT_START_FLOORS floors of the search out from wc, or BRANCH_MARGIN times the
# distance of a run that resolved to the other side of wc where that is farther (see doc/method.rst)
FIT_START_FLOORS = secant.FIT_START_FLOORS
BRANCH_MARGIN = 100
# where the half and the quarter step both fail their own fit, the fit starts this much farther out, once
FINER_RETRY = 10
REPLACE_ROUNDS = secant.REPLACE_ROUNDS
# a finer step's search ends once its bracket is this share of the nearest fit distance, where a
# wc error of half the bracket moves the nearest crossing by half a percent of tau
FINER_SHARE = 1e-2
# a side's window starts at the nearest point from which it spans a decade
WINDOW_SPAN = 10.0
# a fit start at or past the outer end gets a window this wide
OUTER_SPAN = 100.0


def latch_sign(points, wc):
    signs = {math.copysign(1.0, p.latch) for p in points if p.outcome == CAPTURE}
    if len(signs) != 1:
        raise recovery.FitError("captured instances end with the master latch on both sides")
    return signs.pop()


def output_side(bench):
    """The side that carries the normal output edge, where Tp is read."""
    return bench.cell.output_side(bench.edge)


def resolving_side(bench):
    """The side whose output crossing follows the resolution, where the output's Tr is read."""
    return bench.cell.resolving_side(bench.edge)


def references(bench):
    return {side: bench.cell.reference(bench.edge, side) for side in (CAPTURE, REJECT)}


def samples_of(bench, points, wc, sign):
    return recovery.resolving_samples(points, wc, bench.edge_time, bench.clock_start, sign, resolving_side(bench),
                                      references(bench))


def tp_of(bench, point):
    side = output_side(bench)
    return recovery.tp_of(point, bench.edge_time, side, bench.cell.reference(bench.edge, side))


def far_separation(bench, wc):
    """Separation of the Tp point, half a clock phase from wc on the side that carries the output edge."""
    return wc + bench.phase / 2 if output_side(bench) == CAPTURE else wc - bench.phase / 2


def fit_edge(bench, points, wc, nearest, tp_point, label, short=None):
    tp = tp_of(bench, tp_point)
    sign = latch_sign(points, wc)
    samples = samples_of(bench, points, wc, sign)
    fits, errors = recovery.fit_sides(samples[CAPTURE], samples[REJECT], tp, label, resolving_side(bench), nearest)
    messages = []
    for error in errors:
        messages.append(str(error))
        if short is not None and isinstance(error, recovery.TooFewPoints):
            short[error.side] = error.samples
    return tp, fits, messages, samples, sign


def cpu_seconds(simulator, points):
    """ngspice seconds of the runs behind points, read from their cache entries, cached or fresh; None where unknown."""
    cache = getattr(simulator, "cache", None)
    if cache is None:
        return None
    total = 0.0
    for point in points:
        entry = cache.get(point.key)
        if entry is None or "run_s" not in entry:
            return None
        total += entry["run_s"]
    return total


def run_distances(runner, wc, distances, phase, stage, strict=True):
    """One run at each distance either side of wc, each checked to resolve to its own side unless strict is False."""
    separations = [(CAPTURE, wc + d) for d in distances[CAPTURE]] + [(REJECT, wc - d) for d in distances[REJECT]]
    groups = runner.run_groups([[s] for _, s in separations], stage)
    runs = []
    for (side, separation), group in zip(separations, groups):
        run = group[0]
        run.phase = phase
        if run.outcome != side and (strict or run.outcome not in (CAPTURE, REJECT)):
            raise SecantError(f"{secant.label(runner.bench)} at step {runner.bench.step:.4e} s: run "
                              f"{separation - wc:+.3e} s from wc gave {run.outcome}")
        runs.append(run)
    return runs


def located(bench, simulator, divisor=1, prior=None, tau=None, stop_after=None, doublings=1):
    """The secant search and the Tp run of one step: the runner, the search and the Tp run.

    Without tau the search measures the corner's own (secant.search); the stop time starts at
    stop_after or the bench's and, until tau is known, doubles up to doublings times.
    """
    stepped = bench.with_step(bench.step / divisor) if divisor != 1 else bench
    runner = secant.SecantRunner(secant.secant_bench(stepped, stop_after), simulator)
    runner.doublings = doublings
    runner.keep_longer = tau is None
    found = secant.search(runner, prior=prior, tau=tau)
    tp_run = runner.run_groups([[far_separation(stepped, found.wc)]], len(found.runs))[0][0]
    tp_run.phase = "tp"
    return runner, found, tp_run


def fit_start(found, start_floors=FIT_START_FLOORS):
    """The fit start: start_floors times the floor left when runs on the wrong side of wc are set aside, or
    BRANCH_MARGIN times the farthest such run's distance, whichever is farther.

    A run that resolves to the other side of wc lies on a second branch of the cell's response, not
    in the scatter that the floor measures, so it moves the fit start as the bisection method's
    contradicting fit points did, a hundred times its distance out.
    """
    if found.reason == "noise":
        # outcomes near wc that fall in no order of separation are scatter, not a second branch
        return start_floors * found.floor
    scatter = found.floor if found.wrong < found.floor else (
        secant.residual_floor(found.line, found.lo, found.hi) if found.line is not None else 0.0)
    return max(start_floors * scatter, BRANCH_MARGIN * found.wrong)


def fits_law(window):
    """Whether tau fits the window's master crossings with no residual past the fit's own bound."""
    if len(window) < recovery.MIN_POINTS:
        return True
    try:
        recovery.fit_tau(window, "side", "window")
    except recovery.FitError:
        return False
    return True


def side_window(samples, span=WINDOW_SPAN):
    """The fit's window of one side: the window of the nearest sample from which one spans span in distance.

    Each window is the fit's own (recovery.choose_window): from its first sample out to where the
    master's local slope leaves 1 % of the slope there. Near wc the local slope can differ from the
    law's by more than that (a branch, or crossings that scatter by a fraction of tau), so the start
    moves out to the nearest sample whose window reaches a decade and fits the law within the fit's
    residual bound. Where none does, the window that spans most is taken, one that fits the law
    before one that does not, and the nearer on a tie.
    """
    ordered = sorted(samples, key=lambda sample: sample.distance)
    candidates = []
    for index in range(len(ordered)):
        window, _ = recovery.choose_window(ordered[index:], ordered[index].distance)
        reach = window[-1].distance / window[0].distance if window else 0.0
        lawful = fits_law(window)
        if reach >= span and lawful:
            return window
        candidates.append((lawful, reach, -index, window))
    return max(candidates, key=lambda candidate: candidate[:3])[3] if candidates else []


def wider(outer, start):
    """The outer end, or OUTER_SPAN times the fit start where the outer end is not past it."""
    return outer if outer > start * (1 + 1e-9) else OUTER_SPAN * start


def converged_point(bench, simulator, doublings=1, start_floors=FIT_START_FLOORS):
    """wc, Tp, tau and C on both sides of one data edge at the bench's maximum step.

    Six distances a side are spread in ln from the fit start (fit_start) out to each side's outer
    end, read off the search's own runs (secant.outer_end). Each side's window is the fit's own from
    the fit start; a window of fewer than six gets points in its widest gaps, and one of a single
    point, or one that stops growing, moves its start out (side_window) and gets six spread over
    it, so no side reaches the fit with fewer than six points after REPLACE_ROUNDS + 1 rounds. The
    fit reads the windows' points alone, as they are.
    """
    runner, found, tp_run = located(bench, simulator, doublings=doublings)
    wc = found.wc
    where = f"{bench.name} {bench.corner.name} {bench.edge} data"
    tp = tp_of(runner.bench, tp_run.point)
    search_points = [run.point for run in found.runs]
    sign = latch_sign(search_points, wc)
    start = fit_start(found, start_floors)
    kept = samples_of(runner.bench, search_points, wc, sign)
    # a floor so high that the fit start lies at or past the outer end leaves the window two decades wide
    outer = {side: wider(secant.outer_end(kept[side], start), start) for side in (CAPTURE, REJECT)}
    distances = {side: secant.spread_distances(start, outer[side]) for side in (CAPTURE, REJECT)}
    stage = len(found.runs) + 1
    fit_runs = run_distances(runner, wc, distances, "fit", stage, strict=False)

    # a fit run on the other side of wc is a second branch the search did not meet: the fit starts
    # BRANCH_MARGIN times its distance out, once, as for a search run on the other side
    wrong_fit = secant.contradicting(fit_runs, wc)
    if wrong_fit:
        start = max(start, BRANCH_MARGIN * wrong_fit)
        outer = {side: wider(outer[side], start) for side in (CAPTURE, REJECT)}
        distances = {side: secant.spread_distances(start, outer[side]) for side in (CAPTURE, REJECT)}
        fit_runs = run_distances(runner, wc, distances, "fit", stage + 1)
        stage += 1

    # a side's window runs from the fit start; where it holds one point, or stops growing as the
    # gaps are filled, its start moves out (side_window) and six points are spread over the new one
    replaced = {CAPTURE: [], REJECT: []}
    moved = {CAPTURE: False, REJECT: False}
    previous = {CAPTURE: None, REJECT: None}
    for round_ in range(REPLACE_ROUNDS + 2):
        samples = samples_of(runner.bench, [run.point for run in fit_runs], wc, sign)
        windows = {}
        for side in (CAPTURE, REJECT):
            ordered = sorted(samples[side], key=lambda sample: sample.distance)
            if not moved[side]:
                near = recovery.choose_window(ordered, start)[0]
                stalled = previous[side] is not None and len(near) <= previous[side]
                if len(near) < 2 or (len(near) < FIT_SIDE_POINTS and stalled):
                    moved[side] = True
            windows[side] = side_window(ordered) if moved[side] else near
            previous[side] = len(windows[side])
        short = {side: window for side, window in windows.items() if 2 <= len(window) < FIT_SIDE_POINTS}
        if not short or round_ == REPLACE_ROUNDS + 1:
            break
        added = {CAPTURE: [], REJECT: []}
        for side, window in short.items():
            done = [sample.distance for sample in samples[side]]
            if moved[side]:
                wanted = secant.spread_distances(window[0].distance, window[-1].distance)
            else:
                wanted = secant.gap_fill([sample.distance for sample in window], FIT_SIDE_POINTS - len(window))
            added[side] = [distance for distance in wanted if not any(abs(distance / other - 1) < 1e-6 for other in done)]
            replaced[side] += added[side]
        fit_runs += run_distances(runner, wc, added, "replacement", stage + 1 + round_)

    chosen = {sample.separation for window in windows.values() for sample in window}
    points = [run.point for run in fit_runs if run.separation in chosen]
    fits, errors = recovery.fit_sides(windows[CAPTURE], windows[REJECT], tp, where, resolving_side(bench))
    nearest = min((window[0].distance for window in windows.values() if window), default=start)
    counts = {key: runner.tally.get(key, 0) for key in ("runs", "cached", "failed", "run_s")}
    counts["point_s"] = cpu_seconds(simulator, search_points + [run.point for run in fit_runs] + [tp_run.point])
    return {"runner": runner, "search": found, "wc": wc, "tp": tp, "tp_point": tp_run.point, "fits": fits,
            "errors": [str(error) for error in errors], "points": points, "search_points": search_points,
            "fit_points": [run.point for run in fit_runs], "samples": windows, "latch_sign": sign,
            "nearest": nearest, "counts": counts,
            "fit_start": {"floors": start_floors, "start_s": start, "wrong_side_s": found.wrong,
                          "wrong_fit_s": wrong_fit, "outer_s": outer,
                          "distances_s": distances, "replaced_s": replaced,
                          "window_s": {side: [window[0].distance, window[-1].distance] if window else None
                                       for side, window in windows.items()}}}


def characterise_edge(bench, simulator, settings, start_floors=FIT_START_FLOORS):
    """The converged point of one data edge at the maximum step, with the figures ivsyncwindow fit reads."""
    started = time.monotonic()
    point = converged_point(bench, simulator, doublings=settings["search"]["stop_doublings"], start_floors=start_floors)
    found = point["search"]
    return dict(point, label=f"{bench.name} {bench.corner.name} {bench.edge} data", bench=point["runner"].bench,
                tau=found.tau, tp_separation=far_separation(bench, point["wc"]), wall_s=time.monotonic() - started)


class FinerStep:
    """The wc of a finer step, found by the secant search about the full step's wc at the corner's tau."""

    def __init__(self, bench, simulator, edge_result, divisor):
        runner = secant.SecantRunner(secant.secant_bench(bench.with_step(bench.step / divisor),
                                                         edge_result["bench"].stop_after), simulator)
        self.runner = runner
        self.found = secant.search(runner, prior=edge_result["wc"], tau=edge_result["tau"], spread=False,
                                   narrowest=FINER_SHARE * edge_result["nearest"])
        self.wc = self.found.wc
        self.search_runs = len(self.found.runs)
        self.search_points = [run.point for run in self.found.runs]
        self.points = []
        self.floor = self.found.floor
        self.bench = runner.bench
        self.wc_step = runner.bench.step / PS

    @property
    def counts(self):
        """Runs, cached runs and ngspice seconds of this step's search and points so far.

        point_s is the ngspice time of every run the step used, read from the cache entries, so that
        runs found in the cache count as well.
        """
        counts = {key: self.runner.tally.get(key, 0) for key in ("runs", "cached", "run_s")}
        counts["point_s"] = cpu_seconds(self.runner.simulator, self.search_points + self.points)
        return counts

    def run(self, separations):
        """Points of one run at each separation; an outcome on the wrong side is the caller's to judge."""
        self.points = [group[0].point for group in self.runner.run_groups([[s] for s in separations], self.search_runs)]
        return self.points
