import math

import numpy as np
import pytest

from ivsyncwindow import recovery
from ivsyncwindow.recovery import FitError, Sample
from ivsyncwindow.search import CAPTURE, REJECT

PS = 1e-12
TAU = 13.0 * PS
TP = 66.9 * PS
WINDOW = 0.93 * PS
DELAY = 20 * PS


def master_time(distance, tau=TAU, window=WINDOW, tp=TP, delay=DELAY):
    return tp + tau * math.log(window / distance) - delay


def side(distances, output=True, tau=TAU, window=WINDOW, delay=DELAY, delay_slope=0.0):
    samples = []
    for d in distances:
        master = master_time(d, tau, window, TP, delay)
        # latch-to-output delay that falls by delay_slope for every e-fold toward wc
        out = master + delay + delay_slope * math.log(d / distances[0]) if output else None
        samples.append(Sample(d, master, 0.0, out))
    return samples


def test_known_tau_and_windows_come_back():
    distances = np.logspace(-17.5, -15, 8)
    fits, errors = recovery.fit_sides(side(distances), side(distances, output=False, window=1.2 * PS), TP, "synthetic", CAPTURE)
    assert not errors
    assert fits[CAPTURE].tau == pytest.approx(TAU, rel=1e-6)
    assert fits[REJECT].tau == pytest.approx(TAU, rel=1e-6)
    assert fits[CAPTURE].window == pytest.approx(WINDOW, rel=1e-6)
    assert fits[REJECT].window == pytest.approx(1.2 * PS, rel=1e-6)
    assert fits[CAPTURE].window_spread < 1e-9
    assert fits[REJECT].latch_to_output == pytest.approx(DELAY)


def test_tau_from_the_master_when_the_output_delay_drifts():
    # latch-to-output delay falling 0.5 ps an e-fold toward wc bends the output, not the master
    distances = np.logspace(-16.6, -14, 24)
    capture = side(distances, delay_slope=0.5 * PS)
    fits, errors = recovery.fit_sides(capture, side(distances, output=False), TP, "synthetic", CAPTURE)
    assert not errors
    assert fits[CAPTURE].tau == pytest.approx(TAU, rel=1e-6)
    output_slope = -np.polyfit(np.log(distances), [s.output for s in capture], 1)[0]
    assert abs(output_slope - TAU) / TAU > 0.03


def test_window_constant_against_one_point_by_hand():
    distances = np.logspace(-17, -15, 8)
    capture = side(distances, delay_slope=0.5 * PS)
    fits, _ = recovery.fit_sides(capture, side(distances, output=False), TP, "synthetic", CAPTURE)
    values = [s.distance * math.exp((s.output - TP) / TAU) for s in capture[:3]]
    assert fits[CAPTURE].window_values == pytest.approx(values, rel=1e-6)
    assert fits[CAPTURE].window == pytest.approx(math.prod(values) ** (1 / 3), rel=1e-6)
    assert fits[CAPTURE].window_spread == pytest.approx((max(values) - min(values)) / fits[CAPTURE].window, rel=1e-6)
    # the reject side adds the capture side's delay at its nearest point
    reject = fits[REJECT]
    near = side(distances, output=False)[0]
    assert reject.window_values[0] == pytest.approx(
        near.distance * math.exp((near.resolving + capture[0].output - capture[0].resolving - TP) / TAU), rel=1e-6)


def test_a_tau_in_ns_would_not_pass_for_ps():
    distances = np.logspace(-17, -15, 8)
    fits, _ = recovery.fit_sides(side(distances), side(distances, output=False), TP, "synthetic", CAPTURE)
    assert fits[CAPTURE].tau / PS == pytest.approx(13.0, rel=1e-6)


def test_five_points_on_a_side_fail():
    five, eight = np.logspace(-17, -15, 5), np.logspace(-17, -15, 8)
    fits, errors = recovery.fit_sides(side(eight), side(five, output=False), TP, "synthetic", CAPTURE)
    assert REJECT not in fits and CAPTURE in fits
    assert isinstance(errors[0], recovery.TooFewPoints) and "reject side: 5 points" in str(errors[0])


