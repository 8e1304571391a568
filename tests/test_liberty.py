import dataclasses

import pytest
from liberty.parser import parse_liberty

from ivsyncwindow import cells, kit, liberty, nldm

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


def caps_with(closed=CLOSED, transparent=TRANSPARENT):
    data = nldm.state_summary({"master_closed": closed, "master_transparent": transparent}, "D",
                              CELL.capacitance_states)
    return {"CLK": {"rise_capacitance": 0.47, "fall_capacitance": 0.48, "capacitance": 0.475}, "D": data}


CAPS = caps_with()
CONSTANTS = {"rise": {"tau_ps": 13.2, "window_ps": 21.5, "wc_ps": 7.34, "tp_ps": 55.1},
             "fall": {"tau_ps": 12.1, "window_ps": 18.4, "wc_ps": -2.75, "tp_ps": 57.9}}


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


def test_data_pin_takes_the_larger_state_in_both_orders(header):
    for closed, transparent in ((CLOSED, TRANSPARENT), (TRANSPARENT, CLOSED)):
        _, _, pins = parsed(render(header, caps=caps_with(closed, transparent)))
        data = pins["D"]
        assert float(data["capacitance"]) == pytest.approx(0.548)
        assert float(data["rise_capacitance"]) == pytest.approx(0.549)
        assert float(data["fall_capacitance"]) == pytest.approx(0.547)


def test_data_pin_ranges_hold_both_states(header):
    text = render(header)
    assert "rise_capacitance_range (0.498, 0.549);" in text
    assert "fall_capacitance_range (0.44, 0.547);" in text
    _, _, pins = parsed(text)
    assert list(pins["D"]["rise_capacitance_range"]) == pytest.approx([0.498, 0.549])
    assert list(pins["D"]["fall_capacitance_range"]) == pytest.approx([0.44, 0.547])
    assert pins["CLK"]["rise_capacitance_range"] is None


def test_ranges_follow_the_capacitance_unit(header):
    picofarads = dataclasses.replace(header, capacitive_load_unit=(1.0, "pf"))
    _, _, pins = parsed(render(picofarads))
    assert list(pins["D"]["rise_capacitance_range"]) == pytest.approx([0.000498, 0.000549])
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
    caps["D"]["states"]["master_closed"] = dict(CLOSED, fall_capacitance="thin")
    with pytest.raises(liberty.LibertyError, match="master_closed fall_capacitance"):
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
        states = {"master_closed": {"rise_capacitance": closed, "fall_capacitance": closed + 0.01,
                                    "capacitance": closed + 0.005},
                  "master_transparent": {"rise_capacitance": closed - 0.08, "fall_capacitance": closed - 0.07,
                                         "capacitance": closed - 0.075}}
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
