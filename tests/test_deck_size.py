import importlib.util
import json
from dataclasses import dataclass
from pathlib import Path

import pytest

from ivsyncwindow import search
from ivsyncwindow.search import CAPTURE, REJECT, SearchError

SCRIPT = Path(__file__).resolve().parents[1] / "bench" / "deck_size.py"
spec = importlib.util.spec_from_file_location("deck_size", SCRIPT)
deck_size = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck_size)

TableError = deck_size.TableError


# synthetic record: a bracket of width 1 narrowed to 0.1

def arm(size, parallel, costs, walls=None, corner="tt_0p70v_25c"):
    stages = []
    for number, stage_costs in enumerate(costs):
        decks = [{"instances": size, "cpu_s": cost, "wall_s": cost, "reruns": 0} for cost in stage_costs]
        wall = walls[number] if walls else max(stage_costs)
        stages.append({"stage": number + 1, "width_s": 1.0, "wall_s": wall, "decks": decks, "problems": []})
    return {"corner": corner, "size": size, "parallel": parallel, "stages": stages}


def record(*arms):
    return {"cell": "DFFHQNx1_ASAP7_75t_R", "edge": "rise", "depth_s": 0.1,
            "corners": {"tt_0p70v_25c": {"lo_s": -0.5, "hi_s": 0.5, "bracket_cpu_s": 4.0}},
            "arms": list(arms)}


def figures(one_arm):
    return deck_size.arm_figures(one_arm, 1.0, 0.1, "deck_size.json")


# counting

@pytest.mark.parametrize("size, new", [(1, 1), (2, 2), (3, 1), (4, 2), (8, 6)])
def test_new_separations_per_deck(size, new):
    assert deck_size.new_per_deck(size) == new


@pytest.mark.parametrize("size", [0, -1, 2.0, True, None])
def test_deck_size_must_be_a_positive_whole_number(size):
    with pytest.raises(ValueError):
        deck_size.new_per_deck(size)


@pytest.mark.parametrize("size, parallel", [(1, 1), (1, 2), (3, 2), (4, 2), (8, 2), (8, 4)])
def test_shrink_matches_the_search(size, parallel):
    assert deck_size.shrink(size, parallel) == search.shrink_factor(size, parallel)


def test_shrink_of_two_instance_decks():
    assert deck_size.shrink(2, 2) == 5
    assert deck_size.shrink(2, 1) == 3


@pytest.mark.parametrize("size, parallel, stages", [
    (1, 1, 4),  # 2^3 = 8 < 10 <= 16
    (1, 2, 3),  # 3^2 = 9 < 10 <= 27
    (2, 2, 2),  # 5 < 10 <= 25
    (4, 2, 2),
    (8, 2, 1),  # 13
])
def test_stages_to_depth(size, parallel, stages):
    assert deck_size.stages_to_depth(1.0, 0.1, size, parallel) == stages


def test_stages_to_depth_at_and_just_past_the_depth():
    assert deck_size.stages_to_depth(1.0, 0.25, 1, 1) == 2
    assert deck_size.stages_to_depth(1.0, 0.2499, 1, 1) == 3
    assert deck_size.stages_to_depth(1.0, 1.0, 1, 1) == 0


def test_stages_to_the_benchmark_depth():
    # 120 ps to 1e-15 s is a ratio of 1.2e5: 2^17 = 131072, 3^11 = 177147, 5^8 = 390625, 13^5 = 371293
    assert deck_size.stages_to_depth(120e-12, 1e-15, 1, 1) == 17
    assert deck_size.stages_to_depth(120e-12, 1e-15, 1, 2) == 11
    assert deck_size.stages_to_depth(120e-12, 1e-15, 2, 2) == 8
    assert deck_size.stages_to_depth(120e-12, 1e-15, 4, 2) == 8
    assert deck_size.stages_to_depth(120e-12, 1e-15, 8, 2) == 5


@pytest.mark.parametrize("width, depth", [(0.0, 0.1), (1.0, 0.0), (1.0, -0.1)])
def test_stages_to_depth_refuses_empty_widths(width, depth):
    with pytest.raises(ValueError):
        deck_size.stages_to_depth(width, depth, 1, 1)


