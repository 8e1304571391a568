import dataclasses
import re
from pathlib import Path

import pytest

from ivsyncwindow import cells as celllib, delaybench, kit as kitlib, testbench
from ivsyncwindow.cells import CellError
from ivsyncwindow.kit import KitError
from test_nldm import level

CONFIG = Path(__file__).parent / "cases" / "config"
FLOP = "DFFHQNx1_ASAP7_75t_R"
FALLING = "DFFLQNx2_ASAP7_75t_SL"
SCAN = "SDFHx2_ASAP7_75t_R"
FLOPS = ("DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_L", "DFFLQNx2_ASAP7_75t_SL", "SDFHx2_ASAP7_75t_R")
LATCH = "DHLx1_ASAP7_75t_L"
GATE = "ICGx1_ASAP7_75t_SL"
CELLS = FLOPS + (LATCH, GATE)
VDD = 0.7
PS = 1e-12


def row(name=FLOP, **change):
    """The cell list's own row of a cell, with keys changed or, given None, removed."""
    raw = {entry["name"]: entry for entry in kitlib.read_toml(kitlib.PROJECT_ROOT / "config" / "cells.toml")["cell"]}
    entry = dict(raw[name], master_subnodes={net: list(nodes) for net, nodes in raw[name]["master_subnodes"].items()})
    for key, value in change.items():
        if value is None:
            entry.pop(key)
        else:
            entry[key] = value
    return entry


def make(**change):
    return celllib.make(row(**change), f"cell {FLOP}")


# cell list

def test_cell_list_loads_every_cell_with_its_kind(cells):
    assert sorted(cells) == sorted(CELLS)
    assert all(isinstance(cells[name], celllib.FlipFlop) for name in FLOPS)
    assert isinstance(cells[LATCH], celllib.Latch) and isinstance(cells[GATE], celllib.ClockGate)
    assert cells[GATE].side_inputs == {"SE": 0}
    assert cells[SCAN].side_inputs == {"SE": 0, "SI": 1}
    assert cells[FALLING].metastable_edge == "fall"


@pytest.mark.parametrize("name, kind, edge, data, output, side_inputs", [
    (LATCH, "latch", "fall", "D", "Q", {}),
    (GATE, "clock-gate", "rise", "ENA", "GCLK", {"SE": 0}),
])
def test_latch_and_clock_gate_rows(cells, name, kind, edge, data, output, side_inputs):
    cell = cells[name]
    assert (cell.kind, cell.clock, cell.metastable_edge) == (kind, "CLK", edge)
    assert (cell.data, cell.output, cell.output_inverted) == (data, output, False)
    assert cell.side_inputs == side_inputs
    assert cell.nets("clk", "d", "q") == {"VSS": "vss", "VDD": "vdd", "CLK": "clk", data: "d", output: "q",
                                          **{pin: f"{pin.lower()}_tie" for pin in side_inputs}}


@pytest.mark.parametrize("name, references, words", [
    (LATCH, {"rise": {"capture": "clock", "reject": "clock"}, "fall": {"capture": "data", "reject": "clock"}},
     "tr_reference.rise = {'capture': 'clock', 'reject': 'clock'} is not data and clock for a latch"),
    (LATCH, {"rise": {"capture": "data", "reject": "clock"}, "fall": "clock"},
     "tr_reference.fall = 'clock' is not data and clock for a latch"),
    (LATCH, {"rise": {"capture": "data", "reject": "data"}, "fall": {"capture": "data", "reject": "clock"}},
     "tr_reference.rise = {'capture': 'data', 'reject': 'data'} is not data and clock for a latch"),
    (GATE, {"rise": "data", "fall": "clock"}, "tr_reference.rise = 'data' is not clock for a clock-gate"),
    (GATE, {"rise": "clock", "fall": {"capture": "data", "reject": "clock"}},
     "tr_reference.fall = {'capture': 'data', 'reject': 'clock'} is not clock for a clock-gate"),
])
def test_tr_reference_the_kind_does_not_take_fails_by_name(name, references, words):
    with pytest.raises(CellError, match=f"cell {name}: {re.escape(words)}$"):
        celllib.make(row(name, tr_reference=references), f"cell {name}")


