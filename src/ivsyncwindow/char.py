import math
import time

from . import recovery, search
from .search import CAPTURE, REJECT, Runner

PS = 1e-12


def fit_distances(nearest, outer, per_decade):
    low = math.log10(nearest)
    high = math.log10(outer)
    start = math.ceil(low * per_decade) / per_decade
    count = int(math.floor((high - start) * per_decade + 1e-9)) + 1
    return [10 ** (start + k / per_decade) for k in range(count)]


def latch_sign(points, wc):
    signs = {math.copysign(1.0, p.latch) for p in points if p.outcome == CAPTURE}
    if len(signs) != 1:
        raise recovery.FitError("captured instances end with the master latch on both sides")
    return signs.pop()


def resolve(bench, points, wc, tp_point):
    clock_start = bench.edge_time - bench.clock.ramp / 2
    tp = recovery.tp_of(tp_point, bench.edge_time)
    sign = latch_sign(points, wc)
    capture, reject, offsets = recovery.resolving_samples(points, wc, bench.edge_time, clock_start, sign)
    return tp, capture, reject, sign, offsets


def fit_edge(bench, points, wc, nearest, tp_point, label, short=None):
    tp, capture, reject, sign, offsets = resolve(bench, points, wc, tp_point)
    fits = {}
    errors = []
    for side, samples in ((CAPTURE, capture), (REJECT, reject)):
        try:
            fits[side] = recovery.fit_side(samples, tp, nearest, side, label)
        except recovery.TooFewPoints as error:
            errors.append(str(error))
            if short is not None:
                short[side] = error.samples
        except recovery.FitError as error:
            errors.append(str(error))
    return tp, fits, errors, capture, reject, sign, offsets


def window_fill(samples, nearest):
    """Distances that halve, in ln, every gap of a window that holds too few points."""
    distances = sorted(s.distance for s in samples) or [nearest]
    fill = [math.sqrt(a * b) for a, b in zip(distances, distances[1:])]
    return fill + [distances[-1] * 10 ** (1 / 16)]


def characterise_edge(bench, simulator, settings):
    """wc search, fit points either side, the Tp point, and the recovery fit of one cell, corner and edge."""
    started = time.monotonic()
    runner = Runner(bench, simulator)
    search_settings = settings["search"]
    found = search.search(runner, bench.fit_from / recovery.FLOOR_MARGIN,
                          size=search_settings["deck_size"], parallel=search_settings["parallel"])
    wc = found.wc
    nearest = max(bench.fit_from, recovery.FLOOR_MARGIN * found.floor)

    distances = fit_distances(nearest, search_settings["fit_outer_s"], search_settings["fit_per_decade"])
    separations = [wc + d for d in distances] + [wc - d for d in distances]
    tp_separation = wc + bench.phase / 2
    groups = [[s] for s in separations + [tp_separation]]
    extra = [p for group in runner.run_groups(groups, found.stages + 1) for p in group]
    tp_point = extra[-1]
    fit_points = extra[:-1]
    for p in fit_points:
        expected = CAPTURE if p.separation > wc else REJECT
        if p.outcome != expected:
            raise search.SearchError(f"{bench.name} {bench.corner.name} {bench.edge}: fit point at "
                                     f"{p.separation - wc:+.3e} s from wc gave {p.outcome}")
    points = found.points + fit_points
    label = f"{bench.name} {bench.corner.name} {bench.edge} data"

    # a side whose window holds too few points gets points in every gap of it, for a fixed count of rounds
    for round_ in range(search_settings["fill_rounds"] + 1):
        short = {}
        tp, fits, errors, capture, reject, sign, offsets = fit_edge(bench, points, wc, nearest, tp_point, label, short)
        if not short or round_ == search_settings["fill_rounds"]:
            break
        added = []
        for side, samples in short.items():
            direction = 1.0 if side == CAPTURE else -1.0
            added += [wc + direction * d for d in window_fill(samples, nearest)]
        filled = [p for group in runner.run_groups([[s] for s in added], found.stages + 2 + round_) for p in group]
        for p in filled:
            if p.outcome != (CAPTURE if p.separation > wc else REJECT):
                raise search.SearchError(f"{label}: fill point at {p.separation - wc:+.3e} s from wc gave {p.outcome}")
        points = points + filled
    counts = {key: runner.tally.get(key, 0) for key in ("runs", "cached", "failed", "run_s")}
    return {
        "label": label, "search": found, "wc": wc, "nearest": nearest, "tp": tp, "tp_separation": tp_separation,
        "fits": fits, "errors": errors, "points": points, "tp_point": tp_point,
        "capture": capture, "reject": reject, "counts": counts,
        "latch_sign": sign, "latch_offsets": offsets,
        "wall_s": time.monotonic() - started,
    }
