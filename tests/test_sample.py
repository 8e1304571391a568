import json
import os
import math
from pathlib import Path

import pytest

from ivsyncwindow import cells as celllib, kit as kitlib, nldm, recovery, table, testbench
from ivsyncwindow.pool import Simulator
from ivsyncwindow.search import CAPTURE, REJECT, Point, Runner

pytestmark = pytest.mark.sample

ROOT = Path(__file__).resolve().parents[1]
# IVS_BUILD points the sample tests at another build folder, such as that of the release run
BUILD = Path(os.environ.get("IVS_BUILD", ROOT / "build"))
EDGES = ("rise", "fall")
SIDES = (CAPTURE, REJECT)


def built_cells():
    return sorted(path.stem for path in (BUILD / "json").glob("*.json"))


@pytest.fixture(scope="module", params=built_cells() or ["none"])
def cell(request):
    if request.param == "none":
        pytest.fail(f"{BUILD / 'json'} holds no table: run the characterisation of the CI sample first")
    path = BUILD / "json" / f"{request.param}.json"
    document = json.loads(path.read_text())
    if not document["corners"]:
        pytest.fail(f"{path} has no corner")
    return request.param, document


def entries(document):
    for corner, entry in document["corners"].items():
        for edge in EDGES:
            yield corner, edge, entry["edges"][edge]


def raw_edge(name, corner, edge):
    stored = json.loads((BUILD / "char" / name / f"{corner}.json").read_text())
    return stored["edges"][edge]


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def test_resolving_time_rises_toward_wc_from_both_sides(cell):
    name, document = cell
    for corner, edge, entry in entries(document):
        for side in SIDES:
            samples = sorted(entry["sides"][side]["samples"])
            for column in (1, 2):
                rows = [(row[0], row[column]) for row in samples if row[column] is not None]
                # each run against the next one at least 5 % farther: runs closer than that (a fill point
                # beside a grid point) lie within the runs' own jitter of each other
                for near, near_time in rows:
                    farther = [(far, time) for far, time in rows if far >= 1.05 * near]
                    if farther:
                        far, far_time = farther[0]
                        assert near_time > far_time, (f"{name} {corner} {edge} {side}: crossing does not fall "
                                                      f"with distance from wc between {near:.4e} and {far:.4e} ps")


def test_tau_grows_as_supply_falls(cell):
    name, document = cell
    by_card = {}
    for corner, entry in document["corners"].items():
        if entry["corner"]["temp"] == 25:
            by_card.setdefault(entry["corner"]["card"], []).append((entry["corner"]["vdd"], entry))
    pairs = [(low, high) for rows in by_card.values() for low in rows for high in rows if low[0] < high[0]]
    if not pairs:
        pytest.skip(f"{name} has no two supplies at one card and temperature in build/")
    for (low_vdd, low), (high_vdd, high) in pairs:
        for edge in EDGES:
            for side in SIDES:
                slow = low["edges"][edge]["sides"][side]["tau_ps"]
                fast = high["edges"][edge]["sides"][side]["tau_ps"]
                assert slow > fast, f"{name} {edge} {side}: tau {slow} ps at {low_vdd} V is not above {fast} ps at {high_vdd} V"


def test_tau_is_larger_at_the_slow_nominal_corner_than_at_the_fast_one(cell):
    name, document = cell
    corners = document["corners"]
    if "ss_0p63v_100c" not in corners or "ff_0p77v_0c" not in corners:
        pytest.skip(f"{name} is not characterised at both ss_0p63v_100c and ff_0p77v_0c in {BUILD}")
    for edge in EDGES:
        for side in SIDES:
            slow = corners["ss_0p63v_100c"]["edges"][edge]["sides"][side]["tau_ps"]
            fast = corners["ff_0p77v_0c"]["edges"][edge]["sides"][side]["tau_ps"]
            assert slow > fast, f"{name} {edge} {side}: tau {slow} ps at ss_0p63v_100c, {fast} ps at ff_0p77v_0c"


def raw_crossings(name, corner, edge, side):
    """Master and output crossings straight from the decks' measures, keyed by distance from wc in ps."""
    raw = raw_edge(name, corner, edge)
    wc = raw["wc_s"]
    sign = math.copysign(1.0, next(p["latch"] for p in raw["points"] if p["outcome"] == CAPTURE))
    rows = {}
    for p in raw["points"]:
        point = Point(**p)
        if point.outcome != side or (point.separation > wc) != (side == CAPTURE):
            continue
        new, old = recovery.latch_times(point, sign)
        rows[round(abs(point.separation - wc) / 1e-12, 12)] = (new if side == CAPTURE else old, point.tout,
                                                               point.separation)
    return rows, raw


def origin(cell, edge, side, separation):
    """Where Tr of a run starts, less the measured clock edge: the data edge lies a separation earlier."""
    return -separation if cell.reference(edge, side) == "data" else 0.0