@pytest.mark.parametrize("name, next_state", [(LATCH, "D"), (GATE, "ENA | SE")])
def test_next_state_on_a_kind_that_does_not_read_it_fails(name, next_state):
    with pytest.raises(CellError, match=f"cell {name}: no code reads the field next_state"):
        celllib.make(row(name, next_state=next_state), f"cell {name}")


@pytest.mark.parametrize("case, words", [
    ("cells_garbled.toml", "does not parse"),
    ("absent.toml", "is missing"),
    ("cells_no_name.toml", "cell row 2 has no name"),
    ("cells_no_master.toml", "cell DFFHQNx1_ASAP7_75t_R has no master$"),
    ("cells_twice.toml", "cell DFFHQNx1_ASAP7_75t_R is listed twice"),
    ("cells_none.toml", r"no \[\[cell\]\] rows"),
    ("cells_unknown_kind.toml", "cell DFFHQNx1_ASAP7_75t_R: kind 'flip-flop-latch' is not one of flip-flop"),
    ("cells_unread_field.toml", "cell DFFHQNx1_ASAP7_75t_R: no code reads the field setup_ps"),
])
def test_garbled_cells_fail_by_name(case, words):
    with pytest.raises(KitError, match=re.escape(str(CONFIG / case)) + ".*" + words):
        celllib.load(CONFIG / case)


@pytest.mark.parametrize("change, words", [
    ({"kind": None}, "kind None is not one of"),
    ({"notes": "scan cell"}, "no code reads the field notes"),
    ({"tr_reference": None}, "has no tr_reference"),
    ({"feedback_devices": None}, "has no feedback_devices"),
    ({"master_subnodes": None}, "has no master_subnodes"),
    ({"tr_reference": {"rise": "data", "fall": "clock"}}, "tr_reference.rise = 'data' is not clock for a flip-flop"),
    ({"tr_reference": {"rise": {"capture": "data", "reject": "clock"}, "fall": "clock"}},
     "tr_reference.rise = {'capture': 'data', 'reject': 'clock'} is not clock for a flip-flop"),
    ({"tr_reference": {"rise": {"capture": "clock"}, "fall": "clock"}},
     "tr_reference.rise = {'capture': 'clock'} is neither a reference nor a table of capture and reject"),
    ({"tr_reference": {"rise": "clock"}}, "does not name a reference for rise and fall"),
    ({"metastable_edge": "high"}, "metastable_edge = 'high' is neither rise nor fall"),
    ({"output_inverted": "yes"}, "output_inverted = 'yes' is not true or false"),
    ({"master": ["N_M6_g"]}, "is not two net names"),
    ({"feedback_devices": []}, "is not a list of device names"),
    ({"side_inputs": {"SE": 0.5}}, "side input SE = 0.5 is neither 0 nor 1"),
    ({"side_inputs": {"SE": True}}, "side input SE = True is neither 0 nor 1"),
    ({"side_inputs": {"D": 0}}, "side input D is not a side input"),
])
def test_unusable_field_fails_by_name(change, words):
    with pytest.raises(CellError, match=f"cell {FLOP}.*{re.escape(words)}"):
        make(**change)


def subnodes(net, change):
    nodes = row()["master_subnodes"]
    change(nodes[net])
    return nodes


@pytest.mark.parametrize("change, words", [
    (lambda nodes: nodes.append("N_8_9"), "master_subnodes.N_M6_g repeats a node"),
    (lambda nodes: nodes.clear(), "master_subnodes.N_M6_g is not a list of node names"),
    (lambda nodes: nodes.append("N_M6_g"), "master_subnodes.N_M6_g lists the net itself"),
])
def test_garbled_subnode_list_fails_by_name(change, words):
    with pytest.raises(CellError, match=re.escape(words)):
        make(master_subnodes=subnodes("N_M6_g", change))
    with pytest.raises(CellError, match="not the master nets"):
        make(master_subnodes={"N_M6_g": ["N_8_1"]})


