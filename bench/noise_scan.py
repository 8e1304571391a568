#!/usr/bin/env python3
"""Scatter of runs about the secant search's wc, against the floor that the search measured.

For each data edge the secant search runs as ivsyncwindow char runs it, measuring the corner's
tau; then GRID_RUNS separations GRID_SPACING apart and RANDOM_RUNS drawn at random (fixed seed)
within RANDOM_REACH of its wc run one instance a deck, and the late line through each scan gives
its residual, referred to the separation, and its roots at the late read and one tau before.
"""
import argparse
import json
import math
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ivsyncwindow import cells, char, kit as kitlib, secant, testbench  # noqa: E402
from ivsyncwindow.pool import Simulator  # noqa: E402

PS = 1e-12
GRID_RUNS = 51
GRID_SPACING = 2e-21
RANDOM_RUNS = 16
RANDOM_REACH = 2e-19
SEED = 1


def scan_line(runs, found):
    """The late line through a scan's runs at the search's late read, with the roots at both reads."""
    line = found.line
    times = [secant.read_time(k) for k in range(max(len(run.series) for run in runs))]
    late = secant.late_line(runs, found.line_limit, line.index, found.sign, times, secant.LINE_RUNS, line.earlier)
    if late is None:
        raise SystemExit(f"fewer than {secant.LINE_RUNS} scan runs inside {found.line_limit:.3f} V at the late read")
    inside = [run for run in runs if len(run.series) > line.index and abs(run.series[line.index]) <= found.line_limit]
    before = secant.fit_line(late.separations, [run.series[line.earlier] for run in inside], line.earlier)
    residuals = late.residuals
    return {"runs": len(runs), "on_line": len(residuals), "wc_s": late.wc, "search_wc_s": found.wc,
            "search_floor_s": found.floor,
            "rms_s": math.sqrt(sum(r * r for r in residuals) / (len(residuals) - 2)),
            "largest_s": max(abs(r) for r in residuals), "root_late_s": late.root - late.wc,
            "root_earlier_s": before.root - late.wc, "offset_v": late.offset}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default="DFFHQNx1_ASAP7_75t_R")
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--edges", nargs="+", default=["rise", "fall"], choices=("rise", "fall"))
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    kit = kitlib.open_kit()
    cell = cells.load()[args.cell]
    corner = kitlib.corners_for(kit, args.cell)[args.corner]
    settings = testbench.load_settings()
    netlist = kitlib.write_prepared(kit, args.cell, args.build)
    simulator = Simulator(kit, args.build, workers=args.workers)
    record = {"cell": args.cell, "corner": args.corner, "grid_runs": GRID_RUNS, "grid_spacing_s": GRID_SPACING,
              "random_runs": RANDOM_RUNS, "random_reach_s": RANDOM_REACH, "seed": args.seed, "edges": {}}
    print("| data | scan | on line | rms (s) | search floor (s) | largest (s) | root at late read - wc (s) "
          "| root one tau before - wc (s) | scan wc - search wc (s) | offset (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    try:
        for edge in args.edges:
            bench = testbench.make_bench(cell, corner, edge, netlist, kit, settings)
            runner, found, _ = char.located(bench, simulator, doublings=settings["search"]["stop_doublings"])
            centre = (GRID_RUNS - 1) / 2
            draw = random.Random(args.seed)
            scans = {"grid": [found.wc + (k - centre) * GRID_SPACING for k in range(GRID_RUNS)],
                     "random": [draw.uniform(found.wc - RANDOM_REACH, found.wc + RANDOM_REACH)
                                for _ in range(RANDOM_RUNS)]}
            record["edges"][edge] = {}
            for name, separations in scans.items():
                runs = [group[0] for group in runner.run_groups([[s] for s in separations], 0)]
                scan = record["edges"][edge][name] = scan_line(runs, found)
                print(f"| {edge} | {name} | {scan['on_line']} of {scan['runs']} | {scan['rms_s']:.2e} "
                      f"| {scan['search_floor_s']:.2e} | {scan['largest_s']:.2e} | {scan['root_late_s']:+.2e} "
                      f"| {scan['root_earlier_s']:+.2e} | {scan['wc_s'] - scan['search_wc_s']:+.2e} "
                      f"| {scan['offset_v'] * 1e3:.2f} |", flush=True)
    finally:
        simulator.executor.shutdown()
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