def test_six_points_are_enough():
    six = np.logspace(-17, -15, 6)
    fits, errors = recovery.fit_sides(side(six), side(six, output=False), TP, "synthetic", CAPTURE)
    assert not errors and fits[REJECT].tau == pytest.approx(TAU, rel=1e-6)


def test_output_side_without_output_crossings_fails_both_sides():
    distances = np.logspace(-17, -15, 8)
    fits, errors = recovery.fit_sides(side(distances, output=False), side(distances, output=False), TP, "synthetic", CAPTURE)
    assert not fits and "capture side" in str(errors[0])


def disturbed(index, amount):
    samples = side(np.logspace(-17.5, -15, 8))
    samples[index].resolving += amount
    return samples


@pytest.mark.parametrize("first, second", [(1, 6), (6, 1)])
def test_worst_residual_is_the_larger_disturbance_in_either_order(first, second):
    samples = disturbed(first, 0.6 * PS)
    samples[second].resolving += 0.2 * PS
    _, _, _, worst_at = recovery.fit_tau(samples, CAPTURE, "synthetic")
    assert worst_at == samples[first].distance


def test_residual_just_past_one_percent_fails():
    # one point 2.4 % of its time off the line leaves a residual just above 1 % after the fit
    samples = side(np.logspace(-17.5, -15, 8))
    samples[0].resolving *= 1.024
    with pytest.raises(FitError, match="relative residual"):
        recovery.fit_tau(samples, CAPTURE, "synthetic")


def test_residual_just_inside_one_percent_passes():
    samples = side(np.logspace(-17.5, -15, 8))
    samples[0].resolving *= 1.012
    assert recovery.fit_tau(samples, CAPTURE, "synthetic")[2] < recovery.MAX_RESIDUAL


def test_window_stops_where_the_master_slope_leaves_its_deepest_value():
    # exponential regime below 1e-15 s, then the slope halves
    distances = np.logspace(-18, -13, 16)
    samples = []
    for d in distances:
        tm = TAU * math.log(1 * PS / d) if d <= 1e-15 else TAU * math.log(1 * PS / 1e-15) + 0.5 * TAU * math.log(1e-15 / d)
        samples.append(Sample(d, 47 * PS + tm, 0.0))
    chosen, slopes = recovery.choose_window(samples, 1e-19)
    assert chosen[0].distance == distances[0]
    assert 1e-16 <= chosen[-1].distance <= 1e-15
    assert slopes[0] == pytest.approx(TAU, rel=1e-3)


def test_a_lone_far_point_does_not_join_the_window():
    # a search point two decades past the last fit point has no neighbour to read its slope from
    distances = list(np.logspace(-17, -14, 25)) + [1.5e-12]
    samples = [Sample(d, 47 * PS + TAU * math.log(1 * PS / d) + (30 * PS if d > 1e-13 else 0.0), 0.0) for d in distances]
    chosen, _ = recovery.choose_window(samples, 1e-19)
    assert chosen[-1].distance == pytest.approx(1e-14)


def test_window_starts_at_the_nearest_usable_distance():
    samples = side(np.logspace(-19, -15, 13))
    chosen, _ = recovery.choose_window(samples, 1e-17)
    assert min(s.distance for s in chosen) == pytest.approx(1e-17)
    chosen, _ = recovery.choose_window(samples, 1.01e-17)
    assert min(s.distance for s in chosen) > 1.01e-17


def test_tau_matches_the_slope_of_two_raw_points():
    samples = side(np.logspace(-17.5, -15, 8))
    tau = recovery.fit_tau(samples, CAPTURE, "synthetic")[0]
    near, far = samples[0], samples[-1]
    assert tau == pytest.approx((near.resolving - far.resolving) / math.log(far.distance / near.distance), rel=1e-9)


def test_flat_crossing_times_fail_by_name():
    samples = [Sample(d, 100 * PS + 1e-6 * PS * k, 0.0) for k, d in enumerate(np.logspace(-17, -15, 8))]
    with pytest.raises(FitError, match="capture side"):
        recovery.fit_tau(samples, CAPTURE, "synthetic")


