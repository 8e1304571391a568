import copy
import dataclasses
import json
import math

import pytest

from ivsyncwindow import cells, kit as kitlib, liberty, playback
from ivsyncwindow.playback import EdgeModel, PlaybackError, PlaybackPoint, SideModel
from test_liberty import CAPS, TABLES

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"


def side(tau, window, seen=(1e-4, 1e-3, 1e-2), reach=1e-2):
    return {"tau_ps": tau, "window_ps": window, "latch_to_output_ps": 12.0, "window_from_ps": 1e-4,
            "window_to_ps": 1e-2, "law_to_ps": reach, "samples": [[d, 100.0, None] for d in seen]}


def edge(tp, wc, capture, reject):
    return {"tp_ps": tp, "wc_ps": wc, "tau_ps": max(capture["tau_ps"], reject["tau_ps"]),
            "window_ps": capture["window_ps"] + reject["window_ps"], "sides": {"capture": capture, "reject": reject},
            "fit_start": {}, "convergence": {}, "gate": {}, "stop_ps": 450}


def table_document():
    return {"generator": "ivsyncwindow fit", "cell": CELL, "units": {"time": "ps", "capacitance": "fF"},
            "corners": {"tt_0p70v_25c": {
                "conditions": {"clock_slew_ps": 20, "data_slew_ps": 20, "load_ff": 2.88, "phase_ps": 300,
                               "step_ps": 0.5, "options": "reltol=1e-3"},
                "edges": {"rise": edge(66.9, 6.67, side(13.65, 0.61, reach=8e-3), side(13.60, 0.79)),
                          "fall": edge(66.7, -3.09, side(13.54, 0.56), side(13.55, 0.43, reach=6e-3))}}}}


def write_table(tmp_path, document):
    path = tmp_path / "table.json"
    path.write_text(json.dumps(document))
    return path


def written_liberty(tmp_path, document, time_unit="1ps", name="written.lib"):
    """The Liberty file that lib writes from the table's corner, on the Liberty tests' delay tables and capacitances."""
    edges = document["corners"][CORNER]["edges"]
    constants = {edge_name: {key: figures[key] for key in ("tau_ps", "window_ps", "wc_ps", "tp_ps", "sides")}
                 for edge_name, figures in edges.items()}
    header = kitlib.read_header(kitlib.open_kit().header_file("R", "tt"))
    header = dataclasses.replace(header, time_unit=time_unit)
    corner = kitlib.Corner(CORNER, "tt", 0.7, 25.0)
    path = tmp_path / name
    path.write_text(liberty.render(cells.load()[CELL], corner, header, 0.2916, TABLES, CAPS, constants))
    return path


def point(error, direct=100.0, side_name="capture", outcome=None):
    p = PlaybackPoint("tt_0p70v_25c", "rise", side_name, 1e-3, 6.67, "inside", direct + error, direct + error,
                      direct + error)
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


@pytest.mark.parametrize("edge_tr,side_tr", [(106.0, 100.0), (100.0, 106.0), (94.0, 100.0), (100.0, 94.0)])
def test_each_liberty_prediction_counts_too(edge_tr, side_tr):
    p = PlaybackPoint("tt_0p70v_25c", "rise", "capture", 1e-3, 6.67, "inside", 100.0, edge_tr, side_tr)
    judged = playback.judge(p, 100.0, "capture")
    assert judged.error_ps == pytest.approx(6.0) and judged.excess > 1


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
    chosen = playback.unseen_distances(model, 1e-2)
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
        playback.unseen_distances(SideModel(13.6, 0.6, 12.0, 1e-3, 1e-3, 1e-3, []), 1e-3)
    with pytest.raises(PlaybackError, match="no range"):
        playback.unseen_distances(SideModel(13.6, 0.6, 12.0, 1e-3, 1e-2, 1e-2, []), 0.9e-3)


def test_points_stay_where_the_law_reaches():
    # the fit window runs to 1e-2 ps but the law only to 1e-3 ps: three points inside that, one just past
    model = SideModel(13.6, 0.6, 12.0, 1e-4, 1e-2, 1e-3, [])
    chosen = playback.unseen_distances(model, 1e-3)
    assert all(1e-4 < d < 1e-3 for d, where in chosen if where == "inside")
    assert [d for d, where in chosen if where == "outside"] == [pytest.approx(1e-3 * playback.OUTSIDE_FACTOR)]


def edge_model(capture_tau=13.65, reject_tau=13.60):
    return EdgeModel(66.9, 6.67, {"capture": SideModel(capture_tau, 0.6, 12.0, 1e-4, 1e-2, 1e-2, []),
                                  "reject": SideModel(reject_tau, 0.8, 12.0, 1e-4, 1e-2, 1e-2, [])}, 450.0)


def written_constants(model, reaches=(1e-2, 1e-2)):
    sides = {name: {"tau": figures.tau_ps, "window": figures.window_ps, "reach": reach}
             for (name, figures), reach in zip(model.sides.items(), reaches)}
    return {"tau": max(figures.tau_ps for figures in model.sides.values()),
            "window": sum(figures.window_ps for figures in model.sides.values()),
            "wc": model.wc_ps, "tp": model.tp_ps, "sides": sides}


