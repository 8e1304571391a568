import json
import os
import tempfile
from pathlib import Path

PS = 1e-12

GENERATOR = "ivsyncwindow fit"
AGREEMENT = 0.01
GATED = ("tp", "tau")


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
        "worst_residual_rel": fit.worst_residual,
        "worst_residual_at_ps": fit.worst_distance / PS,
        "local_slopes_ps": [[distance / PS, slope / PS] for distance, slope in fit.local_slopes],
        "output_local_slopes_ps": [[distance / PS, slope / PS] for distance, slope in fit.output_slopes],
        "samples": [[s.distance / PS, s.resolving / PS, None if s.output is None else s.output / PS]
                    for s in fit.samples],
    }


def stop_entry(estimate):
    """The stop-time estimate of one edge, in ps."""
    return {
        "tau_ps": estimate["tau_s"] / PS, "side_taus_ps": {side: tau / PS for side, tau in estimate["taus_s"].items()},
        "tp_ps": estimate["tp_s"] / PS, "deepest_ps": estimate["deepest_s"] / PS,
        "tr_deepest_ps": estimate["tr_deepest_s"] / PS, "floor_ps": estimate["floor_s"] / PS,
        "stop_after_ps": estimate["stop_after_s"] / PS,
        "provisional_stop_after_ps": estimate["provisional_stop_after_s"] / PS,
    }


def combined(sides):
    """One tau and window per data edge: the larger tau and the sum of both sides' windows."""
    tau = max(side["tau_ps"] for side in sides.values())
    window = sum(side["window_ps"] for side in sides.values())
    return tau, window


def gate(edge_entry, bound=AGREEMENT):
    """Whether an edge's constants may be written: the half-step spread of Tp and tau within the bound.

    A C spread past the bound is returned as a miss to list, and does not stop the edge.
    """
    convergence = edge_entry.get("convergence")
    if not isinstance(convergence, dict) or "worst_by_figure" not in convergence:
        raise ValueError("edge entry has no convergence spreads")
    worst = convergence["worst_by_figure"]
    misses = {name: worst[name] for name in GATED if worst[name]["spread"] > bound}
    window = worst["window"] if worst["window"]["spread"] > bound else None
    return {"write": not misses, "misses": misses, "window_miss": window}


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


def write(path, document):
    write_text(path, json.dumps(document, indent=1, sort_keys=True) + "\n")


def write_text(path, text):
    """Replaces a file whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def read(path, what="JSON table"):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{what} {path} does not parse: {error}") from error
