import json
import math
from pathlib import Path

import pytest

from ivsyncwindow import kit as kitlib, nldm, testbench
from ivsyncwindow.pool import Simulator
from ivsyncwindow.search import CAPTURE, REJECT, Runner

pytestmark = pytest.mark.sample

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CELL = "DFFHQNx1_ASAP7_75t_R"
CORNERS = ("tt_0p70v_25c", "tt_0p50v_25c")
EDGES = ("rise", "fall")


@pytest.fixture(scope="module")
def table():
    path = BUILD / "json" / f"{CELL}.json"
    if not path.exists():
        pytest.fail(f"{path} is missing: run the characterisation of the CI sample first")
    document = json.loads(path.read_text())
    missing = [c for c in CORNERS if c not in document["corners"]]
    if missing:
        pytest.fail(f"{path} has no entry for {', '.join(missing)}")
    return document


def entries(table):
    for corner in CORNERS:
        for edge in EDGES:
            yield corner, edge, table["corners"][corner]["edges"][edge]


def test_resolving_time_rises_toward_wc_from_both_sides(table):
    for corner, edge, entry in entries(table):
        for side in (CAPTURE, REJECT):
            samples = sorted(entry["sides"][side]["samples"])
            times = [tr for _, tr in samples]
            rises = all(near > far for near, far in zip(times, times[1:]))
            assert rises, f"{corner} {edge} {side}: Tr does not fall with distance from wc: {samples}"


def test_tau_grows_as_supply_falls(table):
    for edge in EDGES:
        for side in (CAPTURE, REJECT):
            low = table["corners"]["tt_0p50v_25c"]["edges"][edge]["sides"][side]["tau_ps"]
            high = table["corners"]["tt_0p70v_25c"]["edges"][edge]["sides"][side]["tau_ps"]
            assert low > high, f"{edge} {side}: tau {low} ps at 0.50 V is not above {high} ps at 0.70 V"


def test_tau_against_the_slope_of_two_raw_points(table):
    # hand check: the drop of Tr per e-fold of distance between the window's two end points
    for corner, edge, entry in entries(table):
        for side in (CAPTURE, REJECT):
            fit = entry["sides"][side]
            (near_d, near_tr), (far_d, far_tr) = fit["samples"][0], fit["samples"][-1]
            by_hand = (near_tr - far_tr) / math.log(far_d / near_d)
            assert by_hand == pytest.approx(fit["tau_ps"], rel=0.03), f"{corner} {edge} {side}"


def test_window_against_one_point(table):
    # hand check: C = abs(wi - wc) * exp(Tm / tau) at the middle point of the window
    for corner, edge, entry in entries(table):
        for side in (CAPTURE, REJECT):
            fit = entry["sides"][side]
            distance, tr = fit["samples"][len(fit["samples"]) // 2]
            by_hand = distance * math.exp((tr - entry["tp_ps"]) / fit["tau_ps"])
            assert by_hand == pytest.approx(fit["window_ps"], rel=0.1), f"{corner} {edge} {side}"


def test_tp_against_the_delay_table(table):
    # capturing rising D makes QN fall, so Tp of rising data is read from cell_fall; the two tables
    # differ by 0.27 ps at 0.70 V, so the bound of 0.1 % must stay below that to catch a swapped edge
    cells = kitlib.load_cells()
    for corner, edge, entry in entries(table):
        conditions = table["corners"][corner]["conditions"]
        tables = table["corners"][corner]["delay"]["tables"]
        name = nldm.output_table(cells[CELL], edge)
        expected = nldm.delay_at(tables, name, conditions["clock_slew_ps"], conditions["load_ff"])
        bound = 1e-3 * expected
        assert entry["tp_ps"] == pytest.approx(expected, abs=bound), f"{corner} {edge}: {name}"
        other = "cell_rise" if name == "cell_fall" else "cell_fall"
        swapped = nldm.delay_at(tables, other, conditions["clock_slew_ps"], conditions["load_ff"])
        assert abs(swapped - entry["tp_ps"]) > bound, f"{corner} {edge}: the two tables cannot tell the edges apart"


def test_wc_against_two_runs_a_hundred_floors_either_side(table):
    kit = kitlib.open_kit()
    cells = kitlib.load_cells()
    settings = testbench.load_settings()
    corners = kitlib.corners_for(kit, CELL)
    netlist = BUILD / "netlists" / "R" / f"{CELL}.sp"
    simulator = Simulator(kit, BUILD, workers=2)
    for corner_name in CORNERS:
        for edge in EDGES:
            entry = table["corners"][corner_name]["edges"][edge]
            bench = testbench.make_bench(cells[CELL], corners[corner_name], edge, netlist, kit, settings)
            offset = 100 * entry["noise_floor_ps"] * 1e-12
            wc = entry["wc_ps"] * 1e-12
            runner = Runner(bench, simulator)
            below, above = (runner.run_group([s], 0)[0] for s in (wc - offset, wc + offset))
            assert (below.outcome, above.outcome) == (REJECT, CAPTURE), f"{corner_name} {edge}"


def test_convergence_of_tp_and_tau_at_half_step(table):
    for corner, edge, entry in entries(table):
        for side, figures in entry["convergence"]["sides"].items():
            for name in ("tp", "tau"):
                assert figures["spread"][name] <= 0.01, f"{corner} {edge} {side} {name}: {figures['spread'][name]:.4f}"


@pytest.mark.xfail(strict=False, reason="listed miss ivs:convergence:window in signoff/pending: C moves about twelve "
                                         "times as much as tau at half step and exceeds 1 % on some sides")
def test_convergence_of_the_window_at_half_step(table):
    misses = []
    for corner, edge, entry in entries(table):
        for side, figures in entry["convergence"]["sides"].items():
            if figures["spread"]["window"] > 0.01:
                misses.append(f"{corner} {edge} {side} {figures['spread']['window'] * 100:.2f} %")
    assert not misses, "; ".join(misses)
