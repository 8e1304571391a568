import re
from concurrent.futures import Future

import pytest

from ivsyncwindow import cells, delaybench, delaychar, kit, nldm, testbench
from ivsyncwindow.ngspice import RunFailed, StepTooSmall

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
    cell = cells.load()[cell_name]
    corner = kit.Corner("tt_0p70v_25c", "tt", 0.7, 25.0)
    return delaybench.DelayBench(cell=cell, corner=corner, netlist=netlist or "cell.sp", card="card.pm",
                                 ports=list(ports), header=header(), data_slew_ps=20.0, clock_slew_ps=20.0, step_ps=0.5,
                                 options="reltol=1e-3", load_ff=2.88, windows=delaybench.Windows(60.0, 16.0, 97.8, 97.8))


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


CLOSED = {"rise": 0.498, "fall": 0.440}
TRANSPARENT = {"rise": 0.549, "fall": 0.549}
HOLDING_1 = {"rise": 0.437, "fall": 0.459}


def capacitance_values(events, charge_fc=0.35, tail_share=0.0, closed=None, transparent=None, holding_1=None):
    """Measures of a capacitance deck: charge_fc on every edge, or per edge in fF at 0.7 V for each master state."""
    states = {"master_holding_0": closed, "master_transparent": transparent, "master_holding_1": holding_1}
    values = {"out_lowest": 0.699, "out_highest": 0.7}
    for event in events:
        figures = states.get(event["state"])
        magnitude = figures[event["direction"]] * 0.7 if figures else charge_fc
        charge = (-magnitude if event["direction"] == "rise" else magnitude) * 1e-15
        name = event["name"]
        values.update({f"q_{name}": charge, f"tail_{name}": tail_share * charge,
                       f"before_{name}": 0.0, f"after_{name}": 0.0})
    return values


def measured_pins(testbench_=None, **kwargs):
    testbench_ = testbench_ or bench()
    _, _, _, events, phase = testbench_.capacitance_deck(195.6)
    return testbench_.capacitance_values(capacitance_values(events, **kwargs), events, phase)


def test_capacitance_is_charge_over_swing():
    pins = measured_pins()
    assert pins["D"]["rise_capacitance"] == pytest.approx(0.5)
    assert pins["CLK"]["fall_capacitance"] == pytest.approx(0.5)
    assert pins["D"]["capacitance"] == pytest.approx(0.5)
    assert "states" not in pins["CLK"]


def test_transparent_master_is_written_when_larger():
    pins = measured_pins(closed=CLOSED, transparent=TRANSPARENT, holding_1=HOLDING_1)
    data = pins["D"]
    assert data["capacitance"] == pytest.approx(0.549)
    assert data["rise_capacitance"] == pytest.approx(0.549)
    assert data["fall_capacitance"] == pytest.approx(0.549)
    assert data["states"]["master_holding_0"] == pytest.approx(
        {"rise_capacitance": 0.498, "fall_capacitance": 0.440, "capacitance": 0.469})
    assert data["states"]["master_holding_1"] == pytest.approx(
        {"rise_capacitance": 0.437, "fall_capacitance": 0.459, "capacitance": 0.448})
    assert data["states"]["master_transparent"]["capacitance"] == pytest.approx(0.549)


def test_closed_master_is_written_when_larger():
    pins = measured_pins(closed=TRANSPARENT, transparent=CLOSED, holding_1=HOLDING_1)
    data = pins["D"]
    assert data["capacitance"] == pytest.approx(0.549)
    assert data["states"]["master_holding_0"]["capacitance"] == pytest.approx(0.549)
    assert data["states"]["master_transparent"]["capacitance"] == pytest.approx(0.469)
    assert data["rise_capacitance_range"] == pytest.approx([0.437, 0.549])
    pins = measured_pins(closed=CLOSED, transparent=HOLDING_1, holding_1=TRANSPARENT)
    assert pins["D"]["states"]["master_holding_1"]["capacitance"] == pytest.approx(0.549)
    assert pins["D"]["capacitance"] == pytest.approx(0.549)


