#!/usr/bin/env python3
"""Runs and CPU-seconds of a converged point by the secant method beside the bisection method.

A converged point is wc, Tp, tau and C on both sides of one data edge at the maximum step, with
its half-step check. ``run`` characterises each named edge by both methods with the project's
Simulator in one build folder, the secant method as ivsyncwindow char runs it (char and
convergence) and the bisection method as it ran before (bench/bisection.py), and writes a JSON
record. Start from an empty build folder: runs found in its cache count as runs but cost no
CPU-seconds. ``report`` writes reports/search_cost.md from one or more records.

    bench/search_cost.py run --edges DFFHQNx1_ASAP7_75t_R:tt_0p70v_25c:rise ... --build B --out R.json
    bench/search_cost.py report R.json ... --out reports/search_cost.md
"""
import argparse
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "bench"))

import bisection  # noqa: E402
from ivsyncwindow import cells, char, convergence, kit as kitlib, recovery, testbench  # noqa: E402
from ivsyncwindow.pool import Simulator  # noqa: E402
from ivsyncwindow.search import CAPTURE, REJECT  # noqa: E402

PS = 1e-12
SIDES = (CAPTURE, REJECT)


def run_seconds(simulator, points):
    """ngspice seconds of the runs behind points, from their cache entries; None where one has none."""
    total = 0.0
    for point in points:
        entry = simulator.cache.get(point.key)
        if entry is None or "run_s" not in entry:
            return None
        total += entry["run_s"]
    return total


def figures(result, report):
    fits = result["fits"]
    return {
        "wc_s": result["wc"], "tp_ps": result["tp"] / PS,
        "tau_ps": {side: fits[side].tau / PS for side in SIDES},
        "window_ps": {side: fits[side].window / PS for side in SIDES},
        "fit_from_s": result["nearest"],
        "fit_points": {side: len(fits[side].samples) for side in SIDES},
        "window_read_s": {side: [fits[side].samples[0].distance, fits[side].samples[recovery.WINDOW_POINTS - 1].distance]
                          for side in SIDES},
        "half_step_spread": {side: report["sides"][side]["spread"] for side in SIDES},
        "half_step_divisor": report["divisor"],
    }


class Recorded(char.FinerStep):
    """The secant method's finer step, kept so that its runs can be costed."""
    made = []

    def __init__(self, *args):
        super().__init__(*args)
        Recorded.made.append(self)


class RecordedBisection(bisection.BisectionLocate):
    made = []

    def __init__(self, *args):
        super().__init__(*args)
        RecordedBisection.made.append(self)


def half_step(report, simulator, located):
    """Runs and CPU-seconds of the finer step whose figures the report holds."""
    finer = [step for step in located if step.wc_step == report["half_step_ps"]][-1]
    points = sum(len(report["sides"][side]["distances_ps"]) for side in SIDES) + 1
    return {"search": report["half_step_search_runs"], "points": points,
            "runs": report["half_step_search_runs"] + points,
            "cpu_s": run_seconds(simulator, finer.search_points + finer.points)}


def secant_point(bench, simulator, settings):
    started = time.monotonic()
    result = char.characterise_edge(bench, simulator, settings)
    if result["errors"]:
        raise SystemExit(f"{bench.name} {bench.corner.name} {bench.edge}: secant fit failed: {result['errors']}")
    Recorded.made = []
    report = convergence.check(result["bench"], simulator, result, settings, Recorded)
    found = result["search"]
    phases = {}
    for run in found.runs:
        phases.setdefault(run.phase, []).append(run.point)
    phases["tp"] = [result["tp_point"]]
    phases["fit"] = list(result["points"])
    full = {name: {"runs": len(points), "cpu_s": run_seconds(simulator, points)} for name, points in phases.items()}
    entry = {"method": "secant", "full": full, "half": half_step(report, simulator, Recorded.made), "floor_s": found.floor,
             "corner_tau_ps": found.tau / PS, "stop_after_ps": found.stop_after / PS,
             "replaced": {side: len(result["fit_start"]["replaced_s"][side]) for side in SIDES},
             "wall_s": time.monotonic() - started}
    entry.update(figures(result, report))
    return entry


