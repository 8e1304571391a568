import json
import os
import shutil
import time
from pathlib import Path

import pytest

from ivsyncwindow import cli, kitref

CASES = Path(__file__).resolve().parent / "cases" / "kitref"
RUNS = CASES / "runs"
SIX = RUNS / "signoff" / "tt" / "models" / "reference.tt_0p70v_25c.csv"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"
TT_LIB = Path("libs") / "tt_0p70v_25c" / "DFFHQNx1_ASAP7_75t_R.lib"


@pytest.fixture
def cases(tmp_path):
    copy = tmp_path / "kitref"
    shutil.copytree(CASES, copy)
    return copy


def write_tt_rows(cases, *rows):
    path = cases / "runs" / "signoff" / "tt" / "models" / "reference.tt_0p70v_25c.csv"
    path.write_text("\n".join([HEADER, *rows]) + "\n")


def six_rows(path=SIX):
    return kitref.read_reference(path, "tt_0p70v_25c", "signoff/tt.toml")


def reversed_copy(tmp_path):
    header, *rows = SIX.read_text().splitlines()
    path = tmp_path / "reference.tt_0p70v_25c.csv"
    path.write_text("\n".join([header] + rows[::-1]) + "\n")
    return path


def entry(own, kit=100.0, index="0 0", cell="DFFHQNx1_ASAP7_75t_R", table="cell_rise", corner="tt_0p70v_25c"):
    return kitref.Entry("signoff/tt.toml", corner, cell, "CLK-QN", "rising_edge", table, index, own, kit)


# bins

def test_bin_edges_are_closed_below():
    assert kitref.bin_of(0.0) == 0
    assert kitref.bin_of(4.999) == 0
    assert kitref.bin_of(5.0) == 1
    assert kitref.bin_of(-5.0) == 1
    assert kitref.bin_of(49.999) == 9
    assert kitref.bin_of(50.0) == 10
    assert kitref.bin_of(-400.0) == 10


# six-row case