def test_each_edge_takes_its_own_larger_state():
    holding_1 = {"rise": 0.53, "fall": 0.47}
    pins = measured_pins(closed={"rise": 0.56, "fall": 0.44}, transparent={"rise": 0.52, "fall": 0.50},
                         holding_1=holding_1)
    data = pins["D"]
    assert data["rise_capacitance"] == pytest.approx(0.56)
    assert data["fall_capacitance"] == pytest.approx(0.50)
    # the means are 0.50 and 0.51, so capacitance is the transparent mean, not the mean of the maxima
    assert data["capacitance"] == pytest.approx(0.51)
    assert data["rise_capacitance_range"] == pytest.approx([0.52, 0.56])
    assert data["fall_capacitance_range"] == pytest.approx([0.44, 0.50])

    swapped = measured_pins(closed={"rise": 0.52, "fall": 0.50}, transparent={"rise": 0.56, "fall": 0.44},
                            holding_1=holding_1)["D"]
    for key in ("capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range",
                "fall_capacitance_range"):
        assert swapped[key] == pytest.approx(data[key])


def test_ranges_hold_every_state():
    data = measured_pins(closed=CLOSED, transparent=TRANSPARENT, holding_1=HOLDING_1)["D"]
    assert data["rise_capacitance_range"] == pytest.approx([0.437, 0.549])
    assert data["fall_capacitance_range"] == pytest.approx([0.440, 0.549])
    # the least edge held with 0 in one edge and with 1 in the other, each way round
    data = measured_pins(closed=HOLDING_1, transparent=TRANSPARENT, holding_1=CLOSED)["D"]
    assert data["rise_capacitance_range"] == pytest.approx([0.437, 0.549])
    assert data["fall_capacitance_range"] == pytest.approx([0.440, 0.549])


def test_a_missing_state_fails():
    states = {"master_holding_0": {"rise_capacitance": 0.498, "fall_capacitance": 0.44, "capacitance": 0.469},
              "master_transparent": {"rise_capacitance": 0.549, "fall_capacitance": 0.549, "capacitance": 0.549}}
    with pytest.raises(nldm.CapacitanceError, match="master holding 1"):
        nldm.state_summary(states, "D", bench().cell.capacitance_states)


def test_missing_or_garbled_measure_fails():
    testbench_ = bench()
    _, _, _, events, phase = testbench_.capacitance_deck(195.6)
    values = capacitance_values(events)
    del values["q_d_fall_master_transparent"]
    with pytest.raises(nldm.CapacitanceError, match="q_d_fall_master_transparent"):
        testbench_.capacitance_values(values, events, phase)
    values = dict(capacitance_values(events), tail_d_rise_master_holding_1=float("nan"))
    with pytest.raises(nldm.CapacitanceError, match="tail_d_rise_master_holding_1"):
        testbench_.capacitance_values(values, events, phase)


def test_capacitance_of_the_wrong_sign_fails():
    with pytest.raises(nldm.CapacitanceError, match="D rise with the master holding 0"):
        measured_pins(charge_fc=-0.35)


def test_capacitance_still_charging_fails():
    measured_pins(tail_share=0.0099)
    with pytest.raises(nldm.CapacitanceError, match="still draws"):
        measured_pins(tail_share=0.0101)


def test_output_that_moves_during_the_capacitance_deck_fails():
    testbench_ = bench()
    _, _, _, events, phase = testbench_.capacitance_deck(195.6)
    values = dict(capacitance_values(events), out_lowest=0.685)
    with pytest.raises(nldm.CapacitanceError, match="output moved"):
        testbench_.capacitance_values(values, events, phase)


def test_output_of_a_latch_may_move_during_the_capacitance_deck():
    # Q follows D while the latch is transparent, so its level is not checked
    latch = bench("DHLx1_ASAP7_75t_L", ports=("VSS", "VDD", "CLK", "D", "Q"))
    _, _, _, events, phase = latch.capacitance_deck(195.6)
    values = dict(capacitance_values(events), out_lowest=0.0, out_highest=0.7)
    pins = latch.capacitance_values(values, events, phase)
    assert pins["D"]["states"]["latch_transparent"]["capacitance"] == pytest.approx(0.5)

    flop = bench()
    _, _, _, events, phase = flop.capacitance_deck(195.6)
    values = dict(capacitance_values(events), out_lowest=0.0, out_highest=0.7)
    with pytest.raises(nldm.CapacitanceError, match="output moved"):
        flop.capacitance_values(values, events, phase)