def test_plan_puts_capture_after_wc_and_reject_before():
    model = edge_model()
    points = playback.plan("tt_0p70v_25c", "rise", model, written_constants(model))
    assert len(points) == 8
    for p in points:
        assert (p.separation_ps > 6.67) == (p.side == "capture")
        assert p.predicted_json_ps == pytest.approx(
            playback.predicted(66.9, model.sides[p.side].tau_ps, model.sides[p.side].window_ps, p.distance_ps))


@pytest.mark.parametrize("capture_tau,reject_tau", [(13.65, 13.60), (13.60, 13.65)])
def test_liberty_predicts_each_side_with_its_own_tau_and_the_edge_tau(capture_tau, reject_tau):
    # Tp + tau ln(C/d) at d = 1e-3 ps: C is 0.6 ps capture and 0.8 ps reject, the edge tau the larger
    model = edge_model(capture_tau, reject_tau)
    constants = written_constants(model)
    for p in playback.plan("tt_0p70v_25c", "rise", model, constants):
        figures = model.sides[p.side]
        assert p.predicted_side_ps == pytest.approx(66.9 + figures.tau_ps * math.log(figures.window_ps / p.distance_ps))
        assert p.predicted_liberty_ps == pytest.approx(66.9 + 13.65 * math.log(figures.window_ps / p.distance_ps))
        assert (p.predicted_side_ps < p.predicted_liberty_ps) == (figures.tau_ps < 13.65)


def test_liberty_reach_bounds_each_side():
    # the JSON's reach is 1e-2 ps on both sides, the Liberty's 2e-3 (capture) and 5e-3 ps (reject)
    model = edge_model()
    points = playback.plan("tt_0p70v_25c", "rise", model, written_constants(model, reaches=(2e-3, 5e-3)))
    for side_name, reach in (("capture", 2e-3), ("reject", 5e-3)):
        inside = [p.distance_ps for p in points if p.side == side_name and p.where == "inside"]
        outside = [p.distance_ps for p in points if p.side == side_name and p.where == "outside"]
        assert len(inside) == 3 and all(1e-4 < distance < reach for distance in inside)
        assert outside == [pytest.approx(reach * playback.OUTSIDE_FACTOR)]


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


def test_reads_the_liberty_constants(tmp_path):
    document = table_document()
    constants = playback.read_liberty_constants(written_liberty(tmp_path, document), CELL)
    edges = document["corners"][CORNER]["edges"]
    for edge_name in ("rise", "fall"):
        assert constants[edge_name]["wc"] == pytest.approx(edges[edge_name]["wc_ps"])
        for side_name in ("capture", "reject"):
            figures = edges[edge_name]["sides"][side_name]
            assert constants[edge_name]["sides"][side_name] == pytest.approx(
                {"tau": figures["tau_ps"], "window": figures["window_ps"], "reach": figures["law_to_ps"]})
    assert constants["rise"]["sides"]["capture"]["reach"] == pytest.approx(8e-3)
    assert constants["fall"]["sides"]["reject"]["reach"] == pytest.approx(6e-3)


def test_liberty_in_nanoseconds_is_scaled(tmp_path):
    document = table_document()
    picoseconds = playback.read_liberty_constants(written_liberty(tmp_path, document), CELL)
    nanoseconds = playback.read_liberty_constants(written_liberty(tmp_path, document, "1ns", "ns.lib"), CELL)
    for edge_name, figures in picoseconds.items():
        sides = figures.pop("sides")
        assert nanoseconds[edge_name].pop("sides") == {name: pytest.approx(values) for name, values in sides.items()}
        assert nanoseconds[edge_name] == pytest.approx(figures)
    text = (tmp_path / "ns.lib").read_text()
    assert "ivs_tau_rise : 0.01365;" in text and "ivs_reach_capture_rise : 8e-06;" in text
    path = tmp_path / "relabelled.lib"
    path.write_text(text.replace('time_unit : "1ns";', 'time_unit : "1ps";', 1))
    assert playback.read_liberty_constants(path, CELL)["rise"]["sides"]["reject"]["window"] == pytest.approx(
        0.79e-3)


def test_missing_liberty_fails_by_name(tmp_path):
    with pytest.raises(PlaybackError, match="none.lib"):
        playback.read_liberty_constants(tmp_path / "none.lib", CELL)


