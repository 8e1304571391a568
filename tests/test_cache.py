import json
import os
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from ivsyncwindow import kit as kitlib, ngspice, pool, testbench
from ivsyncwindow.cache import Cache, deck_key

DECK = "* title\n.tran 1p 1n uic\n.end\n"
FLOP = "DFFHQNx1_ASAP7_75t_R"
SEPARATIONS = [-60e-12, 20e-12]


@pytest.fixture
def model_files(tmp_path):
    netlist = tmp_path / "cell.sp"
    card = tmp_path / "card.pm"
    netlist.write_text("NM0 a b c d nmos_rvt L=2e-08 nfin=2\n")
    card.write_text(".model nmos_rvt bsimcmg_va type=1\n")
    return [netlist, card]


# entries

def test_entry_round_trip(tmp_path):
    cache = Cache(tmp_path)
    cache.put("ab" * 32, {"final0": 0.7}, ["tout0"])
    entry = cache.get("ab" * 32)
    assert entry["values"] == {"final0": 0.7}
    assert entry["failed_measures"] == ["tout0"]
    assert not list(tmp_path.rglob(".tmp-*"))


@pytest.mark.parametrize("text", [
    "{\"status\": \"ok\", \"values\": {\"final0\": 0.7",
    "",
    "{\"status\": \"failed\", \"values\": {\"final0\": 0.7}}",
    "{\"values\": {\"final0\": 0.7}}",
    "{\"status\": \"ok\", \"values\": [0.7]}",
    "[\"ok\"]",
    "\"ok\"",
])
def test_garbled_entry_is_moved_aside(tmp_path, text):
    cache = Cache(tmp_path)
    key = "cd" * 32
    path = cache.path(key)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.warns(UserWarning, match="runs again"):
        assert cache.get(key) is None
    assert not path.exists()
    assert path.with_suffix(".garbled").read_text() == text
    assert cache.get(key) is None


def test_missing_entry(tmp_path):
    assert Cache(tmp_path).get("ef" * 32) is None


# keys

def test_deck_key_follows_every_input(tmp_path, model_files):
    base = deck_key(DECK, model_files, "ngspice-45")
    assert deck_key(DECK, model_files, "ngspice-45") == base
    assert deck_key(DECK.replace("1n", "2n"), model_files, "ngspice-45") != base
    assert deck_key(DECK, model_files, "ngspice-46") != base

    # same size and, as on a coarse file clock, the same mtime
    netlist = model_files[0]
    stat = netlist.stat()
    netlist.write_text(netlist.read_text().replace("nfin=2", "nfin=3"))
    os.utime(netlist, ns=(stat.st_atime_ns, stat.st_mtime_ns))
    changed = deck_key(DECK, model_files, "ngspice-45")
    assert changed != base

    card = model_files[1]
    card.write_text(card.read_text().replace("type=1", "type=2"))
    assert deck_key(DECK, model_files, "ngspice-45") not in (base, changed)


def included(paths):
    return "".join(f'.include "{path}"\n' for path in paths) + DECK


def moved_copies(model_files, folder):
    folder.mkdir()
    return [Path(shutil.copy(path, folder)) for path in model_files]


def test_deck_key_holds_no_file_path(tmp_path, model_files):
    copies = moved_copies(model_files, tmp_path / "moved dir")
    assert deck_key(included(model_files), model_files, "ngspice-45") == deck_key(included(copies), copies, "ngspice-45")


def test_deck_key_matches_the_resolved_spelling(tmp_path, model_files):
    link = tmp_path / "link"
    link.symlink_to(tmp_path)
    linked = [link / path.name for path in model_files]
    deck = included(path.resolve() for path in model_files)
    copies = moved_copies(model_files, tmp_path / "moved")
    assert deck_key(deck, linked, "ngspice-45") == deck_key(included(copies), copies, "ngspice-45")


def test_deck_key_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck_key(DECK, [tmp_path / "absent.sp"], "ngspice-45")


# simulator with a stand-in ngspice

class FakeRun:
    def __init__(self, fail=False):
        self.calls = 0
        self.fail = fail

    def __call__(self, deck, expected, osdi, runs_root, may_fail=()):
        self.calls += 1
        if self.fail:
            raise ngspice.RunFailed("doAnalyses: TRAN:  Timestep too small; time = 5e-10")
        return ngspice.Result({"final0": 0.7, "latch0": 0.69}, ["tout0"], "log")


@pytest.fixture
def simulator(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "version", lambda: "ngspice-45 (stand-in)")
    (tmp_path / "model.osdi").write_bytes(b"osdi 0")
    sim = pool.Simulator(SimpleNamespace(osdi=tmp_path / "model.osdi"), tmp_path / "build", workers=1)
    yield sim
    sim.executor.shutdown()


def test_failed_run_is_never_stored(simulator, model_files, monkeypatch):
    fake = FakeRun(fail=True)
    monkeypatch.setattr(ngspice, "run", fake)
    for attempt in range(2):
        with pytest.raises(ngspice.RunFailed, match="Timestep too small"):
            simulator.run(DECK, model_files, ["final0", "latch0"])
    assert fake.calls == 2
    assert simulator.counts["failed"] == 2
    assert not list(simulator.cache.root.rglob("*.json"))


