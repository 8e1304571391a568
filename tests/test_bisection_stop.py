import math
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from ivsyncwindow import cells
from ivsyncwindow.search import CAPTURE, REJECT, Point

# the bisection method is kept in bench/ for the benchmarks that compare it with the secant search
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import bisection  # noqa: E402



PS = 1e-12
EDGE = 900 * PS
TP = 60 * PS
DELAY = 12 * PS
WINDOW = 1e-12
FLOOR = 1e-19


def bench():
    return SimpleNamespace(name="DFFHQNx1_ASAP7_75t_R", cell=cells.load()["DFFHQNx1_ASAP7_75t_R"],
                           corner=SimpleNamespace(name="tt_0p70v_25c"), edge="rise", edge_time=EDGE,
                           clock=SimpleNamespace(ramp=25 * PS), clock_start=EDGE - 12.5 * PS)


def point(distance, side, tau):
    # the master crosses tau·ln(C/d) after the edge, the output a fixed delay later
    master = EDGE + tau * math.log(WINDOW / distance)
    capture = side == CAPTURE
    return Point(separation=distance if capture else -distance, outcome=side, final=0.0, latch=0.7,
                 tout=master + DELAY if capture else None, tlatch_high=master if capture else None,
                 tlatch_low=None if capture else master, key="", stage=0, deck_size=1, step=0.5 * PS, stop=0.0)


def points(capture_tau, reject_tau, distances=(1e-17, 1e-16, 1e-15, 1e-14)):
    far = Point(separation=60 * PS, outcome=CAPTURE, final=0.0, latch=0.7, tout=EDGE + TP, tlatch_high=EDGE + 40 * PS,
                tlatch_low=None, key="", stage=0, deck_size=1, step=0.5 * PS, stop=0.0)
    return [far] + [point(d, CAPTURE, capture_tau) for d in distances] + [point(d, REJECT, reject_tau) for d in distances]


def test_stop_carries_the_deepest_capture_down_to_the_floor():
    tau = 13.6 * PS
    stop, estimate = bisection.stop_estimate(bench(), points(tau, tau), 0.0, FLOOR, 1e-14)
    # Tr(1e-17) = 13.6·ln(1e5) + 12 = 168.57 ps; 13.6·ln(1e-17/1e-19) = 62.63 ps; plus Tp 60 ps
    assert stop / PS == pytest.approx(13.6 * math.log(1e5) + 12 + 13.6 * math.log(100) + 60, rel=1e-9)
    assert stop / PS == pytest.approx(291.21, abs=0.01)
    assert estimate["tau_s"] == pytest.approx(tau)


@pytest.mark.parametrize("capture_tau, reject_tau", [(13.0, 14.0), (14.0, 13.0)])
def test_the_larger_side_tau_sets_the_stop(capture_tau, reject_tau):
    _, estimate = bisection.stop_estimate(bench(), points(capture_tau * PS, reject_tau * PS), 0.0, FLOOR, 1e-14)
    assert estimate["tau_s"] / PS == pytest.approx(14.0)


def test_points_beyond_the_reach_are_not_used():
    rows = points(13.6 * PS, 13.6 * PS)
    # a reject point just past the reach with a wildly different crossing changes nothing
    rows.append(point(1.01e-14, REJECT, 40 * PS))
    _, estimate = bisection.stop_estimate(bench(), rows, 0.0, FLOOR, 1e-14)
    assert estimate["taus_s"][REJECT] / PS == pytest.approx(13.6)


def test_two_points_within_reach_on_a_side_fail():
    rows = points(13.6 * PS, 13.6 * PS, distances=(1e-17, 1e-16, 1e-15))
    rows = [p for p in rows if not (p.outcome == REJECT and abs(p.separation) == 1e-15)]
    with pytest.raises(bisection.StopError, match="2 reject-side points"):
        bisection.stop_estimate(bench(), rows, 0.0, FLOOR, 1e-14)