def bisection_point(bench, simulator, settings):
    started = time.monotonic()
    RecordedBisection.made = []
    result = bisection.converged_edge(bench, simulator, settings, RecordedBisection)
    if result["errors"]:
        raise SystemExit(f"{bench.name} {bench.corner.name} {bench.edge}: bisection fit failed: {result['errors']}")
    found = result["search"]
    fit_points = result["points"][len(found.points):]
    counts = result["counts"]
    total = counts["runs"] + counts["cached"]
    searched = len(found.points)
    full = {"search": {"runs": searched, "cpu_s": run_seconds(simulator, found.points)},
            "tp": {"runs": 1, "cpu_s": run_seconds(simulator, [result["tp_point"]])},
            "fit": {"runs": len(fit_points), "cpu_s": run_seconds(simulator, fit_points)}}
    full["perturbed step and probes"] = {"runs": total - searched - 1 - len(fit_points),
                                         "cpu_s": run_seconds(simulator, result["perturbed_points"])}
    entry = {"method": "bisection", "full": full,
             "half": half_step(result["convergence"], simulator, RecordedBisection.made), "floor_s": found.floor,
             "corner_tau_ps": result["stop_estimate"]["tau_s"] / PS,
             "stop_after_ps": result["bench"].stop_after / PS, "wall_s": time.monotonic() - started}
    entry.update(figures(result, result["convergence"]))
    return entry


def run(args):
    kit = kitlib.open_kit()
    library = cells.load()
    settings = testbench.load_settings()
    simulator = Simulator(kit, args.build, workers=args.workers)
    record = {"build": str(args.build), "workers": args.workers, "commit": args.commit, "points": []}
    try:
        for item in args.edges:
            name, corner_name, edge = item.split(":")
            cell = library[name]
            corner = kitlib.corners_for(kit, name)[corner_name]
            netlist = kitlib.write_prepared(kit, name, Path(args.build))
            bench = testbench.make_bench(cell, corner, edge, netlist, kit, settings)
            point = {"cell": name, "corner": corner_name, "edge": edge, "methods": []}
            for method in args.methods:
                entry = (secant_point if method == "secant" else bisection_point)(bench, simulator, settings)
                runs = sum(phase["runs"] for phase in entry["full"].values()) + entry["half"]["runs"]
                print(f"{item} {method}: {runs} runs, wc {entry['wc_s'] / PS:.9f} ps, Tp {entry['tp_ps']:.3f} ps, tau "
                      + " / ".join(f"{entry['tau_ps'][side]:.3f}" for side in SIDES) + " ps", flush=True)
                point["methods"].append(entry)
            record["points"].append(point)
    finally:
        simulator.executor.shutdown()
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {args.out}")


def total_runs(entry):
    return sum(phase["runs"] for phase in entry["full"].values()) + entry["half"]["runs"]


def total_cpu(entry):
    parts = [phase["cpu_s"] for phase in entry["full"].values()] + [entry["half"]["cpu_s"]]
    return None if any(part is None for part in parts) else sum(parts)


def seconds(value):
    return "-" if value is None else f"{value:.1f}"


def percent(new, old):
    return f"{(new - old) / old * 100:+.3f}"


def generated_by(script, paths, records):
    """The opening of a benchmark report's first sentence: its generator, records and their commits."""
    commits = sorted({record["commit"] for record in records if record.get("commit")})
    return (f"Generated by `bench/{script} report` from {', '.join(f'`{Path(path).name}`' for path in paths)}, "
            f"records of `bench/{script} run`" + (f" at commit {', '.join(commits)}" if commits else ""))


