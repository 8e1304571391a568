import copy
import json
import math
from pathlib import Path

import pytest

from ivsyncwindow import cells, playback
from ivsyncwindow.playback import EdgeModel, PlaybackError, PlaybackPoint, SideModel

ROOT = Path(__file__).resolve().parents[1]
CELL = "DFFHQNx1_ASAP7_75t_R"
LIB = ROOT / "libs" / "tt_0p70v_25c" / f"{CELL}.lib"


def side(tau, window, seen=(1e-4, 1e-3, 1e-2)):
    return {"tau_ps": tau, "window_ps": window, "latch_to_output_ps": 12.0, "window_from_ps": 1e-4,
            "window_to_ps": 1e-2, "law_to_ps": 1e-2, "samples": [[d, 100.0, None] for d in seen]}


def edge(tp, wc, capture, reject):
    return {"tp_ps": tp, "wc_ps": wc, "tau_ps": max(capture["tau_ps"], reject["tau_ps"]),
            "window_ps": capture["window_ps"] + reject["window_ps"], "sides": {"capture": capture, "reject": reject},
            "fit_start": {}, "convergence": {}, "gate": {}, "stop_ps": 450}


def table_document():
    return {"generator": "ivsyncwindow fit", "cell": CELL, "units": {"time": "ps", "capacitance": "fF"},
            "corners": {"tt_0p70v_25c": {
                "conditions": {"clock_slew_ps": 20, "data_slew_ps": 20, "load_ff": 2.88, "phase_ps": 300,
                               "step_ps": 0.5, "options": "reltol=1e-3"},
                "edges": {"rise": edge(66.9, 6.67, side(13.65, 0.61), side(13.60, 0.79)),
                          "fall": edge(66.7, -3.09, side(13.54, 0.56), side(13.55, 0.43))}}}}


def write_table(tmp_path, document):
    path = tmp_path / "table.json"
    path.write_text(json.dumps(document))
    return path


def point(error, direct=100.0, side_name="capture", outcome=None):
    p = PlaybackPoint("tt_0p70v_25c", "rise", side_name, 1e-3, 6.67, "inside", direct + error, direct + error)
    return playback.judge(p, direct, outcome or side_name)


# bound and worst pick

def test_bound_is_five_percent_or_two_ps():
    assert playback.allowed(100.0) == pytest.approx(5.0)
    assert playback.allowed(20.0) == pytest.approx(2.0)


def test_just_inside_and_just_past_the_bound():
    assert point(4.99).excess <= 1
    assert point(5.01).excess > 1
    assert point(-5.01).excess > 1
    assert point(1.99, direct=20.0).excess <= 1
    assert point(2.01, direct=20.0).excess > 1


def test_liberty_prediction_counts_too():
    p = PlaybackPoint("tt_0p70v_25c", "rise", "capture", 1e-3, 6.67, "inside", 100.0, 106.0)
    assert playback.judge(p, 100.0, "capture").excess > 1


def test_worst_pick_in_both_orders():
    small, large = point(1.0), point(4.0)
    assert playback.worst([small, large]) is large
    assert playback.worst([large, small]) is large


def test_worst_pick_is_relative_to_each_bound():
    # 3 ps at 20 ps is past its 2 ps bound, 4 ps at 100 ps is within its 5 ps bound
    near, far = point(3.0, direct=20.0), point(4.0, direct=100.0)
    assert playback.worst([near, far]) is near
    assert playback.worst([far, near]) is near


def test_wrong_outcome_is_worst_and_a_miss():
    wrong = point(0.0, outcome="reject")
    assert wrong.error_ps is None and wrong.excess == math.inf
    assert playback.worst([point(4.0), wrong]) is wrong
    assert playback.worst([wrong, point(4.0)]) is wrong


def test_no_points_fails():
    with pytest.raises(PlaybackError):
        playback.worst([])


# prediction

