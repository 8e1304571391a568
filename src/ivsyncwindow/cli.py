import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import cells as celllib, char, convergence, kit as kitlib, recovery, table, testbench
from .pool import Simulator

PS = 1e-12
EDGES = ("rise", "fall")


def log(message):
    print(f"[{time.strftime('%H:%M:%S')}] {message}", flush=True)


def load_sample(path):
    data = kitlib.read_toml(path)
    if not isinstance(data.get("cells"), list) or not isinstance(data.get("corners"), list):
        raise kitlib.KitError(f"{path}: the sample needs a list of cells and a list of corners")
    return data["cells"], data["corners"]


def select(args):
    kit = kitlib.open_kit(args.kit)
    cells = celllib.load(kitlib.PROJECT_ROOT / "config" / "cells.toml")
    sample_cells, sample_corners = load_sample(args.sample)
    names = args.cells or sample_cells
    corner_names = args.corners or sample_corners
    missing = [name for name in names if name not in cells]
    if missing:
        raise SystemExit(f"cells not in config/cells.toml: {', '.join(missing)}")
    corners = {}
    for name in names:
        known = kitlib.corners_for(kit, name)
        for corner_name in corner_names:
            if corner_name not in known:
                raise SystemExit(f"corner {corner_name} is not in config/corners.toml")
            corners[corner_name] = known[corner_name]
    chosen = {name: cells[name] for name in names}
    for tie in getattr(args, "tie", None) or []:
        pin, _, level = tie.partition("=")
        try:
            level = float(level)
        except ValueError:
            raise SystemExit(f"--tie {tie}: the level is not a number") from None
        if level not in (0.0, 1.0):
            raise SystemExit(f"--tie {tie}: the level must be 0 or 1, as in config/cells.toml")
        for name, cell in chosen.items():
            if pin not in cell.side_inputs:
                raise SystemExit(f"--tie {tie}: {name} has no side input {pin}")
            chosen[name] = replace(cell, side_inputs=dict(cell.side_inputs, **{pin: level}))
    return kit, chosen, [corners[n] for n in corner_names]


def report_failures(failures):
    for failure in failures:
        print(f"FAILED {failure}", file=sys.stderr)
    return 1 if failures else 0


# characterisation steps

@dataclass(frozen=True)
class Job:
    """One cell at one corner, with what every characterisation step needs."""
    kit: object
    cell: object
    corner: object
    netlist: Path
    header: object
    simulator: Simulator
    settings: dict


@dataclass(frozen=True)
class Step:
    name: str
    place: tuple
    run: object


def delay_tables(arc):
    def run(job):
        from . import delaychar

        return delaychar.characterise(job.kit, job.cell, job.corner, job.netlist, job.simulator, job.header,
                                      job.settings, arc=arc)
    return run


def characterise_edge(bench, simulator, settings):
    label = f"{bench.name} {bench.corner.name} {bench.edge} data"
    log(f"{label}: secant search, corner tau and six fit points a side")
    result = char.characterise_edge(bench, simulator, settings)
    if result["errors"]:
        raise recovery.FitError("; ".join(result["errors"]))
    found = result["search"]
    log(f"{label}: corner tau {found.tau / PS:.3f} ps, stop {found.stop_after / PS:.0f} ps after the edge, "
        f"wc {result['wc'] / PS:.9f} ps, floor {found.floor:.2e} s, fit from {result['nearest']:.3e} s, "
        f"Tp {result['tp'] / PS:.2f} ps, tau "
        + ", ".join(f"{side} {fit.tau / PS:.3f} ps" for side, fit in result["fits"].items())
        + f", {result['counts']['runs']} runs in {result['wall_s']:.0f} s; convergence at half step")

    try:
        report = convergence.check(result["bench"], simulator, result, settings)
    except convergence.FinerStepsFailed as error:
        # both finer steps fail their own fit near the fit start: the crossings there move with the
        # step by more than the floor shows, so the fit starts farther out, once
        log(f"{label}: both finer steps failed ({error}); fit start moved {char.FINER_RETRY} times farther out")
        result = char.characterise_edge(bench, simulator, settings, char.FIT_START_FLOORS * char.FINER_RETRY)
        if result["errors"]:
            raise recovery.FitError("; ".join(result["errors"])) from error
        result["fit_start"]["moved_by_finer_steps"] = str(error)
        report = convergence.check(result["bench"], simulator, result, settings)
    log(f"{label}: half-step spread {report['worst'] * 100:.3f} % ({report['worst_item']}), "
        f"wc shift {report['wc_shift_ps'] * 1e3:.4f} fs")
    entry = table.serialise_edge(result)
    entry["convergence"] = report
    return entry


