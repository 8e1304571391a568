import json
import shutil
from pathlib import Path

import pytest

from ivsyncwindow import kit as kits, mapping, timedpath
from ivsyncwindow.mapping import MappingError

CASES = Path(__file__).parent / "cases" / "path"
MAPPED = CASES / "sync2_reset_mapped.v"
CELL = "DFFHQNx1_ASAP7_75t_R"
KNOWN = {CELL, "INVx1_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"}

needs_iverilog = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def summary(compared=122, mismatched=0, unknown=0, toggles=28):
    return {"compared": compared, "mismatched": mismatched, "unknown": unknown, "toggles": toggles}


# designs

def test_each_kind_has_its_design(cells):
    assert mapping.design_for(cells[CELL]).top == "sync2_reset"
    assert mapping.design_for(cells["DFFLQNx2_ASAP7_75t_SL"]).top == "sync2_reset_falling"
    assert mapping.design_for(cells["DHLx1_ASAP7_75t_L"]).top == "latch_pair"
    gate = mapping.design_for(cells["ICGx1_ASAP7_75t_SL"])
    assert gate.top == "gated_bank" and gate.kit_flops
    for design in (mapping.FLIP_FLOP_RISE, mapping.FLIP_FLOP_FALL, mapping.LATCH_HIGH, mapping.CLOCK_GATE):
        assert design.rtl.is_file()


def test_latch_warnings_pass_only_for_the_latch_design():
    warning = ("Warning: Latch inferred for signal `\\latch_pair.\\first' from process "
               "`\\latch_pair.$proc$latch_pair.v:12$1': $auto$proc_dlatch.cc:547:proc_dlatch$24")
    assert mapping.unexpected([warning], mapping.LATCH_HIGH) == []
    assert mapping.unexpected([warning], mapping.FLIP_FLOP_RISE) == [warning]
    other = warning.replace("first", "dout")
    assert mapping.unexpected([other], mapping.LATCH_HIGH) == [other]


# cells of the mapped netlist

def test_statistics_of_the_mapped_synchronizer():
    counts = mapping.read_stat(CASES / "sync2_reset_stat.json", "sync2_reset")
    assert mapping.check_cells(counts, mapping.FLIP_FLOP_RISE, CELL, KNOWN, "stat") == counts


def test_cell_outside_the_libraries_fails():
    counts = {CELL: 2, "INVx1_ASAP7_75t_R": 2, "$_NOR_": 2}
    with pytest.raises(MappingError, match=r"stat: cells left unmapped.*\$_NOR_"):
        mapping.check_cells(counts, mapping.FLIP_FLOP_RISE, CELL, KNOWN, "stat")


@pytest.mark.parametrize("count", [1, 3])
def test_cell_under_test_count_just_off_fails(count):
    with pytest.raises(MappingError, match=f"{count} {CELL}, not 2"):
        mapping.check_cells({CELL: count}, mapping.FLIP_FLOP_RISE, CELL, KNOWN, "stat")


@pytest.mark.parametrize("text", ["", "{", '{"modules": {}}', '{"modules": {"\\\\sync2_reset": {"num_cells_by_type": {"A": "2"}}}}'])
def test_garbled_statistics_fail_by_name(tmp_path, text):
    path = tmp_path / "stat.json"
    path.write_text(text)
    with pytest.raises(MappingError, match="stat.json are garbled"):
        mapping.read_stat(path, "sync2_reset")


def test_missing_statistics_fail_by_name(tmp_path):
    with pytest.raises(MappingError, match="stat.json are missing"):
        mapping.read_stat(tmp_path / "stat.json", "sync2_reset")


def test_library_cells_are_read_from_liberty():
    names = mapping.library_cells([Path(__file__).parents[1] / "libs" / "tt_0p70v_25c" / f"{CELL}.lib"])
    assert names == {CELL}


# stimulus and verdict

def test_stimulus_is_fixed_and_starts_in_reset():
    rows = mapping.stimulus(mapping.CLOCK_GATE)
    assert rows == mapping.stimulus(mapping.CLOCK_GATE)
    assert [row["rst"] for row in rows[:mapping.RESET_CYCLES]] == [1] * mapping.RESET_CYCLES
    assert all(0 <= row["din"] < 16 for row in rows)
    assert len({row["din"] for row in rows}) > 8


def test_verdict_passes_a_clean_summary():
    assert mapping.judge(summary(), 122, "run") == summary()