def test_one_instance_decks_by_hand():
    row = figures(arm(1, 2, [[2.0, 3.0], [2.0, 4.0], [3.0, 3.0]]))
    assert (row["instances"], row["new_per_deck"], row["stages"], row["decks"], row["new"]) == (1, 1, 3, 6, 6)
    assert row["total_cpu"] == pytest.approx(17.0)
    assert row["cpu_per_deck"] == pytest.approx(17.0 / 6)
    assert row["cpu_per_new"] == pytest.approx(17.0 / 6)
    assert row["wall"] == pytest.approx(3.0 + 4.0 + 3.0)


def test_two_instance_decks_by_hand():
    row = figures(arm(2, 2, [[7.0, 9.0], [8.0, 8.0]]))
    assert (row["new_per_deck"], row["decks"], row["new"]) == (2, 4, 8)
    assert row["cpu_per_deck"] == pytest.approx(8.0)
    assert row["cpu_per_new"] == pytest.approx(4.0)


def test_repeated_ends_are_counted_in_the_cost():
    row = figures(arm(4, 2, [[10.0, 12.0], [11.0, 13.0]], walls=[12.5, 13.5]))
    assert (row["new_per_deck"], row["decks"], row["new"]) == (2, 4, 8)
    assert row["total_cpu"] == pytest.approx(46.0)
    assert row["cpu_per_deck"] == pytest.approx(11.5)
    assert row["cpu_per_new"] == pytest.approx(5.75)
    assert row["wall"] == pytest.approx(26.0)


def test_eight_instance_decks_by_hand():
    row = figures(arm(8, 2, [[30.0, 36.0]]))
    assert (row["new_per_deck"], row["decks"], row["new"]) == (6, 2, 12)
    assert row["cpu_per_new"] == pytest.approx(5.5)


@pytest.mark.parametrize("costs", [[[1.0, 5.0], [2.0, 2.0]], [[5.0, 1.0], [2.0, 2.0]], [[2.0, 2.0], [5.0, 1.0]]])
def test_unequal_costs_in_any_order(costs):
    row = figures(arm(2, 2, costs))
    assert row["total_cpu"] == pytest.approx(10.0)
    assert row["cpu_per_new"] == pytest.approx(1.25)


def test_bisection_by_hand():
    row = figures(arm(1, 1, [[2.0], [2.5], [3.0], [2.5]]))
    assert (row["stages"], row["decks"], row["new"]) == (4, 4, 4)
    assert row["cpu_per_new"] == pytest.approx(2.5)
    assert row["wall"] == pytest.approx(10.0)


def test_first_break_and_reruns_are_kept():
    one = arm(1, 2, [[2.0, 3.0], [2.0, 4.0], [3.0, 3.0]])
    one["stages"][1]["problems"] = ["deck 1 is not monotonic in separation"]
    one["stages"][1]["width_s"] = 0.33
    one["stages"][2]["problems"] = ["the stage is not monotonic in separation"]
    one["stages"][2]["decks"][0]["reruns"] = 1
    row = figures(one)
    assert row["first_break"] == (2, 0.33)
    assert row["reruns"] == 1


# missing or garbled entries

@pytest.mark.parametrize("value", [None, "abc", "3.0", float("nan"), float("inf"), -1.0, 0.0, True])
def test_garbled_deck_cost_fails_naming_the_file(value):
    one = arm(4, 2, [[10.0, 12.0], [11.0, 13.0]])
    one["stages"][1]["decks"][0]["cpu_s"] = value
    with pytest.raises(TableError, match=r"deck_size\.json: .*stage 2 deck 1 cpu_s"):
        figures(one)


def test_missing_deck_cost_fails_naming_the_file():
    one = arm(4, 2, [[10.0, 12.0], [11.0, 13.0]])
    del one["stages"][0]["decks"][1]["cpu_s"]
    with pytest.raises(TableError, match=r"deck_size\.json: .*stage 1 deck 2 cpu_s is None"):
        figures(one)


def test_smallest_positive_cost_passes():
    one = arm(4, 2, [[10.0, 12.0], [11.0, 1e-9]])
    assert figures(one)["total_cpu"] == pytest.approx(33.0 + 1e-9)


def test_missing_deck_fails():
    one = arm(4, 2, [[10.0, 12.0], [11.0]])
    with pytest.raises(TableError, match="stage 2 holds 1 decks, not 2"):
        figures(one)


