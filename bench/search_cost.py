#!/usr/bin/env python3
"""Runs and CPU-seconds of the secant search for wc beside the bisection of the characterisation.

Both searches run on one cell and corner for each data edge with the project's Simulator and
its cache under the build folder. tau sets the secant deck's read grid and is taken from the
committed Liberty file, whose wc is the reference of both searches. The bisection is the search
phase of the characterisation: the provisional search, the stop estimate and the narrowing to
the target bracket. A second secant search at half the maximum step is seeded from the first
one's wc, as the half-step check will be.
"""
import argparse
import json
import math
import random
import resource
import sys
import time
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ivsyncwindow import cells, char, kit as kitlib, search, secant, testbench  # noqa: E402
from ivsyncwindow.ngspice import RunFailed  # noqa: E402
from ivsyncwindow.pool import Simulator  # noqa: E402
from ivsyncwindow.search import SearchError  # noqa: E402

PS = 1e-12
# the secant deck stops 28 tau after the edge; on DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c the latest
# master crossing of any secant run came 23.5 tau after it, and no run had to be run again
STOP_TAUS = 28

# scans about the search's wc
GRID_RUNS = 51
GRID_SPACING = 2e-21
RANDOM_RUNS = 16
RANDOM_REACH = 2e-19
SEED = 1


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def written_constants(cell, corner):
    """wc and tau of each data edge as the committed Liberty file writes them on the data pin, in s."""
    from liberty.parser import parse_liberty

    path = ROOT / "libs" / corner / f"{cell}.lib"
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    library = parse_liberty(path.read_text())
    scale = kitlib.time_scale(str(library["time_unit"]).strip('"'))
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise SystemExit(f"{path}: {len(groups)} cells named {cell}")
    written = {str(attribute.name): attribute.value
               for pin in groups[0].get_groups("pin") for attribute in pin.attributes}
    constants = {}
    for edge in ("rise", "fall"):
        constants[edge] = {}
        for name in ("wc", "tau"):
            attribute = f"ivs_{name}_{edge}"
            try:
                constants[edge][name] = float(written[attribute]) * scale
            except KeyError:
                raise SystemExit(f"{path}: {attribute} is missing")
            except (TypeError, ValueError):
                raise SystemExit(f"{path}: {attribute} = {written[attribute]!r} is not a number")
    return constants


def run_secant(bench, simulator, tau, prior=None):
    runner = secant.SecantRunner(secant.secant_bench(bench, tau, STOP_TAUS * tau), simulator)
    spent, started = child_cpu(), time.monotonic()
    found = secant.search(runner, prior)
    return found, child_cpu() - spent, time.monotonic() - started


def run_bisection(bench, simulator, settings):
    spent, started = child_cpu(), time.monotonic()
    runner, found = char.provisional_search(bench, simulator, settings)
    stop_after, _ = char.stop_estimate(runner.bench, found.points, found.wc, settings["search"]["target_s"],
                                       settings["search"]["stop_estimate_reach"] * found.bracket)
    if not found.floor_reason.startswith("outcomes not monotonic"):
        narrowing = search.Runner(replace(runner.bench, stop_after=stop_after), simulator)
        narrowing.tally = runner.tally
        found = search.narrow(narrowing, found, settings["search"]["target_s"], size=settings["search"]["deck_size"],
                              parallel=settings["search"]["parallel"])
    return found, runner.tally, child_cpu() - spent, time.monotonic() - started, stop_after


def record_of(found, cpu, wall):
    line = found.line
    return {
        "wc_s": found.wc, "floor_s": found.floor, "end": found.reason, "read_time_s": found.read_time,
        "tau_s": found.tau, "growth_tau_s": found.growth_tau, "lo_s": found.lo, "hi_s": found.hi,
        "phases": found.phases, "simulator": found.simulator_runs, "cpu_s": cpu, "wall_s": wall,
        "line": {"index": line.index, "earlier": line.earlier, "root_s": line.root, "offset_v": line.offset,
                 "slope_v_per_s": line.slope, "separations_s": line.separations, "residuals_s": line.residuals},
        "runs": [{"separation_s": run.separation, "outcome": run.outcome, "phase": run.phase,
                  "stop_s": run.point.stop, "series_v": run.series} for run in found.runs],
    }


