#!/usr/bin/env python3
"""The bisection method of the wc search, which ivsyncwindow char ran before the secant search.

Kept for the benchmarks that compare the two methods (bench/search_cost.py, bench/ladder.py,
bench/step_branch.py) and nothing else: a classification bisection with a perturbed-step search,
fit-start probes, a stop-time estimate from the master crossings, fit points eight a decade and
a half-step check by the same bisection.
"""
import math
import sys
import time
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from ivsyncwindow import convergence, recovery, search  # noqa: E402
from ivsyncwindow.char import (PS, far_separation, fit_edge, latch_sign, output_side, resolving_side,  # noqa: E402
                               samples_of, tp_of)
from ivsyncwindow.search import CAPTURE, REJECT, Runner  # noqa: E402

def fit_distances(nearest, outer, per_decade):
    low = math.log10(nearest)
    high = math.log10(outer)
    start = math.ceil(low * per_decade - 1e-9) / per_decade
    count = int(math.floor((high - start) * per_decade + 1e-9)) + 1
    return [10 ** (start + k / per_decade) for k in range(count)]



def probe_distances(base, search_settings):
    """Distances of the perturbed-step comparison, from the base out to start_outer_s or a decade past the base."""
    outer = max(search_settings["start_outer_s"], 10 * base)
    return fit_distances(base, outer, search_settings["start_per_decade"])



def window_fill(samples, nearest):
    """Distances that halve, in ln, every gap of a window that holds too few points."""
    distances = sorted(s.distance for s in samples) or [nearest]
    fill = [math.sqrt(a * b) for a, b in zip(distances, distances[1:])]
    return fill + [distances[-1] * 10 ** (1 / 16)]



def run_sides(runner, wc, distances, stage, extra=(), strict=True):
    """Runs at each distance either side of wc, then the extra separations.

    A run that resolves to the other side of wc fails the edge, unless strict is False, when only
    an unresolved run does and the caller reads the others as a measure of the noise floor.
    """
    separations = [wc + d for d in distances] + [wc - d for d in distances] + list(extra)
    points = [p for group in runner.run_groups([[s] for s in separations], stage) for p in group]
    for p in points[:2 * len(distances)]:
        expected = CAPTURE if p.separation > wc else REJECT
        if p.outcome != expected and (strict or p.outcome not in (CAPTURE, REJECT)):
            raise search.SearchError(f"{runner.bench.name} {runner.bench.corner.name} {runner.bench.edge}: point at "
                                     f"{p.separation - wc:+.3e} s from wc at step {runner.bench.step:.4e} s gave {p.outcome}")
    return points



def contradicting(points, wc):
    """Distance from wc of the farthest run that resolved to the other side of wc, or None."""
    wrong = [abs(p.separation - wc) for p in points
             if p.outcome in (CAPTURE, REJECT) and p.outcome != (CAPTURE if p.separation > wc else REJECT)]
    return max(wrong) if wrong else None



def matched(samples, distance):
    for sample in samples:
        if abs(sample.distance / distance - 1) < 1e-6:
            return sample
    return None



def crossing_differences(one, other, with_output):
    """Master and output crossing of other less those of one.

    An output that crosses at one step and not at the other (a runt that reaches half the supply
    at one step only) differs by an unknown amount.
    """
    master = other.resolving - one.resolving
    if not with_output or one.output is None and other.output is None:
        return master, 0.0
    if one.output is None or other.output is None:
        return master, math.nan
    return master, other.output - one.output



def fit_start(bench, base_points, wc, perturbed_points, perturbed_wc, distances):
    """The nearest distance from which both steps give the same crossing times about their own wc."""
    sign = latch_sign(base_points, wc)
    base = samples_of(bench, base_points, wc, sign)
    perturbed = samples_of(bench, perturbed_points, perturbed_wc, sign)
    moving = resolving_side(bench)
    starts, table = {}, {}
    for side in (CAPTURE, REJECT):
        # a distance whose crossing is missing at either step counts as a disagreement, not as a gap
        rows, compared = [], []
        for distance in distances:
            one, other = matched(base[side], distance), matched(perturbed[side], distance)
            if one is None or other is None:
                rows.append((distance, math.nan, math.nan))
                continue
            compared.append(one)
            rows.append((distance, *crossing_differences(one, other, side == moving)))
        tau = recovery.slope_estimate(compared)
        worst = [(distance, math.nan if math.isnan(master) or math.isnan(output) else max(abs(master), abs(output)))
                 for distance, master, output in rows]
        starts[side] = recovery.agreeing_start(worst, tau)
        table[side] = {"tau_estimate_s": tau, "start_s": starts[side],
                       "differences": [[d / PS, m / PS, o / PS] for d, m, o in rows]}
    return max(starts.values()), table



