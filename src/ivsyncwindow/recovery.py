import math
from dataclasses import dataclass, field

import lmfit
import numpy as np

from .search import CAPTURE, REJECT

MIN_POINTS = 6
MAX_RESIDUAL = 0.01
SLOPE_AGREEMENT = 0.01
FLOOR_MARGIN = 100.0
SLOPE_SPAN = math.log(10.0)


class FitError(Exception):
    pass


class TooFewPoints(FitError):
    def __init__(self, message, side, samples):
        super().__init__(message)
        self.side = side
        self.samples = samples


@dataclass
class Sample:
    distance: float
    resolving: float
    separation: float


@dataclass
class SideFit:
    side: str
    tau: float
    tau_stderr: float
    window: float
    window_stderr_rel: float
    worst_residual: float
    worst_distance: float
    samples: list = field(default_factory=list)
    window_lo: float = 0.0
    window_hi: float = 0.0
    local_slopes: list = field(default_factory=list)


def tp_of(point, edge_time):
    if point.outcome != CAPTURE or point.tout is None:
        raise FitError(f"the Tp point at {point.separation:.3e} s did not capture")
    return point.tout - edge_time


def latch_times(point, latch_new_sign):
    new = point.tlatch_low if latch_new_sign < 0 else point.tlatch_high
    old = point.tlatch_high if latch_new_sign < 0 else point.tlatch_low
    return new, old


def resolving_samples(points, wc, edge_time, clock_start, latch_new_sign):
    """Tr on both sides; the reject side has no output edge and is read on the master nets."""
    capture, latch_offsets = [], []
    for p in points:
        if p.outcome != CAPTURE or p.separation <= wc or p.tout is None:
            continue
        distance = p.separation - wc
        capture.append(Sample(distance, p.tout - edge_time, p.separation))
        new, _ = latch_times(p, latch_new_sign)
        if new is not None and new > clock_start:
            latch_offsets.append((math.log(distance), p.tout - new))
    latch_offsets.sort()

    reject = []
    for p in points:
        if p.outcome != REJECT or p.separation >= wc:
            continue
        _, old = latch_times(p, latch_new_sign)
        if old is None or old <= clock_start or not latch_offsets:
            continue
        distance = wc - p.separation
        offset = latch_offset(latch_offsets, math.log(distance))
        reject.append(Sample(distance, old - edge_time + offset, p.separation))
    return sorted(capture, key=lambda s: s.distance), sorted(reject, key=lambda s: s.distance), latch_offsets


def latch_offset(offsets, log_distance):
    """Latch-to-output delay of the capture side at the same distance from wc."""
    xs = [x for x, _ in offsets]
    ys = [y for _, y in offsets]
    return float(np.interp(log_distance, xs, ys))


def local_slopes(samples, span=SLOPE_SPAN):
    """Slope of Tr against -ln distance over a decade either side of each sample."""
    logs = np.log([s.distance for s in samples])
    times = np.array([s.resolving for s in samples])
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
    """Samples from the nearest usable distance out to where the local slope leaves 1 % of its deepest value."""
    usable = [s for s in samples if s.distance >= nearest * (1 - 1e-9)]
    if len(usable) < 3:
        return usable, []
    slopes = local_slopes(usable)
    deepest = next((value for value in slopes if not math.isnan(value)), None)
    if deepest is None:
        return usable, slopes
    chosen = []
    for sample, slope in zip(usable, slopes):
        if not math.isnan(slope) and abs(slope - deepest) > SLOPE_AGREEMENT * deepest:
            break
        chosen.append(sample)
    return chosen, slopes


def recovery_model(log_distance, tau, log_window):
    return tau * (log_window - log_distance)


def fit_line(samples, tp, side, label):
    if len(samples) < MIN_POINTS:
        raise TooFewPoints(f"{label} {side} side: {len(samples)} points in the fit window, at least {MIN_POINTS} needed",
                           side, samples)
    log_distance = np.log([s.distance for s in samples])
    tm = np.array([s.resolving - tp for s in samples])
    slope, intercept = np.polyfit(log_distance, tm, 1)
    model = lmfit.Model(recovery_model, independent_vars=["log_distance"])
    tau0 = -slope if slope < 0 else 1e-12
    params = model.make_params(tau=tau0, log_window=intercept / tau0)
    result = model.fit(tm, params, log_distance=log_distance)
    tau = result.params["tau"].value
    log_window = result.params["log_window"].value
    if not tau > 0:
        raise FitError(f"{label} {side} side: fitted tau {tau:.3e} s is not positive")
    if log_window > 700:
        raise FitError(f"{label} {side} side: the fitted window overflows (tau {tau:.3e} s, ln C {log_window:.3g})")
    residuals = tm - recovery_model(log_distance, tau, log_window)
    relative = np.abs(residuals) / np.array([s.resolving for s in samples])
    worst = int(np.argmax(relative))
    fit = SideFit(
        side=side, tau=tau, tau_stderr=result.params["tau"].stderr or float("nan"),
        window=math.exp(log_window),
        window_stderr_rel=result.params["log_window"].stderr or float("nan"),
        worst_residual=float(relative[worst]), worst_distance=samples[worst].distance,
        samples=samples, window_lo=samples[0].distance, window_hi=samples[-1].distance)
    if fit.worst_residual > MAX_RESIDUAL:
        raise FitError(f"{label} {side} side: relative residual {fit.worst_residual:.4f} at "
                       f"{fit.worst_distance:.3e} s from wc is above {MAX_RESIDUAL}")
    return fit


def worst_residual(fits):
    return max(fits, key=lambda fit: fit.worst_residual)


def fit_side(samples, tp, nearest, side, label):
    chosen, slopes = choose_window(samples, nearest)
    fit = fit_line(chosen, tp, side, label)
    fit.local_slopes = [(s.distance, slope) for s, slope in zip(
        [s for s in samples if s.distance >= nearest * (1 - 1e-9)], slopes)]
    return fit
