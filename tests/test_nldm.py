import re
from concurrent.futures import Future

import pytest

from ivsyncwindow import kit, nldm, testbench
from ivsyncwindow.ngspice import RunFailed

SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def plane(slew, load):
    return 20.0 + 0.3 * slew + 4.0 * load + 0.02 * slew * load


def measure_with(functions, calls=None):
    def measure(points):
        if calls is not None:
            calls.append(len(points))
        return {point: {name: functions.get(name, plane)(*point) for name in nldm.TABLES} for point in points}
    return measure


def slew_bend(slew, load):
    return plane(slew, load) + 2.0 * max(0.0, slew - 50.0)


def load_bend(slew, load):
    return plane(slew, load) + 10.0 * max(0.0, load - 3.5)


def test_bilinear_surface_gains_no_point():
    calls = []
    result = nldm.refine(measure_with({}, calls), SLEWS, LOADS)
    assert result.added_1 == [] and result.added_2 == [] and result.rounds == 0
    assert calls == [49 + 36]
    assert all(not probe.missed for probe in result.probes)


def test_bend_in_slew_gains_points_there_only():
    result = nldm.refine(measure_with({"cell_rise": slew_bend}), SLEWS, LOADS)
    assert result.added_1 == [50.0, 60.0]
    assert result.added_2 == []
    assert all(not probe.missed for probe in result.final_probes)
    assert any(probe.missed and probe.table == "cell_rise" for probe in result.probes)
    assert not any(probe.missed and probe.table != "cell_rise" for probe in result.probes)


def test_bend_in_load_gains_points_there_only():
    result = nldm.refine(measure_with({"fall_transition": load_bend}), SLEWS, LOADS)
    assert result.added_1 == []
    assert result.added_2 and all(2.88 < value < 5.76 for value in result.added_2)


def test_table_that_cannot_be_met_fails_by_name():
    with pytest.raises(nldm.RefinementFailed, match="cell_rise misses by") as error:
        nldm.refine(measure_with({"cell_rise": slew_bend}), SLEWS, LOADS, rounds=1)
    assert "cell_fall" not in str(error.value)
    assert set(error.value.misses) == {"cell_rise"}
    # the centre of the 40 to 60 ps cell lies on the bend: 10 ps off
    assert re.search(r"cell_rise misses by 10 ps .* at slew 50 ps", str(error.value))


def test_miss_bound_is_half_the_arc_bound():
    assert nldm.miss_bound(100.0) == pytest.approx(2.5)
    assert nldm.miss_bound(20.0) == pytest.approx(1.0)
    just_inside = nldm.Probe("cell_rise", 7.5, 1.08, 102.5, 100.0, 0)
    just_past = nldm.Probe("cell_rise", 7.5, 1.08, 102.51, 100.0, 0)
    assert not just_inside.missed and just_past.missed


def test_worst_probe_in_both_orders():
    small = nldm.Probe("cell_rise", 7.5, 1.08, 101.0, 100.0, 0)
    large = nldm.Probe("cell_fall", 15.0, 2.16, 48.0, 50.0, 0)
    # 2 ps on 50 ps against a 1.25 ps bound beats 1 ps on 100 ps against 2.5 ps
    assert nldm.worst_probe([small, large]) is large
    assert nldm.worst_probe([large, small]) is large
    assert nldm.worst_probe([]) is None


def test_output_table_per_data_edge():
    cell = {"output_inverted": True}
    assert nldm.output_table(cell, "rise") == "cell_fall"
    assert nldm.output_table(cell, "fall") == "cell_rise"
    assert nldm.output_table({"output_inverted": False}, "rise") == "cell_rise"
    with pytest.raises(nldm.NldmError):
        nldm.output_table(cell, "high")


