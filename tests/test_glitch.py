from pathlib import Path

import pytest

from ivsyncwindow import cells as celllib, kit as kitlib, ngspice, testbench
from ivsyncwindow.search import CAPTURE, REJECT, UNRESOLVED, Runner, classify, crossing_counts

CASES = Path(__file__).parent / "cases" / "ngspice"
GATE = "ICGx1_ASAP7_75t_SL"
WC = 2.3311294720914973e-11
EDGE_TIME = 9.125e-10


class Captured:
    """Stands in for the simulator and returns the measures of one captured log."""

    def __init__(self, log):
        self.log = log

    def run(self, deck, files, expected, may_fail, tally=None):
        values, _, problems = ngspice.parse_output((CASES / self.log).read_text(), expected, may_fail)
        assert problems == []
        return values, self.log


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    kit = kitlib.open_kit()
    cell = celllib.load()[GATE]
    corner = kitlib.corners_for(kit, GATE)["tt_0p70v_25c"]
    netlist = kitlib.write_prepared(kit, GATE, tmp_path_factory.mktemp("build"))
    return testbench.make_bench(cell, corner, "fall", netlist, kit, testbench.load_settings(), 300e-12)


def point_of(bench, log, distance):
    return Runner(bench, Captured(log)).run_group([WC + distance], 0)[0]


def test_runt_on_the_resolving_side_counts_and_takes_its_last_crossing(bench):
    point = point_of(bench, "glitch_runt.log", 1e-16)
    assert bench.cell.resolving_side("fall") == CAPTURE
    assert point.outcome == CAPTURE
    assert point.crossings_after_edge == 2
    # the runt rises about 47 ps after the edge and falls once the enable latch resolves
    assert point.tout_first - EDGE_TIME == pytest.approx(47.3e-12, abs=0.5e-12)
    assert point.tout - EDGE_TIME == pytest.approx(103.1e-12, abs=0.5e-12)
    assert crossing_counts([point], WC) == {CAPTURE: 1, REJECT: 0}


def test_output_between_the_rails_is_never_classified(bench):
    point = point_of(bench, "glitch_midrail.log", 4.182e-18)
    assert point.outcome == UNRESOLVED
    vdd = bench.corner.vdd
    assert 0.1 * vdd < point.final < 0.9 * vdd
    # the output level alone keeps it unclassified, even with the latch taken as resolved
    assert classify(point.final, -vdd, vdd, bench.cell.new_output_level("fall", vdd)) == UNRESOLVED
    assert crossing_counts([point], WC) == {CAPTURE: 0, REJECT: 0}