def test_samples_take_each_side_its_own_crossing():
    from types import SimpleNamespace as Point
    edge = 900 * PS
    capture = Point(outcome=CAPTURE, separation=1e-15, tout=edge + 150 * PS, tlatch_low=edge + 130 * PS,
                    tlatch_high=edge - 50 * PS)
    reject = Point(outcome=REJECT, separation=-1e-15, tout=None, tlatch_low=edge - 50 * PS, tlatch_high=edge + 128 * PS)
    early = Point(outcome=REJECT, separation=-2e-15, tout=None, tlatch_low=None, tlatch_high=edge - 60 * PS)
    sides = recovery.resolving_samples([capture, reject, early], 0.0, edge, edge - 12.5 * PS, -1.0, CAPTURE,
                                       {CAPTURE: "clock", REJECT: "clock"})
    assert [(s.resolving, s.output) for s in sides[CAPTURE]] == [(pytest.approx(130 * PS), pytest.approx(150 * PS))]
    assert [(s.resolving, s.output) for s in sides[REJECT]] == [(pytest.approx(128 * PS), None)]


@pytest.mark.parametrize("reference, origin", [("clock", 900 * PS), ("data", 900 * PS - 1e-15)])
def test_samples_are_measured_from_the_named_reference(reference, origin):
    from types import SimpleNamespace as Point
    edge = 900 * PS
    capture = Point(outcome=CAPTURE, separation=1e-15, tout=edge + 150 * PS, tlatch_low=edge + 130 * PS,
                    tlatch_high=None)
    sides = recovery.resolving_samples([capture], 0.0, edge, edge - 12.5 * PS, -1.0, CAPTURE,
                                       {CAPTURE: reference, REJECT: "clock"})
    sample = sides[CAPTURE][0]
    assert sample.resolving == edge + 130 * PS - origin and sample.output == edge + 150 * PS - origin
    assert recovery.tp_of(capture, edge, CAPTURE, reference) == edge + 150 * PS - origin


def test_unknown_reference_and_a_tp_point_on_the_wrong_side_fail():
    from types import SimpleNamespace as Point
    point = Point(outcome=CAPTURE, separation=1e-15, tout=1e-9)
    with pytest.raises(FitError, match="'output' is neither clock nor data"):
        recovery.tp_of(point, 0.9e-9, CAPTURE, "output")
    with pytest.raises(FitError, match="did not reject"):
        recovery.tp_of(point, 0.9e-9, REJECT, "clock")


# fit start

@pytest.mark.parametrize("last, expected", [(0.0099, 1e-17), (0.0101, 2e-17)])
def test_fit_start_either_side_of_one_percent(last, expected):
    differences = [(1e-17, last * TAU), (2e-17, 0.005 * TAU), (4e-17, -0.002 * TAU)]
    assert recovery.agreeing_start(differences, TAU) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_fit_start_keeps_outside_every_miss_in_either_order(order):
    differences = [(1e-17, 0.2 * TAU), (2e-17, 0.0), (4e-17, -0.03 * TAU), (8e-17, 0.001 * TAU)]
    assert recovery.agreeing_start(differences[::order], TAU) == 8e-17


def test_fit_start_fails_when_the_farthest_point_misses():
    with pytest.raises(FitError, match="farthest"):
        recovery.agreeing_start([(1e-17, 0.0), (1e-15, 0.02 * TAU)], TAU)


@pytest.mark.parametrize("differences, tau", [([], TAU), ([(1e-17, 0.0)], float("nan")), ([(1e-17, 0.0)], -TAU)])
def test_fit_start_without_usable_input_fails(differences, tau):
    with pytest.raises(FitError):
        recovery.agreeing_start(differences, tau)


def test_fit_start_treats_a_garbled_difference_as_a_miss():
    assert recovery.agreeing_start([(1e-17, float("nan")), (2e-17, 0.0)], TAU) == 2e-17


# reach of the written law

PS_ = 1e-12