def test_output_of_a_clock_gate_must_hold_low():
    testbench_ = bench("ICGx1_ASAP7_75t_SL", ports=("VSS", "VDD", "ENA", "SE", "CLK", "GCLK"))
    _, _, _, events, phase = testbench_.capacitance_deck(195.6)
    values = dict(capacitance_values(events), out_lowest=0.0, out_highest=0.0139)
    pins = testbench_.capacitance_values(values, events, phase)
    assert set(pins) == {"CLK", "ENA", "SE"}
    with pytest.raises(nldm.CapacitanceError, match="output moved to 0.0141 V while it should hold 0 V"):
        testbench_.capacitance_values(dict(values, out_highest=0.0141), events, phase)


def test_charge_tail_is_its_own_capacitance_error():
    testbench_ = bench()
    _, _, _, events, phase = testbench_.capacitance_deck(195.6)
    with pytest.raises(nldm.ChargeTail, match="of a 195.6 ps phase"):
        testbench_.capacitance_values(capacitance_values(events, tail_share=0.0101), events, phase)
    assert issubclass(nldm.ChargeTail, nldm.CapacitanceError)


def second_deck(scale=1.0):
    return measured_pins(closed=CLOSED, transparent={edge: scale * value for edge, value in TRANSPARENT.items()},
                         holding_1=HOLDING_1)


def test_second_deck_within_two_percent_passes():
    pins = second_deck()
    for scale in (1.0199, 0.9801):
        record = delaychar.check_capacitance(bench(), pins, second_deck(scale=scale), 40.0)
        assert record["state"] == "master_transparent" and record["pin"] == "D"
        assert record["capacitance"] == pytest.approx(0.549)
        assert record["check_capacitance"] == pytest.approx(0.549 * scale)
        assert record["difference_percent"] == pytest.approx(1.99)


def test_second_deck_past_two_percent_fails():
    pins = second_deck()
    for scale in (1.0201, 0.9799):
        with pytest.raises(nldm.CapacitanceError) as error:
            delaychar.check_capacitance(bench(), pins, second_deck(scale=scale), 40.0)
        message = str(error.value)
        for word in ("DFFHQNx1_ASAP7_75t_R", "tt_0p70v_25c", "D with the master transparent", "0.549 fF",
                     f"{0.549 * scale:.4g} fF", "40 ps"):
            assert word in message


def test_second_deck_checks_the_written_state():
    pins = measured_pins(closed=TRANSPARENT, transparent=CLOSED, holding_1=HOLDING_1)
    moved = measured_pins(closed=TRANSPARENT, transparent={"rise": 0.6, "fall": 0.6}, holding_1=HOLDING_1)
    assert delaychar.check_capacitance(bench(), pins, moved, 40.0)["state"] == "master_holding_0"
    moved = measured_pins(closed={"rise": 0.6, "fall": 0.6}, transparent=CLOSED, holding_1=HOLDING_1)
    with pytest.raises(nldm.CapacitanceError, match="master holding 0"):
        delaychar.check_capacitance(bench(), pins, moved, 40.0)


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


def capacitance_run(testbench_, scale):
    """A capacitance deck's measures, with the transparent figures scaled in the deck of the slower data ramp."""
    def outcome(deck):
        slew = float(re.search(r"data ramps (\S+) ps", deck).group(1))
        events = testbench_.capacitance_deck(2 * testbench_.windows.gap_ps, 0, slew)[3]
        factor = 1.0 if slew == testbench_.data_slew_ps else scale
        return capacitance_values(events, closed=CLOSED,
                                  transparent={edge: factor * value for edge, value in TRANSPARENT.items()},
                                  holding_1=HOLDING_1)
    return outcome


def test_capacitance_step_runs_a_second_deck_at_twice_the_data_ramp():
    testbench_ = bench()
    simulator = FakeSimulator([capacitance_run(testbench_, 1.015)] * 2)
    pins, record = delaychar.measure_capacitance(testbench_, simulator)
    assert ["data ramps 20 ps" in deck for deck in simulator.decks] == [True, False]
    assert "data ramps 40 ps" in simulator.decks[1]
    assert pins["D"]["capacitance"] == pytest.approx(0.549)
    assert record["check_slew_ps"] == 40.0 and record["check_capacitance"] == pytest.approx(0.549 * 1.015)


