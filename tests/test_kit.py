import re
from pathlib import Path

import pytest

from ivsyncwindow import kit as kitlib, testbench
from ivsyncwindow.kit import CornerError, KitError, NetlistMismatch

CASES = Path(__file__).parent / "cases" / "kit"
CONFIG = Path(__file__).parent / "cases" / "config"
FLOP = "DFFHQNx1_ASAP7_75t_R"


# corners

@pytest.mark.parametrize("card, vdd, temp", [
    ("tt", 0.70, 125.0),
    ("tt", 0.70, -40.0),
    ("tt", 0.70, 25.0),
    ("tt", 0.40, 25.0),
])
def test_corner_at_each_limit_is_accepted(card, vdd, temp):
    corner = kitlib.make_corner(card, vdd, temp, 0.70)
    assert (corner.vdd, corner.temp) == (vdd, temp)


@pytest.mark.parametrize("vdd, temp, words", [
    (0.70, 125.1, "temperature 125.1 C"),
    (0.70, -40.1, "temperature -40.1 C"),
    (0.701, 25.0, "supply 0.701 V is above"),
    (0.0, 25.0, "not positive"),
])
def test_corner_just_past_each_limit_is_rejected(vdd, temp, words):
    with pytest.raises(CornerError, match=words) as error:
        kitlib.make_corner("tt", vdd, temp, 0.70)
    assert kitlib.corner_name("tt", vdd, temp) in str(error.value)


def test_unknown_card_is_rejected():
    with pytest.raises(CornerError, match="card 'xx'"):
        kitlib.make_corner("xx", 0.70, 25.0, 0.70)


@pytest.mark.parametrize("card, vdd, temp, name", [
    ("tt", 0.70, 25, "tt_0p70v_25c"),
    ("tt", 0.45, -40, "tt_0p45v_m40c"),
    ("ff", 0.77, 0, "ff_0p77v_0c"),
    ("ss", 0.63, 100, "ss_0p63v_100c"),
    ("tt", 0.50, 125, "tt_0p50v_125c"),
    ("tt", 0.405, 25, "tt_0p405v_25c"),
])
def test_corner_name(card, vdd, temp, name):
    assert kitlib.corner_name(card, vdd, temp) == name


def test_configured_corners_load(kit):
    corners = kitlib.load_corners(kitlib.PROJECT_ROOT / "config" / "corners.toml", kit)
    assert [c.name for c in corners] == [kitlib.corner_name(c.card, c.vdd, c.temp) for c in corners]


# kit and header

def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        kitlib.open_kit("nokit")


def test_missing_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    with pytest.raises(KitError, match="is missing"):
        kitlib.open_kit()


