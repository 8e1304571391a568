import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ivsyncwindow import cli, decks, timedpath
from ivsyncwindow.kit import PROJECT_ROOT, Corner
from ivsyncwindow.timedpath import PathError

CASES = Path(__file__).parent / "cases" / "path"
CELL = "DFFHQNx1_ASAP7_75t_R"
SAMPLE = PROJECT_ROOT / "libs" / "tt_0p70v_25c" / f"{CELL}.lib"
PINS = {"clock": "CLK", "data": "D", "output": "QN"}
PATH = ["_1_/CLK", "_1_/QN", "_2_/D"]


def row(error, transition="rise", corner="tt_0p70v_25c", path_type="max"):
    return {"corner": corner, "path_type": path_type, "transition": transition, "sta_ps": 100 + error,
            "ngspice_ps": 100.0, "error_pct": error}


# error and gate

def test_error_is_signed_and_relative_to_ngspice():
    assert timedpath.error_percent(55.0, 50.0) == pytest.approx(10.0)
    assert timedpath.error_percent(45.0, 50.0) == pytest.approx(-10.0)


@pytest.mark.parametrize("spice", [0.0, -1.0, float("nan")])
def test_error_against_an_unusable_ngspice_figure_fails(spice):
    with pytest.raises(PathError):
        timedpath.error_percent(50.0, spice)


@pytest.mark.parametrize("sta, missed", [(109.99, False), (110.01, True), (90.01, False), (89.99, True)])
def test_gate_just_inside_and_just_past_ten_percent(sta, missed):
    rows = [dict(row(0.0), sta_ps=sta, error_pct=timedpath.error_percent(sta, 100.0))]
    assert bool(timedpath.misses(rows)) is missed


def test_gate_fails_a_figure_that_is_not_a_number():
    assert timedpath.misses([row(float("nan"))])


@pytest.mark.parametrize("first, second", [(2.0, -3.0), (-3.0, 2.0)])
def test_worst_is_the_largest_magnitude_in_either_order(first, second):
    rows = [row(first, "rise"), row(second, "fall")]
    assert timedpath.worst(rows)["error_pct"] == -3.0
    assert timedpath.worst(list(reversed(rows)))["error_pct"] == -3.0


# OpenSTA report

def test_captured_report_gives_both_arrivals_of_both_path_types():
    text = (CASES / "sta_report.log").read_text()
    arrivals = timedpath.parse_report(text, PATH, 20.0, "sta_report.log")
    assert arrivals == {"max": {"rise": 52.1525, "fall": 51.3587}, "min": {"rise": 51.8206, "fall": 50.545}}


def test_captured_report_of_a_falling_edge_flop_is_timed_from_its_edge(cells):
    text = (CASES / "sta_report_falling.log").read_text()
    launch = timedpath.launch_for(cells["DFFLQNx2_ASAP7_75t_SL"], 600.0)
    assert launch == timedpath.Launch("falling edge-triggered flip-flop", "v", 300.0)
    arrivals = timedpath.parse_report(text, PATH, 20.0, "sta_report_falling.log", launch)
    assert arrivals["max"]["rise"] == pytest.approx(38.976)
    assert arrivals["min"]["fall"] == pytest.approx(39.2685)


def test_falling_edge_report_read_as_a_rising_flop_fails(cells):
    text = (CASES / "sta_report_falling.log").read_text()
    with pytest.raises(PathError, match="startpoint _1_, a rising edge-triggered flip-flop"):
        timedpath.parse_report(text, PATH, 20.0, "sta_report_falling.log")
    launch = timedpath.Launch("falling edge-triggered flip-flop", "v", 0.0)
    with pytest.raises(PathError, match="not v at the ideal edge 0"):
        timedpath.parse_report(text, PATH, 20.0, "sta_report_falling.log", launch)


def test_captured_report_of_a_latch_path(cells):
    text = (CASES / "sta_report_latch.log").read_text()
    launch = timedpath.launch_for(cells["DHLx1_ASAP7_75t_L"], 600.0)
    assert launch.description == "positive level-sensitive latch" and launch.time == 0.0
    arrivals = timedpath.parse_report(text, ["_4_/CLK", "_4_/Q", "_5_/D"], 20.0, "sta_report_latch.log", launch)
    assert arrivals["max"] == {"rise": 31.8898, "fall": 29.7039}
    assert arrivals["min"] == {"rise": 31.6865, "fall": 29.2309}