# behaviour

@pytest.mark.parametrize("name", [FLOP, FALLING])
def test_new_output_level_of_each_data_edge(cells, name):
    # QN falls when a rising data edge is captured and rises on a falling one, whichever clock edge captures
    cell = cells[name]
    assert cell.new_output_level("rise", VDD) == 0.0
    assert cell.new_output_level("fall", VDD) == VDD
    assert cell.output_direction(1) == "fall" and cell.output_direction(0) == "rise"
    assert cell.delay_table("rise") == "cell_fall" and cell.delay_table("fall") == "cell_rise"
    plain = dataclasses.replace(cell, output_inverted=False)
    assert plain.new_output_level("rise", VDD) == VDD
    assert plain.new_output_level("fall", VDD) == 0.0
    assert plain.delay_table("rise") == "cell_rise"
    with pytest.raises(CellError, match="'high' is neither rise nor fall"):
        cell.delay_table("high")


@pytest.mark.parametrize("name", FLOPS)
def test_output_edge_and_tr_reference(cells, name):
    cell = cells[name]
    for edge in ("rise", "fall"):
        assert cell.output_side(edge) == "capture"
        assert cell.reference(edge, "capture") == "clock" and cell.reference(edge, "reject") == "clock"


@pytest.mark.parametrize("name, active", [(FLOP, "rise"), (FALLING, "fall")])
def test_delay_sequence_captures_on_the_metastable_edge(cells, name, active):
    inactive = "fall" if active == "rise" else "rise"
    sequence = cells[name].delay_sequence()
    assert [(type(event).__name__, getattr(event, "direction", getattr(event, "value", None)),
             getattr(event, "measured", None)) for event in sequence] == [
        ("ClockEdge", active, None),
        ("ClockEdge", inactive, None), ("DataChange", 1, None), ("ClockEdge", active, 1),
        ("ClockEdge", inactive, None), ("DataChange", 0, None), ("ClockEdge", active, 0)]
    assert cells[name].capacitance_sequence() == [(active, "master_holding_0"), (inactive, "master_transparent"),
                                                  (active, None)]
    assert cells[name].capacitance_states == ("master_holding_0", "master_transparent", "master_holding_1")


@pytest.mark.parametrize("name, clocked_on, timing_type", [(FLOP, "CLK", "rising_edge"),
                                                            (FALLING, "!CLK", "falling_edge")])
def test_liberty_storage_group(cells, name, clocked_on, timing_type):
    groups = cells[name].liberty()
    assert groups["storage"] == celllib.StorageGroup("ff", ("IQ", "IQN"),
                                                     (("clocked_on", clocked_on), ("next_state", "D")))
    assert groups["function"] == "IQN" and cells[name].delay_arcs()[0].timing_type == timing_type


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_reads_tr_from_the_data_edge_on_its_capture_side(cells, edge):
    latch = cells[LATCH]
    assert latch.reference(edge, "capture") == "data"
    assert latch.reference(edge, "reject") == "clock"
    assert latch.output_side(edge) == "capture" and latch.resolving_side(edge) == "capture"


@pytest.mark.parametrize("edge, output, resolving", [("rise", "capture", "reject"), ("fall", "reject", "capture")])
def test_clock_gate_reads_tp_and_the_output_crossing_on_opposite_sides(cells, edge, output, resolving):
    gate = cells[GATE]
    assert gate.output_side(edge) == output
    assert gate.resolving_side(edge) == resolving
    assert gate.reference(edge, "capture") == "clock" and gate.reference(edge, "reject") == "clock"


@pytest.mark.parametrize("name", [LATCH, GATE])
def test_new_output_level_of_the_latch_and_the_clock_gate(cells, name):
    # Q follows D, and GCLK is high after the measured rise only where a 1 was stored
    cell = cells[name]
    assert cell.new_output_level("rise", VDD) == VDD
    assert cell.new_output_level("fall", VDD) == 0.0
    assert cell.output_direction(1) == "rise" and cell.output_direction(0) == "fall"