def data_edge(edge):
    def run(job):
        bench = testbench.make_bench(job.cell, job.corner, edge, job.netlist, job.kit, job.settings)
        return characterise_edge(bench, job.simulator, job.settings)
    return run


def steps_for(cell):
    """The cell's characterisation steps: one per delay arc, then both data edges.

    Each step's entry goes to its place in the characterisation file, and a cell and corner is
    written only when every step has succeeded. Each arc's entry stands at its table.arc_key.
    """
    steps = tuple(Step(table.arc_key(cell, arc), (table.arc_key(cell, arc),), delay_tables(arc))
                  for arc in cell.delay_arcs())
    return steps + (Step("rise", ("edges", "rise"), data_edge("rise")),
                    Step("fall", ("edges", "fall"), data_edge("fall")))


def cmd_char(args):
    kit, cells, corners = select(args)
    settings = testbench.load_settings()
    simulator = Simulator(kit, args.build, workers=args.workers)
    started = time.monotonic()
    netlists = {}
    for name, cell in cells.items():
        netlists[name] = kitlib.write_prepared(kit, name, args.build)
        celllib.check_prepared(kit, cell, netlists[name])
        log(f"{name}: prepared netlist matches the kit file device by device, feedback devices on {cell.master[1]}")

    futures = {}
    with ThreadPoolExecutor(max_workers=32) as tasks:
        for name, cell in cells.items():
            for corner in corners:
                header = kitlib.read_header(kit.header_file(kitlib.flavour_of(name), corner.card))
                job = Job(kit, cell, corner, netlists[name], header, simulator, settings)
                for step in steps_for(cell):
                    futures[(name, corner.name, step.name)] = tasks.submit(step.run, job)
        failures = []
        results = {}
        try:
            for key, future in futures.items():
                try:
                    results[key] = future.result()
                except Exception as error:
                    failures.append(f"{' '.join(key)}: {error}")
        except KeyboardInterrupt:
            # no new run starts, queued steps are dropped, and the runs already in the cache stay there
            simulator.stop()
            tasks.shutdown(wait=True, cancel_futures=True)
            counts = simulator.counts
            log(f"characterisation interrupted after {counts['runs']} ngspice runs ({counts['cached']} from the "
                f"cache); no characterisation file was written or changed")
            return 130

    # a cell and corner with any failed step keeps the file of its last good run
    for name, cell in cells.items():
        for corner in corners:
            path = table.char_path(args.build, name, corner.name)
            steps = steps_for(cell)
            if any((name, corner.name, step.name) not in results for step in steps):
                log(f"{name} {corner.name}: not written, {path} is left as it was")
                continue
            bench = testbench.make_bench(cell, corner, "rise", netlists[name], kit, settings)
            parts = {step.place: results[(name, corner.name, step.name)] for step in steps}
            document = table.char_document(name, corner, table.conditions(bench), parts)
            table.write_text(path, json.dumps(document, indent=1, sort_keys=True, default=str) + "\n")
    counts = simulator.counts
    log(f"characterisation: {counts['runs']} ngspice runs, {counts['cached']} from the cache, "
        f"{counts['failed']} failed, {time.monotonic() - started:.0f} s")
    return report_failures(failures)


# fit

