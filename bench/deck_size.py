#!/usr/bin/env python3
"""CPU-seconds per new separation of the wc search for each deck size, beside a single-instance bisection."""
import argparse
import json
import math
import multiprocessing
import os
import resource
import shlex
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import replace
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ivsyncwindow import cells, kit as kitlib, ngspice, search, testbench  # noqa: E402
from ivsyncwindow.search import CAPTURE, REJECT, UNRESOLVED, Runner, SearchError  # noqa: E402

SIZES = (1, 2, 4, 8)
BISECTION = (1, 1)


class TableError(Exception):
    pass


# counting

def new_per_deck(size):
    if isinstance(size, bool) or not isinstance(size, int) or size < 1:
        raise ValueError(f"deck size {size!r} is not a positive whole number")
    return size if size <= 2 else size - 2


def shrink(size, parallel):
    if isinstance(parallel, bool) or not isinstance(parallel, int) or parallel < 1:
        raise ValueError(f"parallel count {parallel!r} is not a positive whole number")
    return parallel * new_per_deck(size) + 1


def stages_to_depth(width, depth, size, parallel):
    """Stages until the bracket is no wider than depth, each stage dividing it by the shrink factor."""
    if not (width > 0 and depth > 0):
        raise ValueError(f"bracket {width!r} s and depth {depth!r} s must both be positive")
    factor = shrink(size, parallel)
    stages = 0
    while width > depth:
        width /= factor
        stages += 1
    return stages


def stage_groups(lo, hi, size, parallel):
    """New separations of one stage and the decks they are run in."""
    if size == 2:
        # the product refuses two-instance decks, because repeating both ends leaves no room; here a
        # deck of two holds two new separations, interleaved across the P decks like the batch decks
        count = 2 * parallel
        inner = [lo + (hi - lo) * (k + 1) / (count + 1) for k in range(count)]
        return inner, [inner[d::parallel] for d in range(parallel)]
    return search.stage_separations(lo, hi, size, parallel)


def next_bracket(lo, hi, results):
    """The stage's new bracket, with every way its outcomes break the search's consistency rules."""
    known = {lo: REJECT, hi: CAPTURE}
    problems = []
    for index, points in enumerate(results):
        for point in points:
            if point.separation in known and point.outcome != known[point.separation]:
                problems.append(f"deck {index + 1} gave {point.outcome} at the bracket end {point.separation:.6e} s")
        ordered = [p.outcome for p in sorted(points, key=lambda p: p.separation)]
        if not search.monotonic(ordered):
            problems.append(f"deck {index + 1} is not monotonic in separation")
    merged = sorted(list(known.items()) +
                    [(p.separation, p.outcome) for points in results for p in points if p.separation not in known])
    if not search.monotonic([o for _, o in merged]):
        problems.append("the stage is not monotonic in separation")
    for (s1, o1), (s2, o2) in zip(merged, merged[1:]):
        if o1 == REJECT and o2 == CAPTURE:
            return s1, s2, problems
    raise SearchError(f"no reject followed by a capture between {lo:.6e} and {hi:.6e} s")