def test_tau_against_the_slope_of_two_raw_master_crossings(cell):
    # hand check from the decks' own measures at the window's two ends, not from the fit's samples
    name, document = cell
    kind = celllib.load()[name]
    for corner, edge, entry in entries(document):
        for side in SIDES:
            fit = entry["sides"][side]
            rows, _ = raw_crossings(name, corner, edge, side)
            near, far = round(fit["window_from_ps"], 12), round(fit["window_to_ps"], 12)
            tr = {d: rows[d][0] - origin(kind, edge, side, rows[d][2]) for d in (near, far)}
            by_hand = (tr[near] - tr[far]) / 1e-12 / math.log(far / near)
            assert by_hand == pytest.approx(fit["tau_ps"], rel=0.01), f"{name} {corner} {edge} {side}"


def test_window_against_the_nearest_raw_point(cell):
    # hand check: C = abs(wi - wc)·exp(Tm/tau), Tm measured from the Tp run's own output crossing,
    # each time from its side's Tr reference
    name, document = cell
    kind = celllib.load()[name]
    for corner, edge, entry in entries(document):
        resolving = kind.resolving_side(edge)
        resolving_rows, raw = raw_crossings(name, corner, edge, resolving)
        tp_point = raw["tp_point"]
        tp_out = tp_point["tout"] - origin(kind, edge, kind.output_side(edge), tp_point["separation"])
        master, output, _ = resolving_rows[round(entry["sides"][resolving]["window_from_ps"], 12)]
        delay = output - master
        for side in SIDES:
            fit = entry["sides"][side]
            rows = resolving_rows if side == resolving else raw_crossings(name, corner, edge, side)[0]
            near = round(fit["window_from_ps"], 12)
            master, output, separation = rows[near]
            crossing = (output if side == resolving else master + delay) - origin(kind, edge, side, separation)
            by_hand = near * math.exp((crossing - tp_out) / 1e-12 / fit["tau_ps"])
            assert by_hand == pytest.approx(fit["window_values_ps"][0], rel=1e-6), f"{name} {corner} {edge} {side}"
            assert fit["window_ps"] == pytest.approx(by_hand, rel=fit["window_spread_rel"] + 1e-9)


def test_tp_against_the_delay_table(cell):
    # the two clock-to-output tables of DFFHQNx1 differ by 0.27 ps at 0.70 V, so the bound of 0.1 %
    # must stay below that to catch a swapped edge. The latch's Tp is read on its D-to-Q arc, whose
    # table is driven by a straight ramp where the decks' data edge is a tanh of the same 10 % to 90 %
    # time, so Tp lies about 1 % below the table there; its two tables differ by about 9 %.
    name, document = cell
    cells = celllib.load()
    kind = cells[name]
    for corner, edge, entry in entries(document):
        conditions = document["corners"][corner]["conditions"]
        arcs = {arc.name: (arc, tables) for arc, tables in
                table.arc_tables(document["corners"][corner], kind, f"{name} {corner}")}
        arc, tables = arcs[kind.tp_arc(edge)]
        by_clock = arc.related == kind.clock
        slew = conditions["clock_slew_ps"] if by_clock else conditions["data_slew_ps"]
        table_name = kind.delay_table(edge)
        expected = nldm.delay_at(tables, table_name, slew, conditions["load_ff"])
        bound = (1e-3 if by_clock else 3e-2) * expected
        assert entry["tp_ps"] == pytest.approx(expected, abs=bound), f"{name} {corner} {edge}: {table_name}"
        other = "cell_rise" if table_name == "cell_fall" else "cell_fall"
        swapped = nldm.delay_at(tables, other, slew, conditions["load_ff"])
        assert abs(swapped - entry["tp_ps"]) > bound, f"{name} {corner} {edge}: the two tables cannot tell the edges apart"


def test_wc_against_two_runs_a_hundred_floors_either_side(cell):
    name, document = cell
    kit = kitlib.open_kit()
    cells = celllib.load()
    settings = testbench.load_settings()
    corners = kitlib.corners_for(kit, name)
    netlist = BUILD / "netlists" / kitlib.flavour_of(name) / f"{name}.sp"
    simulator = Simulator(kit, BUILD, workers=2)
    for corner_name, edge, entry in entries(document):
        bench = testbench.make_bench(cells[name], corners[corner_name], edge, netlist, kit, settings,
                                     entry["stop_ps"] * 1e-12)
        offset = 100 * entry["noise_floor_ps"] * 1e-12
        wc = entry["wc_ps"] * 1e-12
        runner = Runner(bench, simulator)
        below, above = (runner.run_group([s], 0)[0] for s in (wc - offset, wc + offset))
        assert (below.outcome, above.outcome) == (REJECT, CAPTURE), f"{name} {corner_name} {edge}"