def test_extra_deck_fails():
    one = arm(4, 2, [[10.0, 12.0], [11.0, 13.0, 9.0]])
    with pytest.raises(TableError, match="stage 2 holds 3 decks, not 2"):
        figures(one)


@pytest.mark.parametrize("costs", [[[10.0, 12.0]], [[10.0, 12.0]] * 3])
def test_stage_count_one_off_fails(costs):
    with pytest.raises(TableError, match=r"holds \d stages, and 2 reach"):
        figures(arm(4, 2, costs))


def test_wrong_instance_count_fails():
    one = arm(4, 2, [[10.0, 12.0], [11.0, 13.0]])
    one["stages"][0]["decks"][0]["instances"] = 3
    with pytest.raises(TableError, match="stage 1 deck 1 holds 3 instances, not 4"):
        figures(one)


def test_garbled_stage_wall_fails():
    one = arm(4, 2, [[10.0, 12.0], [11.0, 13.0]])
    one["stages"][0]["wall_s"] = "fast"
    with pytest.raises(TableError, match="stage 1 wall_s"):
        figures(one)


@pytest.mark.parametrize("value", [2, -1, "1", True])
def test_garbled_rerun_count_fails(value):
    one = arm(4, 2, [[10.0, 12.0], [11.0, 13.0]])
    one["stages"][0]["decks"][0]["reruns"] = value
    with pytest.raises(TableError, match="stage 1 deck 1 reruns"):
        figures(one)


@pytest.mark.parametrize("field, value", [("size", 0), ("size", "4"), ("parallel", None), ("parallel", 1.5)])
def test_garbled_arm_fails(field, value):
    one = arm(4, 2, [[10.0, 12.0], [11.0, 13.0]])
    one[field] = value
    with pytest.raises(TableError, match=f"deck_size.json: .*{field}"):
        figures(one)


# record file

def test_record_file_round_trip(tmp_path):
    path = tmp_path / "deck_size.json"
    path.write_text(json.dumps(record(arm(1, 1, [[2.0]] * 4), arm(4, 2, [[10.0, 12.0], [11.0, 13.0]]),
                                      arm(1, 2, [[2.0, 3.0], [2.0, 4.0], [3.0, 3.0]]))))
    rows = deck_size.corner_rows(deck_size.load_record(path), str(path))["tt_0p70v_25c"]
    assert [(row["size"], row["parallel"]) for row in rows] == [(1, 2), (4, 2), (1, 1)]
    lines = deck_size.report(deck_size.load_record(path), str(path))
    assert "| K = 4 | 2 | 4 | 2 | 4 (2 x 2) | 11.50 | 5.75 | 2 | 46.0 | 25.0 |" in lines
    assert "| bisection | 1 | 1 | 1 | 4 (4 x 1) | 2.00 | 2.00 | 4 | 8.0 | 8.0 |" in lines


def test_missing_record_file_fails_naming_it(tmp_path):
    path = tmp_path / "deck_size.json"
    with pytest.raises(TableError, match=f"{path} is missing"):
        deck_size.load_record(path)


def test_garbled_record_file_fails_naming_it(tmp_path):
    path = tmp_path / "deck_size.json"
    path.write_text('{"arms": [')
    with pytest.raises(TableError, match=f"{path} does not parse"):
        deck_size.load_record(path)


def test_record_without_bracket_cost_fails():
    data = record(arm(4, 2, [[10.0, 12.0], [11.0, 13.0]]))
    del data["corners"]["tt_0p70v_25c"]["bracket_cpu_s"]
    with pytest.raises(TableError, match="deck_size.json: corner tt_0p70v_25c bracket_cpu_s"):
        deck_size.report(data, "deck_size.json")


def test_arm_of_an_unrecorded_corner_fails():
    data = record(arm(4, 2, [[10.0, 12.0], [11.0, 13.0]]), arm(1, 1, [[2.0]] * 4, corner="nokit_corner"))
    with pytest.raises(TableError, match="names no recorded corner"):
        deck_size.corner_rows(data, "deck_size.json")


