import dataclasses

import pytest
from liberty.parser import parse_liberty

from ivsyncwindow import cells, kit, liberty, nldm, table

CELL = cells.load()["DFFHQNx1_ASAP7_75t_R"]
FALLING = cells.load()["DFFLQNx2_ASAP7_75t_SL"]
CORNER = kit.Corner("tt_0p50v_25c", "tt", 0.5, 25.0)

TABLES = {
    "index_1": [5.0, 40.0],
    "index_2": [0.72, 2.88, 11.52],
    "cell_rise": [[50.0, 61.0, 90.0], [57.0, 68.0, 99.0]],
    "cell_fall": [[48.0, 59.0, 87.0], [55.0, 66.0, 96.0]],
    "rise_transition": [[18.0, 38.0, 110.0], [19.0, 39.0, 111.0]],
    "fall_transition": [[17.0, 35.0, 95.0], [18.0, 36.0, 96.0]],
}
CLOSED = {"rise_capacitance": 0.498, "fall_capacitance": 0.44, "capacitance": 0.469}
TRANSPARENT = {"rise_capacitance": 0.549, "fall_capacitance": 0.547, "capacitance": 0.548}
# closed holding 1: the least rise of the three states, and a fall between the others
HOLDING_1 = {"rise_capacitance": 0.437, "fall_capacitance": 0.459, "capacitance": 0.448}


def caps_with(closed=CLOSED, transparent=TRANSPARENT, holding_1=HOLDING_1):
    data = nldm.state_summary({"master_holding_0": closed, "master_transparent": transparent,
                               "master_holding_1": holding_1}, "D", CELL.capacitance_states)
    return {"CLK": {"rise_capacitance": 0.47, "fall_capacitance": 0.48, "capacitance": 0.475}, "D": data}


CAPS = caps_with()
CONSTANTS = {"rise": {"tau_ps": 13.2, "window_ps": 21.5, "wc_ps": 7.34, "tp_ps": 55.1,
                      "sides": {"capture": {"tau_ps": 13.2, "window_ps": 9.1, "law_to_ps": 4.2e-3},
                                "reject": {"tau_ps": 12.9, "window_ps": 12.4, "law_to_ps": 6.5e-3}}},
             "fall": {"tau_ps": 12.1, "window_ps": 18.4, "wc_ps": -2.75, "tp_ps": 57.9,
                      "sides": {"capture": {"tau_ps": 11.8, "window_ps": 10.3, "law_to_ps": 5.1e-3},
                                "reject": {"tau_ps": 12.1, "window_ps": 8.1, "law_to_ps": 2.7e-3}}}}
SIDE_VALUES = {("tau", "capture", "rise"): 13.2, ("window", "capture", "rise"): 9.1,
               ("reach", "capture", "rise"): 4.2e-3, ("tau", "reject", "rise"): 12.9,
               ("window", "reject", "rise"): 12.4, ("reach", "reject", "rise"): 6.5e-3,
               ("tau", "capture", "fall"): 11.8, ("window", "capture", "fall"): 10.3,
               ("reach", "capture", "fall"): 5.1e-3, ("tau", "reject", "fall"): 12.1,
               ("window", "reject", "fall"): 8.1, ("reach", "reject", "fall"): 2.7e-3}


@pytest.fixture(scope="module")
def header():
    library = kit.open_kit()
    return kit.read_header(library.header_file("R", "tt"))


def parsed(text):
    library = parse_liberty(text)
    cell = library.get_groups("cell")[0]
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    return library, cell, pins


def render(header, cell=CELL, constants=CONSTANTS, caps=CAPS):
    return liberty.render(cell, CORNER, header, 0.2916, TABLES, caps, constants)


def test_first_line_names_the_generator(header):
    first = render(header).splitlines()[0]
    assert first.startswith("/*") and "ivsyncwindow lib" in first and "not edit" in first