def test_prediction_by_hand():
    # Tp + tau ln(C/d) = 66.9 + 13.65 ln(0.61/1e-3)
    assert playback.predicted(66.9, 13.65, 0.61, 1e-3) == pytest.approx(66.9 + 13.65 * 6.413459, abs=1e-4)


def test_unseen_distances_avoid_fitted_points():
    model = SideModel(13.6, 0.6, 12.0, 1e-4, 1e-2, 1e-2, [1e-4 * 10 ** (k / 8) for k in range(17)])
    chosen = playback.unseen_distances(model)
    inside = [d for d, where in chosen if where == "inside"]
    outside = [d for d, where in chosen if where == "outside"]
    assert len(inside) == 3 and len(outside) == 1
    assert all(1e-4 < d < 1e-2 for d in inside)
    assert outside[0] > 1e-2
    for distance, _ in chosen:
        assert all(abs(distance / seen - 1) > playback.UNSEEN_MARGIN for seen in model.seen_ps)
    assert max(inside) / min(inside) > 10


def test_empty_window_fails():
    with pytest.raises(PlaybackError, match="no range"):
        playback.unseen_distances(SideModel(13.6, 0.6, 12.0, 1e-3, 1e-3, 1e-3, []))


def test_points_stay_where_the_law_reaches():
    # the fit window runs to 1e-2 ps but the law only to 1e-3 ps: three points inside that, one just past
    model = SideModel(13.6, 0.6, 12.0, 1e-4, 1e-2, 1e-3, [])
    chosen = playback.unseen_distances(model)
    assert all(1e-4 < d < 1e-3 for d, where in chosen if where == "inside")
    assert [d for d, where in chosen if where == "outside"] == [pytest.approx(1e-3 * playback.OUTSIDE_FACTOR)]


def test_plan_puts_capture_after_wc_and_reject_before():
    model = EdgeModel(66.9, 6.67, {"capture": SideModel(13.65, 0.6, 12.0, 1e-4, 1e-2, 1e-2, []),
                                   "reject": SideModel(13.60, 0.8, 12.0, 1e-4, 1e-2, 1e-2, [])}, 450.0)
    constants = {"tau": 13.65, "window": 1.4, "wc": 6.67, "tp": 66.9}
    points = playback.plan("tt_0p70v_25c", "rise", model, constants)
    assert len(points) == 8
    for p in points:
        assert (p.separation_ps > 6.67) == (p.side == "capture")
        assert p.predicted_json_ps == pytest.approx(
            playback.predicted(66.9, model.sides[p.side].tau_ps, model.sides[p.side].window_ps, p.distance_ps))


# written files

def test_reads_the_table(tmp_path):
    models, conditions = playback.read_json_models(write_table(tmp_path, table_document()), ["tt_0p70v_25c"])
    assert models["tt_0p70v_25c"]["fall"].wc_ps == pytest.approx(-3.09)
    assert models["tt_0p70v_25c"]["rise"].sides["reject"].tau_ps == pytest.approx(13.60)
    assert conditions["tt_0p70v_25c"]["step_ps"] == 0.5


def test_missing_table_fails_by_name(tmp_path):
    with pytest.raises(FileNotFoundError, match="table.json"):
        playback.read_json_models(tmp_path / "table.json", ["tt_0p70v_25c"])


def test_garbled_table_fails_by_name(tmp_path):
    path = tmp_path / "table.json"
    path.write_text('{"corners": {')
    with pytest.raises(ValueError, match="table.json"):
        playback.read_json_models(path, ["tt_0p70v_25c"])


@pytest.mark.parametrize("damage", ["tau", "samples", "units", "corner", "side"])
def test_damaged_table_fails_by_name(tmp_path, damage):
    document = table_document()
    rise = document["corners"]["tt_0p70v_25c"]["edges"]["rise"]
    if damage == "tau":
        rise["sides"]["capture"]["tau_ps"] = "fast"
    elif damage == "samples":
        del rise["sides"]["reject"]["samples"]
    elif damage == "units":
        document["units"]["time"] = "ns"
    elif damage == "corner":
        document["corners"] = {}
    else:
        del rise["sides"]["reject"]
    with pytest.raises(PlaybackError, match="table.json"):
        playback.read_json_models(write_table(tmp_path, document), ["tt_0p70v_25c"])