@pytest.mark.parametrize("damage,name", [
    ("truncated", None), ("attribute", "ivs_wc_fall"), ("value", "ivs_tau_rise"), ("cell", None),
    ("side attribute", "ivs_reach_reject_fall"), ("side value", "ivs_window_capture_rise"),
    ("side infinite", "ivs_tau_reject_rise"),
])
def test_garbled_liberty_fails_by_name(tmp_path, damage, name):
    text = written_liberty(tmp_path, table_document()).read_text()
    if damage == "truncated":
        text = text[: len(text) // 2]
    elif damage == "attribute":
        text = "\n".join(line for line in text.splitlines() if "ivs_wc_fall :" not in line)
    elif damage == "value":
        text = text.replace("ivs_tau_rise : ", "ivs_tau_rise : x", 1)
    elif damage == "side attribute":
        text = "\n".join(line for line in text.splitlines() if "ivs_reach_reject_fall :" not in line)
    elif damage == "side value":
        text = text.replace("ivs_window_capture_rise : ", "ivs_window_capture_rise : x", 1)
    elif damage == "side infinite":
        text = text.replace("ivs_tau_reject_rise : 13.6;", "ivs_tau_reject_rise : inf;", 1)
    else:
        text = text.replace(f"cell ({CELL})", "cell (OTHER)", 1)
    assert text != written_liberty(tmp_path, table_document()).read_text()
    path = tmp_path / "damaged.lib"
    path.write_text(text)
    with pytest.raises(PlaybackError, match="damaged.lib") as caught:
        playback.read_liberty_constants(path, CELL)
    assert name is None or name in str(caught.value)


def edge_models(capture_tau=13.65, reject_tau=13.60):
    return {edge_name: EdgeModel(66.9, wc, {"capture": SideModel(capture_tau, 0.6, 12.0, 1e-4, 1e-2, 8e-3, []),
                                             "reject": SideModel(reject_tau, 0.8, 12.0, 1e-4, 1e-2, 6e-3, [])},
                                 450.0)
            for edge_name, wc in (("rise", 6.67), ("fall", -3.09))}


def constants_of(models):
    return {edge_name: written_constants(model, reaches=(8e-3, 6e-3)) for edge_name, model in models.items()}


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


@pytest.mark.parametrize("name,side_name,factor", [
    ("tau", "capture", 1.00001), ("window", "reject", 0.99999), ("reach", "capture", 1.00001),
    ("reach", "reject", 10.0), ("tau", "reject", 0.5),
])
def test_liberty_side_disagreeing_with_the_table_fails(name, side_name, factor):
    # a part in a hundred thousand is past the part in a million allowed
    models = edge_models()
    constants = constants_of(models)
    constants["rise"]["sides"][side_name][name] *= factor
    with pytest.raises(PlaybackError, match=f"ivs_{name}_{side_name}_rise"):
        playback.check_liberty(models, constants, "here")


def test_liberty_side_within_a_part_in_ten_million_agrees():
    models = edge_models()
    constants = constants_of(models)
    for figures in constants["fall"]["sides"].values():
        for name in figures:
            figures[name] *= 1 + 1e-7
    playback.check_liberty(models, constants, "here")


@pytest.mark.parametrize("capture_tau,reject_tau", [(13.65, 13.60), (13.60, 13.65)])
def test_edge_tau_is_the_larger_side_in_both_orders(capture_tau, reject_tau):
    models = edge_models(capture_tau, reject_tau)
    constants = constants_of(models)
    playback.check_liberty(models, constants, "here")
    for figures in constants.values():
        figures["tau"] = 13.60
    with pytest.raises(PlaybackError, match="ivs_tau_rise"):
        playback.check_liberty(models, constants, "here")


def test_swapped_edges_disagree_with_the_table():
    models = edge_models()
    constants = constants_of(models)
    swapped = {"rise": copy.deepcopy(constants["fall"]), "fall": copy.deepcopy(constants["rise"])}
    with pytest.raises(PlaybackError, match="ivs_wc_rise"):
        playback.check_liberty(models, swapped, "here")


def test_swapped_sides_disagree_with_the_table():
    models = edge_models()
    constants = constants_of(models)
    sides = constants["fall"]["sides"]
    sides["capture"], sides["reject"] = sides["reject"], sides["capture"]
    with pytest.raises(PlaybackError, match="ivs_window_capture_fall.*ivs_reach_capture_fall"):
        playback.check_liberty(models, constants, "here")


def test_written_liberty_agrees_with_its_table_and_not_with_another(tmp_path):
    document = table_document()
    path = write_table(tmp_path, document)
    models, _ = playback.read_json_models(path, [CORNER])
    playback.check_liberty(models[CORNER], playback.read_liberty_constants(written_liberty(tmp_path, document), CELL),
                           "here")

    other = copy.deepcopy(document)
    other["corners"][CORNER]["edges"]["fall"]["sides"]["reject"]["law_to_ps"] = 7e-3
    constants = playback.read_liberty_constants(written_liberty(tmp_path, other, name="other.lib"), CELL)
    with pytest.raises(PlaybackError, match="ivs_reach_reject_fall is 0.007 ps, the JSON gives 0.006 ps"):
        playback.check_liberty(models[CORNER], constants, "here")


# the library gate

def played_points(corner, rise_error, fall_error):
    points = []
    for edge_name, error in (("rise", rise_error), ("fall", fall_error)):
        p = PlaybackPoint(corner, edge_name, "capture", 1e-3, 6.67, "inside", 100.0 + error, 100.0 + error,
                          100.0 + error)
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