def test_corner_without_arms_fails():
    data = record(arm(4, 2, [[10.0, 12.0], [11.0, 13.0]]))
    data["corners"]["tt_0p50v_25c"] = {"lo_s": -0.5, "hi_s": 0.5, "bracket_cpu_s": 4.0}
    with pytest.raises(TableError, match="corner tt_0p50v_25c has no arms"):
        deck_size.corner_rows(data, "deck_size.json")


# stage decks

def test_stage_groups_of_two_instance_decks():
    inner, groups = deck_size.stage_groups(0.0, 5.0, 2, 2)
    assert inner == pytest.approx([1.0, 2.0, 3.0, 4.0])
    assert groups == [pytest.approx([1.0, 3.0]), pytest.approx([2.0, 4.0])]


def test_stage_groups_of_batch_decks_repeat_the_ends():
    inner, groups = deck_size.stage_groups(0.0, 5.0, 4, 2)
    assert inner == pytest.approx([1.0, 2.0, 3.0, 4.0])
    assert groups == [pytest.approx([0.0, 5.0, 1.0, 3.0]), pytest.approx([0.0, 5.0, 2.0, 4.0])]


def test_stage_groups_of_a_bisection_is_the_midpoint():
    inner, groups = deck_size.stage_groups(-1.0, 3.0, 1, 1)
    assert groups == [[1.0]]


@pytest.mark.parametrize("size, parallel", [(1, 1), (1, 2), (2, 2), (4, 2), (8, 2), (8, 1)])
def test_stage_groups_shrink_the_bracket_by_the_shrink_factor(size, parallel):
    inner, groups = deck_size.stage_groups(0.0, 1.0, size, parallel)
    assert len(inner) + 1 == deck_size.shrink(size, parallel)
    assert all(len(group) == size for group in groups) and len(groups) == parallel
    assert sorted(s for group in groups for s in group if 0.0 < s < 1.0) == pytest.approx(inner)


@dataclass
class Point:
    separation: float
    outcome: str


def test_next_bracket_takes_the_flip():
    results = [[Point(0.0, REJECT), Point(5.0, CAPTURE), Point(1.0, REJECT), Point(3.0, CAPTURE)],
               [Point(0.0, REJECT), Point(5.0, CAPTURE), Point(2.0, CAPTURE), Point(4.0, CAPTURE)]]
    assert deck_size.next_bracket(0.0, 5.0, results) == (1.0, 2.0, [])


def test_next_bracket_flags_a_deck_out_of_order():
    results = [[Point(1.0, CAPTURE), Point(3.0, REJECT)], [Point(2.0, CAPTURE), Point(4.0, CAPTURE)]]
    lo, hi, problems = deck_size.next_bracket(0.0, 5.0, results)
    assert (lo, hi) == (0.0, 1.0)
    assert "deck 1 is not monotonic in separation" in problems
    assert "the stage is not monotonic in separation" in problems


def test_next_bracket_flags_an_end_that_changed():
    results = [[Point(0.0, CAPTURE), Point(5.0, CAPTURE), Point(1.0, CAPTURE), Point(3.0, CAPTURE)],
               [Point(0.0, REJECT), Point(5.0, CAPTURE), Point(2.0, CAPTURE), Point(4.0, CAPTURE)]]
    lo, hi, problems = deck_size.next_bracket(0.0, 5.0, results)
    assert (lo, hi) == (0.0, 1.0)
    assert problems == ["deck 1 gave capture at the bracket end 0.000000e+00 s"]


def test_next_bracket_between_single_decks_out_of_order():
    results = [[Point(1.0, CAPTURE)], [Point(2.0, REJECT)]]
    lo, hi, problems = deck_size.next_bracket(0.0, 3.0, results)
    assert (lo, hi) == (0.0, 1.0)
    assert problems == ["the stage is not monotonic in separation"]


def test_next_bracket_of_a_reversed_bracket_fails():
    with pytest.raises(SearchError, match="no reject followed by a capture"):
        deck_size.next_bracket(5.0, 0.0, [[Point(2.0, CAPTURE)]])


def test_changed_paths_keep_their_first_letter():
    porcelain = " M config/cells.toml\nM  bench/deck_size.py\n?? decks/new.sp.j2\n"
    assert deck_size.changed_paths(porcelain) == ["config/cells.toml", "bench/deck_size.py", "decks/new.sp.j2"]