def law_samples(misses_ps):
    """Capture samples a decade apart whose output misses Tp + tau·ln(C/d) by the given amounts."""
    tau, tp, window = 13.6 * PS_, 66.0 * PS_, 6e-13
    samples = []
    for index, miss in enumerate(misses_ps):
        distance = 1e-17 * 10 ** index
        law = tp + tau * math.log(window / distance)
        samples.append(Sample(distance, law - 20 * PS_, distance, law + miss * PS_))
    return samples, tau, tp, window


def test_law_reaches_to_the_last_sample_within_half_the_unseen_bound():
    # resolving times run from 215.5 ps (1e-17 s) down to 121.7 ps (1e-14 s), so half the bound, 2.5 % of
    # Tr, is 5.4 to 3.0 ps, and the 4 ps miss at 1e-14 s ends the reach
    samples, tau, tp, window = law_samples([0.0, 0.5, 2.0, 4.0])
    assert recovery.law_reach(samples, tau, tp, window) == pytest.approx(1e-15)


def test_a_miss_just_past_half_the_bound_ends_the_reach():
    samples, tau, tp, window = law_samples([0.0, 0.0, 0.0, 0.0])
    resolving = samples[2].output
    bound = 0.5 * max(0.05 * resolving, 2e-12)
    samples[2].output = resolving + 1.001 * bound
    assert recovery.law_reach(samples, tau, tp, window) == pytest.approx(1e-16)
    samples[2].output = resolving + 0.999 * bound
    assert recovery.law_reach(samples, tau, tp, window) == pytest.approx(1e-14)


def test_reach_is_contiguous_from_the_nearest_sample():
    # a far sample that happens to meet the law again does not extend the reach past a miss
    samples, tau, tp, window = law_samples([0.0, 9.0, 0.0, 0.0])
    assert recovery.law_reach(samples, tau, tp, window) == pytest.approx(1e-17)


def test_a_law_that_misses_its_nearest_sample_fails():
    samples, tau, tp, window = law_samples([9.0, 0.0])
    with pytest.raises(FitError, match="nearest sample"):
        recovery.law_reach(samples, tau, tp, window)


def test_reject_side_reach_adds_the_latch_to_output_delay():
    samples, tau, tp, window = law_samples([0.0, 0.0, 0.0])
    reject = [Sample(s.distance, s.resolving, -s.distance, None) for s in samples]
    assert recovery.law_reach(reject, tau, tp, window, delay=20 * PS_) == pytest.approx(1e-15)
    with pytest.raises(FitError):
        recovery.law_reach(reject, tau, tp, window, delay=10 * PS_)


# output side whose runt stops reaching half the supply

def test_output_side_keeps_a_run_without_an_output_crossing_on_its_master():
    from types import SimpleNamespace as Point
    edge = 900 * PS
    runt = Point(outcome=REJECT, separation=-1e-16, tout=edge + 95 * PS, tlatch_low=edge + 87 * PS, tlatch_high=None)
    clean = Point(outcome=REJECT, separation=-2e-14, tout=edge - 400 * PS, tlatch_low=edge + 50 * PS, tlatch_high=None)
    sides = recovery.resolving_samples([runt, clean], 0.0, edge, edge - 12.5 * PS, 1.0, REJECT,
                                       {CAPTURE: "clock", REJECT: "clock"})
    assert [(s.resolving, s.output) for s in sides[REJECT]] == [(pytest.approx(87 * PS), pytest.approx(95 * PS)),
                                                              (pytest.approx(50 * PS), None)]


def test_output_side_reads_the_master_and_delay_where_its_output_did_not_cross():
    distances = np.logspace(-17, -15, 8)
    capture = side(distances)
    for sample in capture[5:]:
        sample.output = None
    fits, errors = recovery.fit_sides(capture, side(distances, output=False), TP, "synthetic", CAPTURE)
    assert not errors
    assert fits[CAPTURE].law_hi == pytest.approx(distances[-1])
    assert fits[CAPTURE].window == pytest.approx(WINDOW, rel=1e-6)


def test_output_side_reach_ends_at_a_sample_without_output_and_without_a_delay():
    samples, tau, tp, window = law_samples([0.0, 0.0, 0.0])
    samples[1].output = None
    assert recovery.law_reach(samples, tau, tp, window) == pytest.approx(1e-17)