def _number(value, what, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{source}: {what} is {value!r}, not a number")
    return float(value)


def _positive(value, what, source):
    value = _number(value, what, source)
    if value <= 0:
        raise TableError(f"{source}: {what} is {value!r}, not above zero")
    return value


def _whole(value, what, source):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise TableError(f"{source}: {what} is {value!r}, not a positive whole number")
    return value


def arm_figures(arm, width, depth, source):
    """Per-row figures of one arm from its recorded deck costs, failing on any entry that is missing or unreadable."""
    if not isinstance(arm, dict):
        raise TableError(f"{source}: an arm is {arm!r}, not a table")
    label = f"arm {arm.get('corner')} K={arm.get('size')!r} P={arm.get('parallel')!r}"
    size = _whole(arm.get("size"), f"{label} size", source)
    parallel = _whole(arm.get("parallel"), f"{label} parallel", source)
    stages = arm.get("stages")
    if not isinstance(stages, list):
        raise TableError(f"{source}: {label} has no stage list")
    wanted = stages_to_depth(width, depth, size, parallel)
    if len(stages) != wanted:
        raise TableError(f"{source}: {label} holds {len(stages)} stages, and {wanted} reach "
                         f"{depth:.3e} s from {width:.3e} s")

    total_cpu = 0.0
    wall = 0.0
    decks = 0
    reruns = 0
    first_break = None
    for number, stage in enumerate(stages, 1):
        where = f"{label} stage {number}"
        if not isinstance(stage, dict):
            raise TableError(f"{source}: {where} is {stage!r}, not a table")
        wall += _positive(stage.get("wall_s"), f"{where} wall_s", source)
        stage_decks = stage.get("decks")
        if not isinstance(stage_decks, list) or len(stage_decks) != parallel:
            count = len(stage_decks) if isinstance(stage_decks, list) else stage_decks
            raise TableError(f"{source}: {where} holds {count!r} decks, not {parallel}")
        for index, deck in enumerate(stage_decks, 1):
            if not isinstance(deck, dict):
                raise TableError(f"{source}: {where} deck {index} is {deck!r}, not a table")
            instances = _whole(deck.get("instances"), f"{where} deck {index} instances", source)
            if instances != size:
                raise TableError(f"{source}: {where} deck {index} holds {instances} instances, not {size}")
            total_cpu += _positive(deck.get("cpu_s"), f"{where} deck {index} cpu_s", source)
            rerun = deck.get("reruns", 0)
            if rerun not in (0, 1) or isinstance(rerun, bool):
                raise TableError(f"{source}: {where} deck {index} reruns is {rerun!r}, not 0 or 1")
            reruns += rerun
        decks += parallel
        if stage.get("problems") and first_break is None:
            first_break = (number, _positive(stage.get("width_s"), f"{where} width_s", source))

    new = decks * new_per_deck(size)
    return {
        "corner": arm.get("corner"), "size": size, "parallel": parallel, "instances": size,
        "new_per_deck": new_per_deck(size), "stages": len(stages), "decks": decks, "new": new,
        "cpu_per_deck": total_cpu / decks, "cpu_per_new": total_cpu / new, "total_cpu": total_cpu,
        "wall": wall, "reruns": reruns, "first_break": first_break,
    }


def load_record(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise TableError(f"{path} is missing") from error
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{path} does not parse: {error}") from error
    if not isinstance(record, dict):
        raise TableError(f"{path} holds {type(record).__name__}, not a table")
    return record


def corner_rows(record, source):
    """Rows of every corner in the record, deck sizes first and the bisection last."""
    depth = _positive(record.get("depth_s"), "depth_s", source)
    corners = record.get("corners")
    arms = record.get("arms")
    if not isinstance(corners, dict) or not corners:
        raise TableError(f"{source}: no corners")
    if not isinstance(arms, list) or not arms:
        raise TableError(f"{source}: no arms")
    rows = {}
    for name, corner in corners.items():
        if not isinstance(corner, dict):
            raise TableError(f"{source}: corner {name} is {corner!r}, not a table")
        lo = _number(corner.get("lo_s"), f"corner {name} lo_s", source)
        hi = _number(corner.get("hi_s"), f"corner {name} hi_s", source)
        if hi <= lo:
            raise TableError(f"{source}: corner {name} bracket {lo!r} to {hi!r} s is empty")
        own = [arm for arm in arms if isinstance(arm, dict) and arm.get("corner") == name]
        if not own:
            raise TableError(f"{source}: corner {name} has no arms")
        figures = [arm_figures(arm, hi - lo, depth, source) for arm in own]
        rows[name] = sorted(figures, key=lambda f: ((f["size"], f["parallel"]) == BISECTION, f["size"], f["parallel"]))
    stray = [arm for arm in arms if not isinstance(arm, dict) or arm.get("corner") not in corners]
    if stray:
        raise TableError(f"{source}: an arm names no recorded corner: {stray[0]!r}"[:300])
    return rows


def table_lines(rows):
    lines = ["| deck | P | instances per deck | new separations per deck | decks (stages x P) | CPU-s per deck "
             "| CPU-s per new separation | stages | total CPU-s | wall (s) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = "bisection" if (row["size"], row["parallel"]) == BISECTION else f"K = {row['size']}"
        lines.append(f"| {name} | {row['parallel']} | {row['instances']} | {row['new_per_deck']} "
                     f"| {row['decks']} ({row['stages']} x {row['parallel']}) | {row['cpu_per_deck']:.2f} "
                     f"| {row['cpu_per_new']:.2f} | {row['stages']} | {row['total_cpu']:.1f} | {row['wall']:.1f} |")
    return lines


def note_lines(rows):
    lines = []
    for row in rows:
        name = "the bisection" if (row["size"], row["parallel"]) == BISECTION else f"K = {row['size']}"
        if row["first_break"]:
            stage, width = row["first_break"]
            lines.append(f"With {name}, outcomes first broke monotonic order at stage {stage}, "
                         f"in a bracket of {width:.3e} s.")
        if row["reruns"]:
            lines.append(f"With {name}, {row['reruns']} decks ran again at twice the stop time.")
    return lines


def report(record, source):
    rows = corner_rows(record, source)
    lines = []
    for name, figures in rows.items():
        corner = record["corners"][name]
        bracket_cpu = _positive(corner.get("bracket_cpu_s"), f"corner {name} bracket_cpu_s", source)
        lines += [f"## {record.get('cell')}, {name}, {record.get('edge')} data", "",
                  f"Bracket {corner['lo_s']:.3e} to {corner['hi_s']:.3e} s, narrowed to {record['depth_s']:.3e} s. "
                  f"Finding it took {bracket_cpu:.1f} CPU-s, which every row shares and none counts.", ""]
        lines += table_lines(figures)
        notes = note_lines(figures)
        if notes:
            lines += [""] + notes
        lines.append("")
    return lines


# running

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(deck, count, osdi, runs_root):
    # runs in a worker process, whose children are this deck's ngspice alone
    expected, may_fail = testbench.SeparationBench.expected(count)
    before = child_cpu()
    started = time.monotonic()
    result = ngspice.run(deck, expected, osdi, runs_root, may_fail)
    return result.values, child_cpu() - before, time.monotonic() - started


class CostedRunner:
    """Runs the decks of one stage side by side in worker processes and keeps what each one cost."""

    def __init__(self, bench, osdi, runs_root, pool):
        self.bench = bench
        self.osdi = osdi
        self.runs_root = runs_root
        self.pool = pool
        self.points = Runner(bench, None).points
        self.decks = []
        self.spent = 0.0

    def submit(self, separations, bench):
        return self.pool.submit(run_deck, bench.deck(separations), len(separations), self.osdi, self.runs_root)

    def run_groups(self, groups, stage):
        # same retry as Runner.run_groups: a deck with an unsettled instance runs once more at twice the stop time
        futures = [self.submit(group, self.bench) for group in groups]
        results, self.decks = [], []
        for group, future in zip(groups, futures):
            values, cpu, wall = future.result()
            points = self.points(group, values, "", stage, self.bench)
            deck = {"instances": len(group), "separations": group, "cpu_s": cpu, "wall_s": wall, "reruns": 0}
            if any(p.outcome == UNRESOLVED for p in points):
                longer = replace(self.bench, stop_after=2 * self.bench.stop_after)
                values, cpu, wall = self.submit(group, longer).result()
                points = self.points(group, values, "", stage, longer)
                deck["cpu_s"] += cpu
                deck["wall_s"] += wall
                deck["reruns"] = 1
                if any(p.outcome == UNRESOLVED for p in points):
                    raise SearchError(f"{self.bench.name} {self.bench.corner.name}: an instance of the deck at "
                                      f"{group} settles to neither rail at twice the stop time")
            deck["outcomes"] = [p.outcome for p in points]
            self.spent += deck["cpu_s"]
            results.append(points)
            self.decks.append(deck)
        return results


def run_arm(runner, lo, hi, size, parallel, depth, log):
    stages = []
    for number in range(1, stages_to_depth(hi - lo, depth, size, parallel) + 1):
        _, groups = stage_groups(lo, hi, size, parallel)
        started = time.monotonic()
        results = runner.run_groups(groups, number)
        wall = time.monotonic() - started
        new_lo, new_hi, problems = next_bracket(lo, hi, results)
        costs = ", ".join(f"{deck['cpu_s']:.1f}" for deck in runner.decks)
        stages.append({"stage": number, "lo_s": lo, "hi_s": hi, "width_s": hi - lo, "wall_s": wall,
                       "decks": runner.decks, "problems": problems})
        log(f"{runner.bench.corner.name} K={size} P={parallel} stage {number}: bracket {hi - lo:.3e} s, "
            f"{wall:.1f} s wall, deck CPU-s {costs}"
            + (f"; {'; '.join(problems)}" if problems else ""))
        lo, hi = new_lo, new_hi
    return {"corner": runner.bench.corner.name, "size": size, "parallel": parallel,
            "final_lo_s": lo, "final_hi_s": hi, "stages": stages}


USED = ["bench/deck_size.py", "decks/separation.sp.j2", "config"] + [
    f"src/ivsyncwindow/{name}.py" for name in ("decks", "kit", "ngspice", "search", "testbench")]


def changed_paths(porcelain):
    return [line[3:] for line in porcelain.splitlines() if line.strip()]


def commit_of():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    changed = changed_paths(git("status", "--porcelain", "--", *USED))
    head = git("rev-parse", "--short", "HEAD").strip()
    return head + (f" with local changes to {', '.join(changed)}" if changed else "")


def log_line(text):
    print(f"[{datetime.now().strftime('%H:%M:%S')}] {text}", flush=True)


def measure(args):
    kit = kitlib.open_kit()
    cell = cells.load()[args.cell]
    corners = kitlib.corners_for(kit, args.cell)
    settings = testbench.load_settings()
    netlist = kitlib.write_prepared(kit, args.cell, args.build)
    runs_root = Path(args.build) / "runs-bench"
    cores = sorted(os.sched_getaffinity(0))
    if args.parallel > len(cores):
        raise SystemExit(f"--parallel {args.parallel} is more than the {len(cores)} cores this process may use")

    record = {
        "cell": args.cell, "edge": args.edge, "start_s": args.start, "depth_s": args.depth,
        "sizes": args.sizes, "parallel": args.parallel, "cores": cores, "commit": commit_of(),
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"), "ngspice": ngspice.version(),
        "command": " ".join(shlex.quote(word) for word in sys.argv), "corners": {}, "arms": [],
    }
    output = Path(args.record)
    output.parent.mkdir(parents=True, exist_ok=True)

    def save():
        output.write_text(json.dumps(record, indent=1) + "\n")

    started_run = time.monotonic()
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=args.parallel, mp_context=context) as pool:
        runners = {}
        for name in args.corners:
            bench = testbench.make_bench(cell, corners[name], args.edge, netlist, kit, settings)
            runner = CostedRunner(bench, kit.osdi, runs_root, pool)
            started = time.monotonic()
            lo, hi, _ = search.find_bracket(runner, start=args.start)
            cpu = runner.spent
            record["corners"][name] = {"lo_s": lo, "hi_s": hi, "bracket_cpu_s": cpu,
                                       "bracket_wall_s": time.monotonic() - started,
                                       "stop_s": bench.stop, "step_s": bench.step}
            log_line(f"{name}: bracket {lo:.3e} to {hi:.3e} s, {cpu:.1f} CPU-s")
            runners[name] = runner
            for size in args.sizes:
                record["arms"].append(run_arm(runner, lo, hi, size, args.parallel, args.depth, log_line))
                save()

        # the bisections use one worker each, so the corners' bisections share the pool
        if not args.no_bisection:
            def bisect(name):
                runner = CostedRunner(runners[name].bench, kit.osdi, runs_root, pool)
                corner = record["corners"][name]
                return run_arm(runner, corner["lo_s"], corner["hi_s"], *BISECTION, args.depth, log_line)
            with ThreadPoolExecutor(max_workers=args.parallel) as threads:
                for arm in threads.map(bisect, args.corners):
                    record["arms"].append(arm)
    record["wall_s"] = time.monotonic() - started_run
    save()
    return record


def main():
    sample = kitlib.read_toml(ROOT / "config" / "ci_sample.toml")
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default=sample["cells"][0])
    parser.add_argument("--corners", nargs="+", default=sample["corners"])
    parser.add_argument("--edge", default="rise", choices=("rise", "fall"))
    parser.add_argument("--sizes", nargs="+", type=int, default=list(SIZES))
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("--start", type=float, default=60e-12, help="half width of the first bracket (s)")
    parser.add_argument("--depth", type=float, default=1e-15, help="bracket width to narrow to (s)")
    parser.add_argument("--no-bisection", action="store_true")
    parser.add_argument("--build", default="build")
    parser.add_argument("--record", default="build/bench/deck_size.json")
    parser.add_argument("--table", help="print the tables of an existing record file and run nothing")
    args = parser.parse_args()

    try:
        for size in args.sizes:
            new_per_deck(size)
    except ValueError as error:
        raise SystemExit(f"--sizes: {error}")

    try:
        if args.table:
            record, source = load_record(args.table), args.table
        else:
            record, source = measure(args), args.record
        lines = report(record, source)
    except TableError as error:
        raise SystemExit(str(error))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
