import math
from dataclasses import dataclass, field

import lmfit
import numpy as np

from . import table
from .search import CAPTURE, REJECT

MIN_POINTS = 6
MAX_RESIDUAL = 0.01
PS = 1e-12
SLOPE_AGREEMENT = 0.01
FLOOR_MARGIN = 100.0
SLOPE_SPAN = math.log(10.0)
WINDOW_POINTS = 3
START_AGREEMENT = 0.01
LAW_SHARE = 0.5


class FitError(Exception):
    pass


class TooFewPoints(FitError):
    def __init__(self, message, side, samples):
        super().__init__(message)
        self.side = side
        self.samples = samples


@dataclass
class Sample:
    """One run on one side of wc: master-latch crossing and, where the side has one, the output crossing."""
    distance: float
    resolving: float
    separation: float
    output: float | None = None


@dataclass
class SideFit:
    side: str
    tau: float
    tau_stderr: float
    window: float
    window_spread: float
    worst_residual: float
    worst_distance: float
    samples: list = field(default_factory=list)
    window_lo: float = 0.0
    window_hi: float = 0.0
    law_hi: float = 0.0
    local_slopes: list = field(default_factory=list)
    output_slopes: list = field(default_factory=list)
    window_values: list = field(default_factory=list)
    latch_to_output: float = 0.0


def reference_time(reference, edge_time, separation):
    """Instant Tr is measured from: the measured clock edge or the data edge, each at its programmed 50 % crossing."""
    if reference == "clock":
        return edge_time
    if reference == "data":
        return edge_time - separation
    raise FitError(f"Tr reference {reference!r} is neither clock nor data")


def tp_of(point, edge_time, side, reference):
    """Output delay of a point far from wc on the side that carries the output edge."""
    if point.outcome != side or point.tout is None:
        raise FitError(f"the Tp point at {point.separation:.3e} s did not {'capture' if side == CAPTURE else 'reject'}")
    return point.tout - reference_time(reference, edge_time, point.separation)


def latch_times(point, latch_new_sign):
    new = point.tlatch_low if latch_new_sign < 0 else point.tlatch_high
    old = point.tlatch_high if latch_new_sign < 0 else point.tlatch_low
    return new, old


def resolving_samples(points, wc, edge_time, clock_start, latch_new_sign, output_side, references):
    """Each side's own master-latch crossing, and the output crossing on the side whose output follows it.

    Both are measured from the Tr reference that references names for the point's side. A run on
    that side whose output does not cross after the clock edge (a runt that no longer reaches half
    the supply) keeps its master crossing with no output crossing.
    """
    sides = {CAPTURE: [], REJECT: []}
    for p in points:
        if p.outcome == CAPTURE and p.separation > wc:
            side, crossing = CAPTURE, latch_times(p, latch_new_sign)[0]
        elif p.outcome == REJECT and p.separation < wc:
            side, crossing = REJECT, latch_times(p, latch_new_sign)[1]
        else:
            continue
        if crossing is None or crossing <= clock_start:
            continue
        origin = reference_time(references[side], edge_time, p.separation)
        output = None
        if side == output_side and p.tout is not None and p.tout > clock_start:
            output = p.tout - origin
        sides[side].append(Sample(abs(p.separation - wc), crossing - origin, p.separation, output))
    return {side: sorted(samples, key=lambda s: s.distance) for side, samples in sides.items()}


def local_slopes(samples, span=SLOPE_SPAN, value=lambda s: s.resolving):
    """Slope of a crossing time against -ln distance over a decade either side of each sample."""
    logs = np.log([s.distance for s in samples])
    times = np.array([value(s) for s in samples])
    slopes = []
    for center in logs:
        near = np.abs(logs - center) <= span + 1e-12
        if near.sum() < 3:
            slopes.append(float("nan"))
            continue
        slope = np.polyfit(logs[near], times[near], 1)[0]
        slopes.append(float(-slope))
    return slopes


def choose_window(samples, nearest):
    """Samples from the nearest usable distance out to where the master's local slope leaves 1 % of its deepest value."""
    usable = [s for s in samples if s.distance >= nearest * (1 - 1e-9)]
    if len(usable) < 3:
        return usable, []
    slopes = local_slopes(usable)
    deepest = next((value for value in slopes if not math.isnan(value)), None)
    if deepest is None:
        return usable, slopes
    # past the deepest slope, a sample whose slope cannot be read (too few neighbours within a
    # decade) ends the window as a slope out of bound would, so a lone far search point never joins it
    chosen, checked = [], False
    for sample, slope in zip(usable, slopes):
        if math.isnan(slope) and checked:
            break
        if not math.isnan(slope) and abs(slope - deepest) > SLOPE_AGREEMENT * deepest:
            break
        checked = checked or not math.isnan(slope)
        chosen.append(sample)
    return chosen, slopes


def crossing_model(log_distance, tau, offset):
    return offset - tau * log_distance


def fit_tau(samples, side, label):
    """tau and its standard error from the master crossing against ln distance."""
    if len(samples) < MIN_POINTS:
        raise TooFewPoints(f"{label} {side} side: {len(samples)} points in the fit window, at least {MIN_POINTS} needed",
                           side, samples)
    log_distance = np.log([s.distance for s in samples])
    times = np.array([s.resolving for s in samples])
    slope, intercept = np.polyfit(log_distance, times, 1)
    model = lmfit.Model(crossing_model, independent_vars=["log_distance"])
    params = model.make_params(tau=-slope if slope < 0 else 1e-12, offset=intercept)
    result = model.fit(times, params, log_distance=log_distance)
    tau = result.params["tau"].value
    if not tau > 0:
        raise FitError(f"{label} {side} side: fitted tau {tau:.3e} s is not positive")
    residuals = times - crossing_model(log_distance, tau, result.params["offset"].value)
    relative = np.abs(residuals) / np.abs(times)
    worst = int(np.argmax(relative))
    if relative[worst] > MAX_RESIDUAL:
        raise FitError(f"{label} {side} side: relative residual {relative[worst]:.4f} at "
                       f"{samples[worst].distance:.3e} s from wc is above {MAX_RESIDUAL}")
    stderr = result.params["tau"].stderr
    return tau, float("nan") if stderr is None else stderr, float(relative[worst]), samples[worst].distance


