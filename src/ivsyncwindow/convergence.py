import math

import numpy as np

from . import recovery, search
from .search import CAPTURE, REJECT, Runner

POINTS_PER_SIDE = 6
AGREEMENT = 0.01
WIDEN_LIMIT = 1e-12


class ConvergenceError(Exception):
    pass


def spread_over(samples, count=POINTS_PER_SIDE):
    if len(samples) < count:
        raise ConvergenceError(f"{len(samples)} fit points on a side, {count} needed for the half-step deck")
    picks = np.linspace(0, len(samples) - 1, count).round().astype(int)
    return [samples[i] for i in picks]


def relative(a, b):
    return abs(a - b) / abs(b)


def half_step_search(runner, wc, floor, target):
    """A short fresh search at the smaller step, starting a hundred floors either side of wc."""
    start = recovery.FLOOR_MARGIN * floor
    points = []
    while True:
        lo, hi = wc - start, wc + start
        ends = [p for group in runner.run_groups([[lo], [hi]], 0) for p in group]
        points.extend(ends)
        if [p.outcome for p in ends] == [search.REJECT, search.CAPTURE]:
            break
        # wc moved further than the bracket: widen by a decade, to a limit of WIDEN_LIMIT
        start *= 10
        if start > WIDEN_LIMIT:
            raise ConvergenceError(f"at half step wc moved more than {WIDEN_LIMIT:.1e} s")
    found = search.Search(runner.bench.name, runner.bench.corner.name, runner.bench.edge, lo, hi, points=points)
    return search.narrow(runner, found, target)


def side_figures(points, tp_point, wc, bench, latch_offsets, sign, side):
    tp = recovery.tp_of(tp_point, bench.edge_time)
    samples = []
    for p in points:
        new, old = recovery.latch_times(p, sign)
        if side == CAPTURE:
            samples.append(recovery.Sample(p.separation - wc, p.tout - bench.edge_time, p.separation))
        else:
            distance = wc - p.separation
            offset = recovery.latch_offset(latch_offsets, math.log(distance))
            samples.append(recovery.Sample(distance, old - bench.edge_time + offset, p.separation))
    fit = recovery.fit_line(sorted(samples, key=lambda s: s.distance), tp, side, "convergence")
    return tp, fit.tau, fit.window


def check(bench, simulator, edge_result, settings):
    """Tp, tau and C at the same distances from wc, at the full and at half the maximum step.

    Each step has its own wc (at 0.70 V a 0.1 % change of the step moved it by 1e-16 s), so the
    half-step separations are placed about the half-step wc, one instance a deck.
    """
    found = edge_result["search"]
    wc = edge_result["wc"]
    sign = edge_result["latch_sign"]
    latch_offsets = edge_result["latch_offsets"]
    half = bench.with_step(bench.step / 2)
    half_runner = Runner(half, simulator)

    refound = half_step_search(half_runner, wc, found.floor, bench.fit_from / recovery.FLOOR_MARGIN)
    wc_half = refound.wc
    tp_offset = edge_result["tp_separation"] - wc
    full_tp = recovery.tp_of(edge_result["tp_point"], bench.edge_time)

    report = {"step_ps": bench.step / 1e-12, "half_step_ps": half.step / 1e-12,
              "wc_shift_ps": (wc_half - wc) / 1e-12, "half_step_search_runs": len(refound.points),
              "half_step_floor_ps": refound.floor / 1e-12 if refound.floor else None,
              "sides": {}, "worst": 0.0, "worst_item": ""}
    for side in (CAPTURE, REJECT):
        fit = edge_result["fits"][side]
        chosen = spread_over(fit.samples)
        distances = [s.distance for s in chosen]
        direction = 1.0 if side == CAPTURE else -1.0
        separations = [wc_half + direction * d for d in distances] + [wc_half + tp_offset]
        points = [p for group in half_runner.run_groups([[s] for s in separations], 0) for p in group]
        expected = [side] * len(distances) + [CAPTURE]
        if [p.outcome for p in points] != expected:
            raise ConvergenceError(f"{bench.name} {bench.corner.name} {bench.edge} {side}: half-step outcomes "
                                   f"{[p.outcome for p in points]} differ from the sides of the half-step wc")
        full_fit = recovery.fit_line(chosen, full_tp, side, "convergence, full step")
        full = (full_tp, full_fit.tau, full_fit.window)
        half_figures = side_figures(points[:-1], points[-1], wc_half, half, latch_offsets, sign, side)
        names = ("tp", "tau", "window")
        spread = {name: relative(half_figures[k], full[k]) for k, name in enumerate(names)}
        report["sides"][side] = {
            "distances_ps": [d / 1e-12 for d in distances],
            "full": {name: value / 1e-12 for name, value in zip(names, full)},
            "half": {name: value / 1e-12 for name, value in zip(names, half_figures)},
            "spread": spread}
        for name, value in spread.items():
            if value > report["worst"]:
                report["worst"], report["worst_item"] = value, f"{side} {name}"
    report["passed"] = report["worst"] <= AGREEMENT
    return report
