import contextlib
import fcntl
import json
import os
import secrets
from dataclasses import asdict
from pathlib import Path

from .search import Point, crossing_counts

PS = 1e-12
FF = 1e-15
EDGES = ("rise", "fall")

GENERATOR = "ivsyncwindow fit"
AGREEMENT = 0.01
GATED = ("tp", "tau")

# the bound on a prediction at separations the fit never saw, which playback, the law's reach and the
# tie study all judge by
UNSEEN_RELATIVE = 0.05
UNSEEN_ABSOLUTE_PS = 2.0


def unseen_allowed_ps(value_ps):
    return max(UNSEEN_RELATIVE * abs(value_ps), UNSEEN_ABSOLUTE_PS)


# characterisation files

def char_path(build, cell, corner):
    return Path(build) / "char" / cell / f"{corner}.json"


def conditions(bench):
    """Measurement conditions of a separation bench, as the characterisation file states them."""
    return {
        "clock_slew_ps": bench.clock_slew / PS, "data_slew_ps": bench.data_slew / PS,
        "load_ff": bench.load / FF, "data_edge": "tanh B-source, 10 % to 90 % time equal to data_slew_ps",
        "clock_edge": "straight ramp, 10 % to 90 % time equal to clock_slew_ps",
        "step_ps": bench.step / PS, "options": bench.options, "phase_ps": bench.phase / PS,
        "side_inputs": dict(bench.cell.side_inputs),
    }


def serialise_edge(result):
    """One data edge's search, the corner's tau, fit points and run counts, every time in seconds.

    points are the runs the fit reads (six a side and their replacements); the search's own runs
    are kept under search_points.
    """
    found = result["search"]
    return {
        "wc_s": result["wc"], "tp_separation_s": result["tp_separation"], "nearest_s": result["nearest"],
        "floor_s": found.floor, "floor_reason": floor_reason(found), "stages": len(found.runs),
        "bracket_s": found.hi - found.lo, "lo_s": found.lo, "hi_s": found.hi, "fit_start": result["fit_start"],
        "points": [asdict(p) for p in result["points"]],
        "search_points": [dict(asdict(run.point), phase=run.phase) for run in found.runs],
        "tp_point": asdict(result["tp_point"]),
        "counts": result["counts"], "wall_s": result["wall_s"],
        "stop_after_s": result["bench"].stop_after, "corner_tau": corner_tau_entry(found),
    }


def floor_reason(found):
    if found.reason == "noise":
        return (f"bracket narrowed to {found.hi - found.lo:.1e} s with the runs near wc leaving the line range before "
                f"12 tau; line of {len(found.line.separations)} runs read at {found.line.time:.4e} s after the edge")
    if found.reason == "bracket":
        where = "the late line's wc" if found.line is not None else "the bracket's midpoint, no late line"
        return f"bracket narrowed to {found.hi - found.lo:.1e} s before a run came within a floor of the late wc; {where}"
    return (f"late line of {len(found.line.separations)} runs at {found.line.time:.4e} s after the edge, "
            f"a run within one floor of its wc")


def corner_tau_entry(found):
    """The corner's tau as the search measured it, the stop time it set and the late read."""
    source = found.tau_from or {}
    return {"tau_s": found.tau, "measured": bool(source), "from_runs_s": source.get("separations_s"),
            "from_s": source.get("from_s"), "to_s": source.get("to_s"), "runs_before": source.get("runs_before"),
            "provisional_stop_after_s": source.get("provisional_stop_after_s"), "stop_after_s": found.stop_after,
            "late_read_s": found.read_time, "offset_v": found.line.offset if found.line is not None else None,
            "growth_tau_s": found.growth_tau}


def char_document(cell, corner, conditions, parts):
    """The characterisation of one cell and corner; parts maps each step's place in the file to its entry."""
    document = {"generator": "ivsyncwindow char", "cell": cell, "corner": corner.as_dict(), "conditions": conditions}
    for place, entry in parts.items():
        holder = document
        for key in place[:-1]:
            holder = holder.setdefault(key, {})
        holder[place[-1]] = entry
    return document