class StopError(search.SearchError):
    pass



def stop_estimate(bench, points, wc, floor, reach):
    """Time after the measured edge that covers the deepest separation the search will run.

    tau comes from the master crossings of the points within reach of wc, and the output's Tr at
    the deepest point of the side whose output follows the resolution is carried down to the floor
    at that tau. One Tp is added for the output and the master to settle to their rails.
    """
    sign = latch_sign(points, wc)
    samples = samples_of(bench, points, wc, sign)
    near = {side: [s for s in samples[side] if s.distance <= reach] for side in (CAPTURE, REJECT)}
    moving = output_side(bench)
    far = [p for p in points
           if p.outcome == moving and p.tout is not None and (p.separation > wc) == (moving == CAPTURE)]
    if not far:
        raise StopError(f"{bench.name} {bench.corner.name} {bench.edge}: no {moving} point to read Tp from")
    tp = tp_of(bench, max(far, key=lambda p: abs(p.separation - wc)))
    taus = {}
    for side, side_samples in near.items():
        if len(side_samples) < 3:
            raise StopError(f"{bench.name} {bench.corner.name} {bench.edge}: {len(side_samples)} {side}-side points "
                            f"within {reach:.1e} s of wc, 3 needed to estimate tau")
        taus[side] = recovery.slope_estimate(side_samples)
    tau = max(taus.values())
    if not tau > 0:
        raise StopError(f"{bench.name} {bench.corner.name} {bench.edge}: estimated tau {tau:.3e} s is not positive")
    deepest = next((sample for sample in near[resolving_side(bench)] if sample.output is not None), None)
    if deepest is None:
        raise StopError(f"{bench.name} {bench.corner.name} {bench.edge}: no {resolving_side(bench)}-side point within "
                        f"{reach:.1e} s of wc has an output crossing")
    stop = deepest.output + tau * math.log(deepest.distance / floor) + tp
    return stop, {"tau_s": tau, "taus_s": taus, "tp_s": tp, "deepest_s": deepest.distance,
                  "tr_deepest_s": deepest.output, "floor_s": floor, "stop_after_s": stop}



def provisional_search(bench, simulator, settings):
    """wc search down to the estimate bracket, with the stop time doubled wherever an instance has not settled."""
    search_settings = settings["search"]
    runner = Runner(bench, simulator)
    runner.doublings = search_settings["stop_doublings"]
    runner.keep_longer = True
    found = search.search(runner, search_settings["stop_estimate_s"], size=search_settings["deck_size"],
                          parallel=search_settings["parallel"])
    return runner, found