def test_capacitance_step_fails_on_a_second_deck_that_disagrees():
    testbench_ = bench()
    simulator = FakeSimulator([capacitance_run(testbench_, 0.975)] * 2)
    with pytest.raises(nldm.CapacitanceError, match="2.50 % apart"):
        delaychar.measure_capacitance(testbench_, simulator)


def deck_phase(deck):
    """Phase of a capacitance deck in ps, from the charge window of the first D rise."""
    start, end = re.search(r"^\.measure tran q_d_rise_\w+ integ i\(vd\) from=(\S+) to=(\S+)", deck, re.M).groups()
    return round((float(end) - float(start)) / 1e-12, 3)


def tailing_run(testbench_, tailing, slews=None, **figures):
    """Capacitance measures in which D still draws charge at the end of every phase in tailing."""
    def outcome(deck):
        slew = float(re.search(r"data ramps (\S+) ps", deck).group(1))
        events = testbench_.capacitance_deck(2 * testbench_.windows.gap_ps, 0, slew)[3]
        tail = 0.02 if deck_phase(deck) in tailing and (slews is None or slew in slews) else 0.0
        return capacitance_values(events, tail_share=tail, **figures)
    return outcome


GAP_PHASE = 2 * 97.8


def test_charge_tail_runs_both_decks_again_at_twice_the_phase():
    testbench_ = bench()
    simulator = FakeSimulator([tailing_run(testbench_, {GAP_PHASE})] * 4)
    pins, record = delaychar.measure_capacitance(testbench_, simulator)
    assert [deck_phase(deck) for deck in simulator.decks] == [GAP_PHASE, GAP_PHASE, 2 * GAP_PHASE, 2 * GAP_PHASE]
    assert ["data ramps 20 ps" in deck for deck in simulator.decks] == [True, False, True, False]
    assert record["phase_ps"] == pytest.approx(2 * GAP_PHASE)
    assert pins["D"]["capacitance"] == pytest.approx(0.5)


def test_charge_tail_in_the_check_deck_alone_doubles_the_phase():
    testbench_ = bench()
    simulator = FakeSimulator([tailing_run(testbench_, {GAP_PHASE}, slews={40.0})] * 4)
    _, record = delaychar.measure_capacitance(testbench_, simulator)
    assert len(simulator.decks) == 4 and record["phase_ps"] == pytest.approx(2 * GAP_PHASE)


def test_phase_without_a_charge_tail_is_not_doubled():
    testbench_ = bench()
    simulator = FakeSimulator([tailing_run(testbench_, set())] * 2)
    _, record = delaychar.measure_capacitance(testbench_, simulator)
    assert len(simulator.decks) == 2 and record["phase_ps"] == pytest.approx(GAP_PHASE)


def test_charge_tail_clearing_on_the_last_doubling_passes():
    testbench_ = bench()
    doublings = delaychar.PHASE_DOUBLINGS
    tailing = {round(GAP_PHASE * 2 ** k, 3) for k in range(doublings)}
    simulator = FakeSimulator([tailing_run(testbench_, tailing)] * (2 * doublings + 2))
    _, record = delaychar.measure_capacitance(testbench_, simulator)
    assert len(simulator.decks) == 2 * doublings + 2
    assert record["phase_ps"] == pytest.approx(GAP_PHASE * 2 ** doublings)


def test_charge_tail_past_the_last_doubling_fails():
    testbench_ = bench()
    doublings = delaychar.PHASE_DOUBLINGS
    tailing = {round(GAP_PHASE * 2 ** k, 3) for k in range(doublings + 1)}
    simulator = FakeSimulator([tailing_run(testbench_, tailing)] * (2 * doublings + 2))
    with pytest.raises(nldm.ChargeTail, match=f"still draws .* of a {GAP_PHASE * 2 ** doublings:.4g} ps phase"):
        delaychar.measure_capacitance(testbench_, simulator)
    assert len(simulator.decks) == 2 * doublings + 2


