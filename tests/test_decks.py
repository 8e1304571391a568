import math
import re

import pytest

from ivsyncwindow import decks, kit as kitlib, testbench
from ivsyncwindow.kit import Corner

PS = 1e-12
SEPARATIONS = [-60 * PS, 6.695 * PS, 60 * PS]


@pytest.fixture(scope="module")
def corner():
    return kitlib.make_corner("tt", 0.7, 25, 0.7)


def make_bench(kit, cells, corner, tmp_path, name, edge):
    netlist = kitlib.write_prepared(kit, name, tmp_path)
    return testbench.make_bench(cells[name], corner, edge, netlist, kit, testbench.load_settings())


def clock_points(deck):
    match = re.search(r"^VCLK clk 0 PWL\((.*)\)$", deck, re.M)
    numbers = [float(word) for word in match.group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def transitions(points):
    return [(t0, v0, t1, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def data_centres(deck):
    found = re.findall(r"^B_D(\d+) d\1 0 V = .*\(1([+-])tanh\(\(time-([-+0-9.e]+)\)/([-+0-9.e]+)\)\)$", deck, re.M)
    return [(sign, float(centre), float(scale)) for _, sign, centre, scale in found]


@pytest.mark.parametrize("name, active, edge", [
    ("DFFLQNx2_ASAP7_75t_SL", "fall", "rise"),
    ("DFFLQNx2_ASAP7_75t_SL", "fall", "fall"),
    ("DFFHQNx1_ASAP7_75t_R", "rise", "rise"),
    ("DFFHQNx1_ASAP7_75t_R", "rise", "fall"),
])
def test_measured_clock_edge(kit, cells, corner, tmp_path, name, active, edge):
    bench = make_bench(kit, cells, corner, tmp_path, name, edge)
    deck = bench.deck(SEPARATIONS)
    edges = transitions(clock_points(deck))
    assert len(edges) == 3

    # pre-roll in the measured sense, release, measured edge
    falls = [v1 < v0 for _, v0, _, v1 in edges]
    assert falls == ([True, False, True] if active == "fall" else [False, True, False])

    t0, v0, t1, v1 = edges[2]
    half = t0 + (t1 - t0) * (0.5 * corner.vdd - v0) / (v1 - v0)
    assert half == pytest.approx(bench.edge_time, rel=1e-9, abs=0)
    assert t1 - t0 == pytest.approx(bench.clock_slew / 0.8, rel=1e-6)


@pytest.mark.parametrize("edge, sign", [("rise", "+"), ("fall", "-")])
def test_data_edge_centre(kit, cells, corner, tmp_path, edge, sign):
    bench = make_bench(kit, cells, corner, tmp_path, "DFFLQNx2_ASAP7_75t_SL", edge)
    deck = bench.deck(SEPARATIONS)
    centres = data_centres(deck)
    assert len(centres) == len(SEPARATIONS)
    for separation, (got_sign, centre, scale) in zip(SEPARATIONS, centres):
        assert got_sign == sign
        assert centre == pytest.approx(bench.edge_time - separation, rel=1e-14, abs=0)

        # 10 % to 90 % of 0.5*(1 + tanh(t/a)) takes 2*atanh(0.8)*a
        assert 2 * math.atanh(0.8) * scale == pytest.approx(bench.data_slew, rel=1e-6)


def test_instances_and_measures(kit, cells, corner, tmp_path):
    bench = make_bench(kit, cells, corner, tmp_path, "DFFLQNx2_ASAP7_75t_SL", "rise")
    deck = bench.deck(SEPARATIONS)
    ports = testbench.subckt_ports(bench.netlist, bench.name)
    for index in range(len(SEPARATIONS)):
        line = re.search(rf"^X{index} (.*) {bench.name}$", deck, re.M).group(1).split()
        assert len(line) == len(ports)
        assert line[ports.index("D")] == f"d{index}"
        assert line[ports.index("QN")] == f"q{index}"
        assert line[ports.index("CLK")] == "clk"
        for measure in ("final", "latch", "tout", "tfirst", "tlatchp", "tlatchn"):
            assert re.search(rf"^\.measure tran {measure}{index} ", deck, re.M)
        # the first output crossing is read from the start of the measured clock ramp on
        first = re.search(rf"^\.measure tran tfirst{index} .* cross=1 td=(\S+)$", deck, re.M)
        assert float(first.group(1)) == pytest.approx(bench.edge_time - bench.clock.ramp / 2, rel=1e-6)
    expected, may_fail = bench.expected(len(SEPARATIONS))
    assert len(expected) == 6 * len(SEPARATIONS)
    assert {f"tfirst{index}" for index in range(len(SEPARATIONS))} <= set(may_fail)


@pytest.mark.parametrize("name, count", [("DFFHQNx1_ASAP7_75t_R", 1), ("DFFLQNx2_ASAP7_75t_SL", 4)])
def test_rendered_deck_form(kit, cells, corner, tmp_path, name, count):
    bench = make_bench(kit, cells, corner, tmp_path, name, "rise")
    lines = bench.deck(SEPARATIONS[:1] * count).splitlines()
    assert lines[0].startswith("* ") and name in lines[0]
    assert ".option klu" in lines
    tran = [line for line in lines if line.startswith(".tran")]
    assert len(tran) == 1 and tran[0].split()[-1] == "uic"
    assert lines[-1] == ".end"


@pytest.mark.parametrize("template", sorted(p.name for p in (kitlib.PROJECT_ROOT / "decks").glob("*.j2")))
def test_every_template_has_title_klu_and_uic(template):
    lines = (kitlib.PROJECT_ROOT / "decks" / template).read_text().splitlines()
    assert lines[0].startswith("* ")
    assert any(line.strip() == ".option klu" for line in lines)
    tran = [line for line in lines if line.lstrip().lower().startswith(".tran")]
    assert tran and all(line.split()[-1].lower() == "uic" for line in tran)


def test_templates_exist():
    assert (kitlib.PROJECT_ROOT / "decks" / "separation.sp.j2").exists()


def test_clock_helpers():
    clock = decks.Clock("fall", 0.7, 20 * PS, 300 * PS)
    assert clock.ramp == pytest.approx(25 * PS)
    assert clock.edges() == pytest.approx([300 * PS, 600 * PS, 900 * PS])
    assert clock.edge_mid(2) == pytest.approx(912.5 * PS)
    assert decks.tanh_scale(20 * PS) == pytest.approx(20 * PS / (2 * math.atanh(0.8)))


# the run's end against its last breakpoint

def tran_line(deck):
    match = re.search(r"^\.tran (\S+) (\S+)", deck, re.M)
    return float(match.group(1)), float(match.group(2))


def last_breakpoint(deck):
    times = []
    for body in re.findall(r"PWL\(([^)]*)\)", deck):
        numbers = [float(word) for word in body.split()]
        times.append(numbers[-2])
    return max(times)


def steps_past(deck):
    step, end = tran_line(deck)
    return (end - last_breakpoint(deck)) / step


def assert_a_third_past_whole_steps(deck):
    past = steps_past(deck)
    assert past >= decks.END_STEPS
    assert past - math.floor(past) == pytest.approx(1 / 3, abs=0.01)


@pytest.mark.parametrize("divisor", [1, 2, 4])
def test_separation_deck_ends_a_third_of_a_step_past_whole_steps(kit, cells, corner, tmp_path, divisor):
    bench = make_bench(kit, cells, corner, tmp_path, "DFFHQNx1_ASAP7_75t_R", "rise")
    deck = bench.deck(SEPARATIONS, step=bench.step / divisor)
    assert tran_line(deck)[0] == pytest.approx(bench.step / divisor)
    assert_a_third_past_whole_steps(deck)
    # the measures at the stop time lie inside the run
    assert tran_line(deck)[1] > bench.stop + decks.END_STEPS * bench.step / divisor


@pytest.mark.parametrize("divisor", [1, 2, 4])
def test_delay_and_capacitance_decks_end_a_third_of_a_step_past_whole_steps(divisor):
    from test_nldm import bench as delay_bench
    testbench_ = delay_bench()
    testbench_.step_ps /= divisor
    text = testbench_.delay_deck(20.0, 2.88)[0]
    assert_a_third_past_whole_steps(text)
    window_ends = [float(value) for value in re.findall(r"^\.measure tran after_\S+ find v\(out\) at=(\S+)", text, re.M)]
    assert tran_line(text)[1] > max(window_ends) + decks.END_STEPS * testbench_.step_ps * PS
    assert_a_third_past_whole_steps(testbench_.capacitance_deck(30.0)[0])


@pytest.mark.parametrize("last, covers, whole", [(1e-9, None, 4), (1e-9, 1e-9, 4), (1e-9, 1e-9 + 0.9 * 0.5 * PS, 5),
                                                 (1e-9, 1e-9 + 1.1 * 0.5 * PS, 6), (1e-9, 0.5e-9, 4)])
def test_run_end_counts_whole_steps_past_the_later_time(last, covers, whole):
    assert decks.run_end(last, 0.5 * PS, covers) == pytest.approx(last + (whole + 1 / 3) * 0.5 * PS, rel=1e-15)


# the maximum step by supply

RUNG = {"step_ps": 0.5, "options": "", "supply_step_ps": {"0.50": 1.0, "0.40": 2.0}}


@pytest.mark.parametrize("vdd, step", [(0.70, 0.5), (0.501, 0.5), (0.50, 1.0), (0.45, 1.0), (0.401, 1.0),
                                       (0.40, 2.0), (0.35, 2.0)])
def test_supply_step_is_the_entry_of_the_lowest_supply_at_or_above(vdd, step):
    assert testbench.supply_step(RUNG, "base", vdd) == step


def test_supply_step_entries_in_either_order_give_the_same_step():
    reversed_rung = dict(RUNG, supply_step_ps={"0.40": 2.0, "0.50": 1.0})
    for vdd in (0.70, 0.45, 0.40):
        assert testbench.supply_step(reversed_rung, "base", vdd) == testbench.supply_step(RUNG, "base", vdd)


@pytest.mark.parametrize("entries, message", [
    ({"low": 1.0}, "is not a number"), ({"0.50": "fine"}, "is not a number"), ({"0.50": 0.0}, "not a positive step"),
    ({"0.50": True}, "not a positive step"), ([1.0], "is not a table")])
def test_garbled_supply_step_fails_by_name(entries, message):
    with pytest.raises(ValueError, match=message):
        testbench.supply_step(dict(RUNG, supply_step_ps=entries), "base", 0.45)


def test_separation_bench_takes_the_supply_step_and_delay_benches_the_rung_step():
    settings = testbench.load_settings()
    settings["ladder"]["base"] = dict(settings["ladder"]["base"], supply_step_ps={"0.45": 1.5})
    low = Corner("tt_0p45v_25c", "tt", 0.45, 25.0)
    assert testbench.conditions(settings, None, low).step_ps == 1.5
    assert testbench.conditions(settings, None).step_ps == settings["ladder"]["base"]["step_ps"]


# each cell's rung in its rendered decks

@pytest.mark.parametrize("name", ["DFFHQNx1_ASAP7_75t_R", "SDFHx2_ASAP7_75t_R", "ICGx1_ASAP7_75t_SL"])
def test_rendered_secant_deck_takes_the_cells_rung(kit, cells, corner, tmp_path, name):
    from ivsyncwindow import secant

    settings = testbench.load_settings()
    rung = settings["ladder"][cells[name].ladder or settings["step_ladder"]]
    step = testbench.supply_step(rung, cells[name].ladder, corner.vdd)
    bench = secant.secant_bench(make_bench(kit, cells, corner, tmp_path, name, "rise"), 300 * PS)
    deck = bench.deck([6.695 * PS])
    assert re.search(rf"^\.option {re.escape(rung['options'])}$", deck, re.M)
    tran = re.search(r"^\.tran (\S+) ", deck, re.M)
    assert float(tran.group(1)) == pytest.approx(step * PS)


def test_a_rung_that_is_not_in_the_settings_fails_by_name(cells):
    from dataclasses import replace

    settings = testbench.load_settings()
    with pytest.raises(KeyError, match="ladder rung 'absent_rung' is not in config/settings.toml"):
        testbench.conditions(settings, replace(cells["DFFHQNx1_ASAP7_75t_R"], ladder="absent_rung"))
