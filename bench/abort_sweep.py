#!/usr/bin/env python3
"""Aborts of one cell's separation decks over a sweep of separations, at each rung of the ladder given.

Each separation runs as the secant deck of ivsyncwindow char, one instance a deck, at the rung's
step and options, with a stop time of one clock phase. A deck that ngspice aborts with "Timestep
too small" is counted with the node it names; any other failure is counted apart. A rung's
options are simulator tolerances only, so no circuit element changes.

    bench/abort_sweep.py --cell SDFHx2_ASAP7_75t_R --corners tt_0p70v_25c --rungs base charge --build B --out R.json
"""
import argparse
import json
import re
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ivsyncwindow import cells, kit as kitlib, secant, testbench  # noqa: E402
from ivsyncwindow.ngspice import RunFailed, StepTooSmall  # noqa: E402
from ivsyncwindow.pool import Simulator  # noqa: E402

PS = 1e-12
NODE = re.compile(r'trouble with node "([^"]+)"')


def sweep(simulator, bench, separations, edge):
    runner = secant.SecantRunner(secant.secant_bench(bench), simulator)
    runner.doublings = 0
    futures = {separation: runner.submit_group([separation], 0) for separation in separations}
    outcomes = []
    for separation, future in futures.items():
        try:
            [run] = future.result()
            outcomes.append({"separation_s": separation, "edge": edge, "outcome": run.outcome})
        except StepTooSmall as error:
            node = NODE.search(str(error))
            outcomes.append({"separation_s": separation, "edge": edge, "outcome": "abort",
                             "node": node.group(1) if node else None})
        except RunFailed as error:
            outcomes.append({"separation_s": separation, "edge": edge, "outcome": "failed",
                             "message": str(error).splitlines()[0][:200]})
    return outcomes


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default="SDFHx2_ASAP7_75t_R")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--rungs", nargs="+", required=True)
    parser.add_argument("--reach-ps", type=float, default=20.0, help="separations from minus to plus this")
    parser.add_argument("--count", type=int, default=41)
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    kit = kitlib.open_kit()
    cell = cells.load()[args.cell]
    settings = testbench.load_settings()
    netlist = kitlib.write_prepared(kit, args.cell, args.build)
    simulator = Simulator(kit, args.build, workers=args.workers)
    separations = [(-args.reach_ps + 2 * args.reach_ps * k / (args.count - 1)) * PS for k in range(args.count)]
    record = {"cell": args.cell, "separations_s": separations, "results": {}}
    try:
        for corner_name in args.corners:
            corner = kitlib.corners_for(kit, args.cell)[corner_name]
            for rung in args.rungs:
                if rung not in settings["ladder"]:
                    raise SystemExit(f"rung {rung!r} is not in config/settings.toml")
                measured = dict(settings, step_ladder=rung)
                outcomes = []
                for edge in ("rise", "fall"):
                    bench = testbench.make_bench(replace(cell, ladder=""), corner, edge, netlist, kit, measured)
                    outcomes += sweep(simulator, bench, separations, edge)
                counts = {}
                for outcome in outcomes:
                    counts[outcome["outcome"]] = counts.get(outcome["outcome"], 0) + 1
                nodes = sorted({outcome.get("node") for outcome in outcomes if outcome["outcome"] == "abort"} - {None})
                # the record keeps every run that did not resolve; the rest are in the counts
                record["results"][f"{corner_name} {rung}"] = {
                    "counts": counts, "nodes": nodes,
                    "runs": [outcome for outcome in outcomes if outcome["outcome"] not in ("capture", "reject")]}
                print(f"{args.cell} {corner_name} {rung}: {counts}, aborted on {', '.join(nodes) or 'no node'}", flush=True)
    finally:
        simulator.executor.shutdown()
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