def test_delay_at_reads_the_table():
    tables = {"index_1": [5.0, 40.0], "index_2": [1.0, 3.0],
              "cell_rise": [[10.0, 20.0], [30.0, 60.0]]}
    assert nldm.delay_at(tables, "cell_rise", 22.5, 2.0) == pytest.approx(30.0)
    with pytest.raises(nldm.NldmError):
        nldm.delay_at(tables, "cell_late", 22.5, 2.0)


# testbench without ngspice

def header():
    return kit.Header(
        library="made_up", nom_voltage=0.7, nom_temperature=25.0, time_unit="1ps", capacitive_load_unit=(1.0, "ff"),
        voltage_unit="1V", current_unit="1mA", leakage_power_unit="1pW", pulling_resistance_unit="1kohm",
        thresholds={f"{kind}_pct_{edge}": value for edge in ("rise", "fall")
                    for kind, value in (("input_threshold", 50.0), ("output_threshold", 50.0),
                                        ("slew_lower_threshold", 10.0), ("slew_upper_threshold", 90.0))},
        slew_derate=1.0, delay_index_1=SLEWS, delay_index_2=LOADS)


def bench(cell_name="DFFHQNx1_ASAP7_75t_R", netlist=None, ports=("VSS", "VDD", "CLK", "D", "QN")):
    cell = kit.load_cells()[cell_name]
    corner = kit.Corner("tt_0p70v_25c", "tt", 0.7, 25.0)
    return nldm.DelayBench(cell=cell, corner=corner, netlist=netlist or "cell.sp", card="card.pm", ports=list(ports),
                           header=header(), data_slew_ps=20.0, step_ps=0.5, options="reltol=1e-3", load_ff=2.88,
                           windows=nldm.Windows(60.0, 16.0, 97.8, 97.8))


def good_delay_values():
    return {"cell_fall": 66e-12, "fall_transition": 36e-12, "before_cell_fall": 0.7, "after_cell_fall": 0.0001,
            "cell_rise": 67e-12, "rise_transition": 38e-12, "before_cell_rise": 0.0002, "after_cell_rise": 0.6999}


def test_delay_values_in_ps():
    values = bench().delay_values(good_delay_values(), 20.0, 2.88)
    assert values == pytest.approx({"cell_fall": 66.0, "fall_transition": 36.0, "cell_rise": 67.0,
                                    "rise_transition": 38.0})


def test_output_short_of_its_rail_fails():
    # the output must be within 2 % of the supply (14 mV) of its rail
    bench().delay_values(dict(good_delay_values(), after_cell_rise=0.6861), 20.0, 2.88)
    values = dict(good_delay_values(), after_cell_rise=0.6859)
    with pytest.raises(nldm.NldmError, match="window is too short"):
        bench().delay_values(values, 20.0, 2.88)
    values = dict(good_delay_values(), before_cell_fall=0.3)
    with pytest.raises(nldm.NldmError, match="before the capture of 1"):
        bench().delay_values(values, 20.0, 2.88)


def capacitance_values(charge_fc=0.35, tail_share=0.0):
    values = {"out_lowest": 0.699, "out_highest": 0.7}
    for name, sign in (("d_rise", -1), ("d_fall", 1), ("clk_fall", 1), ("clk_rise", -1)):
        charge = sign * charge_fc * 1e-15
        values.update({f"q_{name}": charge, f"tail_{name}": tail_share * charge,
                       f"before_{name}": 0.0, f"after_{name}": 0.0})
    return values


def test_capacitance_is_charge_over_swing():
    testbench_ = bench()
    _, _, _, events, phase = testbench_.capacitance_deck(195.6)
    pins = testbench_.capacitance_values(capacitance_values(), events, phase)
    assert pins["D"]["rise_capacitance"] == pytest.approx(0.5)
    assert pins["CLK"]["fall_capacitance"] == pytest.approx(0.5)
    assert pins["D"]["capacitance"] == pytest.approx(0.5)


