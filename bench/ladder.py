#!/usr/bin/env python3
"""Run the tolerance ladder of config/settings.toml at one cell, corner and data edge.

Every rung gets its own wc search and then the same distances from its own wc, one instance a
deck, so tau, C and Tp can be compared rung against rung.
"""
import argparse
import sys
import time
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import bisection  # noqa: E402  the bisection method these runs were made with
from ivsyncwindow import cells, char, convergence, kit as kitlib, recovery, search, testbench  # noqa: E402
from ivsyncwindow.pool import Simulator  # noqa: E402
from ivsyncwindow.search import CAPTURE, REJECT, Runner  # noqa: E402

PS = 1e-12


def rung_figures(bench, simulator, base, settings, distances):
    runner = Runner(bench, simulator)
    found = search.search_about(runner, base["wc"], recovery.FLOOR_MARGIN * base["search"].floor,
                                settings["search"]["target_s"])
    wc = found.wc
    tp_separation = wc + base["tp_separation"] - base["wc"]
    figures = {"wc_ps": wc / PS, "runs": len(found.points), "tr": {}}
    separations = [wc + d for d in distances[CAPTURE]] + [wc - d for d in distances[REJECT]] + [tp_separation]
    points = [p for group in runner.run_groups([[s] for s in separations], 0) for p in group]
    figures["runs"] += len(points)
    tp = char.tp_of(bench, points[-1])
    samples = char.samples_of(bench, points[:-1], wc, base["latch_sign"])
    fitted = {side: [s for s in samples[side] if s.distance >= base["nearest"] * (1 - 1e-9)] for side in samples}
    sides = convergence.side_figures(fitted[CAPTURE], fitted[REJECT], tp, f"{bench.name} rung", char.resolving_side(bench))
    for side in (CAPTURE, REJECT):
        figures[side] = {name: value / PS for name, value in sides[side].items()}
        figures[side]["tp_ps"] = figures[side].pop("tp")
        figures[side]["tau_ps"] = figures[side].pop("tau")
        figures[side]["window_ps"] = figures[side].pop("window")
        for sample in samples[side]:
            figures["tr"][(side, round(sample.distance, 30))] = sample.resolving / PS
    return figures


def ladder(kit, args, corner, settings, simulator):
    cell = cells.load()[args.cell]
    netlist = kitlib.write_prepared(kit, args.cell, args.build)
    bench = testbench.make_bench(cell, corner, args.edge, netlist, kit, settings)
    base = bisection.characterise_edge(bench, simulator, settings)

    # every search and fit point of the base run from a tenth of the fit window's start outwards
    nearest = base["nearest"] / 10
    distances = {side: sorted({s.distance for s in base["samples"][side] if nearest <= s.distance <= 1e-14})
                 for side in (CAPTURE, REJECT)}

    rows = []
    for name in args.rungs or list(settings["ladder"]):
        rung = settings["ladder"][name]
        started = time.monotonic()
        rung_bench = replace(bench, step=rung["step_ps"] * PS, options=rung["options"])
        try:
            figures = rung_figures(rung_bench, simulator, base, settings, distances)
            error = ""
        except Exception as failure:
            figures, error = None, str(failure).splitlines()[0]
        rows.append((name, rung, figures, error, time.monotonic() - started))

    lines = [f"## {args.cell}, {corner.name}, {args.edge} data", "",
             "Each rung runs every point of the base run from a tenth of the fit window's start to 1e-14 s, about "
             "its own wc, and fits those from the window's start outwards. The crossing times below are the "
             "master latch's.", "",
             "| rung | step (ps) | options | wc (ps) | Tp (ps) | tau capture (ps) | C capture (ps) "
             "| tau reject (ps) | C reject (ps) | runs | wall (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, rung, figures, error, wall in rows:
        if figures is None:
            lines.append(f"| {name} | {rung['step_ps']} | {rung['options']} | failed: {error} | | | | | | | {wall:.0f} |")
            continue
        capture, reject = figures[CAPTURE], figures[REJECT]
        lines.append(f"| {name} | {rung['step_ps']} | {rung['options']} | {figures['wc_ps']:.6f} | {capture['tp_ps']:.3f} "
                     f"| {capture['tau_ps']:.4f} | {capture['window_ps']:.4f} | {reject['tau_ps']:.4f} "
                     f"| {reject['window_ps']:.4f} | {figures['runs']} | {wall:.0f} |")

    names = [name for name, _, figures, _, _ in rows if figures is not None]
    reference = names[0]
    lines += ["", f"Tr at each distance from its own wc, and its change against the {reference} rung (ps):", "",
              "| side | distance (s) | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    table = {name: figures["tr"] for name, _, figures, _, _ in rows if figures is not None}
    for key in sorted(table[reference]):
        row = [f"{table[reference][key]:.3f}"] + [f"{table[name][key] - table[reference][key]:+.3f}" for name in names[1:]]
        lines.append(f"| {key[0]} | {key[1]:.3e} | " + " | ".join(row) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="DFFHQNx1_ASAP7_75t_R")
    parser.add_argument("--corners", nargs="+", default=["tt_0p70v_25c"])
    parser.add_argument("--edge", default="rise")
    parser.add_argument("--rungs", nargs="+")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--build", default="build")
    parser.add_argument("--out")
    args = parser.parse_args()

    kit = kitlib.open_kit()
    corners = kitlib.corners_for(kit, args.cell)
    settings = testbench.load_settings()
    simulator = Simulator(kit, args.build, workers=args.workers)
    command = "python3 bench/ladder.py " + " ".join(sys.argv[1:])
    lines = ["# Tolerance ladder", "",
             f"Generated by `bench/ladder.py` with `{command}`. Do not edit: the next run overwrites this file.", ""]
    for name in args.corners:
        lines += ladder(kit, args, corners[name], settings, simulator) + [""]
    text = "\n".join(lines)
    print(text)
    if args.out:
        Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
