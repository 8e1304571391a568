import json
import re
from pathlib import Path

from . import nldm, table

SIDES = ("capture", "reject")


def percent(value):
    return f"{value * 100:.3f}"


def signoff_verdict(path):
    path = Path(path)
    if not path.exists():
        return None
    report = json.loads(path.read_text())
    return report.get("verdict"), report.get("figures", {})


def window_ends(slopes, fit):
    """Local slopes at the window's nearest and farthest points, or a dash where the side has none."""
    by_distance = {round(distance, 12): slope for distance, slope in slopes}
    ends = [by_distance.get(round(fit[key], 12)) for key in ("window_from_ps", "window_to_ps")]
    if any(value is None for value in ends):
        return "-"
    return " / ".join("nan" if value != value else f"{value:.3f}" for value in ends)


def ci_steps(log):
    steps = []
    for line in Path(log).read_text().splitlines():
        match = re.match(r"=== (.+): exit (\d+), (\d+) s$", line)
        if match:
            steps.append((match.group(1), int(match.group(2)), int(match.group(3))))
        match = re.match(r"=== total (\d+) s$", line)
        if match:
            steps.append(("total", 0, int(match.group(1))))
    return steps


def read_check(path):
    path = Path(path)
    if not path.exists():
        return None
    return json.loads(path.read_text())


def edges_of(reason):
    return reason["playback"] if "playback" in reason else reason


def cross_checks(build, names):
    """Tables of the balanced latch, playback and the timed path from what each check wrote into the build folder."""
    build = Path(build)
    lines = ["## Cross-checks", ""]
    latch_rows, playback_rows, path_rows, missing = [], [], [], []
    for name in names:
        latch = read_check(build / "latch" / f"{name}.json")
        if latch is None:
            missing.append(f"build/latch/{name}.json")
        else:
            for corner, held in latch["corners"].items():
                for level, figures in held["data"].items():
                    for row in figures["comparison"]:
                        if row["figure"] == "edge":
                            continue
                        latch_rows.append(f"| {name} | {corner} | {level} | {row['edge']} | {row['figure']} "
                                          f"| {row['latch_tau_ps']:.3f} | {row['fitted_tau_ps']:.3f} "
                                          f"| {row['agreement_pct']:+.2f} | {figures['range_efolds']:.1f} |")
        played = read_check(build / "playback" / f"{name}.json")
        if played is None:
            missing.append(f"build/playback/{name}.json")
        else:
            counts = {}
            for point in played["points"]:
                counts[(point["corner"], point["edge"])] = counts.get((point["corner"], point["edge"]), 0) + 1
            for key, worst in played["worst"].items():
                corner, edge = key.split()
                error = "-" if worst["error_ps"] is None else f"{worst['error_ps']:.3f}"
                allowed = "-" if worst["allowed_ps"] is None else f"{worst['allowed_ps']:.3f}"
                playback_rows.append(f"| {name} | {corner} | {edge} | {counts[(corner, edge)]} | {worst['side']} "
                                     f"| {worst['distance_ps']:.3e} | {error} | {allowed} |")
        timed = read_check(build / "path" / f"{name}.json")
        if timed is None:
            missing.append(f"build/path/{name}.json")
        else:
            for corner, figures in timed["corners"].items():
                equal = (figures.get("mapping") or {}).get("equivalence")
                design = (figures.get("mapping") or {}).get("top", "-")
                checked = "-" if not equal else f"{equal['compared'] - equal['mismatched']} of {equal['compared']}"
                for row in figures["rows"]:
                    path_rows.append(f"| {name} | {corner} | {row.get('path_type', 'max')} | {row['transition']} "
                                     f"| {row['sta_ps']:.3f} | {row['ngspice_ps']:.3f} | {row['error_pct']:+.2f} "
                                     f"| {design} | {checked} |")
    if missing:
        lines += ["Not run for this report: " + ", ".join(f"`{item}` is missing" for item in missing) + ".", ""]
    left_out = read_check(build / "lib" / "left_out.json")
    if left_out is None:
        lines += ["`build/lib/left_out.json` is missing, so the library gate's verdicts are not known.", ""]
    elif left_out:
        lines += ["Left out of the library: " + "; ".join(
            f"{key} by {'playback' if 'playback' in reason else 'the half-step gate'} ({', '.join(sorted(edges_of(reason)))} data)"
            for key, reason in sorted(left_out.items())) + ".", ""]
    if latch_rows:
        lines += ["Balanced-latch tau against each fitted tau (agreement is latch over fitted, less one; "
                  "the bound is 10 %).", "",
                  "| cell | corner | D held | data | side | latch tau | fitted tau | agreement (%) | range (e-folds) |",
                  "|---|---|---|---|---|---|---|---|---|"] + latch_rows + [""]
    if playback_rows:
        lines += ["Playback, worst point per corner and data edge. Distances are in ps from wc; the allowed error is "
                  "5 % of the direct Tr or 2 ps, whichever is larger.", "",
                  "| cell | corner | data | points | worst side | distance | error | allowed |",
                  "|---|---|---|---|---|---|---|---|"] + playback_rows + [""]
    if path_rows:
        lines += ["Timed path, clock to the second cell's data pin (the bound is 10 %), and the kind's own design"
                  " mapped on the same Liberty with the comparisons that matched its RTL in simulation.", "",
                  "| cell | corner | path | transition at D | OpenSTA | ngspice | error (%) | design | outputs equal |",
                  "|---|---|---|---|---|---|---|---|---|"] + path_rows + [""]
    return lines[:-1] if lines[-1] == "" else lines