def test_real_header(kit):
    header = kitlib.read_header(kit.header_file("R", "tt"))
    assert header.nom_voltage == 0.7
    assert header.nom_temperature == 25.0
    assert header.time_unit == "1ps"
    assert kitlib.time_scale(header.time_unit) == 1e-12
    assert header.capacitive_load_unit == (1.0, "ff")
    for key, value in header.thresholds.items():
        expected = 50.0 if "input" in key or "output" in key else 10.0 if "lower" in key else 90.0
        assert value == expected, key
    assert header.delay_index_1 == [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert header.delay_index_2 == [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def test_small_header_reads():
    header = kitlib.read_header(CASES / "header_good.lib")
    assert (header.nom_voltage, header.nom_temperature) == (0.65, 30.0)
    assert header.delay_index_2[-1] == 3.5


@pytest.mark.parametrize("case, words", [
    ("header_no_nom_voltage.lib", "nom_voltage is missing"),
    ("header_nom_voltage_text.lib", "nom_voltage = 'high' is garbled"),
    ("header_no_colon.lib", "does not parse"),
    ("header_load_unit_text.lib", "capacitive_load_unit .* is garbled"),
    ("header_index_text.lib", "index_1 is missing or garbled"),
    ("header_index_short.lib", "index_2 has 6 values"),
    ("header_no_template.lib", "delay_template_7x7 is missing"),
    ("header_truncated.lib", "no library group"),
    ("header_absent.lib", "is missing"),
])
def test_garbled_header_fails_by_name(case, words):
    with pytest.raises(KitError, match=words):
        kitlib.read_header(CASES / case)


def test_garbled_time_unit():
    with pytest.raises(KitError, match="not understood"):
        kitlib.time_scale("1 furlong")


# netlist preparation

@pytest.fixture(scope="module")
def prepared(kit):
    return kitlib.prepare_cell(kit, FLOP)


@pytest.fixture
def prepared_file(kit, tmp_path):
    return kitlib.write_prepared(kit, FLOP, tmp_path)


def edit_device(path, device, old, new):
    lines = path.read_text().splitlines()
    hits = [i for i, line in enumerate(lines) if line.split()[:1] == [f"N{device}"]]
    assert len(hits) == 1
    assert old in lines[hits[0]]
    lines[hits[0]] = lines[hits[0]].replace(old, new)
    path.write_text("\n".join(lines) + "\n")


def test_prepared_devices(prepared):
    assert len(prepared.devices) == 24
    assert sorted(prepared.devices) == sorted(f"M{i}" for i in range(24))
    device_lines = [line for line in prepared.text.splitlines() if re.match(r"[MmNn]M?\d", line)]
    assert len(device_lines) == 24
    assert all(line.startswith("NM") for line in device_lines)
    assert not re.search(r"\bW=", prepared.text, re.I)
    assert "$" not in prepared.text
    assert prepared.text.startswith("*")


def test_prepared_matches_kit(kit, prepared, prepared_file):
    kitlib.compare_devices(kitlib.kit_devices(kit, FLOP), prepared.devices, FLOP)
    kitlib.check_prepared(kit, FLOP, prepared_file)


@pytest.mark.parametrize("device, old, new", [
    ("M5", "L=2e-08", "L=4e-08"),
    ("M5", "L=2e-08", "L=2.0001e-08"),
    ("M17", "L=2e-08", "L=1.9999e-08"),
    ("M2", "nfin=3", "nfin=2"),
    ("M2", "nfin=3", "nfin=3.5"),
    ("M4", "nmos_rvt", "nmos_lvt"),
    ("M3", "N_M3_d N_M3_g N_M3_s", "N_M3_s N_M3_g N_M3_d"),
    ("M6", "nfin=1", "nfin=1 m=2"),
])
def test_changed_device_is_named(kit, prepared_file, device, old, new):
    edit_device(prepared_file, device, old, new)
    with pytest.raises(NetlistMismatch, match=rf"\b{device} differs"):
        kitlib.check_prepared(kit, FLOP, prepared_file)


def test_missing_device_is_named(kit, prepared_file):
    lines = [line for line in prepared_file.read_text().splitlines() if not line.startswith("NM7 ")]
    prepared_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(NetlistMismatch, match=r"\bM7 is missing"):
        kitlib.check_prepared(kit, FLOP, prepared_file)


def test_extra_device_is_named(kit, prepared_file):
    text = prepared_file.read_text().replace(
        "NM0 ", "NM24 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=1\nNM0 ", 1)
    prepared_file.write_text(text)
    with pytest.raises(NetlistMismatch, match=r"\bM24 is not in the kit"):
        kitlib.check_prepared(kit, FLOP, prepared_file)


def test_garbled_device_is_named(kit, prepared_file):
    edit_device(prepared_file, "M9", "nfin=1", "nfin=one")
    with pytest.raises(KitError, match=r"device M9: number 'one' is garbled"):
        kitlib.check_prepared(kit, FLOP, prepared_file)


def test_missing_prepared_netlist_fails(kit, tmp_path):
    with pytest.raises(KitError, match="prepared netlist .* is missing"):
        kitlib.check_prepared(kit, FLOP, tmp_path / "netlists" / "R" / f"{FLOP}.sp")


def test_missing_kit_netlist_fails(kit, tmp_path):
    elsewhere = kitlib.Kit(kit.name, tmp_path, kit.platform)
    with pytest.raises(KitError, match="kit netlist .* is missing"):
        kitlib.kit_devices(elsewhere, FLOP)


def test_unknown_cell_fails(kit):
    with pytest.raises(KitError, match="not in the kit netlist"):
        kitlib.prepare_cell(kit, "NOCELLx1_ASAP7_75t_R")
    with pytest.raises(KitError, match="no ASAP7 flavour suffix"):
        kitlib.flavour_of("DFFHQNx1")


def test_cell_area(kit):
    assert kitlib.cell_area(kit, FLOP) == 0.2916


def test_unset_kit_variable_fails_by_name(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(kitlib.KitError, match="FLOW_HOME"):
        kitlib.open_kit()


# configuration files

def fails_naming(path, words=""):
    return pytest.raises(KitError, match=re.escape(str(path)) + ".*" + words)


@pytest.mark.parametrize("case, words", [
    ("cells_garbled.toml", "does not parse"),
    ("corners_garbled.toml", "does not parse"),
    ("settings_garbled.toml", "does not parse"),
    ("ci_sample_garbled.toml", "does not parse"),
    ("settings_not_utf8.toml", "does not parse"),
    ("absent.toml", "is missing"),
])
def test_garbled_toml_fails_by_name(case, words):
    with fails_naming(CONFIG / case, words):
        kitlib.read_toml(CONFIG / case)


def test_configured_files_read():
    for name in ("cells", "corners", "settings", "ci_sample"):
        assert kitlib.read_toml(kitlib.PROJECT_ROOT / "config" / f"{name}.toml")


def test_folder_in_place_of_toml_fails_by_name(tmp_path):
    with fails_naming(tmp_path, "cannot be read"):
        kitlib.read_toml(tmp_path)


@pytest.mark.parametrize("case, words", [
    ("corners_garbled.toml", "does not parse"),
    ("absent.toml", "is missing"),
    ("corners_no_vdd.toml", "corner tt_0p70v_25c has no vdd"),
    ("corners_vdd_text.toml", "corner tt_0p70v_25c: vdd = '0.70' is not a number"),
    ("corners_unknown_card.toml", "corner xx_0p70v_25c: card 'xx'"),
    ("corners_too_hot.toml", "corner tt_0p70v_125c: temperature 125.1 C"),
    ("corners_wrong_supply.toml", "corner tt_0p60v_25c: its card, supply and temperature make tt_0p50v_25c"),
    ("corners_wrong_card.toml", "corner ff_0p50v_25c: its card, supply and temperature make tt_0p50v_25c"),
    ("corners_wrong_temp.toml", "corner tt_0p50v_0c: its card, supply and temperature make tt_0p50v_25c"),
    ("corners_twice.toml", "corner tt_0p50v_25c is listed twice"),
])
def test_garbled_corners_fail_by_name(kit, case, words):
    with fails_naming(CONFIG / case, words):
        kitlib.load_corners(CONFIG / case, kit)


@pytest.mark.parametrize("case, words", [
    ("settings_garbled.toml", "does not parse"),
    ("absent.toml", "is missing"),
])
def test_garbled_settings_fail_by_name(case, words):
    with fails_naming(CONFIG / case, words):
        testbench.load_settings(CONFIG / case)


def test_corners_named_for_their_card_supply_and_temperature_load(kit):
    corners = kitlib.load_corners(CONFIG / "corners_named_right.toml", kit)
    assert [(c.name, c.card, c.vdd, c.temp) for c in corners] == [("tt_0p45v_m40c", "tt", 0.45, -40.0),
                                                                   ("ff_0p45v_125c", "ff", 0.45, 125.0)]
