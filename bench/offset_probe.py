#!/usr/bin/env python3
"""Probe of the clock-offset delay slope p at several clock slews, read from the undisturbed edge.

The offset va is added to both levels of the clock source and Tp is read from the programmed 50 %
time of the undisturbed edge. It shows how p scales with the clock slew before the interference
step is built.
"""
import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from ivsyncwindow import cells, kit as kitlib, testbench  # noqa: E402
from ivsyncwindow.pool import Simulator  # noqa: E402

PS = 1e-12


def offset_deck(bench, separation, offset):
    deck = bench.deck([separation])
    words = bench.clock.points(bench.stop).split()
    shifted = [f"{float(word) + offset:.6g}" if index % 2 else word for index, word in enumerate(words)]
    return re.sub(r"VCLK clk 0 PWL\(.*\)", "VCLK clk 0 PWL(" + " ".join(shifted) + ")", deck)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="DFFHQNx1_ASAP7_75t_R")
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--slews", nargs="+", type=float, default=[20, 80, 320])
    parser.add_argument("--build", default="build")
    args = parser.parse_args()

    kit = kitlib.open_kit()
    cell = cells.load()[args.cell]
    corners = kitlib.corners_for(kit, args.cell)
    corner = corners[args.corner]
    settings = testbench.load_settings()
    netlist = kitlib.write_prepared(kit, args.cell, args.build)
    simulator = Simulator(kit, args.build)
    peak = corner.vdd / 10

    print(f"{args.cell} {args.corner}, rising data 200 ps ahead, Vp = {peak * 1e3:.0f} mV")
    print("| clock slew (ps) | Tp(-Vp) (ps) | Tp(0) (ps) | Tp(+Vp) (ps) | p (ps/V) | slew / (0.8 VDD) (ps/V) |")
    print("|---|---|---|---|---|---|")
    for slew in args.slews:
        bench = replace(testbench.make_bench(cell, corner, "rise", netlist, kit, settings),
                        clock_slew=slew * PS, phase=600 * PS)
        expected, may_fail = bench.expected(1)
        tp = {}
        for offset in (-peak, 0.0, peak):
            values, _ = simulator.run(offset_deck(bench, 200 * PS, offset), bench.files, expected, may_fail)
            tp[offset] = (values["tout0"] - bench.edge_time) / PS
        slope = (tp[peak] - tp[-peak]) / (2 * peak)
        print(f"| {slew:g} | {tp[-peak]:.3f} | {tp[0.0]:.3f} | {tp[peak]:.3f} | {slope:.1f} "
              f"| {slew / 0.8 / corner.vdd:.1f} |")


if __name__ == "__main__":
    main()