def characterise_edge(bench, simulator, settings):
    """wc search, fit start from a perturbed step, fit points either side, the Tp point, and the recovery fit."""
    started = time.monotonic()
    search_settings = settings["search"]
    target = search_settings["target_s"]

    # the stop time comes from this corner's own runs: a search at a provisional stop time that
    # doubles as needed, then the rest of the search at the estimated stop time; the crossings
    # before the stop do not depend on it
    scout, found = provisional_search(bench, simulator, settings)
    stop_after, estimate = stop_estimate(scout.bench, found.points, found.wc, target,
                                         search_settings["stop_estimate_reach"] * found.bracket)
    estimate["provisional_stop_after_s"] = scout.bench.stop_after
    bench = replace(bench, stop_after=stop_after)
    runner = Runner(bench, simulator)
    runner.tally = scout.tally
    if not found.floor_reason.startswith("outcomes not monotonic"):
        found = search.narrow(runner, found, target, size=search_settings["deck_size"],
                              parallel=search_settings["parallel"])
    wc = found.wc
    label = f"{bench.name} {bench.corner.name} {bench.edge} data"

    # a step changed by a part in a thousand shows where time-step jitter still moves the crossings
    perturbed_bench = bench.with_step(bench.step * (1 - search_settings["step_perturbation"]))
    perturbed_runner = Runner(perturbed_bench, simulator)
    perturbed_found = search.search_about(perturbed_runner, wc, recovery.FLOOR_MARGIN * found.floor, target,
                                          search_settings["deck_size"], search_settings["parallel"])
    perturbed_wc = perturbed_found.wc
    base = recovery.FLOOR_MARGIN * max(found.floor, perturbed_found.floor)

    distances = fit_distances(base, search_settings["fit_outer_s"], search_settings["fit_per_decade"])
    probes = probe_distances(base, search_settings)
    tp_separation = far_separation(bench, wc)
    extra = run_sides(runner, wc, distances, found.stages + 1, [tp_separation], strict=False)
    tp_point = extra[-1]
    fit_points = extra[:-1]
    perturbed_points = run_sides(perturbed_runner, perturbed_wc, probes, perturbed_found.stages + 1, strict=False)

    # fit points that resolve to the other side of wc show that the two-separation stages met a
    # floor they could not see, so the floor becomes the farthest such distance and the fit starts
    # a hundred floors out. Their crossings are left out of the fit with the other side's runs.
    wrong = contradicting(fit_points, wc)
    if wrong is not None:
        found.floor = max(found.floor, wrong)
        found.floor_reason = (f"fit points up to {wrong:.3e} s from wc resolved to the other side, although the "
                              f"search stayed monotonic down to a bracket of {found.bracket:.3e} s")
    try:
        nearest, start_table = fit_start(bench, found.points + fit_points, wc,
                                         perturbed_found.points + perturbed_points, perturbed_wc, probes)
    except recovery.FitError as error:
        raise recovery.FitError(f"{label}: fit start: {error}") from error
    nearest = max(nearest, recovery.FLOOR_MARGIN * found.floor)
    points = found.points + fit_points

    # a side whose window holds too few points gets points in every gap of it, for a fixed count of rounds
    for fill_round in range(search_settings["fill_rounds"] + 1):
        short = {}
        tp, fits, errors, samples, sign = fit_edge(bench, points, wc, nearest, tp_point, label, short)
        if not short or fill_round == search_settings["fill_rounds"]:
            break
        added = []
        for side, window in short.items():
            direction = 1.0 if side == CAPTURE else -1.0
            added += [wc + direction * d for d in window_fill(window, nearest)]
        filled = [p for group in runner.run_groups([[s] for s in added], found.stages + 2 + fill_round) for p in group]
        for p in filled:
            if p.outcome != (CAPTURE if p.separation > wc else REJECT):
                raise search.SearchError(f"{label}: fill point at {p.separation - wc:+.3e} s from wc gave {p.outcome}")
        points = points + filled
    counts = {key: runner.tally.get(key, 0) + perturbed_runner.tally.get(key, 0)
              for key in ("runs", "cached", "failed", "run_s")}
    return {
        "label": label, "search": found, "wc": wc, "nearest": nearest, "tp": tp, "tp_separation": tp_separation,
        "fits": fits, "errors": errors, "points": points, "tp_point": tp_point, "samples": samples,
        "counts": counts, "latch_sign": sign, "bench": bench, "stop_estimate": estimate,
        "perturbed_points": perturbed_found.points + perturbed_points,
        "fit_start": {"perturbed_step_s": perturbed_bench.step, "perturbed_wc_s": perturbed_wc,
                      "perturbed_floor_s": perturbed_found.floor, "perturbed_stages": perturbed_found.stages,
                      "base_s": base, "sides": start_table},
        "wall_s": time.monotonic() - started,
    }


class BisectionLocate:
    """A finer step's wc by the classification bisection about the full step's wc, as the bisection method ran it."""

    def __init__(self, bench, simulator, edge_result, divisor):
        self.runner = Runner(bench.with_step(bench.step / divisor), simulator)
        found = search.search_about(self.runner, edge_result["wc"], recovery.FLOOR_MARGIN * edge_result["search"].floor,
                                    edge_result["nearest"] / recovery.FLOOR_MARGIN, 1, 2)
        self.wc, self.search_runs, self.floor = found.wc, len(found.points), found.floor
        self.search_points, self.points, self.wc_step = list(found.points), [], self.runner.bench.step / PS

    @property
    def counts(self):
        return {key: self.runner.tally.get(key, 0) for key in ("runs", "cached", "run_s")}

    def run(self, separations):
        self.points = [p for group in self.runner.run_groups([[s] for s in separations], 0) for p in group]
        return self.points


def converged_edge(bench, simulator, settings, locate=BisectionLocate):
    """The bisection method's edge result with its half-step report under "convergence"."""
    result = characterise_edge(bench, simulator, settings)
    result["convergence"] = convergence.check(result["bench"], simulator, result, settings, locate)
    return result