def test_constants_are_defined_and_on_the_data_pin_in_ps(header):
    text = render(header)
    for edge in ("rise", "fall"):
        for name in ("tau", "window", "wc", "tp"):
            assert f"define (ivs_{name}_{edge}, pin, float);" in text
    _, _, pins = parsed(text)
    data = pins["D"]
    assert float(data["ivs_tau_rise"]) == pytest.approx(13.2)
    assert float(data["ivs_tau_fall"]) == pytest.approx(12.1)
    assert float(data["ivs_window_rise"]) == pytest.approx(21.5)
    assert float(data["ivs_window_fall"]) == pytest.approx(18.4)
    assert float(data["ivs_wc_rise"]) == pytest.approx(7.34)
    assert float(data["ivs_wc_fall"]) == pytest.approx(-2.75)
    assert float(data["ivs_tp_rise"]) == pytest.approx(55.1)
    assert float(data["ivs_tp_fall"]) == pytest.approx(57.9)
    assert data["ivs_tau_rise"] is not None and pins["CLK"]["ivs_tau_rise"] is None


def test_constants_follow_the_time_unit(header):
    nanoseconds = dataclasses.replace(header, time_unit="1ns")
    _, _, pins = parsed(render(nanoseconds))
    assert float(pins["D"]["ivs_tau_rise"]) == pytest.approx(0.0132)
    assert float(pins["D"]["ivs_tp_fall"]) == pytest.approx(0.0579)
    assert float(pins["D"]["ivs_tau_reject_rise"]) == pytest.approx(0.0129)
    assert float(pins["D"]["ivs_window_capture_fall"]) == pytest.approx(0.0103)
    assert float(pins["D"]["ivs_reach_reject_fall"]) == pytest.approx(2.7e-6)


def test_side_constants_are_defined_and_on_the_data_pin(header):
    text = render(header)
    _, _, pins = parsed(text)
    for (name, side, edge), value in SIDE_VALUES.items():
        attribute = f"ivs_{name}_{side}_{edge}"
        assert f"define ({attribute}, pin, float);" in text
        assert float(pins["D"][attribute]) == pytest.approx(value)
        assert pins["CLK"][attribute] is None and pins["QN"][attribute] is None


def test_side_constants_keep_ten_digits(header):
    sides = {"capture": dict(CONSTANTS["rise"]["sides"]["capture"], tau_ps=13.65333679123,
                             law_to_ps=8.660254037844e-3),
             "reject": CONSTANTS["rise"]["sides"]["reject"]}
    text = render(header, constants={"rise": dict(CONSTANTS["rise"], sides=sides), "fall": CONSTANTS["fall"]})
    assert "ivs_tau_capture_rise : 13.65333679;" in text
    assert "ivs_reach_capture_rise : 0.008660254038;" in text


def without(edge, side, key=None):
    """CONSTANTS with one side's figure, the whole side or (side None) every side of one edge taken out."""
    constants = {name: dict(figures, sides={other: dict(values) for other, values in figures["sides"].items()})
                 for name, figures in CONSTANTS.items()}
    if side is None:
        del constants[edge]["sides"]
    elif key is None:
        del constants[edge]["sides"][side]
    else:
        del constants[edge]["sides"][side][key]
    return constants


@pytest.mark.parametrize("edge,side,key,name", [
    ("fall", "reject", "law_to_ps", "ivs_reach_reject_fall"),
    ("rise", "capture", "window_ps", "ivs_window_capture_rise"),
    ("rise", "reject", "tau_ps", "ivs_tau_reject_rise"),
    ("fall", "capture", None, "ivs_tau_capture_fall"),
    ("rise", None, None, "ivs_tau_capture_rise"),
])
def test_missing_side_constant_fails_by_name(header, edge, side, key, name):
    with pytest.raises(liberty.MissingConstant, match=name):
        render(header, constants=without(edge, side, key))


@pytest.mark.parametrize("side,key,value,name", [
    ("capture", "window_ps", "wide", "ivs_window_capture_rise"),
    ("reject", "tau_ps", None, "ivs_tau_reject_rise"),
    ("reject", "law_to_ps", -6.5e-3, "ivs_reach_reject_rise"),
    ("capture", "law_to_ps", 0.0, "ivs_reach_capture_rise"),
    ("capture", "tau_ps", float("nan"), "ivs_tau_capture_rise"),
])
def test_garbled_side_constant_fails_by_name(header, side, key, value, name):
    constants = without("rise", side, key)
    constants["rise"]["sides"][side][key] = value
    with pytest.raises(liberty.LibertyError, match=name):
        render(header, constants=constants)


