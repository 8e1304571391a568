#!/usr/bin/env python3
"""Tp with the master's feedback devices twice as long, against the kit's own cell.

Runs the separation deck of the Tp point (half a clock phase from the written wc, on the side that
carries the output edge) of both data edges once on the kit and once on the kit copy that
tests/faults/feedback_length_kit.py writes, and prints Tp of each and their relative change.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ivsyncwindow import cells, char, kit as kitlib, search, table, testbench  # noqa: E402
from ivsyncwindow.pool import Simulator  # noqa: E402

PS = 1e-12
CELL = "DFFHQNx1_ASAP7_75t_R"


def tp_pair(kit, corner_name, build, wc_ps):
    cell = cells.load()[CELL]
    corner = kitlib.corners_for(kit, CELL)[corner_name]
    settings = testbench.load_settings()
    netlist = kitlib.write_prepared(kit, CELL, build)
    simulator = Simulator(kit, build, workers=1)
    found = {}
    for edge in ("rise", "fall"):
        bench = testbench.make_bench(cell, corner, edge, netlist, kit, settings)
        separation = char.far_separation(bench, wc_ps[edge] * PS)
        expected, may_fail = bench.expected(1)
        values, key = simulator.run(bench.deck([separation]), bench.files, expected, may_fail)
        point = search.Runner(bench, simulator).points([separation], values, key, 0, bench)[0]
        found[edge] = char.tp_of(bench, point) / PS
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--build", default="build", help="build folder whose json/ holds the written wc")
    args = parser.parse_args()

    written = table.read(Path(args.build) / "json" / f"{CELL}.json")["corners"][args.corner]["edges"]
    wc_ps = {edge: written[edge]["wc_ps"] for edge in ("rise", "fall")}
    scratch = Path(args.build) / "feedback_tp"
    scratch.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "feedback_length_kit.py")], cwd=scratch, check=True)

    kit = kitlib.open_kit()
    clean = tp_pair(kit, args.corner, scratch / "clean", wc_ps)
    os.environ["PDK_ROOT"] = str((scratch / "build" / "kit_copy").resolve())
    longer = tp_pair(kitlib.open_kit(), args.corner, scratch / "longer", wc_ps)

    print(f"{CELL} {args.corner}, Tp point half a clock phase from the written wc")
    print("| data | Tp, kit (ps) | Tp, feedback length doubled (ps) | change (%) |")
    print("|---|---|---|---|")
    for edge in ("rise", "fall"):
        print(f"| {edge} | {clean[edge]:.3f} | {longer[edge]:.3f} | {(longer[edge] / clean[edge] - 1) * 100:+.2f} |")


if __name__ == "__main__":
    main()
