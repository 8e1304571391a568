import math

import numpy as np
import pytest

from ivsyncwindow import recovery
from ivsyncwindow.recovery import FitError, Sample

PS = 1e-12


def synthetic(tau, window, tp, distances):
    return [Sample(d, tp + tau * math.log(window / d), 0.0) for d in distances]


def test_known_tau_and_window_come_back():
    tau, window, tp = 13.0 * PS, 0.93 * PS, 66.9 * PS
    samples = synthetic(tau, window, tp, np.logspace(-17.5, -15, 8))
    fit = recovery.fit_line(samples, tp, "capture", "synthetic")
    assert fit.tau == pytest.approx(tau, rel=1e-6)
    assert fit.window == pytest.approx(window, rel=1e-6)
    assert fit.worst_residual < 1e-9


def test_five_points_on_a_side_fail():
    samples = synthetic(13 * PS, 1 * PS, 67 * PS, np.logspace(-17, -15, 5))
    with pytest.raises(FitError, match="reject side: 5 points"):
        recovery.fit_line(samples, 67 * PS, "reject", "synthetic")


def test_six_points_are_enough():
    samples = synthetic(13 * PS, 1 * PS, 67 * PS, np.logspace(-17, -15, 6))
    assert recovery.fit_line(samples, 67 * PS, "reject", "synthetic").tau == pytest.approx(13 * PS, rel=1e-6)


def disturbed(index, amount):
    samples = synthetic(13 * PS, 1 * PS, 67 * PS, np.logspace(-17.5, -15, 8))
    samples[index] = Sample(samples[index].distance, samples[index].resolving + amount, 0.0)
    return samples


@pytest.mark.parametrize("first, second", [(1, 6), (6, 1)])
def test_worst_residual_is_the_larger_disturbance_in_either_order(first, second):
    samples = disturbed(first, 0.6 * PS)
    samples[second] = Sample(samples[second].distance, samples[second].resolving + 0.2 * PS, 0.0)
    fit = recovery.fit_line(samples, 67 * PS, "capture", "synthetic")
    assert fit.worst_distance == samples[first].distance


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_sides_is_picked_in_either_order(order):
    small = recovery.fit_line(disturbed(3, 0.2 * PS), 67 * PS, "capture", "synthetic")
    large = recovery.fit_line(disturbed(3, 0.8 * PS), 67 * PS, "reject", "synthetic")
    fits = [small, large] if order == 0 else [large, small]
    assert recovery.worst_residual(fits) is large


def test_residual_just_past_one_percent_fails():
    # one point 2.4 % of its Tr off the line leaves a residual just above 1 % after the fit
    samples = synthetic(13 * PS, 1 * PS, 67 * PS, np.logspace(-17.5, -15, 8))
    samples[0] = Sample(samples[0].distance, samples[0].resolving * 1.024, 0.0)
    with pytest.raises(FitError, match="relative residual"):
        recovery.fit_line(samples, 67 * PS, "capture", "synthetic")


def test_residual_just_inside_one_percent_passes():
    samples = synthetic(13 * PS, 1 * PS, 67 * PS, np.logspace(-17.5, -15, 8))
    samples[0] = Sample(samples[0].distance, samples[0].resolving * 1.012, 0.0)
    fit = recovery.fit_line(samples, 67 * PS, "capture", "synthetic")
    assert fit.worst_residual < recovery.MAX_RESIDUAL


def test_window_stops_where_the_local_slope_leaves_its_deepest_value():
    # exponential regime below 1e-15 s, then the slope halves
    distances = np.logspace(-18, -13, 16)
    samples = []
    for d in distances:
        tm = 13 * PS * math.log(1 * PS / d) if d <= 1e-15 else 13 * PS * math.log(1 * PS / 1e-15) + 6.5 * PS * math.log(1e-15 / d)
        samples.append(Sample(d, 67 * PS + tm, 0.0))
    chosen, slopes = recovery.choose_window(samples, 1e-19)
    assert chosen[0].distance == distances[0]
    assert 1e-16 <= chosen[-1].distance <= 1e-15
    assert slopes[0] == pytest.approx(13 * PS, rel=1e-3)


def test_window_starts_at_the_nearest_usable_distance():
    samples = synthetic(13 * PS, 1 * PS, 67 * PS, np.logspace(-19, -15, 13))
    chosen, _ = recovery.choose_window(samples, 1e-17)
    assert min(s.distance for s in chosen) == pytest.approx(1e-17)
    chosen, _ = recovery.choose_window(samples, 1.01e-17)
    assert min(s.distance for s in chosen) > 1.01e-17


def test_tau_matches_the_slope_of_two_raw_points():
    # hand check: tau is the drop of Tr per e-fold of distance between two points of the line
    tau, window, tp = 13.05 * PS, 0.93 * PS, 66.9 * PS
    samples = synthetic(tau, window, tp, np.logspace(-17.5, -15, 8))
    fit = recovery.fit_line(samples, tp, "capture", "synthetic")
    near, far = samples[0], samples[-1]
    by_hand = (near.resolving - far.resolving) / math.log(far.distance / near.distance)
    assert fit.tau == pytest.approx(by_hand, rel=1e-9)
    window_by_hand = near.distance * math.exp((near.resolving - tp) / fit.tau)
    assert fit.window == pytest.approx(window_by_hand, rel=1e-6)


def test_latch_offset_follows_distance():
    offsets = [(math.log(1e-17), 20 * PS), (math.log(1e-15), 24 * PS)]
    assert recovery.latch_offset(offsets, math.log(1e-16)) == pytest.approx(22 * PS)
    assert recovery.latch_offset(offsets, math.log(1e-19)) == pytest.approx(20 * PS)


def test_flat_resolving_times_fail_by_name():
    samples = [Sample(d, 100 * PS + 1e-6 * PS * k, 0.0) for k, d in enumerate(np.logspace(-17, -15, 8))]
    with pytest.raises(FitError, match="capture side"):
        recovery.fit_line(samples, 67 * PS, "capture", "synthetic")