def test_no_capture_to_read_tp_from_fails():
    rows = [p for p in points(13.6 * PS, 13.6 * PS) if p.outcome == REJECT]
    with pytest.raises(Exception, match="captured|no capture"):
        bisection.stop_estimate(bench(), rows, 0.0, FLOOR, 1e-14)


# clock gate and latch

GATE = cells.load()["ICGx1_ASAP7_75t_SL"]
LATCH = cells.load()["DHLx1_ASAP7_75t_L"]
PULSE = 30 * PS


def kind_bench(cell, edge):
    return SimpleNamespace(name=cell.name, cell=cell, corner=SimpleNamespace(name="tt_0p70v_25c"), edge=edge,
                           edge_time=EDGE, clock=SimpleNamespace(ramp=25 * PS), clock_start=EDGE - 12.5 * PS)


def gate_point(distance, side, tau, pulse_side):
    # GCLK's pulse rises early on the side that keeps it, and the runt's fall on the other side follows the latch
    master = EDGE + tau * math.log(WINDOW / distance)
    capture = side == CAPTURE
    return Point(separation=distance if capture else -distance, outcome=side, final=0.0, latch=0.7,
                 tout=EDGE + PULSE if side == pulse_side else master + DELAY,
                 tlatch_high=master if capture else None, tlatch_low=None if capture else master,
                 key="", stage=0, deck_size=1, step=0.5 * PS, stop=0.0)


def gate_points(edge, tau, distances=(1e-17, 1e-16, 1e-15, 1e-14)):
    pulse_side = GATE.output_side(edge)
    far = Point(separation=60 * PS if pulse_side == CAPTURE else -60 * PS, outcome=pulse_side, final=0.0, latch=0.7,
                tout=EDGE + TP, tlatch_high=EDGE + 40 * PS if pulse_side == CAPTURE else None,
                tlatch_low=None if pulse_side == CAPTURE else EDGE + 40 * PS, key="", stage=0, deck_size=1,
                step=0.5 * PS, stop=0.0)
    return [far] + [gate_point(d, side, tau, pulse_side) for side in (CAPTURE, REJECT) for d in distances]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_gate_stop_takes_tp_from_the_pulse_and_the_deepest_runt(edge):
    tau = 13.6 * PS
    stop, estimate = bisection.stop_estimate(kind_bench(GATE, edge), gate_points(edge, tau), 0.0, FLOOR, 1e-14)
    assert estimate["tp_s"] == pytest.approx(TP)
    assert estimate["tr_deepest_s"] == pytest.approx(tau * math.log(1e5) + DELAY)
    assert stop / PS == pytest.approx(13.6 * math.log(1e5) + 12 + 13.6 * math.log(100) + 60, rel=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_gate_without_a_pulse_to_read_tp_from_fails(edge):
    side = GATE.output_side(edge)
    rows = [replace(p, tout=None) if p.outcome == side else p for p in gate_points(edge, 13.6 * PS)]
    with pytest.raises(bisection.StopError, match=f"no {side} point to read Tp from"):
        bisection.stop_estimate(kind_bench(GATE, edge), rows, 0.0, FLOOR, 1e-14)


def test_latch_tp_is_read_from_the_data_edge():
    tau = 13.6 * PS
    rows = points(tau, tau)
    # Q follows D while the latch is open, 30 ps after D's edge half a phase before the clock closes
    rows[0] = Point(separation=60 * PS, outcome=CAPTURE, final=0.0, latch=0.7, tout=EDGE - 60 * PS + 30 * PS,
                    tlatch_high=EDGE - 20 * PS, tlatch_low=None, key="", stage=0, deck_size=1, step=0.5 * PS,
                    stop=0.0)
    stop, estimate = bisection.stop_estimate(kind_bench(LATCH, "rise"), rows, 0.0, FLOOR, 1e-14)
    assert estimate["tp_s"] == pytest.approx(30 * PS)
    # the deepest capture is timed from its own data edge, 1e-17 s ahead of the clock
    assert estimate["tr_deepest_s"] == pytest.approx(tau * math.log(1e5) + DELAY + 1e-17)