def test_header_thresholds_and_units_come_from_the_kit_header(header):
    library, _, _ = parsed(render(header))
    for key, value in header.thresholds.items():
        assert float(library[key]) == value
    assert float(library["slew_derate_from_library"]) == header.slew_derate
    assert str(library["time_unit"]).strip('"') == header.time_unit

    moved = dict(header.thresholds, slew_lower_threshold_pct_rise=30.0, slew_upper_threshold_pct_fall=70.0,
                 input_threshold_pct_fall=45.0)
    library, _, _ = parsed(render(dataclasses.replace(header, thresholds=moved, slew_derate=0.6)))
    assert float(library["slew_lower_threshold_pct_rise"]) == 30.0
    assert float(library["slew_upper_threshold_pct_fall"]) == 70.0
    assert float(library["input_threshold_pct_fall"]) == 45.0
    assert float(library["slew_derate_from_library"]) == 0.6


def test_corner_conditions_not_the_kit_nominal(header):
    library, _, _ = parsed(render(header))
    assert float(library["nom_voltage"]) == 0.5
    conditions = library.get_groups("operating_conditions")[0]
    assert float(conditions["voltage"]) == 0.5 and float(conditions["temperature"]) == 25.0
    assert "normalized_driver_waveform" not in render(header)


def test_tables_keep_rise_and_fall_apart(header):
    _, _, pins = parsed(render(header))
    timing = pins["QN"].get_groups("timing")[0]
    assert timing["timing_type"] == "rising_edge"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        values = timing.get_groups(name)[0].get_array("values")
        assert values.tolist() == TABLES[name]


def test_rising_edge_cell(header):
    _, cell, _ = parsed(render(header))
    storage = cell.get_groups("ff")[0]
    assert [str(arg) for arg in storage.args] == ["IQ", "IQN"]
    assert storage["clocked_on"] == "CLK" and storage["next_state"] == "D"


def test_falling_edge_cell(header):
    text = render(header, cell=FALLING)
    library, cell, pins = parsed(text)
    assert cell.get_groups("ff")[0]["clocked_on"] == "!CLK"
    assert pins["QN"].get_groups("timing")[0]["timing_type"] == "falling_edge"


def test_missing_constant_fails_by_name(header):
    constants = {"rise": dict(CONSTANTS["rise"]), "fall": dict(CONSTANTS["fall"])}
    del constants["fall"]["wc_ps"]
    with pytest.raises(liberty.MissingConstant, match="ivs_wc_fall"):
        render(header, constants=constants)
    with pytest.raises(liberty.MissingConstant, match="rise"):
        render(header, constants={"fall": CONSTANTS["fall"]})


def test_garbled_constant_fails(header):
    constants = {"rise": dict(CONSTANTS["rise"], tau_ps="thirteen"), "fall": CONSTANTS["fall"]}
    with pytest.raises(liberty.LibertyError, match="ivs_tau_rise"):
        render(header, constants=constants)
    constants = {"rise": CONSTANTS["rise"], "fall": dict(CONSTANTS["fall"], tau_ps=-12.1)}
    with pytest.raises(liberty.LibertyError, match="ivs_tau_fall"):
        render(header, constants=constants)


def test_missing_capacitance_fails(header):
    with pytest.raises(liberty.LibertyError, match="pin D"):
        render(header, caps={"CLK": CAPS["CLK"]})


def test_data_pin_takes_the_larger_state_in_every_order(header):
    for order in ((CLOSED, TRANSPARENT, HOLDING_1), (TRANSPARENT, CLOSED, HOLDING_1),
                  (HOLDING_1, CLOSED, TRANSPARENT), (CLOSED, HOLDING_1, TRANSPARENT)):
        _, _, pins = parsed(render(header, caps=caps_with(*order)))
        data = pins["D"]
        assert float(data["capacitance"]) == pytest.approx(0.548)
        assert float(data["rise_capacitance"]) == pytest.approx(0.549)
        assert float(data["fall_capacitance"]) == pytest.approx(0.547)