def cmd_fit(args):
    kit, cells, corners = select(args)
    settings = testbench.load_settings()
    failures = []
    for name, cell in cells.items():
        netlist = Path(args.build) / "netlists" / kitlib.flavour_of(name) / f"{name}.sp"
        json_path = Path(args.build) / "json" / f"{name}.json"
        fitted = {}
        cell_failures = []
        for corner in corners:
            try:
                stored = table.read_char(args.build, name, corner.name)
            except (FileNotFoundError, ValueError) as error:
                cell_failures.append(f"{name} {corner.name}: {error}")
                continue
            entry = table.corner_entry(stored)
            for edge in EDGES:
                raw = stored["edges"][edge]
                bench = testbench.make_bench(cell, corner, edge, netlist, kit, settings, raw["stop_after_s"])
                label = f"{bench.name} {bench.corner.name} {bench.edge} data"
                # the characterisation kept only the points of each side's window, which the fit takes as they are
                tp, fits, errors, *_ = char.fit_edge(bench, raw["points"], raw["wc_s"], None,
                                                     raw["tp_point"], label)
                if errors or set(fits) != {"capture", "reject"}:
                    cell_failures.extend(f"{name} {corner.name} {edge}: {error}" for error in errors or ["a side has no fit"])
                    continue
                entry["edges"][edge] = table.edge_entry(raw, tp, fits)
            fitted[corner.name] = entry
        if cell_failures:
            failures.extend(cell_failures)
            log(f"{name}: not written, {json_path} is left as it was")
            continue
        table.merge_fitted(name, json_path, fitted)
        log(f"{name}: wrote {json_path}")
    return report_failures(failures)


def cmd_lib(args):
    from . import liberty

    kit, cells, corners = select(args)
    failures = []
    left_out = {}
    for name, cell in cells.items():
        document = table.read_fitted(Path(args.build) / "json" / f"{name}.json")
        for corner in corners:
            path = Path(args.build) / "lib" / corner.name / f"{name}.lib"
            entry = document["corners"].get(corner.name)
            try:
                table.check_edges(entry, EDGES, f"{name} {corner.name}")
            except ValueError as error:
                failures.append(str(error))
                continue
            misses = {edge: entry["edges"][edge]["gate"]["misses"] for edge in EDGES
                      if not entry["edges"][edge]["gate"]["write"]}
            if misses:
                # a model that misses must not stay in the library from an earlier run
                left_out[f"{name} {corner.name}"] = misses
                path.unlink(missing_ok=True)
                log(f"{name} {corner.name}: left out of the library, spread above 1 %: "
                    + "; ".join(f"{edge} {figure} {item['side']} {item['spread'] * 100:.2f} % at"
                                f" {item.get('step', 'half')} step"
                                for edge, figures in misses.items() for figure, item in figures.items()))
                continue
            for edge in EDGES:
                listed = entry["edges"][edge]["gate"].get("half_step_misses") or {}
                if listed:
                    log(f"{name} {corner.name} {edge}: written, the quarter step agrees with the full step; half-step"
                        " miss to list: " + "; ".join(item.get("message") or
                                                      f"{figure} {item['side']} {item['spread'] * 100:.2f} %"
                                                      for figure, item in listed.items()))
            constants = {edge: {key: entry["edges"][edge][key]
                                for key in ("tau_ps", "window_ps", "wc_ps", "tp_ps", "sides")}
                         for edge in EDGES}
            header = kitlib.read_header(kit.header_file(kitlib.flavour_of(name), corner.card))
            try:
                arcs = table.arc_tables(entry, cell, f"{name} {corner.name}")
                liberty.write(path, cell, corner, header, kitlib.cell_area(kit, name), arcs,
                              entry["delay"]["capacitance"], constants)
            except (liberty.LibertyError, ValueError) as error:
                failures.append(f"{name} {corner.name}: {error}")
                continue
            log(f"{name}: wrote {path}")
    table.write(Path(args.build) / "lib" / "left_out.json", left_out)
    return report_failures(failures)


def cmd_report(args):
    from . import report

    if args.kit_reference:
        from . import kitref
        return kitref.command(args.signoff, args.build, args.out, log)
    if args.tie_study:
        from . import ties
        kit, cells, corners = select(args)
        return ties.command(args, celllib.load(), cells, corners, log)
    args.out = args.out or "reports/ci_sample.md"
    kit, cells, corners = select(args)
    documents = {}
    absent = []
    for name in cells:
        document = table.read_fitted(Path(args.build) / "json" / f"{name}.json")
        present = {c.name: document["corners"][c.name] for c in corners if c.name in document["corners"]}
        for corner_name, entry in present.items():
            table.check_edges(entry, EDGES, f"{name} {corner_name}")
        absent += [f"{name} at {c.name}" for c in corners if c.name not in document["corners"]]
        if not present:
            print(f"ivsyncwindow: {name} has no fitted entry at any corner asked for", file=sys.stderr)
            return 1
        document["corners"] = present
        documents[name] = document
    signoff_reports = [(config, Path(args.build) / "signoff" / Path(config).stem / "report.json")
                       for config in args.signoff]
    text = report.render(documents, cells, args.command, signoff_reports,
                         Path(args.ci_log) if args.ci_log else None, absent, testbench.load_settings()["search"],
                         build=args.build, title=args.title)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    log(f"wrote {args.out}")
    return 0


