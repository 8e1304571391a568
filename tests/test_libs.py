import math
from pathlib import Path

import pytest

from liberty.parser import parse_liberty

from ivsyncwindow import cells as celllib, kit as kitlib, recovery, testbench
from ivsyncwindow.interp import bilinear
from ivsyncwindow.playback import read_liberty_constants
from ivsyncwindow.pool import Simulator
from ivsyncwindow.search import CAPTURE, Runner

ROOT = Path(__file__).resolve().parents[1]
LIBS = ROOT / "libs"
CELLS = ("DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_L", "DFFLQNx2_ASAP7_75t_SL", "SDFHx2_ASAP7_75t_R",
         "DHLx1_ASAP7_75t_L", "ICGx1_ASAP7_75t_SL")
SLOW, FAST = "ss_0p63v_100c", "ff_0p77v_0c"
EDGES = ("rise", "fall")


def pending_keys():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0] for row in rows if row.strip() and not row.lstrip().startswith("#")}


def committed(cell, corner):
    """The define()d constants of a committed sample; a sample left out must stand in signoff/pending."""
    path = LIBS / corner / f"{cell}.lib"
    if path.exists():
        return read_liberty_constants(path, cell)
    row = f"{corner.split('_')[0]}:liberty:{cell}/{corner}/present"
    if row not in pending_keys():
        pytest.fail(f"{path} is missing and signoff/pending has no row {row}")
    pytest.xfail(f"{cell} at {corner} is left out of the samples ({row})")


@pytest.mark.parametrize("cell", CELLS)
def test_tau_is_larger_at_the_slow_corner_than_at_the_fast_one(cell):
    slow, fast = committed(cell, SLOW), committed(cell, FAST)
    for edge in EDGES:
        assert slow[edge]["tau"] > fast[edge]["tau"], f"{cell} {edge}: tau {slow[edge]['tau']} ps at {SLOW}"


COLUMN = ("tt_0p70v_25c", "tt_0p60v_25c", "tt_0p50v_25c", "tt_0p45v_25c", "tt_0p40v_25c")


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("side", ("capture", "reject"))
def test_tau_rises_down_the_supply_column(edge, side):
    taus = [committed("DFFHQNx1_ASAP7_75t_R", corner)[edge]["sides"][side]["tau"] for corner in COLUMN]
    assert all(lower > higher for higher, lower in zip(taus, taus[1:])), dict(zip(COLUMN, taus))


@pytest.mark.parametrize("cell_name, corner_name, edge", [
    ("DFFHQNx1_ASAP7_75t_R", "tt_0p40v_25c", "fall"),
    ("DFFHQNx3_ASAP7_75t_L", "tt_0p70v_25c", "rise"),
    ("DHLx1_ASAP7_75t_L", "tt_0p70v_25c", "rise"),
    ("ICGx1_ASAP7_75t_SL", "tt_0p70v_25c", "fall"),
])
def test_tau_against_two_fresh_storage_loop_crossings(tmp_path, cell_name, corner_name, edge):
    # second simulation: two runs on the capture side of the written wc, a decade apart, and the
    # slope of their storage-loop crossings against ln distance, which must give the written tau
    constants = committed(cell_name, corner_name)[edge]
    kit = kitlib.open_kit()
    cell = celllib.load()[cell_name]
    corner = kitlib.corners_for(kit, cell_name)[corner_name]
    netlist = kitlib.write_prepared(kit, cell_name, tmp_path)
    tau, wc = constants["tau"] * 1e-12, constants["wc"] * 1e-12
    near, far = 1e-16, 1e-15
    stop_after = constants["tp"] * 1e-12 * 2 + tau * math.log(constants["window"] * 1e-12 / near)
    bench = testbench.make_bench(cell, corner, edge, netlist, kit, testbench.load_settings(), stop_after)
    runner = Runner(bench, Simulator(kit, tmp_path, workers=2))
    points = [group[0] for group in runner.run_groups([[wc + near], [wc + far]], 0)]
    assert [p.outcome for p in points] == [CAPTURE, CAPTURE]
    sign = math.copysign(1.0, points[0].latch)
    crossings = [recovery.latch_times(p, sign)[0] for p in points]
    by_hand = (crossings[0] - crossings[1]) / math.log(far / near)
    assert by_hand == pytest.approx(tau, rel=0.03)


def output_tables(path, cell, related):
    """cell_rise and cell_fall of the output's timing group from one related pin, with their indices."""
    library = parse_liberty(path.read_text())
    group = [g for g in library.get_groups("cell") if str(g.args[0]).strip('"') == cell][0]
    tables = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != related:
                continue
            for name in ("cell_rise", "cell_fall"):
                table = timing.get_groups(name)[0]
                tables[name] = (list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0]),
                                [list(row) for row in table.get_array("values")])
    return tables


@pytest.mark.parametrize("corner", ["tt_0p70v_25c", "ff_0p77v_0c", "ss_0p63v_100c"])
def test_latch_tp_against_its_data_to_output_table(corner):
    # second route: the transparent D-to-Q table of the committed sample at the separation decks'
    # slew and load. The decks' data edge is a tanh and the table's a straight ramp of the same
    # 10 % to 90 % time, which put Tp 0.8 % (rise) and 1.1 % (fall) below the table at
    # tt_0p70v_25c in the release build of reports/latch.md; the rise and fall tables differ by about 9 % there.
    cell = "DHLx1_ASAP7_75t_L"
    constants = committed(cell, corner)
    settings = testbench.load_settings()
    tables = output_tables(LIBS / corner / f"{cell}.lib", cell, "D")
    bound = 0.03
    for edge, name, other in (("rise", "cell_rise", "cell_fall"), ("fall", "cell_fall", "cell_rise")):
        table = bilinear(*tables[name], settings["data_slew_ps"], settings["load_ff"])
        swapped = bilinear(*tables[other], settings["data_slew_ps"], settings["load_ff"])
        tp = constants[edge]["tp"]
        assert tp == pytest.approx(table, rel=bound), f"{corner} {edge}: Tp {tp} ps, {name} {table} ps"
        assert abs(swapped - tp) > bound * tp, f"{corner} {edge}: {other} cannot tell the edges apart"