def scan_line(runs, found, times):
    """The late line through the scan's runs, with the roots read at 16 and 15 tau."""
    late = secant.LATE_TAUS * secant.READS_PER_TAU
    line = secant.late_line(runs, found.line_limit, late, found.sign, times)
    if line is None:
        raise SearchError(f"fewer than {secant.LINE_RUNS} runs inside {found.line_limit:.3f} V at "
                          f"{secant.LATE_TAUS} tau, or a slope of the wrong sense")
    inside = [run for run in runs if len(run.series) > late and abs(run.series[late]) <= found.line_limit]
    before = secant.fit_line(line.separations, [run.series[line.earlier] for run in inside], line.earlier)
    residuals = line.residuals
    return {
        "runs": len(runs), "on_line": len(residuals), "wc_s": line.wc, "search_wc_s": found.wc,
        "rms_s": math.sqrt(sum(r * r for r in residuals) / (len(residuals) - 2)),
        "largest_s": max(abs(r) for r in residuals),
        "root_16_tau_s": line.root - line.wc, "root_15_tau_s": before.root - line.wc,
        "offset_v": line.offset, "slope_v_per_s": line.slope,
        "separations_s": line.separations, "residuals_s": residuals,
    }


def run_scan(bench, simulator, tau, found, seed):
    """A grid and a random draw of separations about the search's wc, one instance a deck."""
    runner = secant.SecantRunner(secant.secant_bench(bench, tau, STOP_TAUS * tau), simulator)
    times = runner.bench.reads
    centre = (GRID_RUNS - 1) / 2
    grid = [found.wc + (k - centre) * GRID_SPACING for k in range(GRID_RUNS)]
    draw = random.Random(seed)
    scattered = [draw.uniform(found.wc - RANDOM_REACH, found.wc + RANDOM_REACH) for _ in range(RANDOM_RUNS)]
    record = {}
    for name, separations in (("grid", grid), ("random", scattered)):
        try:
            runs = [group[0] for group in runner.run_groups([[s] for s in separations], 0)]
            record[name] = scan_line(runs, found, times)
        except (SearchError, RunFailed) as error:
            raise SystemExit(f"{secant.label(bench)}: {name} scan about wc {found.wc:.9e} s failed: {error}")
    record["simulator"] = dict(runner.tally)
    return record