def test_data_pin_ranges_hold_every_state(header):
    text = render(header)
    assert "rise_capacitance_range (0.437, 0.549);" in text
    assert "fall_capacitance_range (0.44, 0.547);" in text
    _, _, pins = parsed(text)
    assert list(pins["D"]["rise_capacitance_range"]) == pytest.approx([0.437, 0.549])
    assert list(pins["D"]["fall_capacitance_range"]) == pytest.approx([0.44, 0.547])
    # the least fall with the master holding 1 instead
    low_fall = dict(HOLDING_1, fall_capacitance=0.43)
    _, _, pins = parsed(render(header, caps=caps_with(holding_1=low_fall)))
    assert list(pins["D"]["fall_capacitance_range"]) == pytest.approx([0.43, 0.547])
    assert pins["CLK"]["rise_capacitance_range"] is None


def test_ranges_follow_the_capacitance_unit(header):
    picofarads = dataclasses.replace(header, capacitive_load_unit=(1.0, "pf"))
    _, _, pins = parsed(render(picofarads))
    assert list(pins["D"]["rise_capacitance_range"]) == pytest.approx([0.000437, 0.000549])
    assert float(pins["D"]["capacitance"]) == pytest.approx(0.000548)


def test_missing_state_fails(header):
    caps = caps_with()
    del caps["D"]["states"]["master_transparent"]
    with pytest.raises(liberty.LibertyError, match="pin D: no capacitance with the master transparent"):
        render(header, caps=caps)
    caps = caps_with()
    del caps["D"]["states"]
    with pytest.raises(liberty.LibertyError, match="per clock state"):
        render(header, caps=caps)


def test_garbled_capacitance_fails(header):
    caps = caps_with()
    caps["D"]["states"]["master_holding_1"] = dict(HOLDING_1, fall_capacitance="thin")
    with pytest.raises(liberty.LibertyError, match="master_holding_1 fall_capacitance"):
        render(header, caps=caps)
    caps = caps_with()
    caps["D"]["rise_capacitance_range"] = [0.549]
    with pytest.raises(liberty.LibertyError, match="rise_capacitance_range .* not a pair"):
        render(header, caps=caps)
    caps = caps_with()
    caps["D"]["fall_capacitance_range"] = [0.547, 0.44]
    with pytest.raises(liberty.LibertyError, match="fall_capacitance_range"):
        render(header, caps=caps)
    caps = caps_with()
    caps["D"]["capacitance"] = 0.469
    with pytest.raises(liberty.LibertyError, match="pin D: capacitance"):
        render(header, caps=caps)


SCAN = cells.load()["SDFHx2_ASAP7_75t_R"]


def scan_caps(se_closed=1.05, si_closed=0.42):
    caps = caps_with()
    for pin, closed in (("SE", se_closed), ("SI", si_closed)):
        states = {"master_holding_0": {"rise_capacitance": closed, "fall_capacitance": closed + 0.01,
                                       "capacitance": closed + 0.005},
                  "master_transparent": {"rise_capacitance": closed - 0.08, "fall_capacitance": closed - 0.07,
                                         "capacitance": closed - 0.075},
                  "master_holding_1": {"rise_capacitance": closed - 0.02, "fall_capacitance": closed - 0.01,
                                       "capacitance": closed - 0.015}}
        caps[pin] = nldm.state_summary(states, pin, SCAN.capacitance_states)
    return caps


def test_scan_cell_writes_its_side_inputs_and_the_scan_function(header):
    _, cell, pins = parsed(render(header, cell=SCAN, caps=scan_caps()))
    assert set(pins) == {"CLK", "D", "SE", "SI", "QN"}
    assert float(pins["SE"]["capacitance"]) == pytest.approx(1.055)
    assert float(pins["SI"]["rise_capacitance"]) == pytest.approx(0.42)
    assert str(pins["SE"]["direction"]) == "input"
    flop = cell.get_groups("ff")[0]
    assert str(flop["next_state"]).strip('"') == "(D & !SE) | (SI & SE)"