def latch_to_output(samples):
    """Output crossing less master crossing at the nearest sample that has both."""
    for sample in samples:
        if sample.output is not None:
            return sample.output - sample.resolving
    raise FitError("no sample with both a master and an output crossing")


def window_constant(samples, tau, tp, delay=None, count=WINDOW_POINTS):
    """C = abs(wi - wc)·exp(Tm/tau) at the nearest samples, as their geometric mean, and its relative spread."""
    nearest = samples[:count]
    if len(nearest) < count:
        raise FitError(f"{len(nearest)} samples for the window constant, {count} needed")
    values = []
    for sample in nearest:
        if sample.output is not None:
            resolving = sample.output
        elif delay is not None:
            resolving = sample.resolving + delay
        else:
            raise FitError(f"sample at {sample.distance:.3e} s has no output crossing and no latch-to-output delay")
        log_value = math.log(sample.distance) + (resolving - tp) / tau
        if log_value > 700:
            raise FitError(f"window constant overflows at {sample.distance:.3e} s (tau {tau:.3e} s)")
        values.append(math.exp(log_value))
    window = math.exp(sum(math.log(v) for v in values) / len(values))
    return window, (max(values) - min(values)) / window, values


def law_reach(samples, tau, tp, window, delay=None, share=LAW_SHARE):
    """The farthest distance out to which Tp + tau·ln(C/d) meets every sample from the nearest on.

    A sample is met when the law misses its resolving time by no more than share of the bound on
    unseen points (5 % or 2 ps, whichever is larger). The output's latch-to-output delay still grows
    away from wc, so the written law is claimed only out to here.
    """
    reach = None
    for sample in samples:
        if sample.output is None and delay is None:
            break
        resolving = sample.output if sample.output is not None else sample.resolving + delay
        law = tp + tau * math.log(window / sample.distance)
        if abs(resolving - law) > share * table.unseen_allowed_ps(resolving / PS) * PS:
            break
        reach = sample.distance
    if reach is None:
        raise FitError(f"the law misses its nearest sample at {samples[0].distance:.3e} s")
    return reach


def fit_sides(capture, reject, tp, label, output_side, nearest=None, reach=True):
    """tau per side on its own master crossing, C per side from the output with tau held.

    With nearest given, each side's window is chosen from its local slopes first; otherwise the
    samples are taken as they are. The law's reach is found only for a law that is written (reach).
    """
    by_side = {CAPTURE: capture, REJECT: reject}
    chosen, slopes = {}, {}
    for side, samples in by_side.items():
        if nearest is None:
            chosen[side], slopes[side] = list(samples), []
        else:
            chosen[side], slopes[side] = choose_window(samples, nearest)
    fits, errors = {}, []
    try:
        delay = latch_to_output(chosen[output_side])
    except FitError as error:
        return fits, [FitError(f"{label} {output_side} side: {error}")]
    for side, samples in chosen.items():
        # the output side reads its own output crossings, and its master plus the delay only where a
        # run's output did not cross
        try:
            tau, stderr, worst, worst_at = fit_tau(samples, side, label)
            window, spread, values = window_constant(samples, tau, tp, delay)
            law_hi = law_reach(samples, tau, tp, window, delay) if reach else None
        except FitError as error:
            errors.append(error)
            continue
        usable = [s for s in by_side[side] if nearest is None or s.distance >= nearest * (1 - 1e-9)]
        has_output = [s for s in usable if s.output is not None]
        fits[side] = SideFit(
            side=side, tau=tau, tau_stderr=stderr, window=window, window_spread=spread,
            worst_residual=worst, worst_distance=worst_at, samples=samples,
            window_lo=samples[0].distance, window_hi=samples[-1].distance, law_hi=law_hi,
            local_slopes=list(zip([s.distance for s in usable], slopes[side] or local_slopes(usable))),
            output_slopes=list(zip([s.distance for s in has_output],
                                   local_slopes(has_output, value=lambda s: s.output))) if has_output else [],
            window_values=values, latch_to_output=delay)
    return fits, errors


def agreeing_start(differences, tau, tolerance=START_AGREEMENT):
    """Nearest distance from which every crossing time at the perturbed step agrees with the base step within tolerance·tau.

    differences holds (distance, perturbed less base time); the farthest distance must agree.
    """
    ordered = sorted(differences)
    if not ordered:
        raise FitError("no distances to compare at the perturbed step")
    if not tau > 0:
        raise FitError(f"tau estimate {tau!r} is not positive")
    start = None
    for distance, difference in reversed(ordered):
        if not math.isfinite(difference) or abs(difference) > tolerance * tau:
            break
        start = distance
    if start is None:
        distance, difference = ordered[-1]
        raise FitError(f"crossing times at the perturbed step differ by {abs(difference) / tau * 100:.2f} % of tau "
                       f"even at the farthest distance compared, {distance:.3e} s")
    return start


def slope_estimate(samples):
    """tau from a straight line through every sample, as the scale of the agreement bound."""
    if len(samples) < 2:
        raise FitError(f"{len(samples)} samples to estimate tau from, 2 needed")
    slope = np.polyfit(np.log([s.distance for s in samples]), [s.resolving for s in samples], 1)[0]
    return float(-slope)