def main():
    sample = kitlib.read_toml(ROOT / "config" / "ci_sample.toml")
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default=sample["cells"][0])
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--edges", nargs="+", default=["rise", "fall"], choices=("rise", "fall"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--build", default=str(ROOT / "build" / "bench-secant"))
    parser.add_argument("--no-bisection", action="store_true", help="run the secant search alone")
    parser.add_argument("--scan", action="store_true",
                        help=f"after each secant search, run {GRID_RUNS} separations {GRID_SPACING:g} s apart and "
                             f"{RANDOM_RUNS} at random within {RANDOM_REACH:g} s of its wc")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the random scan")
    args = parser.parse_args()

    kit = kitlib.open_kit()
    cell = cells.load()[args.cell]
    corner = kitlib.corners_for(kit, args.cell)[args.corner]
    settings = testbench.load_settings()
    netlist = kitlib.write_prepared(kit, args.cell, args.build)
    simulator = Simulator(kit, args.build, workers=args.workers)
    written = written_constants(args.cell, args.corner)
    record = {"cell": args.cell, "corner": args.corner, "stop_taus": STOP_TAUS, "edges": {}}
    if args.scan:
        record["scan"] = {"grid_runs": GRID_RUNS, "grid_spacing_s": GRID_SPACING, "random_runs": RANDOM_RUNS,
                          "random_reach_s": RANDOM_REACH, "seed": args.seed}
    rows = []

    for edge in args.edges:
        bench = testbench.make_bench(cell, corner, edge, netlist, kit, settings)
        reference = written[edge]["wc"]
        tau = written[edge]["tau"]
        entry = record["edges"][edge] = {"written_wc_s": reference, "tau_s": tau}

        try:
            found, cpu, wall = run_secant(bench, simulator, tau)
        except (SearchError, RunFailed) as error:
            raise SystemExit(f"{edge} secant search failed: {error}")
        entry["secant"] = record_of(found, cpu, wall)
        if args.scan:
            entry["scan"] = run_scan(bench, simulator, tau, found, args.seed)
        phases = ", ".join(f"{name} {count}" for name, count in found.phases.items())
        rows.append((edge, "secant", len(found.runs), found.simulator_runs["runs"], found.simulator_runs["cached"], cpu,
                     found.wc, found.wc - reference, found.floor, phases))

        half = bench.with_step(bench.step / 2)
        try:
            seeded, cpu, wall = run_secant(half, simulator, tau, prior=found.wc)
        except (SearchError, RunFailed) as error:
            raise SystemExit(f"{edge} secant search at half step failed: {error}")
        entry["secant_half_step"] = record_of(seeded, cpu, wall)
        phases = ", ".join(f"{name} {count}" for name, count in seeded.phases.items())
        rows.append((edge, "secant, half step, seeded", len(seeded.runs), seeded.simulator_runs["runs"],
                     seeded.simulator_runs["cached"], cpu, seeded.wc, seeded.wc - reference, seeded.floor, phases))

        if not args.no_bisection:
            old, tally, cpu, wall, stop_after = run_bisection(bench, simulator, settings)
            entry["bisection"] = {"wc_s": old.wc, "lo_s": old.lo, "hi_s": old.hi, "floor_s": old.floor,
                                  "floor_reason": old.floor_reason, "stages": old.stages, "runs": tally.get("runs", 0),
                                  "cached": tally.get("cached", 0), "cpu_s": cpu, "wall_s": wall,
                                  "stop_after_s": stop_after}
            rows.append((edge, "bisection", len(old.points), tally.get("runs", 0), tally.get("cached", 0), cpu,
                         old.wc, old.wc - reference, old.floor, f"{old.stages} stages, {old.floor_reason}"))

    output = Path(args.build) / "search_cost.json"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(record, indent=1) + "\n")

    print(f"{args.cell} {args.corner}, {args.workers} workers, written wc and tau from libs/{args.corner}")
    print("| data | search | separations | ngspice runs | cached | CPU-s | wc (ps) | wc - written (s) | floor (s) "
          "| phases |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for edge, name, separations, runs, cached, cpu, wc, difference, floor, phases in rows:
        print(f"| {edge} | {name} | {separations} | {runs} | {cached} | {cpu:.1f} | {wc / PS:.8f} | {difference:+.2e} "
              f"| {floor:.2e} | {phases} |")
    for edge, entry in record["edges"].items():
        for name in ("secant", "secant_half_step"):
            found = entry[name]
            line = found["line"]
            print(f"{edge} {name}: ended at the {found['end']}, line of {len(line['separations_s'])} runs read at "
                  f"{found['read_time_s'] / PS:.1f} ps, root there {line['root_s'] - found['wc_s']:+.2e} s from wc "
                  f"(offset {line['offset_v'] * 1e3:.2f} mV), tau from the growth of its outer pair "
                  f"{found['growth_tau_s'] / PS:.3f} ps against {entry['tau_s'] / PS:.3f} ps written")
    if args.scan:
        print()
        print(f"scans about the secant wc: {GRID_RUNS} runs {GRID_SPACING:g} s apart, {RANDOM_RUNS} at random "
              f"within {RANDOM_REACH:g} s (seed {args.seed}); late line at {secant.LATE_TAUS} tau, residuals "
              f"referred to the separation, root - wc positive toward capture")
        print("| data | scan | on line | rms (s) | largest (s) | root 15 tau - wc (s) | root 16 tau - wc (s) "
              "| wc - search wc (s) | offset (mV) | slope (V/s) | rms (mV) |")
        print("|---|---|---|---|---|---|---|---|---|---|---|")
        for edge, entry in record["edges"].items():
            for name in ("grid", "random"):
                scan = entry["scan"][name]
                print(f"| {edge} | {name} | {scan['on_line']} of {scan['runs']} | {scan['rms_s']:.2e} "
                      f"| {scan['largest_s']:.2e} | {scan['root_15_tau_s']:+.2e} | {scan['root_16_tau_s']:+.2e} "
                      f"| {scan['wc_s'] - scan['search_wc_s']:+.2e} | {scan['offset_v'] * 1e3:.2f} "
                      f"| {scan['slope_v_per_s']:.3e} | {scan['rms_s'] * abs(scan['slope_v_per_s']) * 1e3:.2f} |")
    print(f"record: {output}")


if __name__ == "__main__":
    main()