def test_reads_the_liberty_constants():
    constants = playback.read_liberty_constants(LIB, CELL)
    assert constants["rise"]["tau"] > 5 and constants["fall"]["tau"] > 5
    assert constants["rise"]["wc"] != constants["fall"]["wc"]


def test_liberty_in_nanoseconds_is_scaled(tmp_path):
    text = LIB.read_text().replace('time_unit : "1ps";', 'time_unit : "1ns";', 1)
    path = tmp_path / "ns.lib"
    path.write_text(text)
    assert playback.read_liberty_constants(path, CELL)["rise"]["tau"] == pytest.approx(
        1000 * playback.read_liberty_constants(LIB, CELL)["rise"]["tau"])


def test_missing_liberty_fails_by_name(tmp_path):
    with pytest.raises(PlaybackError, match="none.lib"):
        playback.read_liberty_constants(tmp_path / "none.lib", CELL)


@pytest.mark.parametrize("damage", ["truncated", "attribute", "value", "cell"])
def test_garbled_liberty_fails_by_name(tmp_path, damage):
    text = LIB.read_text()
    if damage == "truncated":
        text = text[: len(text) // 2]
    elif damage == "attribute":
        text = "\n".join(line for line in text.splitlines() if "ivs_wc_fall :" not in line)
    elif damage == "value":
        text = text.replace("ivs_tau_rise : ", "ivs_tau_rise : x", 1)
    else:
        text = text.replace(f"cell ({CELL})", "cell (OTHER)", 1)
    path = tmp_path / "damaged.lib"
    path.write_text(text)
    with pytest.raises(PlaybackError, match="damaged.lib"):
        playback.read_liberty_constants(path, CELL)


def edge_models():
    return {edge_name: EdgeModel(66.9, wc, {"capture": SideModel(13.65, 0.6, 12.0, 1e-4, 1e-2, 1e-2, []),
                                             "reject": SideModel(13.60, 0.8, 12.0, 1e-4, 1e-2, 1e-2, [])}, 450.0)
            for edge_name, wc in (("rise", 6.67), ("fall", -3.09))}


def constants_of(models):
    return {edge_name: {"tau": 13.65, "window": 1.4, "wc": model.wc_ps, "tp": 66.9}
            for edge_name, model in models.items()}


def test_liberty_agrees_with_the_table():
    models = edge_models()
    playback.check_liberty(models, constants_of(models), "here")


@pytest.mark.parametrize("name,factor", [("tau", 1e-3), ("window", 2.0), ("wc", 1.001), ("tp", 0.999)])
def test_liberty_disagreeing_with_the_table_fails(name, factor):
    models = edge_models()
    constants = constants_of(models)
    constants["fall"][name] *= factor
    with pytest.raises(PlaybackError, match=f"ivs_{name}_fall"):
        playback.check_liberty(models, constants, "here")


def test_swapped_edges_disagree_with_the_table():
    models = edge_models()
    constants = constants_of(models)
    swapped = {"rise": copy.deepcopy(constants["fall"]), "fall": copy.deepcopy(constants["rise"])}
    with pytest.raises(PlaybackError, match="ivs_wc_rise"):
        playback.check_liberty(models, swapped, "here")


# the library gate

def played_points(corner, rise_error, fall_error):
    points = []
    for edge_name, error in (("rise", rise_error), ("fall", fall_error)):
        p = PlaybackPoint(corner, edge_name, "capture", 1e-3, 6.67, "inside", 100.0 + error, 100.0 + error)
        points.append(playback.judge(p, 100.0, "capture"))
    return points


@pytest.fixture
def build(tmp_path):
    for corner in ("tt_0p70v_25c", "tt_0p50v_25c"):
        (tmp_path / "lib" / corner).mkdir(parents=True)
        (tmp_path / "lib" / corner / f"{CELL}.lib").write_text("library (sample) { }\n")
    (tmp_path / "lib" / "left_out.json").write_text("{}\n")
    return tmp_path


def run_playback(build, monkeypatch, errors):
    from ivsyncwindow import cli

    calls = []

    def play(kit, cell, corners, folder, workers=None):
        calls.append([c.name for c in corners])
        return [p for c in corners for p in played_points(c.name, *errors[c.name])], {
            "runs": 0, "cached": 0, "run_s": 0.0, "wall_s": 0.0, "netlist": ""}

    monkeypatch.setattr(playback, "play", play)
    code = cli.main(["playback", "--build", str(build), "--cells", CELL,
                     "--corners", "tt_0p70v_25c", "tt_0p50v_25c"])
    return code, calls, json.loads((build / "lib" / "left_out.json").read_text())


def test_a_miss_leaves_that_corner_out_of_the_library(build, monkeypatch):
    errors = {"tt_0p70v_25c": (1.0, 5.5), "tt_0p50v_25c": (4.9, 1.0)}
    code, calls, left_out = run_playback(build, monkeypatch, errors)
    assert code == 1
    assert not (build / "lib" / "tt_0p70v_25c" / f"{CELL}.lib").exists()
    assert (build / "lib" / "tt_0p50v_25c" / f"{CELL}.lib").exists()
    assert list(left_out) == [f"{CELL} tt_0p70v_25c"]
    assert list(left_out[f"{CELL} tt_0p70v_25c"]["playback"]) == ["fall"]
    assert left_out[f"{CELL} tt_0p70v_25c"]["playback"]["fall"]["error_ps"] == pytest.approx(5.5)


def test_the_other_edge_missing_leaves_the_other_corner_out(build, monkeypatch):
    errors = {"tt_0p70v_25c": (4.9, 1.0), "tt_0p50v_25c": (1.0, 5.5)}
    code, _, left_out = run_playback(build, monkeypatch, errors)
    assert code == 1
    assert (build / "lib" / "tt_0p70v_25c" / f"{CELL}.lib").exists()
    assert not (build / "lib" / "tt_0p50v_25c" / f"{CELL}.lib").exists()
    assert list(left_out) == [f"{CELL} tt_0p50v_25c"]


def test_no_miss_keeps_every_library(build, monkeypatch):
    code, calls, left_out = run_playback(build, monkeypatch, {"tt_0p70v_25c": (4.9, 1.0), "tt_0p50v_25c": (1.0, 4.9)})
    assert code == 0 and left_out == {}
    assert calls == [["tt_0p70v_25c", "tt_0p50v_25c"]]


def test_a_corner_already_left_out_is_not_played_back(build, monkeypatch):
    earlier = {f"{CELL} tt_0p50v_25c": {"rise": {"tau": {"side": "reject", "spread": 0.0101}}}}
    (build / "lib" / "left_out.json").write_text(json.dumps(earlier))
    code, calls, left_out = run_playback(build, monkeypatch, {"tt_0p70v_25c": (1.0, 1.0)})
    assert code == 0 and calls == [["tt_0p70v_25c"]]
    assert left_out == earlier


def test_missing_left_out_list_fails_by_name(build, monkeypatch, capsys):
    from ivsyncwindow import cli

    (build / "lib" / "left_out.json").unlink()
    (build / "json").mkdir(exist_ok=True)
    (build / "json" / f"{CELL}.json").write_text('{"corners": {}}\n')
    monkeypatch.setattr(playback, "play", lambda *args, **kwargs: pytest.fail("played without the list"))
    assert cli.main(["playback", "--build", str(build), "--cells", CELL, "--corners", "tt_0p70v_25c"]) == 2
    assert "left_out.json" in capsys.readouterr().err


def test_playback_on_an_empty_build_names_the_fitted_table(tmp_path, monkeypatch, capsys):
    from ivsyncwindow import cli

    monkeypatch.setattr(playback, "play", lambda *args, **kwargs: pytest.fail("played on an empty build"))
    assert cli.main(["playback", "--build", str(tmp_path), "--cells", CELL, "--corners", "tt_0p70v_25c"]) == 2
    message = capsys.readouterr().err
    assert f"fitted table {tmp_path / 'json' / (CELL + '.json')} is missing" in message and "left_out" not in message


@pytest.mark.parametrize("content", ["[]\n", '["DFFHQNx1_ASAP7_75t_R tt_0p70v_25c"]\n'])
def test_left_out_list_that_is_not_a_table_fails_by_name(build, monkeypatch, capsys, content):
    from ivsyncwindow import cli

    (build / "lib" / "left_out.json").write_text(content)
    monkeypatch.setattr(playback, "play", lambda *args, **kwargs: pytest.fail("played without the list"))
    assert cli.main(["playback", "--build", str(build), "--cells", CELL, "--corners", "tt_0p70v_25c"]) == 2
    assert "left_out.json is not a table" in capsys.readouterr().err


# direct runs

class StubBench:
    cell = cells.load()[CELL]
    edge = "rise"
    edge_time = 900e-12
    clock = type("Clock", (), {"ramp": 25e-12})()
    clock_start = edge_time - 12.5e-12
    corner = type("Corner", (), {"vdd": 0.7})()
    files = []

    @staticmethod
    def expected(count):
        return [], []

    @staticmethod
    def deck(separations):
        return "deck"


class StubSimulator:
    def __init__(self, values):
        self.values = values

    def run(self, deck, files, expected, may_fail=()):
        return self.values, "key"


@pytest.mark.parametrize("values,expected", [
    # rising data into QN: a capture ends low, a reject high with the master at its old sign
    ({"final0": 0.0, "latch0": -0.7, "tout0": 1000e-12}, (100.0, "capture")),
    ({"final0": 0.7, "latch0": 0.7, "tlatchp0": 980e-12}, (80.0 + 12.0, "reject")),
    # an output that did not cross after the clock edge is read on the master, as the fit reads it
    ({"final0": 0.0, "latch0": -0.7, "tout0": 880e-12}, (None, "capture without a master crossing after the clock edge")),
    ({"final0": 0.0, "latch0": -0.7, "tout0": 880e-12, "tlatchn0": 985e-12}, (85.0 + 12.0, "capture")),
    ({"final0": 0.7, "latch0": 0.7, "tlatchp0": 600e-12}, (None, "reject without a master crossing after the clock edge")),
    ({"final0": 0.7, "latch0": 0.7}, (None, "reject without a master crossing after the clock edge")),
    ({"final0": 0.35, "latch0": 0.7}, (None, "unresolved")),
    ({"final0": 0.0, "latch0": 0.2}, (None, "unresolved")),
])
def test_direct_run_outcome_and_resolving_time(values, expected):
    time, outcome = playback.direct(StubBench(), StubSimulator(values), 6.67e-12, 12.0)
    assert outcome == expected[1]
    assert time == (None if expected[0] is None else pytest.approx(expected[0]))


@pytest.mark.parametrize("value_ps", [0.0, 13.6, 40.0, 40.1, 250.0, -70.0])
def test_one_unseen_point_bound_for_playback_the_law_and_the_tie_study(value_ps):
    from ivsyncwindow import table, ties

    assert playback.allowed(value_ps) == ties.allowed(value_ps) == table.unseen_allowed_ps(value_ps)
    assert table.unseen_allowed_ps(value_ps) == max(0.05 * abs(value_ps), 2.0)


@pytest.mark.parametrize("content", ["{}\n", '{"corners": null}\n', "[]\n"])
def test_fitted_table_without_corners_fails_by_name(tmp_path, content):
    path = tmp_path / "fitted.json"
    path.write_text(content)
    with pytest.raises(ValueError, match=f"fitted table {path} has no table of corners"):
        playback.read_json_models(path, ["tt_0p70v_25c"])