def test_tp_table_and_arc_of_the_latch_and_the_clock_gate(cells):
    latch, gate = cells[LATCH], cells[GATE]
    assert [latch.delay_table(edge) for edge in ("rise", "fall")] == ["cell_rise", "cell_fall"]
    assert [latch.tp_arc(edge) for edge in ("rise", "fall")] == ["data", "data"]
    assert [gate.delay_table(edge) for edge in ("rise", "fall")] == ["cell_rise", "cell_rise"]
    assert [gate.tp_arc(edge) for edge in ("rise", "fall")] == ["clock", "clock"]
    assert latch.delay_edge == "rise" and gate.delay_edge == "rise"
    assert cells[FALLING].delay_edge == "fall"
    with pytest.raises(CellError, match=f"{GATE}: data edge 'high' is neither rise nor fall"):
        gate.delay_table("high")


# delay arcs

def events(sequence):
    return [(type(event).__name__, getattr(event, "direction", getattr(event, "value", None)), event.settles,
             event.measured) for event in sequence]


def arc_heads(cell):
    return [(arc.name, arc.related, arc.timing_type, arc.timing_sense) for arc in cell.delay_arcs()]


@pytest.mark.parametrize("name, timing_type", [(FLOP, "rising_edge"), (FALLING, "falling_edge")])
def test_flip_flop_has_one_clock_arc(cells, name, timing_type):
    assert arc_heads(cells[name]) == [("clock", "CLK", timing_type, "non_unate")]


def test_latch_arcs_open_on_the_clock_and_follow_the_data(cells):
    latch = cells[LATCH]
    assert arc_heads(latch) == [("clock", "CLK", "rising_edge", "non_unate"),
                                ("data", "D", "combinational", "positive_unate")]
    clock, data = latch.delay_arcs()
    assert events(clock.sequence) == [
        ("ClockEdge", "rise", True, None),
        ("ClockEdge", "fall", False, None), ("DataChange", 1, False, None), ("ClockEdge", "rise", True, 1),
        ("ClockEdge", "fall", False, None), ("DataChange", 0, False, None), ("ClockEdge", "rise", True, 0)]
    # the latch is opened once and D moves the output both ways while it stays open
    assert events(data.sequence) == [
        ("ClockEdge", "rise", True, None), ("DataChange", 1, True, 1), ("DataChange", 0, True, 0)]
    assert latch.delay_sequence() == clock.sequence
    inverted = dataclasses.replace(latch, output_inverted=True)
    assert inverted.delay_arcs()[1].timing_sense == "negative_unate"


def test_latch_open_while_the_clock_is_low_times_its_falls(cells):
    low = dataclasses.replace(cells[LATCH], metastable_edge="rise")
    assert low.delay_edge == "fall"
    assert arc_heads(low)[0] == ("clock", "CLK", "falling_edge", "non_unate")
    assert events(low.delay_arcs()[1].sequence)[0] == ("ClockEdge", "fall", True, None)
    assert low.liberty()["storage"] == celllib.StorageGroup("latch", ("IQ", "IQN"),
                                                            (("enable", "!CLK"), ("data_in", "D")))


def test_clock_gate_arc_times_both_edges_of_the_pulse(cells):
    gate = cells[GATE]
    assert arc_heads(gate) == [("clock", "CLK", "combinational", "positive_unate")]
    # ENA is set while CLK is low, then the rise and fall of CLK carry GCLK up and down
    assert events(gate.delay_arcs()[0].sequence) == [
        ("ClockEdge", "rise", True, None), ("ClockEdge", "fall", False, None), ("DataChange", 1, False, None),
        ("ClockEdge", "rise", True, 1), ("ClockEdge", "fall", True, 0)]