def test_capacitance_of_the_wrong_sign_is_not_run_again():
    testbench_ = bench()
    simulator = FakeSimulator([tailing_run(testbench_, set(), charge_fc=-0.35)] * 4)
    with pytest.raises(nldm.CapacitanceError, match="gives -0.5 fF") as error:
        delaychar.measure_capacitance(testbench_, simulator)
    assert not isinstance(error.value, nldm.ChargeTail)
    assert len(simulator.decks) == 2


def test_output_that_moves_is_not_run_again():
    testbench_ = bench()

    def moved(deck):
        return dict(tailing_run(testbench_, set())(deck), out_lowest=0.3)

    simulator = FakeSimulator([moved] * 4)
    with pytest.raises(nldm.CapacitanceError, match="output moved"):
        delaychar.measure_capacitance(testbench_, simulator)
    assert len(simulator.decks) == 2


@pytest.mark.parametrize("arc, measured", [(0, True), (1, False)])
def test_only_the_first_arc_measures_pin_capacitance(tmp_path, monkeypatch, arc, measured):
    library = kit.open_kit()
    latch = cells.load()["DHLx1_ASAP7_75t_L"]
    netlist = tmp_path / "latch.sp"
    netlist.write_text(f".subckt {latch.name} VSS VDD CLK D Q\nc1 D VSS 0.05f\n.ends\n")
    corner = kit.Corner("tt_0p70v_25c", "tt", 0.7, 25.0)
    benches = []

    def capacitance(testbench_, simulator, ledger=None):
        benches.append(testbench_)
        return {"CLK": {"capacitance": 0.47}}, {"phase_ps": 195.6}

    flat = nldm.Refinement([5.0, 320.0], [0.72, 46.08], {}, [], [], [], [], 0)
    monkeypatch.setattr(delaychar.celllib, "check_prepared", lambda *args: None)
    monkeypatch.setattr(delaychar, "calibrate", lambda *args: delaybench.Windows(60.0, 16.0, 97.8, 97.8))
    monkeypatch.setattr(delaychar, "refine", lambda *args: flat)
    monkeypatch.setattr(delaychar, "measure_capacitance", capacitance)
    record = delaychar.characterise(library, latch, corner, netlist, None, header(), testbench.load_settings(),
                                    log=None, arc=latch.delay_arcs()[arc])
    assert ("capacitance" in record) is measured and ("capacitance_check" in record) is measured
    assert [testbench_.arc.name for testbench_ in benches] == (["clock"] if measured else [])
    assert record["related_pin"] == ("CLK" if arc == 0 else "D")
    assert record["timing_type"] == ("rising_edge" if arc == 0 else "combinational")


def test_time_step_abort_runs_again_nudged():
    simulator = FakeSimulator([StepTooSmall("doAnalyses: TRAN:  Timestep too small; time = 1e-09"), {"x": 1.0}])
    ledger = delaychar.Ledger()
    results, attempts = delaychar.run_with_retries(simulator, lambda point, nudge: (f"deck {nudge}", [], [], []),
                                              [(20.0, 2.88)], ledger)
    assert results[(20.0, 2.88)] == {"x": 1.0} and attempts[(20.0, 2.88)] == 1
    assert simulator.decks == ["deck 0", "deck 1"]
    assert ledger.decks == 2 and len(ledger.retries) == 1


def test_other_failures_are_not_retried():
    simulator = FakeSimulator([RunFailed("measure cell_rise failed")])
    with pytest.raises(nldm.NldmError, match="cell_rise failed"):
        delaychar.run_with_retries(simulator, lambda point, nudge: ("deck", [], [], []), [(20.0, 2.88)])


def test_time_step_aborts_are_limited():
    failure = StepTooSmall("Timestep too small")
    simulator = FakeSimulator([failure] * (delaychar.TIMESTEP_RETRIES + 1))
    with pytest.raises(nldm.NldmError, match="attempts"):
        delaychar.run_with_retries(simulator, lambda point, nudge: ("deck", [], [], []), [(20.0, 2.88)])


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
    testbench_ = delaybench.make_bench(library, cells.load()[name], corner, netlist,
                                       kit.read_header(library.header_file("SL", "tt")), settings)
    testbench_.windows = delaybench.Windows(60.0, 16.0, 97.8, 97.8)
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