def test_clock_gate_has_no_timed_path_yet(cells):
    with pytest.raises(PathError, match="no timed path is built for the clock-gate kind"):
        timedpath.launch_for(cells["ICGx1_ASAP7_75t_SL"], 600.0)


def test_garbled_report_fails_naming_it():
    text = (CASES / "sta_report_garbled.log").read_text()
    with pytest.raises(PathError, match="sta_report_garbled.log.*data arrival time"):
        timedpath.parse_report(text, PATH, 20.0, "sta_report_garbled.log")


def test_report_without_its_fall_section_fails():
    text = (CASES / "sta_report.log").read_text().split("sync2 arrival min fall")[0]
    with pytest.raises(PathError, match="no min fall section"):
        timedpath.parse_report(text, PATH, 20.0, "cut")


@pytest.mark.parametrize("change", [("20.0000    0.0000    0.0000 ^", "10.0000    0.0000    0.0000 ^"),
                                    ("^ _2_/D", "v _2_/D"),
                                    ("^ _1_/QN", "v _1_/QN"),
                                    ("^ _1_/CLK", "v _1_/CLK"),
                                    ("^ _2_/D (", "^ _3_/D ("),
                                    ("Startpoint: _1_", "Startpoint: _9_"),
                                    ("Path Type: max", "Path Type: min")])
def test_report_of_another_clock_edge_or_path_fails(change):
    text = (CASES / "sta_report.log").read_text().replace(*change, 1)
    with pytest.raises(PathError):
        timedpath.parse_report(text, PATH, 20.0, "changed")


def test_report_with_a_warning_fails():
    text = "Warning 363: sync2.tcl line 1, pin '_2_/D' not found.\n" + (CASES / "sta_report.log").read_text()
    with pytest.raises(PathError, match="Warning 363"):
        timedpath.parse_report(text, PATH, 20.0, "warned")


# Yosys result

def test_mapped_netlist_is_qn_into_d():
    first, second = timedpath.check_netlist(CASES / "sync2_mapped.v", CELL, PINS)
    assert (first.name, second.name) == ("_1_", "_2_")
    assert second.pins["D"] == first.pins["QN"]


def test_latch_design_chain_is_found_among_kit_gates():
    pins = {"clock": "CLK", "data": "D", "output": "Q"}
    first, second = timedpath.check_netlist(CASES / "latch_pair_mapped.v", "DHLx1_ASAP7_75t_L", pins, pure=False)
    assert (first.name, second.name) == ("_4_", "_5_")
    with pytest.raises(PathError, match="cells left unmapped or unknown"):
        timedpath.check_netlist(CASES / "latch_pair_mapped.v", "DHLx1_ASAP7_75t_L", pins)


def test_latch_design_with_a_gate_between_the_latches_fails(tmp_path):
    text = (CASES / "latch_pair_mapped.v").read_text().replace(".D(first),", ".D(_0_),")
    (tmp_path / "broken.v").write_text(text)
    pins = {"clock": "CLK", "data": "D", "output": "Q"}
    with pytest.raises(PathError, match="0 cells take the other's Q on D"):
        timedpath.check_netlist(tmp_path / "broken.v", "DHLx1_ASAP7_75t_L", pins, pure=False)


def test_netlist_with_an_unmapped_cell_fails():
    with pytest.raises(PathError, match=r"sync2_unmapped.v.*\$_NOT_"):
        timedpath.check_netlist(CASES / "sync2_unmapped.v", CELL, PINS)


def test_statistics_with_an_unmapped_cell_fail():
    with pytest.raises(PathError, match=r"sync2_unmapped_stat.json.*\$_NOT_"):
        timedpath.check_stat(CASES / "sync2_unmapped_stat.json", CELL)


def test_netlist_with_inverter_logic_left_as_an_expression_fails(tmp_path):
    text = (CASES / "sync2_mapped.v").read_text().replace("wire _0_;", "wire _0_;\n  wire n;\n  assign n = ~_0_;")
    (tmp_path / "expr.v").write_text(text)
    with pytest.raises(PathError, match="expr.v: logic left unmapped"):
        timedpath.check_netlist(tmp_path / "expr.v", CELL, PINS)


def test_netlist_with_a_third_flop_fails(tmp_path):
    text = (CASES / "sync2_mapped.v").read_text()
    extra = "  DFFHQNx1_ASAP7_75t_R _3_ (\n    .CLK(clk),\n    .D(din),\n    .QN(_0_)\n  );\nendmodule"
    (tmp_path / "three.v").write_text(text.replace("endmodule", extra))
    with pytest.raises(PathError, match="three.v"):
        timedpath.check_netlist(tmp_path / "three.v", CELL, PINS)


