#!/usr/bin/env python3
"""Quick cost of a batch separation deck against single-instance decks at the same separations."""
import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from ivsyncwindow import cells, kit as kitlib, ngspice, testbench  # noqa: E402


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(bench, separations, kit, runs_root):
    expected, may_fail = bench.expected(len(separations))
    before = child_cpu()
    result = ngspice.run(bench.deck(separations), expected, kit.osdi, runs_root, may_fail)
    return child_cpu() - before, result.values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="DFFHQNx1_ASAP7_75t_R")
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--size", type=int, default=4)
    parser.add_argument("--build", default="build")
    args = parser.parse_args()

    kit = kitlib.open_kit()
    cell = cells.load()[args.cell]
    corners = kitlib.corners_for(kit, args.cell)
    settings = testbench.load_settings()
    netlist = kitlib.write_prepared(kit, args.cell, args.build)
    bench = testbench.make_bench(cell, corners[args.corner], "rise", netlist, kit, settings)
    runs_root = Path(args.build) / "runs-bench"
    separations = [(-20 + 40 * k / (args.size - 1)) * 1e-12 for k in range(args.size)]

    batch, _ = timed(bench, separations, kit, runs_root)
    single = sum(timed(bench, [s], kit, runs_root)[0] for s in separations)
    print(f"{args.cell} {args.corner}: one deck of {args.size} instances {batch:.2f} CPU-s, "
          f"{args.size} decks of one instance {single:.2f} CPU-s, "
          f"{batch / args.size:.2f} against {single / args.size:.2f} CPU-s a separation")


if __name__ == "__main__":
    main()