def test_capacitance_of_the_wrong_sign_fails():
    testbench_ = bench()
    _, _, _, events, phase = testbench_.capacitance_deck(195.6)
    with pytest.raises(nldm.CapacitanceError, match="D rise"):
        testbench_.capacitance_values(capacitance_values(charge_fc=-0.35), events, phase)


def test_capacitance_still_charging_fails():
    testbench_ = bench()
    _, _, _, events, phase = testbench_.capacitance_deck(195.6)
    testbench_.capacitance_values(capacitance_values(tail_share=0.0099), events, phase)
    with pytest.raises(nldm.CapacitanceError, match="still draws"):
        testbench_.capacitance_values(capacitance_values(tail_share=0.0101), events, phase)


class FakeSimulator:
    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.decks = []

    def submit(self, deck, files, expected, may_fail=()):
        self.decks.append(deck)
        future = Future()
        outcome = self.outcomes.pop(0)
        if callable(outcome):
            outcome = outcome(deck)
        if isinstance(outcome, Exception):
            future.set_exception(outcome)
        else:
            future.set_result((outcome, "key"))
        return future


def test_time_step_abort_runs_again_nudged():
    simulator = FakeSimulator([RunFailed("doAnalyses: TRAN:  Timestep too small; time = 1e-09"), {"x": 1.0}])
    ledger = nldm.Ledger()
    results, attempts = nldm.run_with_retries(simulator, lambda point, nudge: (f"deck {nudge}", [], [], []),
                                              [(20.0, 2.88)], ledger)
    assert results[(20.0, 2.88)] == {"x": 1.0} and attempts[(20.0, 2.88)] == 1
    assert simulator.decks == ["deck 0", "deck 1"]
    assert ledger.decks == 2 and len(ledger.retries) == 1


def test_other_failures_are_not_retried():
    simulator = FakeSimulator([RunFailed("measure cell_rise failed")])
    with pytest.raises(nldm.NldmError, match="cell_rise failed"):
        nldm.run_with_retries(simulator, lambda point, nudge: ("deck", [], [], []), [(20.0, 2.88)])


def test_time_step_aborts_are_limited():
    failure = RunFailed("Timestep too small")
    simulator = FakeSimulator([failure] * (nldm.TIMESTEP_RETRIES + 1))
    with pytest.raises(nldm.NldmError, match="attempts"):
        nldm.run_with_retries(simulator, lambda point, nudge: ("deck", [], [], []), [(20.0, 2.88)])


# rendered decks

