#!/usr/bin/env python3
"""Runs of one converged point by the secant method against the fitted table of the bisection method.

A converged point is wc, Tp, tau and C on both sides of one data edge at the maximum step, and
the same at half the step about the half step's own wc, on the full step's distances. The
secant deck reads the master differential on a grid set by tau, which is taken from the fitted
table; the stop time is STOP_TAUS of it after the edge.
"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ivsyncwindow import cells, kit as kitlib, secant, testbench  # noqa: E402
from ivsyncwindow.pool import Simulator  # noqa: E402
from ivsyncwindow.search import CAPTURE, REJECT  # noqa: E402

PS = 1e-12
STOP_TAUS = 28


def side_figures(result):
    return {side: {"tau_ps": fit.tau / PS, "window_ps": fit.window / PS, "points": len(fit.samples),
                   "from_s": fit.samples[0].distance, "to_s": fit.samples[-1].distance}
            for side, fit in result["fits"].items()}


def relative(new, old):
    return (new - old) / old * 100


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="DFFHQNx1_ASAP7_75t_R")
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--fitted", required=True, help="fitted table of the bisection method, <build>/json/<cell>.json")
    parser.add_argument("--build", default=str(ROOT / "build" / "bench-secant"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--start-floors", type=float, default=secant.FIT_START_FLOORS,
                        help="the fit start in floors of the search")
    parser.add_argument("--out", help="JSON file to write, default <build>/point_cost.json")
    args = parser.parse_args()

    kit = kitlib.open_kit()
    cell = cells.load()[args.cell]
    corner = kitlib.corners_for(kit, args.cell)[args.corner]
    settings = testbench.load_settings()
    netlist = kitlib.write_prepared(kit, args.cell, Path(args.build))
    fitted = json.loads(Path(args.fitted).read_text())["corners"][args.corner]["edges"]
    simulator = Simulator(kit, args.build, workers=args.workers)
    report = {"cell": args.cell, "corner": args.corner, "stop_taus": STOP_TAUS, "start_floors": args.start_floors,
              "edges": {}}
    try:
        for edge in ("rise", "fall"):
            old = fitted[edge]
            tau = max(side["tau_ps"] for side in old["sides"].values()) * PS
            bench = testbench.make_bench(cell, corner, edge, netlist, kit, settings)
            full = secant.converged_point(bench, simulator, tau, STOP_TAUS * tau, start_floors=args.start_floors)
            # the half step runs the full step's window, six points a side where it holds more
            window = {side: [s.distance for s in full["fits"][side].samples] for side in full["fits"]}
            half = secant.converged_point(bench, simulator, tau, STOP_TAUS * tau, divisor=2, prior=full["wc"],
                                          distances={side: secant.six_of(d) for side, d in window.items()})
            total = {name: result["counts"]["runs"] + result["counts"]["cached"] for name, result in
                     (("full", full), ("half", half))}
            entry = {"runs": total["full"] + total["half"],
                     "cpu_s": full["counts"]["run_s"] + half["counts"]["run_s"],
                     "full": {"runs": total["full"], "phases": full["phases"], "wc_ps": full["wc"] / PS,
                              "floor_s": full["floor"], "tp_ps": full["tp"] / PS, "sides": side_figures(full),
                              "errors": full["errors"]},
                     "half": {"runs": total["half"], "phases": half["phases"], "wc_ps": half["wc"] / PS,
                              "tp_ps": half["tp"] / PS, "sides": side_figures(half), "errors": half["errors"]},
                     "bisection": {"wc_ps": old["wc_ps"], "tp_ps": old["tp_ps"],
                                   "sides": {side: {"tau_ps": old["sides"][side]["tau_ps"],
                                                    "window_ps": old["sides"][side]["window_ps"]}
                                             for side in (CAPTURE, REJECT)}}}
            report["edges"][edge] = entry
            print(f"{edge}: {entry['runs']} runs ({total['full']} full, {total['half']} half; phases {full['phases']}), "
                  f"wc {full['wc'] / PS:.9f} ps against {old['wc_ps']:.9f} ps, floor {full['floor']:.2e} s, "
                  f"Tp {relative(full['tp'] / PS, old['tp_ps']):+.3f} %, half-step Tp {relative(half['tp'], full['tp']):+.3f} %")
            for side in (CAPTURE, REJECT):
                if side not in full["fits"]:
                    print(f"  {side}: no fit ({'; '.join(full['errors'])})")
                    continue
                new, before = full["fits"][side], old["sides"][side]
                line = (f"  {side}: tau {relative(new.tau / PS, before['tau_ps']):+.3f} %, "
                        f"C {relative(new.window / PS, before['window_ps']):+.2f} %, {len(new.samples)} points "
                        f"{new.samples[0].distance:.2e} to {new.samples[-1].distance:.2e} s")
                if side in half["fits"]:
                    line += (f"; half step tau {relative(half['fits'][side].tau, new.tau):+.3f} %,"
                             f" C {relative(half['fits'][side].window, new.window):+.2f} %")
                print(line)
    finally:
        simulator.executor.shutdown()
    out = Path(args.out) if args.out else Path(args.build) / "point_cost.json"
    out.write_text(json.dumps(report, indent=1, default=str))
    print(f"wrote {out}")


if __name__ == "__main__" and "--report" not in sys.argv:
    main()


def write_report(paths, char_file, out):
    """reports/search_cost.md from point_cost JSON files and the bisection method's char file."""
    documents = [json.loads(Path(path).read_text()) for path in paths]
    old = json.loads(Path(char_file).read_text())["edges"]
    cell, corner = documents[0]["cell"], documents[0]["corner"]
    lines = ["# Cost of a converged point", "",
             f"Generated by `bench/point_cost.py --report` from {', '.join(f'`{Path(p).name}`' for p in paths)} "
             f"(runs of `bench/point_cost.py` on {cell} at {corner}) and the characterisation file `{Path(char_file).name}` "
             "of the bisection method. Do not edit: the next run overwrites this file.", "",
             "A converged point is wc, Tp, tau and C on both sides of one data edge at the maximum step, and the same "
             "at half the step about the half step's own wc on the full step's window. Runs count every deck the "
             "point needed, from the result cache or fresh.", "",
             "| method | fit start (floors) | data | runs | full step | half step | wc (ps) | floor (s) |"
             " tau capture / reject against bisection (%) | C capture / reject against bisection (%) |"
             " half-step tau spread capture / reject (%) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for edge in ("rise", "fall"):
        entry = old[edge]
        half = entry["convergence"]
        total = entry["counts"]["runs"] + entry["counts"]["cached"] + half["half_step_search_runs"] + sum(
            len(side["distances_ps"]) for side in half["sides"].values()) + 1
        lines.append(f"| bisection | - | {edge} | {total} | {entry['counts']['runs'] + entry['counts']['cached']} | "
                     f"{total - entry['counts']['runs'] - entry['counts']['cached']} | {entry['wc_s'] * 1e12:.9f} | "
                     f"{entry['floor_s']:.2e} (final bracket) | - | - | "
                     f"{half['sides']['capture']['spread']['tau'] * 100:.3f} / {half['sides']['reject']['spread']['tau'] * 100:.3f} |")
    for document in documents:
        for edge, figures in document["edges"].items():
            full, half, before = figures["full"], figures["half"], figures["bisection"]

            def against(name, side):
                return (full["sides"][side][name] - before["sides"][side][name]) / before["sides"][side][name] * 100

            def spread(side):
                return (half["sides"][side]["tau_ps"] - full["sides"][side]["tau_ps"]) / full["sides"][side]["tau_ps"] * 100

            lines.append(f"| secant | {document['start_floors']:g} | {edge} | {figures['runs']} | {full['runs']} | "
                         f"{half['runs']} | {full['wc_ps']:.9f} | {full['floor_s']:.2e} | "
                         f"{against('tau_ps', 'capture'):+.3f} / {against('tau_ps', 'reject'):+.3f} | "
                         f"{against('window_ps', 'capture'):+.2f} / {against('window_ps', 'reject'):+.2f} | "
                         f"{spread('capture'):+.3f} / {spread('reject'):+.3f} |")
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__" and "--report" in sys.argv:
    position = sys.argv.index("--report")
    write_report(sys.argv[position + 3:], sys.argv[position + 2], sys.argv[position + 1])