def ramps(points):
    return [(t0, t1, "rise" if v1 > v0 else "fall") for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]


@pytest.mark.parametrize("name, closed_level", [("DFFHQNx1_ASAP7_75t_R", 0.7), ("DFFLQNx2_ASAP7_75t_SL", 0.0)])
def test_capacitance_deck_moves_data_in_each_stored_state(name, closed_level):
    text = bench(name).capacitance_deck(195.6)[0]
    clock = pwl(text, "VCLK")
    data = ramps(pwl(text, "VD"))
    transparent_level = 0.7 - closed_level
    states = [(direction, level(clock, start), level(clock, end)) for start, end, direction in data]
    # held 0, open, D set high while open, held 1
    assert states == [("rise", closed_level, closed_level), ("fall", closed_level, closed_level),
                      ("rise", transparent_level, transparent_level), ("fall", transparent_level, transparent_level),
                      ("rise", transparent_level, transparent_level),
                      ("fall", closed_level, closed_level), ("rise", closed_level, closed_level)]

    windows = {match.group(1): (float(match.group(2)), float(match.group(3))) for match in
               re.finditer(r"^\.measure tran q_(d_\w+) integ i\(vd\) from=(\S+) to=(\S+)", text, re.M)}
    assert list(windows) == ["d_rise_master_holding_0", "d_fall_master_holding_0",
                             "d_rise_master_transparent", "d_fall_master_transparent",
                             "d_fall_master_holding_1", "d_rise_master_holding_1"]
    for (start, end), ramp in zip(windows.values(), data[:4] + data[5:]):
        assert start == pytest.approx(ramp[0])
        for clock_start, clock_end, _ in ramps(clock):
            assert clock_end <= start or clock_start >= end

    # the level D has at each closing edge is the one the closed state holds
    closing = [start for start, _, direction in ramps(clock) if level(clock, start) == transparent_level]
    assert [level(pwl(text, "VD"), start) for start in closing] == [0.0, 0.0, 0.7]

    quiet = re.search(r"^\.measure tran out_lowest min v\(out\) from=(\S+) to=(\S+)", text, re.M)
    assert float(quiet.group(1)) <= data[0][0]
    assert float(quiet.group(2)) >= max(end for key, (_, end) in windows.items() if "holding_1" not in key)
    assert float(quiet.group(2)) < closing[-1]
    closed, opened = ("rise", "fall") if closed_level else ("fall", "rise")
    assert [direction for _, _, direction in ramps(clock)] == [closed, opened, closed, opened, closed]
    # the clock's charge is read on the second and third edges only
    clock_windows = re.findall(r"^\.measure tran q_(clk_\w+) integ", text, re.M)
    assert clock_windows == [f"clk_{opened}", f"clk_{closed}"]
    stop = float(re.search(r"^\.tran \S+ (\S+)", text, re.M).group(1))
    assert stop > max(end for _, end in windows.values())


@pytest.mark.parametrize("name, ports, closed_level", [
    ("DHLx1_ASAP7_75t_L", ("VSS", "VDD", "CLK", "D", "Q"), 0.0),
    ("ICGx1_ASAP7_75t_SL", ("VSS", "VDD", "ENA", "SE", "CLK", "GCLK"), 0.7),
])
def test_latch_kinds_move_their_inputs_with_the_latch_closed_and_open(name, ports, closed_level):
    text, _, _, events, _ = bench(name, ports=ports).capacitance_deck(195.6)
    clock = pwl(text, "VCLK")
    data = pwl(text, "VD")
    inputs = [event for event in events if event["pin"] != "CLK"]
    for event in inputs:
        held = 0.7 - closed_level if event["state"] == "latch_transparent" else closed_level
        assert level(clock, event["start"]) == held and level(clock, event["end"]) == held
    assert {event["state"] for event in inputs} == {"latch_holding_0", "latch_transparent", "latch_holding_1"}
    # the data pin's level at the edge that closes each held state
    for state, stored in (("latch_holding_0", 0.0), ("latch_holding_1", 0.7)):
        first = min(event["start"] for event in inputs if event["state"] == state)
        closing = max(start for start, _, _ in ramps(clock) if start < first)
        assert level(data, closing) == stored, state