CHAR_EDGE_KEYS = ("wc_s", "nearest_s", "floor_s", "floor_reason", "stages", "bracket_s", "fit_start", "counts",
                  "convergence", "stop_after_s", "corner_tau", "search_points")


def read_char(build, cell, corner):
    """A stored characterisation with its points as records; a missing part fails with the file's name."""
    path = char_path(build, cell, corner)
    document = read(path, "characterisation")
    try:
        for edge in EDGES:
            raw = document["edges"][edge]
            if not isinstance(raw, dict):
                raise ValueError(f"{edge} data has no characterisation")
            missing = [key for key in CHAR_EDGE_KEYS if key not in raw]
            if missing:
                raise ValueError(f"{edge} data has no {', '.join(missing)}")
            raw["points"] = [Point(**p) for p in raw["points"]]
            raw["search_points"] = [Point(**{k: v for k, v in p.items() if k != "phase"}) for p in raw["search_points"]]
            raw["tp_point"] = Point(**raw["tp_point"])
        for key in ("corner", "conditions", "delay"):
            if not isinstance(document.get(key), dict):
                raise ValueError(f"no {key}")
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"characterisation {path} is incomplete: {error}") from error
    return document


# fitted table


def side_entry(fit):
    return {
        "tau_ps": fit.tau / PS,
        "tau_stderr_ps": fit.tau_stderr / PS,
        "tau_from": "master latch differential crossing",
        "window_ps": fit.window / PS,
        "window_spread_rel": fit.window_spread,
        "window_values_ps": [value / PS for value in fit.window_values],
        "latch_to_output_ps": fit.latch_to_output / PS,
        "points": len(fit.samples),
        "window_from_ps": fit.window_lo / PS,
        "window_to_ps": fit.window_hi / PS,
        "law_to_ps": fit.law_hi / PS,
        "worst_residual_rel": fit.worst_residual,
        "worst_residual_at_ps": fit.worst_distance / PS,
        "local_slopes_ps": [[distance / PS, slope / PS] for distance, slope in fit.local_slopes],
        "output_local_slopes_ps": [[distance / PS, slope / PS] for distance, slope in fit.output_slopes],
        "samples": [[s.distance / PS, s.resolving / PS, None if s.output is None else s.output / PS]
                    for s in fit.samples],
    }


def tau_entry(corner_tau):
    """The corner's tau of one edge, the stop time it set and the late read, in ps."""
    def ps(value):
        return None if value is None else value / PS
    return {"tau_ps": ps(corner_tau["tau_s"]), "measured": corner_tau["measured"],
            "from_ps": ps(corner_tau["from_s"]), "to_ps": ps(corner_tau["to_s"]),
            "runs_before": corner_tau["runs_before"],
            "provisional_stop_after_ps": ps(corner_tau["provisional_stop_after_s"]),
            "stop_after_ps": ps(corner_tau["stop_after_s"]), "late_read_ps": ps(corner_tau["late_read_s"]),
            "offset_mv": None if corner_tau["offset_v"] is None else corner_tau["offset_v"] * 1e3,
            "growth_tau_ps": ps(corner_tau["growth_tau_s"])}


def fit_document(cell, path):
    """The fitted table of a cell, keeping the corners that an earlier fit wrote into path."""
    document = {"generator": GENERATOR, "cell": cell, "units": {"time": "ps", "capacitance": "fF"}, "corners": {}}
    if Path(path).exists():
        document["corners"] = read_fitted(path)["corners"]
    return document


