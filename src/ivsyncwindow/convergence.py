import numpy as np

from . import char, recovery
from .search import CAPTURE, REJECT, SearchError
from .table import gated_misses

POINTS_PER_SIDE = 6
NAMES = ("tp", "tau", "window")
STEP_NAMES = {2: "half", 4: "quarter"}


class ConvergenceError(Exception):
    pass


class FinerStepsFailed(ConvergenceError):
    """The edge is left undecided: the quarter step's own runs or fit failed where the half step's failed or missed."""


class FinerStepError(ConvergenceError):
    """The finer step's own runs or fit failed, where the full step's fit of the same distances held."""


def spread_over(samples, count=POINTS_PER_SIDE):
    if len(samples) < count:
        raise ConvergenceError(f"{len(samples)} fit points on a side, {count} needed for the half-step deck")
    picks = np.linspace(0, len(samples) - 1, count).round().astype(int)
    return [samples[i] for i in picks]


def relative(a, b):
    return abs(a - b) / abs(b)


def side_figures(capture, reject, tp, label, resolving_side, failure=ConvergenceError):
    """Tp, tau and C of both sides from fixed samples, each side on its own crossings."""
    # the law's reach belongs to the written law, so a step check never fails on it
    fits, errors = recovery.fit_sides(capture, reject, tp, label, resolving_side, reach=False)
    if errors:
        raise failure("; ".join(str(error) for error in errors))
    return {side: {"tp": tp, "tau": fit.tau, "window": fit.window} for side, fit in fits.items()}


def verdict(sides):
    """The worst spread of each figure over both sides, which the library gate reads."""
    worst = {}
    for name in NAMES:
        side, value = max(((side, figures["spread"][name]) for side, figures in sides.items()),
                          key=lambda item: item[1])
        worst[name] = {"side": side, "spread": value}
    name = max(NAMES, key=lambda figure: worst[figure]["spread"])
    return {"worst": worst[name]["spread"], "worst_item": f"{worst[name]['side']} {name}", "worst_by_figure": worst}


def check(bench, simulator, edge_result, settings, locate=char.FinerStep):
    """The half-step report, and where its Tp or tau misses, the quarter-step report under "quarter".

    Where the half step's own search or fit fails, the quarter-step report stands in its place and
    names the failure under "half_step_failure". locate finds a finer step's wc (char.FinerStep).
    """
    try:
        report = step_report(bench, simulator, edge_result, settings, 2, locate)
    except FinerStepError as error:
        try:
            report = step_report(bench, simulator, edge_result, settings, 4, locate)
        except FinerStepError as quarter_error:
            raise FinerStepsFailed(f"{error}; at the quarter step too: {quarter_error}") from quarter_error
        report["half_step_failure"] = str(error)
        return report
    if gated_misses(report["worst_by_figure"]):
        try:
            report["quarter"] = step_report(bench, simulator, edge_result, settings, 4, locate)
        except FinerStepError as quarter_error:
            missed = ", ".join(f"{item['side']} {name} {item['spread'] * 100:.2f} %"
                               for name, item in gated_misses(report["worst_by_figure"]).items())
            raise FinerStepsFailed(f"the half step's spread ({missed}) leaves the edge to the quarter step, which "
                                   f"fails: {quarter_error}") from quarter_error
    return report


def step_report(bench, simulator, edge_result, settings, divisor, locate=char.FinerStep):
    """Tp, tau and C at the same distances from wc, at the full and at a finer maximum step.

    Each step has its own wc (at 0.70 V a 0.1 % change of the step moved it by 1e-16 s), so the
    finer step's separations are placed about its own wc, one instance a deck.
    """
    wc = edge_result["wc"]
    sign = edge_result["latch_sign"]
    name = STEP_NAMES[divisor]
    half = bench.with_step(bench.step / divisor)
    try:
        refound = locate(bench, simulator, edge_result, divisor)
    except SearchError as error:
        raise FinerStepError(f"{bench.name} {bench.corner.name} {bench.edge}: {name}-step search: {error}") from error
    wc_half = refound.wc
    tp_offset = edge_result["tp_separation"] - wc
    full_tp = char.tp_of(bench, edge_result["tp_point"])

    # the fit's own distances, six a side, and the Tp point about the half-step wc
    chosen = {side: spread_over(edge_result["fits"][side].samples) for side in (CAPTURE, REJECT)}
    separations = [wc_half + d.distance for d in chosen[CAPTURE]] + [wc_half - d.distance for d in chosen[REJECT]]
    points = refound.run(separations + [wc_half + tp_offset])
    moving = char.output_side(bench)
    expected = [CAPTURE] * len(chosen[CAPTURE]) + [REJECT] * len(chosen[REJECT]) + [moving]
    if [p.outcome for p in points] != expected:
        raise FinerStepError(f"{bench.name} {bench.corner.name} {bench.edge}: {name}-step outcomes "
                             f"{[p.outcome for p in points]} differ from the sides of the {name}-step wc")
    half_tp = char.tp_of(half, points[-1])
    half_samples = char.samples_of(half, points[:-1], wc_half, sign)
    for side in (CAPTURE, REJECT):
        if len(half_samples[side]) != len(chosen[side]):
            raise FinerStepError(f"{bench.name} {bench.corner.name} {bench.edge} {side}: "
                                 f"{len(half_samples[side])} of {len(chosen[side])} {name}-step runs have their crossings")

    # both steps fitted on the same distances
    resolving = char.resolving_side(bench)
    full = side_figures(chosen[CAPTURE], chosen[REJECT], full_tp, "convergence, full step", resolving)
    halved = side_figures(half_samples[CAPTURE], half_samples[REJECT], half_tp, f"convergence, {name} step",
                          resolving, FinerStepError)
    report = {"step_ps": bench.step / 1e-12, "half_step_ps": half.step / 1e-12, "divisor": divisor,
              "wc_shift_ps": (wc_half - wc) / 1e-12, "half_step_search_runs": refound.search_runs,
              "half_step_floor_ps": refound.floor / 1e-12 if refound.floor else None,
              "half_step_counts": dict(getattr(refound, "counts", None) or {}), "sides": {}}
    for side in (CAPTURE, REJECT):
        report["sides"][side] = {
            "distances_ps": [s.distance / 1e-12 for s in chosen[side]],
            "full": {name: full[side][name] / 1e-12 for name in NAMES},
            "half": {name: halved[side][name] / 1e-12 for name in NAMES},
            "spread": {name: relative(halved[side][name], full[side][name]) for name in NAMES}}
    report.update(verdict(report["sides"]))
    return report
