#!/usr/bin/env python3
"""A converged point at several maximum steps, for choosing the step of each supply.

Each data edge of one cell and corner is characterised as ivsyncwindow char does it (the secant
search, six fit points a side and the half-step check) at each maximum step given, and Tp, tau
and C of each side are compared with those at the smallest step. Runs and CPU-seconds come from
the cache entries of the runs, so a build folder that already holds some of them costs them
right. ``report`` writes the comparison as markdown.

    bench/step_ladder.py run --cell DFFHQNx1_ASAP7_75t_R --corner tt_0p40v_25c --steps 0.5 1 2 --build B --out R.json
    bench/step_ladder.py report R.json ... --out reports/step_ladder.md
"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "bench"))

from search_cost import SIDES, generated_by, percent, secant_point, total_cpu, total_runs  # noqa: E402
from ivsyncwindow import cells, kit as kitlib, testbench  # noqa: E402
from ivsyncwindow.convergence import ConvergenceError  # noqa: E402
from ivsyncwindow.ngspice import RunFailed  # noqa: E402
from ivsyncwindow.recovery import FitError  # noqa: E402
from ivsyncwindow.search import SearchError  # noqa: E402
from ivsyncwindow.pool import Simulator  # noqa: E402

PS = 1e-12


def run(args):
    kit = kitlib.open_kit()
    cell = cells.load()[args.cell]
    corner = kitlib.corners_for(kit, args.cell)[args.corner]
    settings = testbench.load_settings()
    simulator = Simulator(kit, args.build, workers=args.workers)
    netlist = kitlib.write_prepared(kit, args.cell, Path(args.build))
    record = {"cell": args.cell, "corner": args.corner, "commit": args.commit, "edges": {}}
    try:
        for edge in args.edges:
            record["edges"][edge] = {}
            for step in sorted(args.steps):
                bench = testbench.make_bench(cell, corner, edge, netlist, kit, settings).with_step(step * PS)
                try:
                    entry = secant_point(bench, simulator, settings)
                except (SearchError, FitError, ConvergenceError, RunFailed, SystemExit) as error:
                    # a step that fails is a row of the table
                    entry = {"failure": f"{type(error).__name__}: {error}"}
                record["edges"][edge][f"{step:g}"] = entry
                print(f"{args.cell} {args.corner} {edge} {step:g} ps: "
                      + (entry.get("failure") or f"{total_runs(entry)} runs, {total_cpu(entry):.0f} CPU-s, Tp "
                         f"{entry['tp_ps']:.3f} ps, tau " + " / ".join(f"{entry['tau_ps'][s]:.3f}" for s in SIDES)),
                      flush=True)
    finally:
        simulator.executor.shutdown()
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {args.out}")


def report(args):
    records = [json.loads(Path(path).read_text()) for path in args.records]
    lines = ["# Maximum step by supply", "",
             generated_by("step_ladder.py", args.records, records)
             + ". Do not edit: the next report overwrites this file.", "",
             "Each row is a converged point (the secant search, six fit points a side and the half-step check) at one "
             "maximum step. Differences are against the smallest step of the same edge that ran. The half-step spread is the "
             "largest of each side's Tp and tau spread at half that step; the library gate takes 1 %.", "",
             "| cell | corner | data | step (ps) | runs | CPU-s | Tp (%) | tau capture / reject (%) "
             "| C capture / reject (%) | half-step Tp / tau spread (%) | half-step C spread (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        for edge, steps in record["edges"].items():
            ordered = sorted(steps, key=float)
            passed = [step for step in ordered if "failure" not in steps[step]]
            if not passed:
                continue
            reference = steps[passed[0]]
            for step in ordered:
                entry = steps[step]
                head = f"| {record['cell']} | {record['corner']} | {edge} | {step} "
                if "failure" in entry:
                    lines.append(head + f"| - | - | {entry['failure']} | | | | |")
                    continue
                spread = {name: max(entry["half_step_spread"][side][name] for side in SIDES) * 100
                          for name in ("tp", "tau", "window")}
                lines.append(
                    head + f"| {total_runs(entry)} | {total_cpu(entry):.0f} | {percent(entry['tp_ps'], reference['tp_ps'])} "
                    f"| {percent(entry['tau_ps']['capture'], reference['tau_ps']['capture'])} / "
                    f"{percent(entry['tau_ps']['reject'], reference['tau_ps']['reject'])} "
                    f"| {percent(entry['window_ps']['capture'], reference['window_ps']['capture'])} / "
                    f"{percent(entry['window_ps']['reject'], reference['window_ps']['reject'])} "
                    f"| {spread['tp']:.3f} / {spread['tau']:.3f} | {spread['window']:.2f} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run")
    running.add_argument("--cell", default="DFFHQNx1_ASAP7_75t_R")
    running.add_argument("--corner", required=True)
    running.add_argument("--edges", nargs="+", default=["rise", "fall"], choices=("rise", "fall"))
    running.add_argument("--steps", nargs="+", type=float, required=True, help="maximum steps in ps")
    running.add_argument("--build", type=Path, required=True)
    running.add_argument("--workers", type=int, default=2)
    running.add_argument("--out", required=True)
    running.add_argument("--commit", help="the commit of the sources that ran, for the report")
    reporting = commands.add_parser("report")
    reporting.add_argument("records", nargs="+")
    reporting.add_argument("--out", default=str(ROOT / "reports" / "step_ladder.md"))
    args = parser.parse_args()
    (run if args.command == "run" else report)(args)


if __name__ == "__main__":
    main()