@contextlib.contextmanager
def locked(path):
    """Holds an exclusive lock beside path, so that writers in other processes take turns."""
    lock = Path(path).parent / f".{Path(path).name}.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def merge_fitted(cell, path, corners):
    """Writes the corners just fitted into the fitted table, keeping every other corner in it at the time.

    The table is read again under the lock, so two fits of different corners running at once both
    land in the file.
    """
    with locked(path):
        document = fit_document(cell, path)
        document["corners"].update(corners)
        write(path, document)
    return document


def merge_corners(path, document, corners, what, finish=None):
    """Writes a check's document, keeping what the file at path holds for every corner that was not run now.

    The document carries "corners" (a table by corner name) or "points" (each with its corner), or both.
    The file is read again under the lock, so runs of different corners, in turn or at once, all land in it.
    """
    path = Path(path)
    with locked(path):
        if path.exists():
            old = read(path, what)
            if not isinstance(old, dict):
                raise ValueError(f"{what} {path} is not a table; move it away or run the check on every corner again")
            for key in ("corners", "points"):
                if key in document and not isinstance(old.get(key, {} if key == "corners" else []),
                                                      dict if key == "corners" else list):
                    raise ValueError(f"{what} {path} has a garbled {key} entry; move it away or run the check"
                                     " on every corner again")
            if "corners" in document:
                kept = {name: entry for name, entry in (old.get("corners") or {}).items() if name not in corners}
                document["corners"] = dict(kept, **document["corners"])
            if "points" in document:
                kept = [point for point in old.get("points") or []
                        if not isinstance(point, dict) or point.get("corner") not in corners]
                if any(not isinstance(point, dict) for point in kept):
                    raise ValueError(f"{what} {path} holds a point that is not a table")
                document["points"] = kept + document["points"]
            if finish is not None:
                document = finish(old, document)
        elif finish is not None:
            document = finish({}, document)
        write(path, document)
    return document


def corner_entry(stored):
    """A corner of the fitted table, before its edges are fitted, with every delay arc's tables."""
    entry = {"corner": stored["corner"], "conditions": stored["conditions"], "edges": {}}
    entry.update({key: value for key, value in stored.items() if key == "delay" or key.startswith("delay_")})
    return entry


def arc_key(cell, arc):
    """Where an arc's tables stand in a corner entry: "delay" for the cell's first arc, else "delay_<name>"."""
    return "delay" if arc == cell.delay_arcs()[0] else f"delay_{arc.name}"


def arc_tables(entry, cell, where):
    """Each delay arc of the cell with its stored tables, the first arc's under "delay"."""
    arcs = []
    for arc in cell.delay_arcs():
        key = arc_key(cell, arc)
        stored = entry.get(key)
        if not isinstance(stored, dict) or not isinstance(stored.get("tables"), dict):
            raise ValueError(f"{where}: no {arc.name} arc tables ({key})")
        arcs.append((arc, stored["tables"]))
    return arcs


def edge_entry(raw, tp, fits):
    """The fitted constants of one data edge in ps, with the search and convergence figures they came from."""
    sides = {side: side_entry(fit) for side, fit in fits.items()}
    tau, window = combined(sides)
    entry = {
        "tp_ps": tp / PS, "wc_ps": raw["wc_s"] / PS, "tau_ps": tau, "window_ps": window,
        "sides": sides, "noise_floor_ps": raw["floor_s"] / PS, "floor_reason": raw["floor_reason"],
        "fit_from_ps": raw["nearest_s"] / PS, "fit_start": raw["fit_start"],
        "search_stages": raw["stages"], "bracket_ps": raw["bracket_s"] / PS,
        "stop_ps": raw["stop_after_s"] / PS, "corner_tau": tau_entry(raw["corner_tau"]),
        "runs": raw["counts"],
        "convergence": raw["convergence"], "points": len(raw["points"]),
        "multiple_crossings": crossing_counts(raw["search_points"] + raw["points"] + [raw["tp_point"]], raw["wc_s"]),
    }
    entry["gate"] = gate(entry)
    return entry