def test_convergence_gate_decides_the_library(cell):
    # a Tp or tau spread above 1 % leaves the cell and corner out of the library and on the pending list
    name, document = cell
    keys = pending_keys()
    for corner, entry in document["corners"].items():
        misses = [f"{edge} {figure} {item['spread'] * 100:.2f} %"
                  for edge in EDGES for figure, item in entry["edges"][edge]["gate"]["misses"].items()]
        library = BUILD / "lib" / corner / f"{name}.lib"
        key = f"ivs:convergence:{name}:{corner}"
        if misses:
            assert not library.exists(), f"{library} is written although {', '.join(misses)}"
            assert key in keys, f"signoff/pending has no row {key} ({', '.join(misses)})"
        else:
            assert library.exists() or f"{name} {corner}" in played_out(), f"{library} is missing"
            assert key not in keys, f"signoff/pending holds {key}, but nothing misses"


def played_out():
    left_out = json.loads((BUILD / "lib" / "left_out.json").read_text())
    return {key for key, reason in left_out.items() if "playback" in reason}


def test_playback_decides_the_library(cell):
    # a model that misses at unseen separations is left out of the library and listed by name
    name, document = cell
    path = BUILD / "playback" / f"{name}.json"
    assert path.exists(), f"{path} is missing: run ivsyncwindow playback after lib"
    played = json.loads(path.read_text())
    keys = pending_keys()
    for corner in document["corners"]:
        key = f"ivs:playback:{name}:{corner}"
        library = BUILD / "lib" / corner / f"{name}.lib"
        worst = [item for label, item in played["worst"].items() if label.split()[0] == corner]
        missed = [item for item in worst if item["error_ps"] is None or item["error_ps"] > item["allowed_ps"]]
        if missed:
            assert not library.exists(), f"{library} is written although playback missed"
            assert f"{name} {corner}" in played_out()
            assert key in keys, f"signoff/pending has no row {key}"
        else:
            assert key not in keys, f"signoff/pending holds {key}, but playback passed"
            assert worst or not library.exists(), f"{library} is written but was not played back"


def test_window_spread_misses_are_listed(cell):
    name, document = cell
    keys = pending_keys()
    for corner, entry in document["corners"].items():
        misses = [edge for edge in EDGES if entry["edges"][edge]["gate"]["window_miss"]]
        key = f"ivs:window-spread:{name}:{corner}"
        assert (key in keys) == bool(misses), f"{key}: spread above 1 % on {misses or 'no edge'}"


def test_half_step_misses_that_the_quarter_step_overrules_are_listed(cell):
    name, document = cell
    keys = pending_keys()
    for corner, entry in document["corners"].items():
        misses = [edge for edge in EDGES if entry["edges"][edge]["gate"].get("half_step_misses")]
        key = f"ivs:half-step:{name}:{corner}"
        assert (key in keys) == bool(misses), f"{key}: half-step spread above 1 % on {misses or 'no edge'}"


@pytest.mark.xfail(strict=False, reason="listed misses ivs:window-spread:* in signoff/pending: C moves about ten "
                                         "times as much as tau at half step and exceeds 1 % on some sides")
def test_convergence_of_the_window_at_half_step(cell):
    name, document = cell
    misses = []
    for corner, edge, entry in entries(document):
        for side, figures in entry["convergence"]["sides"].items():
            if figures["spread"]["window"] > 0.01:
                misses.append(f"{name} {corner} {edge} {side} {figures['spread']['window'] * 100:.2f} %")
    assert not misses, "; ".join(misses)


def test_char_without_ngspice_leaves_every_earlier_file(cell, tmp_path, monkeypatch):
    import shutil
    import subprocess

    from ivsyncwindow import cli, ngspice

    name, document = cell
    corners = list(document["corners"])
    build = tmp_path / "build"
    for folder in ("char", "json", "lib"):
        shutil.copytree(BUILD / folder, build / folder)
    files = sorted(path for path in build.rglob("*") if path.is_file())
    before = {path: path.read_bytes() for path in files}

    # no cache is copied, so every deck must reach ngspice, which is not on the path
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setattr(ngspice, "_version", None)
    with pytest.raises(FileNotFoundError):
        subprocess.run(["ngspice", "--version"], capture_output=True)
    code = cli.main(["char", "--build", str(build), "--cells", name, "--corners", *corners, "--workers", "2"])
    assert code != 0
    kept = sorted(path for folder in ("char", "json", "lib") for path in (build / folder).rglob("*") if path.is_file())
    assert kept == files
    for path, content in before.items():
        assert path.read_bytes() == content, f"{path} changed after a failed char"
    for verb in ("fit", "lib"):
        cli.main([verb, "--build", str(build), "--cells", name, "--corners", *corners])
        for path, content in before.items():
            assert path.read_bytes() == content, f"{path} changed after {verb} on the kept files"