def test_port_without_a_net_fails_by_name(cells):
    cell = dataclasses.replace(cells[SCAN], side_inputs={"SE": 0})
    with pytest.raises(CellError, match=f"{SCAN}: ports SI have no net"):
        cell.port_line(["VSS", "VDD", "CLK", "SE", "D", "SI", "QN"], cell.nets("clk", "d", "q"))


# rendered decks

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    kit = kitlib.open_kit()
    folder = tmp_path_factory.mktemp("build")
    return {name: kitlib.write_prepared(kit, name, folder) for name in CELLS}


@pytest.fixture(scope="module")
def corner():
    return kitlib.Corner("tt_0p70v_25c", "tt", VDD, 25.0)


def separation_deck(kit, cells, netlists, corner, name, edge="rise"):
    bench = testbench.make_bench(cells[name], corner, edge, netlists[name], kit, testbench.load_settings())
    return bench, bench.deck([6.7 * PS, -6.7 * PS])


def delay_bench(kit, cells, netlists, corner, name, arc=None):
    header = kitlib.read_header(kit.header_file(kitlib.flavour_of(name), corner.card))
    bench = delaybench.make_bench(kit, cells[name], corner, netlists[name], header, testbench.load_settings(), arc)
    bench.windows = delaybench.Windows(60.0, 16.0, 97.8, 97.8)
    return bench