def run_cost(counts):
    """Runs, fresh and from the cache, with the ngspice seconds of every run where the cache gave them, else of the fresh ones."""
    if not isinstance(counts, dict) or "runs" not in counts:
        return "-"
    total = counts["runs"] + counts.get("cached", 0)
    if counts.get("point_s") is not None:
        return f"{total} ({counts['point_s']:.0f})"
    cached = f", {counts['cached']} cached" if counts.get("cached") else ""
    return f"{total} ({counts.get('run_s', 0):.0f}{cached})"


def finer_cost(convergence):
    """Runs of the half step, and of the quarter step where it ran, with their ngspice seconds."""
    steps = [convergence] + ([convergence["quarter"]] if isinstance(convergence.get("quarter"), dict) else [])
    counts = [step.get("half_step_counts") for step in steps]
    if not all(isinstance(count, dict) and "runs" in count for count in counts):
        return "-"
    return " + ".join(run_cost(count) for count in counts)


def quarter_spreads(convergence):
    if convergence.get("half_step_failure") is not None:
        worst = convergence["worst_by_figure"]
        return f"{percent(worst['tp']['spread'])} / {percent(worst['tau']['spread'])} (half step failed, spreads are the quarter step's)"
    quarter = convergence.get("quarter")
    if quarter is None:
        return "not run"
    worst = quarter["worst_by_figure"]
    return f"{percent(worst['tp']['spread'])} / {percent(worst['tau']['spread'])}"


def crossings(counts):
    """Runs per side whose output crossed half the supply more than once after the measured edge."""
    if not isinstance(counts, dict):
        return "not counted"
    return f"{counts['capture']} / {counts['reject']}"


