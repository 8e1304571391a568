import json
from pathlib import Path

PS = 1e-12

GENERATOR = "ivsyncwindow fit"


def side_entry(fit):
    return {
        "tau_ps": fit.tau / PS,
        "tau_stderr_ps": fit.tau_stderr / PS,
        "window_ps": fit.window / PS,
        "window_stderr_rel": fit.window_stderr_rel,
        "points": len(fit.samples),
        "window_from_ps": fit.window_lo / PS,
        "window_to_ps": fit.window_hi / PS,
        "worst_residual_rel": fit.worst_residual,
        "worst_residual_at_ps": fit.worst_distance / PS,
        "local_slopes_ps": [[distance / PS, slope / PS] for distance, slope in fit.local_slopes],
        "samples": [[s.distance / PS, s.resolving / PS] for s in fit.samples],
    }


def combined(sides):
    """One tau and window per data edge: the larger tau and the sum of both sides' windows."""
    tau = max(side["tau_ps"] for side in sides.values())
    window = sum(side["window_ps"] for side in sides.values())
    return tau, window


def write(path, document):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document, indent=1, sort_keys=True) + "\n")


def read(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"JSON table {path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"JSON table {path} does not parse: {error}") from error