def source_points(deck, source="VCLK"):
    numbers = [float(word) for word in re.search(rf"^{source} \w+ 0 PWL\((.*)\)$", deck, re.M).group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def clock_edges(deck, source="VCLK"):
    points = source_points(deck, source)
    return [(t0, "rise" if v1 > v0 else "fall", t1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]



def data_middles(deck):
    return [float(middle) for middle in re.findall(r"^B_D\d+ d\d+ 0 V = .*tanh\(\(time-(\S+?)\)/", deck, re.M)]


def triggers(deck):
    """Each delay measure with its trigger pin and edge, trigger time, and output edge."""
    found = re.findall(r"^\.measure tran (cell_\w+) trig v\((\w+)\) val=\S+ (rise|fall)=1 td=(\S+) "
                       r"targ v\(out\) val=\S+ (rise|fall)=1", deck, re.M)
    return [(name, pin, direction, float(start), output) for name, pin, direction, start, output in found]


@pytest.mark.parametrize("name, active", [(FLOP, "rise"), (FALLING, "fall")])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_measured_edge_is_on_the_cell_clock_edge(kit, cells, netlists, corner, name, active, edge):
    bench, deck = separation_deck(kit, cells, netlists, corner, name, edge)
    edges = clock_edges(deck)
    assert [direction for _, direction, _ in edges] == [active, "fall" if active == "rise" else "rise", active]
    start, _, end = edges[-1]
    assert 0.5 * (start + end) == pytest.approx(bench.edge_time, rel=1e-9)

    # the delay deck's arcs trigger on the same clock edge, each at an edge of that direction
    text = delay_bench(kit, cells, netlists, corner, name).delay_deck(20.0, 2.88)[0]
    triggers = re.findall(r"^\.measure tran cell_\w+ trig v\(clk\) val=\S+ (rise|fall)=1 td=(\S+)", text, re.M)
    assert len(triggers) == 2 and {direction for direction, _ in triggers} == {active}
    starts = {round(start, 18) for start, direction, _ in clock_edges(text) if direction == active}
    assert all(round(float(td), 18) in starts for _, td in triggers)


def tied(deck, ports, name=SCAN):
    """Nets of every instance line of a deck, by port."""
    lines = re.findall(rf"^X\w+ (.*) {name}$", deck, re.M)
    assert lines
    return [dict(zip(ports, line.split())) for line in lines]


def test_scan_cell_side_inputs_are_tied_in_every_deck(kit, cells, netlists, corner):
    ports = testbench.subckt_ports(netlists[SCAN], SCAN)
    assert {"SE", "SI"} <= set(ports)
    _, separation = separation_deck(kit, cells, netlists, corner, SCAN)
    bench = delay_bench(kit, cells, netlists, corner, SCAN)
    delay = bench.delay_deck(20.0, 2.88)[0]
    capacitance = bench.capacitance_deck(195.6)[0]
    for deck in (separation, delay):
        assert re.search(r"^VSE se_tie 0 0\.0$", deck, re.M)
        assert re.search(r"^VSI si_tie 0 0\.7$", deck, re.M)
    # the capacitance deck starts both at their ties and toggles each away and back
    assert re.search(r"^VSE se_tie 0 PWL\(0\.000000e\+00 0 ", capacitance, re.M)
    assert re.search(r"^VSI si_tie 0 PWL\(0\.000000e\+00 0\.7 ", capacitance, re.M)
    for deck in (separation, delay, capacitance):
        for nets in tied(deck, ports):
            assert nets["SE"] == "se_tie" and nets["SI"] == "si_tie"
            assert nets["CLK"] == "clk" and nets["VDD"] == "vdd" and nets["VSS"] == "vss"


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("name, directions, open_high", [(LATCH, ["fall", "rise", "fall"], True),
                                                         (GATE, ["rise", "fall", "rise"], False)])
def test_latch_kinds_are_measured_at_the_closing_edge(kit, cells, netlists, corner, edge, name, directions, open_high):
    bench, deck = separation_deck(kit, cells, netlists, corner, name, edge)
    edges = clock_edges(deck)
    assert [direction for _, direction, _ in edges] == directions
    start, _, end = edges[-1]
    assert 0.5 * (start + end) == pytest.approx(bench.edge_time, rel=1e-9)

    # data of the positive separation moves while the latch is still open, of the negative one after it closed
    clock = source_points(deck)
    early, late = data_middles(deck)
    assert edges[1][2] < early < bench.edge_time < late
    assert (level(clock, early) > 0.5 * VDD) == open_high
    assert (level(clock, late) > 0.5 * VDD) != open_high


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_gate_instances_tie_se_low(kit, cells, netlists, corner, edge):
    _, deck = separation_deck(kit, cells, netlists, corner, GATE, edge)
    assert re.search(r"^VSE se_tie 0 0\.0$", deck, re.M)
    instances = tied(deck, testbench.subckt_ports(netlists[GATE], GATE), GATE)
    assert len(instances) == 2
    for index, nets in enumerate(instances):
        assert nets["SE"] == "se_tie" and nets["ENA"] == f"d{index}" and nets["GCLK"] == f"q{index}"
        assert nets["CLK"] == "clk"


def test_latch_data_arc_is_timed_from_d_at_the_table_slew(kit, cells, netlists, corner):
    latch = cells[LATCH]
    bench = delay_bench(kit, cells, netlists, corner, LATCH, arc=latch.delay_arcs()[1])
    text = bench.delay_deck(80.0, 2.88)[0]
    assert "D slew 80 ps" in text.splitlines()[0]
    measured = triggers(text)
    assert [(name, pin, direction, output) for name, pin, direction, _, output in measured] == [
        ("cell_rise", "d", "rise", "rise"), ("cell_fall", "d", "fall", "fall")]

    # D ramps at the table slew and each measure starts with its D ramp, while CLK opens once at its own slew
    data = clock_edges(text, "VD")
    assert [direction for _, direction, _ in data] == ["rise", "fall"]
    assert [round(start, 18) for start, _, _ in data] == [round(start, 18) for _, _, _, start, _ in measured]
    for start, direction, end in data:
        assert (end - start) / PS == pytest.approx(bench.ramp_ps(80.0, direction))
    clock = clock_edges(text)
    assert [direction for _, direction, _ in clock] == ["rise"]
    assert (clock[0][2] - clock[0][0]) / PS == pytest.approx(bench.ramp_ps(bench.clock_slew_ps, "rise"))
    assert clock[0][2] < data[0][0]


def test_latch_clock_arc_keeps_the_table_slew_on_clk(kit, cells, netlists, corner):
    bench = delay_bench(kit, cells, netlists, corner, LATCH)
    text = bench.delay_deck(80.0, 2.88)[0]
    assert "CLK slew 80 ps" in text.splitlines()[0]
    assert {(pin, direction) for _, pin, direction, _, _ in triggers(text)} == {("clk", "rise")}
    for start, direction, end in clock_edges(text):
        assert (end - start) / PS == pytest.approx(bench.ramp_ps(80.0, direction))
    for start, direction, end in clock_edges(text, "VD"):
        assert (end - start) / PS == pytest.approx(bench.ramp_ps(bench.data_slew_ps, direction))


def test_clock_gate_arc_is_timed_from_both_clock_edges(kit, cells, netlists, corner):
    bench = delay_bench(kit, cells, netlists, corner, GATE)
    text = bench.delay_deck(20.0, 2.88)[0]
    measured = triggers(text)
    assert [(name, pin, direction, output) for name, pin, direction, _, output in measured] == [
        ("cell_rise", "clk", "rise", "rise"), ("cell_fall", "clk", "fall", "fall")]
    clock = source_points(text)
    starts = {round(start, 18) for start, _, _ in clock_edges(text)}
    for _, _, direction, start, _ in measured:
        assert round(start, 18) in starts
        assert level(clock, start) == pytest.approx(0.0 if direction == "rise" else VDD)

    # ENA rises once, while CLK is low, before the measured rise
    enable = clock_edges(text, "VD")
    assert [direction for _, direction, _ in enable] == ["rise"]
    start, _, end = enable[0]
    assert level(clock, start) == 0.0 and level(clock, end) == 0.0
    assert end < measured[0][3]

    assert re.search(r"^VSE se_tie 0 0\.0$", text, re.M)
    [nets] = tied(text, testbench.subckt_ports(netlists[GATE], GATE), GATE)
    assert nets["SE"] == "se_tie" and nets["ENA"] == "d" and nets["GCLK"] == "out"


def test_cells_without_side_inputs_get_no_tie(kit, cells, netlists, corner):
    _, deck = separation_deck(kit, cells, netlists, corner, FLOP)
    assert "_tie" not in deck


# feedback devices against the netlist

@pytest.mark.parametrize("name", CELLS)
def test_feedback_devices_sit_on_the_second_master_net(kit, cells, netlists, name):
    celllib.check_prepared(kit, cells[name], netlists[name])


@pytest.mark.parametrize("devices, words", [
    (["M5", "M6"], "M6 has its gate on N_M6_g, not on the master net N_M5_g"),
    (["M99"], "M99 is not in the netlist"),
])
def test_wrong_feedback_device_fails_by_name(kit, cells, netlists, devices, words):
    cell = dataclasses.replace(cells[FLOP], feedback_devices=tuple(devices))
    with pytest.raises(CellError, match=f"{FLOP}: feedback devices against .*{words}"):
        celllib.check_prepared(kit, cell, netlists[FLOP])


@pytest.mark.parametrize("master", [("N_M99_g", "N_M5_g"), ("N_M6_g", "N_M99_g")])
def test_master_net_missing_from_the_netlist_fails_by_name_in_either_place(kit, cells, netlists, master):
    cell = dataclasses.replace(cells[FLOP], master=master)
    with pytest.raises(CellError, match=f"{FLOP}: master net N_M99_g against .*on 0 parasitic networks"):
        celllib.check_prepared(kit, cell, netlists[FLOP])


@pytest.mark.parametrize("name, side_inputs, words", [
    (SCAN, {"SE": 0}, "SI has no pin or side input in the cell list"),
    (FLOP, {"SE": 0}, "SE is not a port"),
])
def test_side_inputs_must_be_the_netlist_ports(kit, cells, netlists, name, side_inputs, words):
    cell = dataclasses.replace(cells[name], side_inputs=side_inputs)
    with pytest.raises(CellError, match=f"{name}: ports against .*{words}"):
        celllib.check_prepared(kit, cell, netlists[name])