# Liberty and tools

def test_missing_liberty_fails_by_name(tmp_path):
    with pytest.raises(PathError, match=f"{tmp_path}/nothing.lib is missing"):
        timedpath.read_library(tmp_path / "nothing.lib", CELL)


def test_garbled_liberty_fails_by_name(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(SAMPLE.read_text()[:3000])
    with pytest.raises(PathError, match="cut.lib"):
        timedpath.read_library(path, CELL)


def test_path_verb_names_the_missing_liberty(tmp_path, capsys):
    code = cli.main(["path", "--build", str(tmp_path), "--lib", str(tmp_path / "lib"),
                     "--cells", CELL, "--corners", "tt_0p70v_25c"])
    assert code != 0
    assert f"{tmp_path}/lib/tt_0p70v_25c/{CELL}.lib is missing" in capsys.readouterr().err
    assert not (tmp_path / "path" / f"{CELL}.json").exists()


@pytest.mark.parametrize("name", ["yosys", "sta"])
def test_missing_tool_fails(name, tmp_path, monkeypatch):
    monkeypatch.setattr(timedpath.shutil, "which", lambda tool: None if tool == name else f"/usr/bin/{tool}")
    with pytest.raises(PathError, match=f"{name} is not installed"):
        timedpath.tool(name)


def test_path_verb_fails_without_yosys(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(timedpath.shutil, "which", lambda tool: None if tool == "yosys" else f"/usr/bin/{tool}")
    code = cli.main(["path", "--build", str(tmp_path), "--lib", str(PROJECT_ROOT / "libs"),
                     "--cells", CELL, "--corners", "tt_0p70v_25c"])
    assert code != 0
    assert "yosys is not installed" in capsys.readouterr().err


def test_path_verb_fails_a_miss_by_name(tmp_path, monkeypatch, capsys):
    def measured(args, kit, cell, corner, settings, simulator, netlist):
        rows = [row(2.0, "rise", corner.name), row(10.5, "fall", corner.name, "min")]
        return rows, {"rows": rows}

    monkeypatch.setattr(timedpath, "corner_path", measured)
    code = cli.main(["path", "--build", str(tmp_path), "--cells", CELL, "--corners", "tt_0p50v_25c"])
    assert code == 1
    assert f"FAILED {CELL} tt_0p50v_25c min fall at D2" in capsys.readouterr().err
    written = json.loads((tmp_path / "path" / f"{CELL}.json").read_text())
    assert [miss["transition"] for miss in written["misses"]] == ["fall"]
    assert written["worst"]["error_pct"] == 10.5


# ngspice deck

def test_deck_chains_the_two_cells_and_times_from_the_clock(cells):
    library = timedpath.read_library(SAMPLE, CELL)
    corner = Corner("tt_0p70v_25c", "tt", 0.7, 25.0)
    bench = timedpath.PathBench(cells[CELL], corner, library, Path("/kit/cell.sp"), Path("/kit/card.pm"),
                                ["VSS", "VDD", "CLK", "D", "QN"], 20e-12, 20e-12, 300e-12, 0.5e-12, "reltol=1e-3")
    text, names, rows = bench.deck()
    assert "X1 vss vdd clk d1 d2 " in text and "X2 vss vdd clk d2 q2 " in text
    assert " uic" in text and ".option klu" in text
    assert "PWL(0.000000e+00 0 3.000000e-10 0 3.250000e-10 0.7 " in text
    assert [r["edge"] for r in rows] == ["fall", "rise"]
    assert all(r["level"] == pytest.approx(0.35) and r["clock_level"] == pytest.approx(0.35) for r in rows)
    values = {"arrival_fall": 50e-12, "before_fall": 0.7, "after_fall": 0.0,
              "arrival_rise": 51e-12, "before_rise": 0.0, "after_rise": 0.7}
    assert set(names) == set(values)
    assert bench.arrivals(values, rows) == {"fall": 50e-12, "rise": 51e-12}
    with pytest.raises(PathError, match="after_rise"):
        bench.arrivals(dict(values, after_rise=0.3), rows)


def test_ramp_follows_the_library_thresholds():
    library = timedpath.read_library(SAMPLE, CELL)
    assert library.ramp(20e-12, "rise") == pytest.approx(decks.ramp_time(20e-12, 0.1, 0.9))


# hand check of the OpenSTA arrival against the written tables

def first_row_by_hand(library, table, capacitance):
    """The table's 20 ps row straight-line extended from its two lightest loads, as OpenSTA extends below the grid."""
    cell = library.get_groups("cell")[0]
    pin = next(p for p in cell.get_groups("pin") if str(p.args[0]) == "QN")
    group = pin.get_groups("timing")[0].get_groups(table)[0]
    slews = [float(v) for v in group.get_array("index_1").flatten()]
    loads = [float(v) for v in group.get_array("index_2").flatten()]
    values = group.get_array("values")
    row = values[slews.index(20.0)]
    slope = (row[1] - row[0]) / (loads[1] - loads[0])
    return row[0] + slope * (capacitance - loads[0])


def test_sta_arrival_matches_the_written_table_by_hand(tmp_path):
    mapping = timedpath.map_design(SAMPLE, tmp_path)
    first, second = timedpath.check_netlist(mapping["netlist"], CELL, PINS)
    path = [f"{first.name}/CLK", f"{first.name}/QN", f"{second.name}/D"]
    timing = timedpath.run_sta(SAMPLE, mapping["netlist"], "sync2", path[0], path[-1], 600.0, 20.0, tmp_path)
    arrivals = timedpath.parse_report(timing["text"], path, 20.0, timing["log"])

    # max paths take each edge's capacitance, min paths the lower end of its range
    library = parse_liberty(SAMPLE.read_text())
    cell = library.get_groups("cell")[0]
    data = next(p for p in cell.get_groups("pin") if str(p.args[0]) == "D")
    loads = {"max": {edge: float(data.get(f"{edge}_capacitance")) for edge in ("rise", "fall")},
             "min": {edge: min(float(value) for value in data.get(f"{edge}_capacitance_range")) for edge in ("rise", "fall")}}
    assert loads["min"]["fall"] < loads["max"]["fall"] - 0.05
    for path_type in ("max", "min"):
        expected = {edge: first_row_by_hand(library, f"cell_{edge}", loads[path_type][edge]) for edge in ("rise", "fall")}
        assert abs(expected["rise"] - expected["fall"]) > 0.5
        for edge in ("rise", "fall"):
            assert arrivals[path_type][edge] == pytest.approx(expected[edge], abs=0.01)


# committed samples

def test_written_libraries_group_cells_by_their_corners(tmp_path):
    for corner, cell in [("tt_0p70v_25c", "A"), ("ff_0p77v_0c", "A"), ("tt_0p70v_25c", "B"), ("ff_0p77v_0c", "B"),
                         ("tt_0p50v_25c", "A")]:
        (tmp_path / corner).mkdir(exist_ok=True)
        (tmp_path / corner / f"{cell}.lib").write_text("")
    (tmp_path / "tt_0p70v_25c" / "left_out.json").write_text("{}")
    groups = cli.written_libraries(tmp_path)
    assert sorted((sorted(names), sorted(corners)) for names, corners in groups) == [
        (["A"], ["ff_0p77v_0c", "tt_0p50v_25c", "tt_0p70v_25c"]), (["B"], ["ff_0p77v_0c", "tt_0p70v_25c"])]


def test_written_libraries_of_a_missing_or_empty_folder_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="nothing is missing"):
        cli.written_libraries(tmp_path / "nothing")
    with pytest.raises(FileNotFoundError, match="holds no"):
        cli.written_libraries(tmp_path)


def test_written_refuses_a_cell_list(tmp_path):
    with pytest.raises(SystemExit, match="--written takes its cells"):
        cli.main(["path", "--written", "--lib", str(PROJECT_ROOT / "libs"), "--build", str(tmp_path), "--cells", CELL])


def test_every_committed_sample_is_a_known_cell_and_corner():
    groups = cli.written_libraries(PROJECT_ROOT / "libs")
    names = {name for group, _ in groups for name in group}
    assert "DHLx1_ASAP7_75t_L" in names and "DFFLQNx2_ASAP7_75t_SL" in names


@pytest.mark.parametrize("longest, phase", [(120e-12, 300e-12), (119.9e-12, 300e-12), (120.1e-12, 400e-12),
                                            (319e-12, 800e-12)])
def test_path_phase_grows_in_whole_steps_past_forty_percent(longest, phase):
    assert timedpath.path_phase(300e-12, longest) == pytest.approx(phase)


def test_path_phase_of_an_unusable_arrival_fails():
    with pytest.raises(PathError, match="not positive"):
        timedpath.path_phase(300e-12, float("nan"))