def test_good_run_is_stored_and_served(simulator, model_files, monkeypatch):
    fake = FakeRun()
    monkeypatch.setattr(ngspice, "run", fake)
    first, key = simulator.run(DECK, model_files, ["final0", "latch0"], ["tout0"])
    second, again = simulator.run(DECK, model_files, ["final0", "latch0"], ["tout0"])
    assert fake.calls == 1
    assert first == second == {"final0": 0.7, "latch0": 0.69}
    assert key == again
    assert json.loads(simulator.cache.path(key).read_text())["status"] == "ok"
    assert (simulator.counts["runs"], simulator.counts["cached"]) == (1, 1)


def test_garbled_entry_runs_again(simulator, model_files, monkeypatch):
    fake = FakeRun()
    monkeypatch.setattr(ngspice, "run", fake)
    _, key = simulator.run(DECK, model_files, ["final0"])
    simulator.cache.path(key).write_text("{\"status\": \"ok\", \"val")
    with pytest.warns(UserWarning, match="runs again"):
        values, _ = simulator.run(DECK, model_files, ["final0"])
    assert fake.calls == 2
    assert values["final0"] == 0.7
    assert simulator.cache.get(key)["values"]["final0"] == 0.7


def test_changed_file_runs_again(simulator, model_files, monkeypatch):
    fake = FakeRun()
    monkeypatch.setattr(ngspice, "run", fake)
    simulator.run(DECK, model_files, ["final0"])
    model_files[0].write_text(model_files[0].read_text().replace("L=2e-08", "L=4e-08"))
    simulator.run(DECK, model_files, ["final0"])
    assert fake.calls == 2


def test_changed_model_library_runs_again(simulator, model_files, monkeypatch):
    fake = FakeRun()
    monkeypatch.setattr(ngspice, "run", fake)
    simulator.kit.osdi.write_bytes(b"osdi 1")
    simulator.run(DECK, model_files, ["final0"])
    simulator.kit.osdi.write_bytes(b"osdi 2")
    simulator.run(DECK, model_files, ["final0"])
    assert fake.calls == 2


# build folder moved to another path

def separation_run(kit, cells, netlist):
    corner = kitlib.make_corner("tt", 0.7, 25, 0.7)
    bench = testbench.make_bench(cells[FLOP], corner, "rise", netlist, kit, testbench.load_settings())
    expected, may_fail = testbench.SeparationBench.expected(len(SEPARATIONS))
    return bench.deck(SEPARATIONS), bench.files, expected, may_fail


@pytest.fixture
def moved_build(kit, tmp_path):
    build = tmp_path / "build"
    netlist = kitlib.write_prepared(kit, FLOP, build)
    moved = tmp_path / "elsewhere" / "build copy"
    shutil.copytree(build, moved)
    return netlist, moved / netlist.relative_to(build)


def test_moved_build_keeps_its_key(kit, cells, moved_build):
    netlist, copy = moved_build
    deck, files, _, _ = separation_run(kit, cells, netlist)
    deck_moved, files_moved, _, _ = separation_run(kit, cells, copy)
    assert str(netlist) in deck and str(copy) in deck_moved
    assert deck_key(deck, files, "ngspice-45") == deck_key(deck_moved, files_moved, "ngspice-45")

    text = copy.read_bytes()
    copy.write_bytes(text.replace(b"nfin=1", b"nfin=2", 1))
    assert deck_key(deck, files, "ngspice-45") != deck_key(deck_moved, files_moved, "ngspice-45")


def test_moved_build_is_served_from_its_cache(kit, cells, moved_build, monkeypatch):
    monkeypatch.setattr(ngspice, "version", lambda: "ngspice-45 (stand-in)")
    fake = FakeRun()
    monkeypatch.setattr(ngspice, "run", fake)
    netlist, copy = moved_build
    build, moved = netlist.parents[2], copy.parents[2]

    first = pool.Simulator(kit, build, workers=1)
    values, key = first.run(*separation_run(kit, cells, netlist))
    first.executor.shutdown()
    shutil.copytree(build / "cache", moved / "cache")

    second = pool.Simulator(kit, moved, workers=1)
    again, moved_key = second.run(*separation_run(kit, cells, copy))
    second.executor.shutdown()
    assert fake.calls == 1
    assert (moved_key, again) == (key, values)
    assert second.counts["cached"] == 1


@pytest.mark.parametrize("umask, mode", [(0o022, 0o644), (0o027, 0o640)])
def test_written_files_and_cache_entries_take_the_umask_mode(tmp_path, umask, mode):
    import os
    import stat

    from ivsyncwindow import table
    from ivsyncwindow.cache import Cache

    before = os.umask(umask)
    try:
        table.write_text(tmp_path / "fitted.json", "{}\n")
        cache = Cache(tmp_path / "cache")
        cache.put("ab" * 32, {"final0": 0.7})
        entry = next(path for path in (tmp_path / "cache").rglob("*") if path.is_file())
    finally:
        os.umask(before)
    assert stat.S_IMODE((tmp_path / "fitted.json").stat().st_mode) == mode
    assert stat.S_IMODE(entry.stat().st_mode) == mode
    assert not [path for path in tmp_path.rglob(".*") if path.is_file()]