def test_scan_cell_without_a_side_input_capacitance_fails(header):
    caps = scan_caps()
    del caps["SI"]
    with pytest.raises(liberty.LibertyError, match="pin SI has no capacitance"):
        render(header, cell=SCAN, caps=caps)


def test_next_state_naming_another_pin_fails_when_the_cell_list_loads(tmp_path):
    text = (cells.PROJECT_ROOT / "config" / "cells.toml").read_text()
    path = tmp_path / "cells.toml"
    path.write_text(text.replace('next_state = "(D & !SE) | (SI & SE)"', 'next_state = "(D & !SE) | (SX & SE)"'))
    with pytest.raises(cells.CellError, match="next_state"):
        cells.load(path)


# latch and clock gate

LATCH = cells.load()["DHLx1_ASAP7_75t_L"]
GATE = cells.load()["ICGx1_ASAP7_75t_SL"]
DATA_TABLES = {
    "index_1": [10.0, 80.0, 320.0],
    "index_2": [0.72, 2.88, 11.52],
    "cell_rise": [[30.0, 40.0, 70.0], [36.0, 46.0, 76.0], [58.0, 68.0, 98.0]],
    "cell_fall": [[28.0, 38.0, 66.0], [34.0, 44.0, 72.0], [56.0, 66.0, 94.0]],
    "rise_transition": [[15.0, 35.0, 105.0], [17.0, 37.0, 107.0], [25.0, 45.0, 115.0]],
    "fall_transition": [[14.0, 32.0, 90.0], [16.0, 34.0, 92.0], [24.0, 42.0, 100.0]],
}


ENABLED = {"rise_capacitance": 2.246, "fall_capacitance": 2.258, "capacitance": 2.252}
DISABLED = {"rise_capacitance": 1.699, "fall_capacitance": 1.682, "capacitance": 1.691}


def kind_caps(cell, pins):
    """Clock figures (in each stored state where the kind has them), and for each other pin the three
    storage states of the cell's own capacitance deck."""
    caps = {"CLK": {"rise_capacitance": 0.47, "fall_capacitance": 0.48, "capacitance": 0.475}}
    if cell.CLOCK_STATES:
        caps["CLK"] = nldm.state_summary(dict(zip(cell.CLOCK_STATES, (DISABLED, ENABLED))), "CLK", cell.CLOCK_STATES)
    states = dict(zip(cell.capacitance_states, (CLOSED, TRANSPARENT, HOLDING_1), strict=True))
    for pin in pins:
        caps[pin] = nldm.state_summary(states, pin, cell.capacitance_states)
    return caps


def render_latch(header, data_tables=DATA_TABLES):
    clock, data = LATCH.delay_arcs()
    return liberty.render(LATCH, CORNER, header, 0.2187, [(clock, TABLES), (data, data_tables)],
                          kind_caps(LATCH, ["D"]), CONSTANTS)


def render_gate(header, cell=GATE):
    return liberty.render(cell, CORNER, header, 0.26244, TABLES, kind_caps(cell, list(cell.side_inputs) + ["ENA"]),
                          CONSTANTS)


def test_latch_group_and_output_function(header):
    _, cell, pins = parsed(render_latch(header))
    [storage] = cell.get_groups("latch")
    assert [str(arg) for arg in storage.args] == ["IQ", "IQN"]
    assert storage["enable"] == "CLK" and storage["data_in"] == "D"
    assert not cell.get_groups("ff")
    assert pins["Q"]["function"] == "IQ"
    assert set(pins) == {"CLK", "D", "Q"}


