#!/usr/bin/env python3
"""Crossing times of one cell, corner and data edge at several maximum steps, each about its own wc.

The full step's wc comes from the project's search at the estimated stop time. Every other step's wc
is searched afresh about it and its runs are placed about that wc, one instance a deck, exactly as
the half-step convergence check places them. The table shows whether the output and master crossings
of the side whose output follows the resolution agree between steps or part onto a second branch.
"""
import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import bisection  # noqa: E402  the bisection method these runs were made with
from ivsyncwindow import cells, char, kit as kitlib, recovery, search, testbench  # noqa: E402
from ivsyncwindow.pool import Simulator  # noqa: E402
from ivsyncwindow.search import CAPTURE, Runner  # noqa: E402

PS = 1e-12


def full_step_search(bench, simulator, settings):
    """wc at the rung's own step, and the bench at the stop time estimated from its search."""
    search_settings = settings["search"]
    target = search_settings["target_s"]
    scout, found = bisection.provisional_search(bench, simulator, settings)
    stop_after, _ = bisection.stop_estimate(scout.bench, found.points, found.wc, target,
                                       search_settings["stop_estimate_reach"] * found.bracket)
    bench = replace(bench, stop_after=stop_after)
    if not found.floor_reason.startswith("outcomes not monotonic"):
        found = search.narrow(Runner(bench, simulator), found, target, size=search_settings["deck_size"],
                              parallel=search_settings["parallel"])
    return bench, found


def crossing(sample, name):
    value = getattr(sample, name) if sample is not None else None
    return math.nan if value is None else value


def shown(value, outcome):
    return outcome if math.isnan(value) else f"{value:.2f}"


def spread(values):
    return math.nan if any(math.isnan(value) for value in values) else max(values) - min(values)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="DFFHQNx3_ASAP7_75t_L")
    parser.add_argument("--corner", default="ss_0p63v_100c")
    parser.add_argument("--edge", default="fall", choices=["rise", "fall"])
    parser.add_argument("--steps", nargs="+", type=float, default=[0.5, 0.25, 0.125], help="maximum steps in ps")
    parser.add_argument("--distances", nargs=3, type=float, default=[13, 3e-16, 3e-15],
                        metavar=("COUNT", "NEAREST", "FARTHEST"), help="log-spaced distances from wc in s")
    parser.add_argument("--build", default="build/step_branch")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()

    kit = kitlib.open_kit()
    cell = cells.load()[args.cell]
    corner = kitlib.corners_for(kit, args.cell)[args.corner]
    settings = testbench.load_settings()
    search_settings = settings["search"]
    netlist = kitlib.write_prepared(kit, args.cell, args.build)
    simulator = Simulator(kit, args.build, workers=args.workers)
    bench = testbench.make_bench(cell, corner, args.edge, netlist, kit, settings)
    steps = [step * PS for step in args.steps]
    if not any(math.isclose(step, bench.step) for step in steps):
        parser.error(f"the rung's own step of {bench.step / PS:g} ps must be among --steps")
    count, nearest, farthest = int(args.distances[0]), args.distances[1], args.distances[2]
    distances = list(np.geomspace(nearest, farthest, count))
    side = char.resolving_side(bench)
    direction = 1.0 if side == CAPTURE else -1.0

    # full step
    bench, found = full_step_search(bench, simulator, settings)
    sign = char.latch_sign(found.points, found.wc)

    # each step about its own wc, searched to a hundredth of the nearest distance
    wcs, searches, samples, outcomes = {}, {}, {}, {}
    for step in steps:
        stepped = bench.with_step(step)
        runner = Runner(stepped, simulator)
        if math.isclose(step, bench.step):
            wcs[step], searches[step] = found.wc, found
        else:
            searches[step] = search.search_about(runner, found.wc, recovery.FLOOR_MARGIN * found.floor,
                                                 nearest / recovery.FLOOR_MARGIN, search_settings["deck_size"],
                                                 search_settings["parallel"])
            wcs[step] = searches[step].wc
        separations = [wcs[step] + direction * distance for distance in distances]
        points = [p for group in runner.run_groups([[s] for s in separations], searches[step].stages + 1)
                  for p in group]
        read = char.samples_of(stepped, points, wcs[step], sign)[side]
        outcomes[step] = [p.outcome for p in points]
        samples[step] = [bisection.matched(read, distance) for distance in distances]

    # tau from the full step's master crossings
    full = next(samples[step] for step in steps if math.isclose(step, bench.step))
    tau = recovery.slope_estimate([s for s in full if s is not None])

    print(f"{args.cell} {args.corner}, {args.edge} data, {side} side, options \"{bench.options}\", "
          f"stop {bench.stop_after / PS:.1f} ps after the clock edge, tau {tau / PS:.3f} ps")
    print()
    print("| step (ps) | wc (s) | wc less full-step wc (s) | search runs | floor (s) |")
    print("|---|---|---|---|---|")
    for step in steps:
        print(f"| {step / PS:g} | {wcs[step]:.6e} | {wcs[step] - found.wc:+.3e} | {len(searches[step].points)} "
              f"| {searches[step].floor:.2e} |")
    print()

    header = ["distance (s)"]
    for step in steps:
        header += [f"Tr at {step / PS:g} ps (ps)", f"master at {step / PS:g} ps (ps)"]
    header.append("largest difference, ps (% of tau)")
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for index, distance in enumerate(distances):
        row = [f"{distance:.3e}"]
        outputs, masters = [], []
        for step in steps:
            sample = samples[step][index]
            outputs.append(crossing(sample, "output"))
            masters.append(crossing(sample, "resolving"))
            outcome = outcomes[step][index] if outcomes[step][index] != side else "-"
            row += [shown(outputs[-1] / PS, outcome), shown(masters[-1] / PS, outcome)]
        pair = [spread(outputs), spread(masters)]
        worst = math.nan if any(math.isnan(value) for value in pair) else max(pair)
        row.append("-" if math.isnan(worst) else f"{worst / PS:.2f} ({worst / tau * 100:.2f} %)")
        print("| " + " | ".join(row) + " |")


if __name__ == "__main__":
    main()