def combined(sides):
    """One tau and window per data edge: the larger tau and the sum of both sides' windows."""
    tau = max(side["tau_ps"] for side in sides.values())
    window = sum(side["window_ps"] for side in sides.values())
    return tau, window


def gated_misses(worst, bound=AGREEMENT):
    """The figures that gate the library (Tp and tau) whose worst spread is past the bound."""
    return {name: worst[name] for name in GATED if worst[name]["spread"] > bound}


def gate(entry, bound=AGREEMENT):
    """Whether an edge's constants may be written: the half-step spread of Tp and tau within the bound.

    Where the half step misses or its own fit fails, the quarter step decides: the edge is written when
    the full step agrees with it within the bound, the half step's misses are returned to list, and the
    C spread is the quarter step's. A C spread past the bound is returned as a miss to list, and does
    not stop the edge.
    """
    convergence = entry.get("convergence")
    if not isinstance(convergence, dict) or "worst_by_figure" not in convergence:
        raise ValueError("edge entry has no convergence spreads")
    worst = convergence["worst_by_figure"]
    misses = gated_misses(worst, bound)
    half_misses = {}
    if convergence.get("half_step_failure") is not None:
        # the half step's own fit failed, and the report's figures are the quarter step's
        if convergence.get("divisor") != 4:
            raise ValueError("edge entry names a half-step failure without the quarter step's figures")
        half_misses = {"fit": {"message": str(convergence["half_step_failure"])}}
        misses = {name: dict(item, step="quarter") for name, item in misses.items()}
    elif misses and convergence.get("quarter") is not None:
        quarter = convergence["quarter"]
        if not isinstance(quarter, dict) or "worst_by_figure" not in quarter:
            raise ValueError("edge entry has a quarter-step report without its spreads")
        half_misses = misses
        worst = quarter["worst_by_figure"]
        misses = {name: dict(item, step="quarter") for name, item in gated_misses(worst, bound).items()}
    window = worst["window"] if worst["window"]["spread"] > bound else None
    return {"write": not misses, "misses": misses, "window_miss": window, "half_step_misses": half_misses}


EDGE_KEYS = ("tp_ps", "wc_ps", "tau_ps", "window_ps", "sides", "fit_start", "convergence", "gate")


def check_edges(entry, edges, where):
    """An entry that an earlier version of fit wrote lacks the master-latch figures and the gate, and must be fitted again."""
    if not isinstance(entry, dict) or not isinstance(entry.get("edges"), dict):
        raise ValueError(f"{where}: no fitted edges")
    for edge in edges:
        figures = entry["edges"].get(edge)
        if not isinstance(figures, dict):
            raise ValueError(f"{where}: no fitted constants for {edge} data")
        missing = [key for key in EDGE_KEYS if key not in figures]
        if missing:
            raise ValueError(f"{where} {edge} data: no {', '.join(missing)}; run ivsyncwindow fit again")


def fitted_corner(document, corner, where, edges=("rise", "fall")):
    """The fitted entry of one corner, with both edges' figures present."""
    entry = document.get("corners", {}).get(corner)
    if not isinstance(entry, dict):
        raise ValueError(f"{where}: no entry for {corner}")
    check_edges(entry, edges, f"{where} {corner}")
    return entry


def write(path, document):
    write_text(path, json.dumps(document, indent=1, sort_keys=True) + "\n")


def write_text(path, text):
    """Replaces a file whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # opened with 0o666 rather than through mkstemp (0o600), so the file gets the mode the umask gives
    temporary = path.parent / f".{path.name}.{os.getpid()}.{secrets.token_hex(6)}"
    handle = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def read_fitted(path):
    """A fitted table that holds a table of corners; anything else fails with the file's name."""
    document = read(path, "fitted table")
    if not isinstance(document, dict) or not isinstance(document.get("corners"), dict):
        raise ValueError(f"fitted table {path} has no table of corners; run ivsyncwindow fit again")
    return document


def read(path, what="JSON table"):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{what} {path} does not parse: {error}") from error