def cmd_netlist(args):
    kit, cells, _ = select(args)
    failures = []
    for name in cells:
        path = Path(args.build) / "netlists" / kitlib.flavour_of(name) / f"{name}.sp"
        try:
            celllib.check_prepared(kit, cells[name], path)
        except kitlib.KitError as error:
            failures.append(str(error))
            continue
        log(f"{name}: {path} matches the kit file device by device, feedback devices on {cells[name].master[1]}")
    return report_failures(failures)


def cmd_playback(args):
    from . import playback

    kit, cells, corners = select(args)
    left_out_path = Path(args.build) / "lib" / "left_out.json"
    if not left_out_path.exists():
        # a build that lib never ran on: name the first missing step's file
        for name in cells:
            path = Path(args.build) / "json" / f"{name}.json"
            if not path.exists():
                raise FileNotFoundError(f"fitted table {path} is missing; run ivsyncwindow fit and lib first")
    left_out = table.read(left_out_path, "list of cells left out of the library")
    if not isinstance(left_out, dict):
        raise ValueError(f"list of cells left out of the library {left_out_path} is not a table; run ivsyncwindow lib again")
    failures = []
    for name, cell in cells.items():
        played = [c for c in corners if f"{name} {c.name}" not in left_out]
        for corner in corners:
            if corner not in played:
                log(f"{name} {corner.name}: left out of the library ({left_out_path}), not played back")
        if not played:
            continue
        try:
            points, cost = playback.play(kit, cell, played, args.build, workers=args.workers)
        except (playback.PlaybackError, kitlib.KitError) as error:
            failures.append(f"{name}: {error}")
            continue
        print(playback.render(points), flush=True)
        table.merge_corners(Path(args.build) / "playback" / f"{name}.json", playback.document(name, points, cost),
                            {corner.name for corner in corners}, "playback record", finish=playback.keep_worst)
        misses = {}
        for (corner_name, edge), point in playback.summary(points).items():
            if point.error_ps is None:
                text = f"the run {point.distance_ps:.3e} ps from wc on the {point.side} side gave {point.outcome}"
            else:
                text = (f"worst error {point.error_ps:.3f} ps against {point.allowed_ps:.3f} ps allowed, "
                        f"{point.side} side {point.distance_ps:.3e} ps from wc")
            log(f"{name} {corner_name} {edge} data: {text}")
            if point.excess > 1:
                failures.append(f"{name} {corner_name} {edge} data: playback miss, {text}")
                misses.setdefault(corner_name, {})[edge] = {
                    "side": point.side, "distance_ps": point.distance_ps, "outcome": point.outcome,
                    "error_ps": point.error_ps, "allowed_ps": point.allowed_ps}

        # a model that misses at unseen separations must not stay in the library
        for corner_name, edges in misses.items():
            (Path(args.build) / "lib" / corner_name / f"{name}.lib").unlink(missing_ok=True)
            left_out[f"{name} {corner_name}"] = {"playback": edges}
            log(f"{name} {corner_name}: left out of the library, playback missed on {', '.join(edges)} data")
        log(f"{name}: {len(points)} points, {cost['runs']} ngspice runs, {cost['cached']} from the cache, "
            f"{cost['wall_s']:.0f} s")
    table.write(left_out_path, left_out)
    return report_failures(failures)