def render(documents, cells, command, signoff_reports, ci_log=None, absent=(), search=None, build=None,
           title="CI sample"):
    lines = [f"# {title}", "",
             f"Generated by `ivsyncwindow report` from `{build or 'build'}/json/` of the run made by `{command}`. "
             "Do not edit: the next run overwrites this file. Times are in ps.", ""]
    if absent:
        lines += ["Not characterised: " + ", ".join(absent) + ".", ""]

    lines += ["## Recovery law", "",
              "tau is fitted on each side's own master-latch crossing. The slopes are the local slopes of the master "
              "and of the output crossing, over a decade either side, at the window's nearest and farthest points. C "
              "is the geometric mean of abs(wi - wc)·exp(Tm/tau) at the window's three nearest points, and its "
              "spread is their range over C. The law Tp + tau·ln(C/d) is claimed out to the farthest fit sample "
              "up to which it meets every sample within half the unseen-point bound.", "",
              "| cell | corner | data | side | Tp | wc | tau | tau std. error | master slope near / far "
              "| output slope near / far | C | C spread (%) | latch to output | points | window from (s) "
              "| window to (s) | law reaches to (s) | worst residual (%) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, document in documents.items():
        for corner, entry in document["corners"].items():
            for edge, figures in entry["edges"].items():
                for side in SIDES:
                    fit = figures["sides"][side]
                    lines.append(
                        f"| {name} | {corner} | {edge} | {side} | {figures['tp_ps']:.3f} | {figures['wc_ps']:.6f} "
                        f"| {fit['tau_ps']:.3f} | {fit['tau_stderr_ps']:.3f} "
                        f"| {window_ends(fit['local_slopes_ps'], fit)} | {window_ends(fit['output_local_slopes_ps'], fit)} "
                        f"| {fit['window_ps']:.4f} | {percent(fit['window_spread_rel'])} | {fit['latch_to_output_ps']:.3f} "
                        f"| {fit['points']} | {fit['window_from_ps'] * 1e-12:.2e} | {fit['window_to_ps'] * 1e-12:.2e} "
                        f"| {fit['law_to_ps'] * 1e-12:.2e} | {percent(fit['worst_residual_rel'])} |")

    lines += ["", "## Liberty constants", "",
              "The Liberty attributes take, per data edge, the larger tau of the two sides and the sum of their C.", "",
              "| cell | corner | data | ivs_tau | ivs_window | ivs_wc | ivs_tp |", "|---|---|---|---|---|---|---|"]
    for name, document in documents.items():
        for corner, entry in document["corners"].items():
            for edge, figures in entry["edges"].items():
                lines.append(f"| {name} | {corner} | {edge} | {figures['tau_ps']:.3f} | {figures['window_ps']:.4f} "
                             f"| {figures['wc_ps']:.6f} | {figures['tp_ps']:.3f} |")

    lines += ["", "## Search, convergence and run counts", ""]
    if search:
        lines += ["Each secant deck holds one instance, and the two data edges of a corner run side by side.", ""]
    lines += ["The search is a secant iteration on the master latch's differential (doc/method.rst, Search for "
              "wc). Its noise floor is the residual of the late line, referred to the separation, and the corner's "
              "tau is measured by the search from the growth of its first runs to stay unresolved. The fit starts a "
              "stated number of floors from wc, with six points a side out to each side's outer end, and the half-step "
              "spread is the relative change of Tp, tau and C fitted at the same six distances a side about the "
              "half step's own wc, at half the maximum step. Where the Tp or tau spread is above 1 %, the "
              "same points run at a quarter of the step; the edge is written only if the full step agrees with the "
              "quarter step within 1 %, and the half step's spread is then listed. Otherwise the cell "
              "and corner are left out of the Liberty file. A C spread above 1 % is listed and written.", "",
              "| cell | corner | data | noise floor (s) | search runs | fit from (s) | corner tau (ps) "
              "| stop after edge | wc shift at half step (fs) | Tp spread (%) | tau spread capture / reject (%) "
              "| C spread capture / reject (%) | quarter-step Tp / tau spread (%) | Liberty | full step runs (ngspice s) "
              "| finer step runs (ngspice s) | runs with repeated output crossings capture / reject |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, document in documents.items():
        for corner, entry in document["corners"].items():
            for edge, figures in entry["edges"].items():
                spreads = figures["convergence"]["sides"]
                tp_spread = max(spreads[s]["spread"]["tp"] for s in SIDES)
                runs = figures["runs"]
                written = "written" if figures["gate"]["write"] else "left out"
                lines.append(
                    f"| {name} | {corner} | {edge} | {figures['noise_floor_ps'] * 1e-12:.2e} | {figures['search_stages']} "
                    f"| {figures['fit_from_ps'] * 1e-12:.2e} "
                    f"| {figures['corner_tau']['tau_ps']:.3f} "
                    f"| {figures['stop_ps']:.0f} | {figures['convergence']['wc_shift_ps'] * 1e3:.3f} | {percent(tp_spread)} "
                    f"| {percent(spreads['capture']['spread']['tau'])} / {percent(spreads['reject']['spread']['tau'])} "
                    f"| {percent(spreads['capture']['spread']['window'])} / {percent(spreads['reject']['spread']['window'])} "
                    f"| {quarter_spreads(figures['convergence'])} | {written} | {run_cost(runs)} "
                    f"| {finer_cost(figures['convergence'])} "
                    f"| {crossings(figures.get('multiple_crossings'))} |")

    lines += ["", "## Delay tables and pin capacitance", "",
              "Tp is compared with the table of its own arc (clock to output for the flip-flops and the clock gate, "
              "data to output for the latch) for the output edge that storing the data edge makes, at the "
              "metastability decks' slew and load.", "",
              "| cell | corner | data | table | Tp | table at the same slew and load | grid | worst interpolation miss |",
              "|---|---|---|---|---|---|---|---|"]
    for name, document in documents.items():
        cell = cells[name]
        for corner, entry in document["corners"].items():
            conditions = entry["conditions"]
            arcs = {arc.name: (arc, arc_tables) for arc, arc_tables in table.arc_tables(entry, cell, f"{name} {corner}")}
            for edge, figures in entry["edges"].items():
                arc, tp_tables = arcs[cell.tp_arc(edge)]
                delay = entry[table.arc_key(cell, arc)]
                worst = delay.get("worst_probe") or {}
                grid = f"{len(tp_tables['index_1'])} x {len(tp_tables['index_2'])}"
                name_of_table = cell.delay_table(edge)
                slew = conditions["clock_slew_ps"] if arc.related == cell.clock else conditions["data_slew_ps"]
                value = nldm.delay_at(tp_tables, name_of_table, slew, conditions["load_ff"])
                miss = (f"{worst.get('table')} {worst.get('error_pct', float('nan')):.2f} % at "
                        f"{worst.get('slew_ps')} ps, {worst.get('load_ff')} fF") if worst else "none"
                lines.append(f"| {name} | {corner} | {edge} | {name_of_table} | {figures['tp_ps']:.3f} | {value:.3f} "
                             f"| {grid} | {miss} |")
    lines += ["", "The data pin is measured with the storage latch (a flip-flop's master) closed holding 0, "
              "transparent, and closed holding 1; the largest state mean is written as `capacitance`, the largest "
              "of each edge as `rise_capacitance` and `fall_capacitance`, and every state goes into the rise and "
              "fall ranges. The check deck repeats the written state with twice the data ramp.", "",
              "| cell | corner | pin | state | rise (fF) | fall (fF) | capacitance (fF) |", "|---|---|---|---|---|---|---|"]
    for name, document in documents.items():
        for corner, entry in document["corners"].items():
            for pin, caps in entry["delay"]["capacitance"].items():
                rows = [(state.replace("_", " "), figures) for state, figures in caps.get("states", {}).items()]
                for state, figures in rows + [("written", caps)]:
                    lines.append(f"| {name} | {corner} | {pin} | {state} | {figures['rise_capacitance']:.4f} "
                                 f"| {figures['fall_capacitance']:.4f} | {figures['capacitance']:.4f} |")
    checks = [(name, corner, entry["delay"]["capacitance_check"]) for name, document in documents.items()
              for corner, entry in document["corners"].items() if "capacitance_check" in entry["delay"]]
    if checks:
        lines += ["", "| cell | corner | pin | state | data ramp (ps) | capacitance (fF) | check ramp (ps) "
                  "| check capacitance (fF) | difference (%) |", "|---|---|---|---|---|---|---|---|---|"]
        for name, corner, check in checks:
            lines.append(f"| {name} | {corner} | {check['pin']} | {check['state'].replace('_', ' ')} | {check['slew_ps']:g} "
                         f"| {check['capacitance']:.4f} | {check['check_slew_ps']:g} | {check['check_capacitance']:.4f} "
                         f"| {check['difference_percent']:.3f} |")

    if build is not None:
        lines += [""] + cross_checks(build, list(documents))
    lines += ["", "## Sign-off", ""]
    for config, path in signoff_reports:
        verdict = signoff_verdict(path)
        if verdict is None:
            lines.append(f"`signoff run {config}`: not run, {path} is missing.")
        else:
            figures = ", ".join(f"{key} = {value:.4g}" for key, value in sorted(verdict[1].items()))
            lines.append(f"`signoff run {config}`: SIGNOFF {verdict[0]}" + (f" ({figures})." if figures else "."))
        lines.append("")

    if ci_log:
        lines += ["## CI step times", "", f"From `{ci_log.name}` of the same run.", "",
                  "| step | exit | wall time (s) |", "|---|---|---|"]
        for step, code, seconds in ci_steps(ci_log):
            lines.append(f"| {step} | {code} | {seconds} |")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"