@pytest.mark.parametrize("changed, message", [
    (dict(mismatched=1), "differs from the RTL at 1 of 122"),
    (dict(unknown=1), "unknown at 1 comparisons"),
    (dict(toggles=mapping.LEAST_TOGGLES - 1), "fewer than 4"),
    (dict(compared=121), "121 comparisons, not 122"),
])
def test_verdict_fails_just_past_each_limit(changed, message):
    with pytest.raises(MappingError, match=message):
        mapping.judge(summary(**changed), 122, "run")


def test_toggles_at_the_limit_pass():
    assert mapping.judge(summary(toggles=mapping.LEAST_TOGGLES), 122, "run")


@pytest.mark.parametrize("text", ["", "equivalence compared 3 mismatched 0 unknown 0\n",
                                  "equivalence compared 1 mismatched 0 unknown 0 toggles 9\n" * 2])
def test_simulation_output_without_one_summary_fails(text):
    with pytest.raises(MappingError, match="run: .*equivalence summary"):
        mapping.read_result(text, "run")


# equivalence by simulation

def kit_models(tmp_path):
    return mapping.flavour_models(kits.open_kit(), "R", tmp_path)


@needs_iverilog
def test_mapped_synchronizer_equals_its_rtl(tmp_path):
    result = mapping.equivalence(mapping.FLIP_FLOP_RISE, MAPPED, kit_models(tmp_path), tmp_path, timedpath.run_tool)
    assert result["mismatched"] == 0 and result["compared"] == 2 * (mapping.CYCLES - 1 - mapping.RESET_CYCLES)


@needs_iverilog
def test_netlist_with_two_nor_inputs_swapped_fails(tmp_path):
    # the reset input of one NOR2 and the inverted data input of the other trade places
    text = MAPPED.read_text()
    swapped = text.replace(".B(rst),\n    .Y(_02_)", ".B(_04_),\n    .Y(_02_)").replace(
        ".B(_04_),\n    .Y(_03_)", ".B(rst),\n    .Y(_03_)")
    assert swapped.count("rst") == text.count("rst")
    netlist = tmp_path / "swapped.v"
    netlist.write_text(swapped)
    with pytest.raises(MappingError, match="swapped.v: the mapped netlist differs from the RTL"):
        mapping.equivalence(mapping.FLIP_FLOP_RISE, netlist, kit_models(tmp_path), tmp_path, timedpath.run_tool)


def test_missing_netlist_fails_by_name(tmp_path):
    with pytest.raises(MappingError, match="nothing.v is missing"):
        mapping.equivalence(mapping.FLIP_FLOP_RISE, tmp_path / "nothing.v", [], tmp_path, timedpath.run_tool)


def test_flavour_models_carry_the_flavour_names(tmp_path):
    models = mapping.flavour_models(kits.open_kit(), "SL", tmp_path)
    text = "".join(model.read_text() for model in models)
    assert "module DFFLQNx2_ASAP7_75t_SL" in text and "_ASAP7_75t_R " not in text


def test_missing_kit_library_fails_by_name(tmp_path):
    with pytest.raises(MappingError, match="nokit.lib.gz is missing"):
        mapping.unpack(tmp_path / "nokit.lib.gz", tmp_path)


def test_garbled_kit_library_fails_by_name(tmp_path):
    path = tmp_path / "cut.lib.gz"
    path.write_bytes(b"\x1f\x8b\x08\x00garbled")
    with pytest.raises(MappingError, match="cut.lib.gz does not unpack"):
        mapping.unpack(path, tmp_path)


@needs_iverilog
def test_clock_gate_bank_maps_and_matches_its_rtl(tmp_path, cells):
    # no clock gate is written yet, so the kit's sequential library stands in for its Liberty here
    kit = kits.open_kit()
    design = mapping.design_for(cells["ICGx1_ASAP7_75t_SL"])
    stand_in = kit.header_file("SL", "tt")
    logic = mapping.logic_libraries(kit, "SL", "tt", tmp_path)
    mapped = mapping.map_design(design, stand_in, logic, stand_in, tmp_path, timedpath.run_tool)
    counts = mapping.read_stat(mapped["stat"], design.top)
    mapping.check_cells(counts, design, "ICGx1_ASAP7_75t_SL", mapping.library_cells([stand_in, *logic]), "bank")
    assert sum(count for name, count in counts.items() if name.startswith("DFF")) == 4
    result = mapping.equivalence(design, mapped["netlist"], mapping.flavour_models(kit, "SL", tmp_path), tmp_path,
                                 timedpath.run_tool)
    assert result["mismatched"] == 0