def pwl(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    numbers = [float(value) for value in re.search(r"PWL\((.*)\)", line).group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


def level(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def measured_edges(deck):
    edges = []
    for line in deck.splitlines():
        match = re.match(r"\.measure tran (cell_\w+) trig v\(clk\) val=(\S+) (rise|fall)=1 td=(\S+)", line)
        if match:
            edges.append((match.group(1), match.group(3), float(match.group(4))))
    return edges


@pytest.fixture(scope="module")
def falling_deck(tmp_path_factory):
    library = kit.open_kit()
    name = "DFFLQNx2_ASAP7_75t_SL"
    netlist = kit.write_prepared(library, name, tmp_path_factory.mktemp("build"))
    settings = testbench.load_settings()
    corner = kit.Corner("tt_0p70v_25c", "tt", 0.7, 25.0)
    testbench_ = nldm.make_bench(library, kit.load_cells()[name], corner, netlist,
                                 kit.read_header(library.header_file("SL", "tt")), settings)
    testbench_.windows = nldm.Windows(60.0, 16.0, 97.8, 97.8)
    text, _, _, timeline = testbench_.delay_deck(20.0, 2.88)
    return text, timeline


def test_falling_edge_cell_measures_on_the_falling_clock(falling_deck):
    text, timeline = falling_deck
    clock = pwl(text, "VCLK")
    ramp = timeline["active_ramp"] * 1e-12
    edges = measured_edges(text)
    assert [name for name, _, _ in edges] == ["cell_fall", "cell_rise"]
    for _, direction, start in edges:
        assert direction == "fall"
        assert level(clock, start) == pytest.approx(0.7)
        assert level(clock, start + ramp) == pytest.approx(0.0)
    assert ramp == pytest.approx(25e-12)


def test_falling_edge_cell_data_moves_while_clock_is_high(falling_deck):
    text, timeline = falling_deck
    clock = pwl(text, "VCLK")
    data = pwl(text, "VD")
    changes = [t for t, _ in data[1:]]
    assert len(changes) == 4
    for time in changes:
        assert level(clock, time) == pytest.approx(0.7)
        for _, _, start in measured_edges(text):
            assert abs(time - start) >= 97e-12


def test_rising_edge_cell_measures_on_the_rising_clock():
    text = bench().delay_deck(20.0, 2.88)[0]
    clock = pwl(text, "VCLK")
    for _, direction, start in measured_edges(text):
        assert direction == "rise"
        assert level(clock, start) == pytest.approx(0.0)


def calibration_run(settle_ps, delay_ps=50.0, keep=True):
    """A calibration deck's measures, with the output settling settle_ps after each clock ramp ends."""
    def outcome(deck):
        values = dict(good_delay_values(), cell_fall=delay_ps * 1e-12, cell_rise=delay_ps * 1e-12)
        for edge in ("fall", "rise"):
            start = float(re.search(rf"settle_cell_{edge} .* td=(\S+)", deck).group(1))
            if keep:
                values[f"settle_cell_{edge}"] = start + 6.25e-12 + settle_ps * 1e-12
        return values
    return outcome


def test_calibration_grows_a_late_window_to_the_measured_settling():
    late = nldm.CALIBRATION_WINDOW_PS + 300.0
    simulator = FakeSimulator([calibration_run(300.0, 48.0), calibration_run(late),
                               calibration_run(300.0, 48.0), calibration_run(late)])
    windows = nldm.calibrate(bench(), simulator, 5.0, [0.72, 46.08])
    assert len(simulator.decks) == 4
    # the second pair ran with a window of 1.25 times the late settling
    window_end = float(re.search(r"after_cell_fall find v\(out\) at=(\S+)", simulator.decks[2]).group(1))
    start = float(re.search(r"before_cell_fall find v\(out\) at=(\S+)", simulator.decks[2]).group(1))
    assert window_end - start - 6.25e-12 == pytest.approx(1.25 * late * 1e-12, abs=1e-15)
    slope = (late - 300.0) / (46.08 - 0.72)
    assert windows.slope_ps_per_ff == pytest.approx(slope)
    assert windows.intercept_ps == pytest.approx(300.0 - slope * 0.72)
    assert windows.output(46.08) == pytest.approx(1.25 * late)
    assert windows.gap_ps == pytest.approx(2 * 48.0)


def always_late(deck):
    values = calibration_run(0.0)(deck)
    for edge in ("fall", "rise"):
        window_end = float(re.search(rf"after_cell_{edge} find v\(out\) at=(\S+)", deck).group(1))
        values[f"settle_cell_{edge}"] = window_end + 1e-12
    return values


def test_calibration_that_never_settles_fails():
    runs = [always_late] * (2 * nldm.CALIBRATION_TRIES)
    with pytest.raises(nldm.NldmError, match="did not settle"):
        nldm.calibrate(bench(), FakeSimulator(runs), 5.0, [0.72, 46.08])


def test_calibration_without_a_settling_time_doubles_the_window():
    simulator = FakeSimulator([calibration_run(300.0), calibration_run(700.0, keep=False),
                               calibration_run(300.0), calibration_run(700.0)])
    nldm.calibrate(bench(), simulator, 5.0, [0.72, 46.08])
    stops = [float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1)) for deck in simulator.decks]
    assert stops[2] > 1.9 * stops[0]