def test_six_rows_counts_median_and_worst():
    groups = kitref.grouped(six_rows())
    assert list(groups) == [("R", "tt", "delay"), ("R", "tt", "transition")]

    delay = kitref.summarise(groups[("R", "tt", "delay")])
    # errors (105-100)/100 = +5, (188-200)/200 = -6, (80-80)/80 = 0; abs 0 in 0-5, 5 and 6 in 5-10
    assert delay.bins == [1, 2, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    # median of abs 0, 5, 6
    assert delay.median_abs_pct == 5.0
    # -6 is the largest abs error, at cell_rise 0 1
    assert (delay.worst.error_pct, delay.worst.table, delay.worst.index) == (-6.0, "cell_rise", "0 1")

    transition = kitref.summarise(groups[("R", "tt", "transition")])
    # (12-10)/10 = +20 in 20-25, (36-40)/40 = -10 in 10-15, (90-50)/50 = +80 in 50 and above
    assert transition.bins == [0, 0, 1, 0, 1, 0, 0, 0, 0, 0, 1]
    # median of abs 10, 20, 80
    assert transition.median_abs_pct == 20.0
    assert (transition.worst.error_pct, transition.worst.table, transition.worst.index) == (80.0, "rise_transition", "1 1")


def test_six_rows_in_reverse_order_give_the_same_figures(tmp_path):
    forward = {key: kitref.summarise(rows) for key, rows in kitref.grouped(six_rows()).items()}
    backward = {key: kitref.summarise(rows) for key, rows in kitref.grouped(six_rows(reversed_copy(tmp_path))).items()}
    assert forward == backward
    assert backward[("R", "tt", "delay")].worst.error_pct == -6.0


def test_worst_of_unequal_errors_in_both_orders():
    small, large = entry(104.0, index="0 0"), entry(93.0, index="0 1")
    # abs 4 and 7
    assert kitref.summarise([small, large]).worst is large
    assert kitref.summarise([large, small]).worst is large


def test_worst_of_equal_errors_does_not_follow_row_order():
    above, below = entry(107.0, index="3 1"), entry(93.0, index="0 2")
    # +7 and -7; the tie goes to the first index in sorted order
    assert kitref.summarise([above, below]).worst is below
    assert kitref.summarise([below, above]).worst is below


def test_sign_is_project_over_kit():
    # (110-100)/100
    assert entry(110.0).error_pct == 10.0
    # (90-100)/100
    assert entry(90.0).error_pct == -10.0


# grouping

def test_grouping_by_flavour_card_and_quantity(cases):
    collected = kitref.collect(["signoff/cards.toml"], cases / "runs", cases)
    assert collected.problems == []
    groups = kitref.grouped(collected.entries)
    assert {key: [round(item.error_pct, 9) for item in rows] for key, rows in groups.items()} == {
        # (110-100)/100 and (51-50)/50
        ("R", "tt", "delay"): [10.0], ("R", "tt", "transition"): [2.0],
        # (130-100)/100
        ("R", "ff", "delay"): [30.0],
        # (40-50)/50 and (48-50)/50
        ("SL", "tt", "delay"): [-20.0], ("SL", "ff", "transition"): [-4.0],
    }
    assert list(groups) == [("R", "tt", "delay"), ("R", "tt", "transition"), ("R", "ff", "delay"),
                            ("SL", "tt", "delay"), ("SL", "ff", "transition")]
    assert any("rise_constraint" in note for note in collected.notes)


def test_included_corners_and_unlike_kit_corner(cases):
    collected = kitref.collect(["signoff/tt.toml"], cases / "runs", cases)
    assert collected.problems == []
    assert len(collected.entries) == 6
    assert any("tt_0p50v_25c is not compared" in note for note in collected.notes)


def test_name_key_picks_the_run_folder(cases):
    collected = kitref.collect(["signoff/named.toml"], cases / "runs", cases)
    assert collected.problems == []
    assert collected.runs[0].folder == cases / "runs" / "signoff" / "tt"


def test_report_states_bins_sign_and_run(cases):
    collected = kitref.collect(["signoff/tt.toml"], cases / "runs", cases)
    text = kitref.render(collected, ["signoff/tt.toml"], "Not drawn.")
    assert ("| R | tt | delay | 3 | 5.00 | -6.00 | DFFHQNx1_ASAP7_75t_R CLK-QN cell_rise, tt_0p70v_25c, "
            "slew 10 ps, load 23.04 fF |") in text
    assert "| R | tt | transition | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 1 |" in text
    assert "(project - kit) / kit" in text
    assert "| signoff/tt.toml |" in text and "SIGNOFF OPEN" in text
    assert "## Problems" not in text


def test_the_same_entry_from_two_runs_fails(cases):
    collected = kitref.collect(["signoff/tt.toml", "signoff/named.toml"], cases / "runs", cases)
    assert len(collected.problems) == 6
    assert all("is read twice" in problem for problem in collected.problems)


# inputs that must fail

@pytest.mark.parametrize("name, says", [
    ("reference_bad_number.csv", "line 3: own_ps '18.8.0' is not a number"),
    ("reference_no_column.csv", "has no column kit_ps"),
    ("reference_short_line.csv", "line 3 has 6 fields"),
    ("reference_zero_kit.csv", "line 2: kit_ps 0 gives no percent error"),
    ("reference_absent.csv", "is missing"),
    ("reference_binary.csv", "cannot be read as text"),
    ("reference_nul.csv", "holds NUL bytes"),
])
def test_garbled_or_missing_csv_fails_naming_the_file(name, says):
    with pytest.raises(kitref.KitRefError) as failure:
        kitref.read_reference(CASES / name, "tt_0p70v_25c", "signoff/tt.toml")
    assert str(CASES / name) in str(failure.value)
    assert says in str(failure.value)


def test_report_without_its_reference_section_fails():
    with pytest.raises(kitref.KitRefError, match="report_no_reference.json has no checks.reference"):
        kitref.read_run(CASES / "report_no_reference.json")


@pytest.mark.parametrize("config, says", [
    ("signoff/nocsv.toml", "nocsv/models/reference.tt_0p70v_25c.csv is missing"),
    ("signoff/absent.toml", "absent/report.json is missing"),
    ("signoff/mismatch.toml", "is of run 'tt', not 'mismatch'"),
    ("signoff/unlisted.toml", "unlisted/models/reference.tt_0p70v_25c.csv: no rows for flavour SL"),
    ("signoff/nokit.toml", "configuration signoff/nokit.toml not found"),
])
def test_a_run_that_cannot_be_read_is_a_problem(cases, config, says):
    collected = kitref.collect([config], cases / "runs", cases)
    assert len(collected.problems) == 1
    assert says in collected.problems[0]
    assert collected.unread == ([] if config in ("signoff/unlisted.toml", "signoff/nocsv.toml") else [config])


def test_command_writes_the_report_and_exits_non_zero_on_a_problem(cases, monkeypatch, capsys):
    build = cases / "runs"
    monkeypatch.setattr(kitref, "pyplot", lambda: None)
    logged = []
    code = kitref.command(["signoff/tt.toml", "signoff/unlisted.toml"], build, None, logged.append, root=cases)
    assert code == 1
    text = (build / "reports" / "kit_reference.md").read_text()
    assert "no rows for flavour SL" in text
    assert "Not drawn, because matplotlib is not installed" in text
    assert logged[0] == "plots not drawn, because matplotlib is not installed"
    assert "FAILED" in capsys.readouterr().err


@pytest.mark.parametrize("row, code", [("unlisted:liberty:DFFLQNx2_ASAP7_75t_SL/tt_0p70v_25c/present", 0),
                                       ("unlisted:liberty:DFFLQNx2_ASAP7_75t_SL/ff_0p77v_0c/present", 1)])
def test_a_flavour_whose_cells_the_pending_list_leaves_out_is_a_note(cases, monkeypatch, row, code):
    # the row must name the sign-off, the cell and the very corner whose rows are missing
    monkeypatch.setattr(kitref, "pyplot", lambda: None)
    (cases / "signoff" / "pending").write_text(f"{row}  left out of the samples\n")
    build = cases / "runs"
    assert kitref.command(["signoff/unlisted.toml"], build, None, lambda message: None, root=cases) == code
    text = (build / "reports" / "kit_reference.md").read_text()
    assert ("signoff/pending leaves out (DFFLQNx2_ASAP7_75t_SL)" in text) is (code == 0)


def test_command_passes_on_a_complete_run(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(kitref, "pyplot", lambda: None)
    out = tmp_path / "kit_reference.md"
    assert kitref.command(["signoff/cards.toml"], cases / "runs", out, lambda message: None, root=cases) == 0
    assert "| SL | ff | transition | 1 | 4.00 | -4.00 |" in out.read_text()


# staleness by content

@pytest.mark.parametrize("change, says", [
    ("edit", f"{TT_LIB.as_posix()} has changed"),
    ("add", "libs/tt_0p70v_25c/DFFHQNx3_ASAP7_75t_L.lib was not read by the run"),
    ("remove", f"{TT_LIB.as_posix()} is missing now"),
])
def test_run_whose_liberty_differs_from_the_committed_one_is_stale(cases, change, says):
    lib = cases / TT_LIB
    if change == "edit":
        lib.write_text(lib.read_text().replace("51.2", "51.3"))
    elif change == "add":
        shutil.copy(lib, lib.with_name("DFFHQNx3_ASAP7_75t_L.lib"))
    else:
        lib.unlink()
    collected = kitref.collect(["signoff/tt.toml"], cases / "runs", cases)
    assert len(collected.problems) == 1
    assert "tt/report.json is stale" in collected.problems[0] and says in collected.problems[0]
    assert collected.entries == [] and collected.runs == [] and collected.unread == ["signoff/tt.toml"]


def test_same_liberty_with_a_newer_file_time_is_current(cases):
    earlier, later = time.time() - 3600, time.time() + 3600
    os.utime(cases / "runs" / "signoff" / "tt" / "report.json", (earlier, earlier))
    for path in [cases / TT_LIB, cases / "signoff" / "tt.toml", cases / "signoff" / "tt.limits.toml"]:
        os.utime(path, (later, later))
    collected = kitref.collect(["signoff/tt.toml"], cases / "runs", cases)
    assert collected.problems == []
    assert len(collected.entries) == 6


@pytest.mark.parametrize("inputs, says", [
    (None, "records no inputs (the SHA-256 of each file the run read), so whether the run is stale cannot be decided"),
    ({}, "records no inputs"),
    (["libs/tt_0p70v_25c/DFFHQNx1_ASAP7_75t_R.lib"], "inputs is not a table of paths and SHA-256 digests"),
    ({"libs/tt_0p70v_25c/DFFHQNx1_ASAP7_75t_R.lib": "55fa5026"}, "is '55fa5026', not 64 hex digits"),
])
def test_missing_or_garbled_input_record_fails_naming_the_report(cases, inputs, says):
    path = cases / "runs" / "signoff" / "tt" / "report.json"
    report = json.loads(path.read_text())
    if inputs is None:
        del report["inputs"]
    else:
        report["inputs"] = inputs
    path.write_text(json.dumps(report))
    collected = kitref.collect(["signoff/tt.toml"], cases / "runs", cases)
    assert len(collected.problems) == 1
    assert str(path) in collected.problems[0] and says in collected.problems[0]
    assert collected.entries == [] and collected.unread == ["signoff/tt.toml"]


# worst entry by slew and load

@pytest.mark.parametrize("worse", ["0 1", "1 0"])
@pytest.mark.parametrize("flipped", [False, True])
def test_worst_is_named_by_slew_and_load(cases, worse, flipped):
    # the 2 x 2 table runs 10 and 80 ps by 1.44 and 23.04 fF, so every corner names a different point
    errors = {worse: "107", ("1 0" if worse == "0 1" else "0 1"): "96"}
    rows = [f"DFFHQNx1_ASAP7_75t_R,CLK-QN,rising_edge,cell_rise,{index},{own},100" for index, own in errors.items()]
    write_tt_rows(cases, *(rows[::-1] if flipped else rows))
    collected = kitref.collect(["signoff/tt.toml"], cases / "runs", cases)
    assert collected.problems == []
    worst = kitref.summarise(collected.entries).worst
    point = "slew 10 ps, load 23.04 fF" if worse == "0 1" else "slew 80 ps, load 1.44 fF"
    assert (worst.error_pct, worst.place()) == (
        pytest.approx(7.0), f"DFFHQNx1_ASAP7_75t_R CLK-QN cell_rise, tt_0p70v_25c, {point}")


def test_index_outside_the_liberty_table_fails_naming_the_file(cases):
    write_tt_rows(cases, "DFFHQNx1_ASAP7_75t_R,CLK-QN,rising_edge,cell_rise,2 0,107,100")
    collected = kitref.collect(["signoff/tt.toml"], cases / "runs", cases)
    assert len(collected.problems) == 1
    assert "reference.tt_0p70v_25c.csv" in collected.problems[0]
    assert "index 2 0 lies outside the 2 x 2 table" in collected.problems[0]
    assert collected.entries == []


def test_cli_verb_reads_the_default_configurations(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(kitref, "pyplot", lambda: None)
    assert cli.main(["report", "--kit-reference", "--build", str(tmp_path / "build")]) == 1
    text = (tmp_path / "build" / "reports" / "kit_reference.md").read_text()
    for config in kitref.CONFIGS:
        assert f"configuration {config} not found" in text
    assert "Not found or not read: `signoff/tt.toml`, `signoff/ff.toml`, `signoff/ss.toml`" in text


# plots

def test_side_without_samples_fails():
    with pytest.raises(kitref.KitRefError, match="has no samples"):
        kitref.side_series({"latch_to_output_ps": 1.0}, "x.json tt rise data capture side")
    with pytest.raises(kitref.KitRefError, match="is not"):
        kitref.side_series({"samples": [[0.0, 1.0, None]]}, "x.json tt rise data capture side")


def test_plots_are_drawn_into_the_build_folder(cases):
    pytest.importorskip("matplotlib")
    build = cases / "runs"
    assert kitref.command(["signoff/tt.toml"], build, None, lambda message: None, root=cases) == 0
    drawn = sorted(path.name for path in (build / "reports").glob("*.png"))
    assert drawn == ["kit_reference_R_tt.png", "resolving_DFFHQNx1_ASAP7_75t_R_tt_0p70v_25c.png"]