def written_libraries(folder):
    """Cells and their corners from the <corner>/<cell>.lib files of a library folder, grouped by corner set."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"library folder {folder} is missing")
    found = {}
    for path in sorted(folder.glob("*/*.lib")):
        found.setdefault(path.stem, []).append(path.parent.name)
    if not found:
        raise FileNotFoundError(f"library folder {folder} holds no <corner>/<cell>.lib file")
    groups = {}
    for name, corner_names in found.items():
        groups.setdefault(tuple(corner_names), []).append(name)
    return [(names, list(corner_names)) for corner_names, names in groups.items()]


def cmd_path(args):
    from . import timedpath

    if not args.written:
        kit, cells, corners = select(args)
        return timedpath.command(args, kit, cells, corners, log)
    if args.cells or args.corners:
        raise SystemExit("--written takes its cells and corners from the library folder, so --cells and --corners"
                         " can't be given with it")
    worst = 0
    for names, corner_names in written_libraries(args.lib or Path(args.build) / "lib"):
        args.cells, args.corners = names, corner_names
        kit, cells, corners = select(args)
        worst = max(worst, timedpath.command(args, kit, cells, corners, log))
    return worst


def cmd_latch(args):
    from . import latch

    kit, cells, corners = select(args)
    return latch.check(kit, cells, corners, args.build, args.workers, log, per_edge=args.per_edge)


def worker_count(text):
    """--workers: a whole number of ngspice processes, at least one."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} is not a positive number of ngspice processes")
    return count


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--build", default="build")
    common.add_argument("--kit", default=kitlib.KIT_NAME)
    common.add_argument("--sample", default=str(kitlib.PROJECT_ROOT / "config" / "ci_sample.toml"))
    common.add_argument("--cells", nargs="+")
    common.add_argument("--corners", nargs="+")
    common.add_argument("--tie", nargs="+", metavar="PIN=LEVEL",
                        help="hold a side input at another level, as a share of the supply, than config/cells.toml")
    parser = argparse.ArgumentParser(prog="ivsyncwindow")
    sub = parser.add_subparsers(dest="verb", required=True)
    char_parser = sub.add_parser("char", parents=[common],
                                 help="run the wc searches, fits, convergence, delay tables and capacitance")
    char_parser.add_argument("--workers", type=worker_count, default=None)
    sub.add_parser("fit", parents=[common], help="fit the recovery law from stored runs and write build/json")
    sub.add_parser("lib", parents=[common], help="write build/lib/<corner>/<cell>.lib")
    report_parser = sub.add_parser("report", parents=[common],
                                   help="write a short Markdown report of the characterised sample")
    report_parser.add_argument("--out", help="default reports/ci_sample.md, or build/reports/kit_reference.md")
    report_parser.add_argument("--tie-study", metavar="BUILD",
                               help="compare wc, tau, Tp and C with a build characterised with --tie")
    report_parser.add_argument("--kit-reference", action="store_true",
                               help="error histograms against the kit's tables from the sign-off runs")
    report_parser.add_argument("--command",
                               default="ivsyncwindow char && ivsyncwindow fit && ivsyncwindow lib && ivsyncwindow playback")
    report_parser.add_argument("--signoff", nargs="*", default=[])
    report_parser.add_argument("--ci-log")
    report_parser.add_argument("--title", default="CI sample")
    sub.add_parser("netlist", parents=[common], help="compare each prepared netlist in build/netlists with the kit file")
    playback_parser = sub.add_parser("playback", parents=[common],
                                     help="predict Tr at unseen separations from the written JSON and Liberty and run them")
    playback_parser.add_argument("--workers", type=worker_count, default=None)
    path_parser = sub.add_parser("path", parents=[common],
                                 help="map each kind's small design with Yosys, simulate it against its RTL, and time"
                                      " a two-cell path with OpenSTA and ngspice at each corner")
    path_parser.add_argument("--lib", help="folder of <corner>/<cell>.lib to read instead of <build>/lib")
    path_parser.add_argument("--written", action="store_true",
                             help="every cell at every corner that the library folder holds")
    latch_parser = sub.add_parser("latch", parents=[common],
                                  help="measure tau on the balanced master latch and compare it with the fitted tau")
    latch_parser.add_argument("--workers", type=worker_count, default=None)
    latch_parser.add_argument("--per-edge", action="store_true",
                              help="hold D at each data edge's final level in turn instead of low for both")
    args = parser.parse_args(argv)
    try:
        return {"char": cmd_char, "fit": cmd_fit, "lib": cmd_lib, "report": cmd_report,
                "netlist": cmd_netlist, "playback": cmd_playback,
                "path": cmd_path, "latch": cmd_latch}[args.verb](args)
    except (kitlib.KitError, FileNotFoundError, ValueError) as error:
        print(f"ivsyncwindow: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