def test_scan_cell_toggles_its_side_inputs_in_each_stored_state():
    scan = bench("SDFHx2_ASAP7_75t_R", ports=("VSS", "VDD", "CLK", "SE", "D", "SI", "QN"))
    text, _, _, events, phase = scan.capacitance_deck(195.6)
    clock = pwl(text, "VCLK")
    data = pwl(text, "VD")
    ties = {"SE": 0.0, "SI": 0.7}
    ramps_of = {"CLK": ramps(clock), "D": ramps(data)}
    ramps_of.update({pin: ramps(pwl(text, f"V{pin}")) for pin in ties})
    states = ("master_holding_0", "master_transparent", "master_holding_1")
    for pin, tie in ties.items():
        own = [event for event in events if event["pin"] == pin]
        assert [event["state"] for event in own] == [state for state in states for _ in range(2)]
        # away from its tie and back, with no other pin moving in its window (to the printed digit, 1 fs)
        assert [event["direction"] for event in own] == (["rise", "fall"] if tie == 0.0 else ["fall", "rise"]) * 3
        assert level(pwl(text, f"V{pin}"), own[-1]["end"]) == tie
        for event in own:
            for other, moves in ramps_of.items():
                if other != pin:
                    assert all(end <= event["start"] + 1e-15 or start >= event["end"] - 1e-15
                               for start, end, _ in moves), other
    # D is high at the edge that closes the state holding 1, and the side inputs sit at their ties there
    first = min(event["start"] for event in events if event["state"] == "master_holding_1")
    closing = max(start for start, _, _ in ramps(clock) if start < first)
    assert level(data, closing) == 0.7
    assert all(level(pwl(text, f"V{pin}"), closing) == tie for pin, tie in ties.items())
    names = scan.capacitance_values(capacitance_values(events), events, phase)
    assert set(names["SE"]["states"]) == set(states) and set(names["SI"]["states"]) == set(states)


def test_clock_gate_reads_its_clock_with_each_stored_enable():
    text, names, _, events, _ = bench("ICGx1_ASAP7_75t_SL", ports=("VSS", "VDD", "ENA", "SE", "CLK", "GCLK")
                                      ).capacitance_deck(195.6)
    clock_events = [event for event in events if event["pin"] == "CLK"]
    data = pwl(text, "VD")
    stored = {"enable_stored_0": 0.0, "enable_stored_1": 0.7}
    assert {event["state"] for event in clock_events} == set(stored)
    for event in clock_events:
        assert level(data, event["start"]) == stored[event["state"]], event["name"]
    assert sorted(event["direction"] for event in clock_events if event["state"] == "enable_stored_1") == ["fall", "rise"]

    # the output hold is judged only before the first clock edge with 1 stored
    quiet_to = float(re.search(r"out_lowest min v\(out\) from=\S+ to=(\S+)", text).group(1))
    assert quiet_to < min(event["start"] for event in clock_events if event["state"] == "enable_stored_1")


def test_flip_flop_reads_its_clock_in_one_state():
    events = bench("DFFHQNx1_ASAP7_75t_R").capacitance_deck(195.6)[3]
    assert {event["state"] for event in events if event["pin"] == "CLK"} == {None}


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
    late = delaychar.CALIBRATION_WINDOW_PS + 300.0
    simulator = FakeSimulator([calibration_run(300.0, 48.0), calibration_run(late),
                               calibration_run(300.0, 48.0), calibration_run(late)])
    windows = delaychar.calibrate(bench(), simulator, 5.0, [0.72, 46.08])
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
    runs = [always_late] * (2 * delaychar.CALIBRATION_TRIES)
    with pytest.raises(nldm.NldmError, match="did not settle"):
        delaychar.calibrate(bench(), FakeSimulator(runs), 5.0, [0.72, 46.08])


def test_calibration_without_a_settling_time_doubles_the_window():
    simulator = FakeSimulator([calibration_run(300.0), calibration_run(700.0, keep=False),
                               calibration_run(300.0), calibration_run(700.0)])
    delaychar.calibrate(bench(), simulator, 5.0, [0.72, 46.08])
    stops = [float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1)) for deck in simulator.decks]
    assert stops[2] > 1.9 * stops[0]