def report(args):
    records = [json.loads(Path(path).read_text()) for path in args.records]
    lines = ["# Cost of a converged point", "",
             generated_by("search_cost.py", args.records, records)
             + ", which characterised each edge by both methods in one empty build folder. Do not edit: the next "
             "report overwrites this file.", "",
             "A converged point is wc, Tp, tau and C on both sides of one data edge at the maximum step, with its "
             "half-step check. The secant method is `ivsyncwindow char` as it runs now; the bisection method is the one "
             "it ran before, kept in `bench/bisection.py`. Runs count every deck the point needed; CPU-seconds are "
             "ngspice's time in each run, one thread a run.", "",
             "## Runs and CPU-seconds", "",
             "| cell | corner | data | method | runs | CPU-s | full step: runs (CPU-s) by phase | half step: search + points "
             "(CPU-s) | corner tau (ps) | stop after edge (ps) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        for point in record["points"]:
            for entry in point["methods"]:
                phases = ", ".join(f"{name} {phase['runs']} ({seconds(phase['cpu_s'])})"
                                   for name, phase in entry["full"].items())
                half = entry["half"]
                lines.append(f"| {point['cell']} | {point['corner']} | {point['edge']} | {entry['method']} "
                             f"| {total_runs(entry)} | {seconds(total_cpu(entry))} | {phases} "
                             f"| {half['search']} + {half['points']} ({seconds(half['cpu_s'])}) "
                             f"| {entry['corner_tau_ps']:.3f} | {entry['stop_after_ps']:.0f} |")
    lines += ["", "## Figures of both methods", "",
              "Differences are the secant method's less the bisection method's. The floor is the secant search's "
              "measured floor (the late line's residual with its four floor runs) and the bisection's final bracket.", "",
              "| cell | corner | data | wc secant (ps) | wc less bisection (s) | floor secant / bisection (s) "
              "| wc difference in secant floors | Tp (%) | tau capture / reject (%) | C capture / reject (%) "
              "| fit from secant / bisection (s) | C read from, secant / bisection, capture; reject (s) "
              "| half-step tau spread secant / bisection, capture; reject (%) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        for point in record["points"]:
            methods = {entry["method"]: entry for entry in point["methods"]}
            if set(methods) != {"secant", "bisection"}:
                continue
            new, old = methods["secant"], methods["bisection"]
            shift = new["wc_s"] - old["wc_s"]
            reads = "; ".join("{:.1e} to {:.1e} / {:.1e} to {:.1e}".format(*new["window_read_s"][side], *old["window_read_s"][side])
                              for side in SIDES)
            spreads = "; ".join(f"{new['half_step_spread'][side]['tau'] * 100:.3f} / "
                                f"{old['half_step_spread'][side]['tau'] * 100:.3f}" for side in SIDES)
            lines.append(
                f"| {point['cell']} | {point['corner']} | {point['edge']} | {new['wc_s'] / PS:.9f} | {shift:+.2e} "
                f"| {new['floor_s']:.2e} / {old['floor_s']:.2e} | {abs(shift) / new['floor_s']:.1f} "
                f"| {percent(new['tp_ps'], old['tp_ps'])} "
                f"| {percent(new['tau_ps'][CAPTURE], old['tau_ps'][CAPTURE])} / "
                f"{percent(new['tau_ps'][REJECT], old['tau_ps'][REJECT])} "
                f"| {percent(new['window_ps'][CAPTURE], old['window_ps'][CAPTURE])} / "
                f"{percent(new['window_ps'][REJECT], old['window_ps'][REJECT])} "
                f"| {new['fit_from_s']:.2e} / {old['fit_from_s']:.2e} | {reads} | {spreads} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run")
    running.add_argument("--edges", nargs="+", required=True, help="CELL:CORNER:EDGE")
    running.add_argument("--methods", nargs="+", default=["secant", "bisection"], choices=("secant", "bisection"))
    running.add_argument("--build", type=Path, required=True)
    running.add_argument("--workers", type=int, default=2)
    running.add_argument("--out", required=True)
    running.add_argument("--commit", help="the commit of the sources that ran, for the report")
    reporting = commands.add_parser("report")
    reporting.add_argument("records", nargs="+")
    reporting.add_argument("--out", default=str(ROOT / "reports" / "search_cost.md"))
    args = parser.parse_args()
    (run if args.command == "run" else report)(args)


if __name__ == "__main__":
    main()