def test_latch_arcs_each_name_their_own_template(header):
    library, _, pins = parsed(render_latch(header))
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    assert len(templates) == 2
    clock, data = pins["Q"].get_groups("timing")
    assert (clock["related_pin"], clock["timing_type"], clock["timing_sense"]) == ("CLK", "rising_edge", "non_unate")
    assert (data["related_pin"], data["timing_type"], data["timing_sense"]) == ("D", "combinational",
                                                                                "positive_unate")
    for timing, tables in ((clock, TABLES), (data, DATA_TABLES)):
        for name in nldm.TABLES:
            [group] = timing.get_groups(name)
            template = templates[str(group.args[0])]
            assert template.get_array("index_1").tolist() == [tables["index_1"]]
            assert group.get_array("values").tolist() == tables[name]
    assert len({str(timing.get_groups("cell_rise")[0].args[0]) for timing in (clock, data)}) == 2


def test_arcs_of_one_size_but_other_indices_get_two_templates(header):
    moved = dict(TABLES, index_1=[10.0, 80.0])
    library, _, pins = parsed(render_latch(header, moved))
    names = [str(group.args[0]) for group in library.get_groups("lu_table_template")]
    used = [str(timing.get_groups("cell_fall")[0].args[0]) for timing in pins["Q"].get_groups("timing")]
    assert len(set(names)) == 2 and used == names


def test_arcs_on_one_grid_share_their_template(header):
    library, _, pins = parsed(render_latch(header, TABLES))
    [template] = library.get_groups("lu_table_template")
    used = {str(timing.get_groups("cell_rise")[0].args[0]) for timing in pins["Q"].get_groups("timing")}
    assert used == {str(template.args[0])}


def test_data_arc_without_a_table_fails_by_name(header):
    tables = {key: value for key, value in DATA_TABLES.items() if key != "fall_transition"}
    with pytest.raises(liberty.LibertyError, match="D arc: table fall_transition is missing"):
        render_latch(header, tables)


def test_clock_gate_cell(header):
    _, cell, pins = parsed(render_gate(header))
    assert cell["clock_gating_integrated_cell"] == "latch_posedge_precontrol"
    [table] = cell.get_groups("statetable")
    assert [str(arg).strip('"') for arg in table.args] == ["CLK ENA SE", "IQ"]
    rows = [row.strip() for row in str(table["table"]).strip('"').split(",")]
    assert rows == ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"]
    assert not cell.get_groups("ff") and not cell.get_groups("latch")
    assert set(pins) == {"IQ", "CLK", "ENA", "SE", "GCLK"}
    assert pins["IQ"]["direction"] == "internal"


def test_clock_gate_output_is_a_state_function_of_the_clock(header):
    _, _, pins = parsed(render_gate(header))
    output = pins["GCLK"]
    assert output["clock_gate_out_pin"] == "true"
    assert str(output["state_function"]).strip('"') == "CLK & IQ"
    assert output["function"] is None
    [timing] = output.get_groups("timing")
    assert (timing["related_pin"], timing["timing_type"], timing["timing_sense"]) == ("CLK", "combinational",
                                                                                      "positive_unate")


def test_clock_gate_pin_roles_capacitance_and_constants(header):
    _, _, pins = parsed(render_gate(header))
    assert pins["CLK"]["clock_gate_clock_pin"] == "true"
    assert pins["ENA"]["clock_gate_enable_pin"] == "true"
    assert pins["SE"]["clock_gate_test_pin"] == "true"
    assert pins["CLK"]["clock_gate_enable_pin"] is None and pins["ENA"]["clock_gate_test_pin"] is None
    assert float(pins["SE"]["capacitance"]) == pytest.approx(0.548)
    assert list(pins["SE"]["rise_capacitance_range"]) == pytest.approx([0.437, 0.549])
    assert float(pins["ENA"]["ivs_tau_rise"]) == pytest.approx(13.2)
    assert float(pins["ENA"]["ivs_wc_fall"]) == pytest.approx(-2.75)
    assert float(pins["ENA"]["ivs_reach_reject_fall"]) == pytest.approx(2.7e-3)
    for pin in ("CLK", "SE", "GCLK"):
        assert pins[pin]["ivs_tau_rise"] is None and pins[pin]["ivs_tau_capture_rise"] is None


def test_clock_gate_clock_pin_takes_the_larger_stored_state(header):
    _, _, pins = parsed(render_gate(header))
    assert float(pins["CLK"]["capacitance"]) == pytest.approx(2.252)
    assert float(pins["CLK"]["rise_capacitance"]) == pytest.approx(2.246)
    assert list(pins["CLK"]["rise_capacitance_range"]) == pytest.approx([1.699, 2.246])
    assert list(pins["CLK"]["fall_capacitance_range"]) == pytest.approx([1.682, 2.258])


def test_clock_gate_clock_pin_in_one_stored_state_fails(header):
    caps = kind_caps(GATE, ["SE", "ENA"])
    caps["CLK"] = dict(DISABLED)
    with pytest.raises(liberty.LibertyError, match="pin CLK has no capacitance per clock state"):
        liberty.render(GATE, CORNER, header, 0.26244, TABLES, caps, CONSTANTS)


def test_clock_gate_without_its_test_pin_capacitance_fails(header):
    caps = kind_caps(GATE, ["ENA"])
    with pytest.raises(liberty.LibertyError, match="pin SE has no capacitance"):
        liberty.render(GATE, CORNER, header, 0.26244, TABLES, caps, CONSTANTS)


def test_clock_gate_without_a_test_pin_has_a_two_input_statetable(header):
    plain = dataclasses.replace(GATE, side_inputs={})
    _, cell, pins = parsed(render_gate(header, plain))
    [table] = cell.get_groups("statetable")
    assert [str(arg).strip('"') for arg in table.args] == ["CLK ENA", "IQ"]
    rows = [row.strip() for row in str(table["table"]).strip('"').split(",")]
    assert rows == ["L L : - : L", "L H : - : H", "H - : - : N"]
    assert set(pins) == {"IQ", "CLK", "ENA", "GCLK"}


@pytest.mark.parametrize("change", [{"metastable_edge": "fall"}, {"output_inverted": True}])
def test_clock_gate_of_another_form_fails_by_name(change):
    with pytest.raises(cells.CellError, match="ICGx1_ASAP7_75t_SL: only a clock gate that closes at the clock rise"):
        dataclasses.replace(GATE, **change).liberty()


def test_arc_tables_name_the_missing_entry():
    entry = {"delay": {"tables": TABLES}, "delay_data": {"tables": DATA_TABLES}}
    arcs = table.arc_tables(entry, LATCH, "DHLx1_ASAP7_75t_L tt_0p70v_25c")
    assert [(arc.name, tables) for arc, tables in arcs] == [("clock", TABLES), ("data", DATA_TABLES)]
    for broken in ({"delay": {"tables": TABLES}}, {"delay": {"tables": TABLES}, "delay_data": {}},
                   {"delay": {"tables": TABLES}, "delay_data": None}):
        with pytest.raises(ValueError, match=r"DHLx1_ASAP7_75t_L tt_0p70v_25c: no data arc tables \(delay_data\)"):
            table.arc_tables(broken, LATCH, "DHLx1_ASAP7_75t_L tt_0p70v_25c")
    with pytest.raises(ValueError, match=r"no clock arc tables \(delay\)"):
        table.arc_tables({"delay_data": {"tables": DATA_TABLES}}, LATCH, "DHLx1_ASAP7_75t_L tt_0p70v_25c")


def test_corner_entry_keeps_every_arc():
    stored = {"corner": {}, "conditions": {}, "delay": {"tables": TABLES}, "delay_data": {"tables": DATA_TABLES},
              "edges": {}, "delayed": "not an arc"}
    entry = table.corner_entry(stored)
    assert entry["delay_data"] == {"tables": DATA_TABLES} and entry["delay"] == {"tables": TABLES}
    assert "delayed" not in entry


def test_tables_without_an_index_fail_by_name(header):
    tables = {key: value for key, value in TABLES.items() if key != "index_2"}
    with pytest.raises(liberty.LibertyError, match="CLK arc: index_2 missing"):
        liberty.render(CELL, CORNER, header, 0.2916, tables, CAPS, CONSTANTS)
