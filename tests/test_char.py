import sys
from pathlib import Path

import pytest

from ivsyncwindow import char
from ivsyncwindow.recovery import Sample

# the bisection method is kept in bench/ for the benchmarks that compare it with the secant search
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import bisection  # noqa: E402



def test_fit_distances_run_from_the_nearest_distance_on_a_fixed_grid():
    distances = bisection.fit_distances(2e-17, 1e-14, 8)
    assert distances[0] == pytest.approx(10 ** (-16.625))
    assert distances[-1] == pytest.approx(1e-14)
    ratios = {round(b / a, 9) for a, b in zip(distances, distances[1:])}
    assert ratios == {round(10 ** (1 / 8), 9)}


def test_window_fill_halves_every_gap_in_ln_and_adds_one_beyond():
    samples = [Sample(d, 0.0, 0.0) for d in (1e-17, 4e-17, 1.6e-16)]
    fill = bisection.window_fill(samples, 1e-17)
    assert fill[:2] == pytest.approx([2e-17, 8e-17])
    assert fill[2] == pytest.approx(1.6e-16 * 10 ** (1 / 16))


def test_window_fill_of_an_empty_window_starts_at_the_nearest_distance():
    assert bisection.window_fill([], 3e-17) == pytest.approx([3e-17 * 10 ** (1 / 16)])


# fit start from a perturbed step

import math

from ivsyncwindow.search import CAPTURE, REJECT
from test_convergence import Bench, Synthetic, PS

SETTINGS = {"search": {"target_s": 5e-20, "deck_size": 1, "parallel": 2, "step_perturbation": 1e-3,
                       "start_outer_s": 1e-15, "start_per_decade": 4, "fit_outer_s": 1e-14, "fit_per_decade": 8,
                       "fill_rounds": 2, "stop_estimate_s": 1e-17, "stop_estimate_reach": 1000,
                       "stop_doublings": 4}}


class Jittery(Synthetic):
    """Crossings at any step but the base one move by share·tau below a distance, each side on its own."""

    def __init__(self, below, share, side=CAPTURE):
        super().__init__(6.67 * PS, 13 * PS)
        self.below, self.share, self.side = below, share, side

    def run(self, deck, files, expected, may_fail=(), tally=None):
        values, key = super().run(deck, files, expected, may_fail, tally)
        separations, step = deck
        if step == 0.5 * PS:
            return values, key
        for index, separation in enumerate(separations):
            distance = separation - self.wc(step)
            side = CAPTURE if distance > 0 else REJECT
            if side == self.side and abs(distance) < self.below:
                name = f"tlatchn{index}" if side == CAPTURE else f"tlatchp{index}"
                values[name] += self.share * self.tau
        return values, key


@pytest.mark.parametrize("side", [CAPTURE, REJECT])
@pytest.mark.parametrize("share, start", [(0.0102, 10 ** (-16.5)), (0.0098, None)])
def test_fit_start_is_where_the_perturbed_step_agrees(side, share, start):
    simulator = Jittery(3e-17, share, side)
    result = bisection.characterise_edge(Bench(), simulator, SETTINGS)
    base = result["fit_start"]["base_s"]
    expected = start or bisection.fit_distances(base, 1e-15, 4)[0]
    assert result["nearest"] == pytest.approx(expected, rel=1e-6)
    assert min(s.distance for s in result["fits"][CAPTURE].samples) >= result["nearest"] * (1 - 1e-9)
    assert result["fits"][CAPTURE].tau == pytest.approx(13 * PS, rel=1e-3)
    assert result["fit_start"]["perturbed_wc_s"] == pytest.approx(simulator.wc(0.4995 * PS), abs=1e-19)


def test_fit_start_fails_by_name_when_even_the_farthest_probe_disagrees():
    simulator = Jittery(1, 0.02)
    with pytest.raises(Exception, match="fit start.*farthest"):
        bisection.characterise_edge(Bench(), simulator, SETTINGS)


class Missing(Jittery):
    """A perturbed-step run whose master crossing measure failed at one distance."""

    def __init__(self, distance):
        super().__init__(3e-17, 0.0)
        self.distance = distance

    def run(self, deck, files, expected, may_fail=(), tally=None):
        values, key = super().run(deck, files, expected, may_fail, tally)
        separations, step = deck
        for index, separation in enumerate(separations):
            # the perturbed search knows wc only to its bracket, so the distance is matched loosely
            if step != 0.5 * PS and abs(abs(separation - self.wc(step)) / self.distance - 1) < 0.05:
                values.pop(f"tlatchn{index}", None)
                values.pop(f"tlatchp{index}", None)
        return values, key


def test_fit_start_stays_outside_a_distance_that_could_not_be_compared():
    result = bisection.characterise_edge(Bench(), Missing(10 ** (-16.5)), SETTINGS)
    assert result["nearest"] == pytest.approx(10 ** (-16.25), rel=1e-6)
    compared = result["fit_start"]["sides"][CAPTURE]["differences"]
    assert any(math.isnan(master) for _, master, _ in compared)


# sides of the clock gate

from types import SimpleNamespace

from ivsyncwindow import cells

from test_bisection_stop import EDGE, gate_points

GATE = cells.load()["ICGx1_ASAP7_75t_SL"]


@pytest.mark.parametrize("edge, pulse, runt", [("rise", CAPTURE, REJECT), ("fall", REJECT, CAPTURE)])
def test_clock_gate_tp_point_lies_on_the_pulse_side(edge, pulse, runt):
    bench = SimpleNamespace(cell=GATE, edge=edge, phase=300 * PS)
    assert char.output_side(bench) == pulse and char.resolving_side(bench) == runt
    wc = 6.67 * PS
    assert char.far_separation(bench, wc) == pytest.approx(wc + (150 * PS if pulse == CAPTURE else -150 * PS))


@pytest.mark.parametrize("edge, pulse, runt", [("rise", CAPTURE, REJECT), ("fall", REJECT, CAPTURE)])
def test_clock_gate_output_crossings_come_from_the_runt_side(edge, pulse, runt):
    bench = SimpleNamespace(cell=GATE, edge=edge, edge_time=EDGE, clock=SimpleNamespace(ramp=25 * PS),
                            clock_start=EDGE - 12.5 * PS)
    samples = char.samples_of(bench, gate_points(edge, 13.6 * PS), 0.0, 1.0)
    assert len(samples[runt]) == 4 and all(sample.output is not None for sample in samples[runt])
    assert samples[pulse] and all(sample.output is None for sample in samples[pulse])


# runs that resolve to the other side of wc

def run_at(separation, outcome):
    return SimpleNamespace(separation=separation, outcome=outcome)


@pytest.mark.parametrize("points, expected", [
    ([run_at(1e-16, CAPTURE), run_at(-1e-16, REJECT)], None),
    ([run_at(1.3e-17, REJECT), run_at(2.4e-17, CAPTURE), run_at(1.8e-17, REJECT)], 1.8e-17),
    ([run_at(1.8e-17, REJECT), run_at(-3e-17, CAPTURE)], 3e-17),
    ([run_at(-3e-17, CAPTURE), run_at(1.8e-17, REJECT)], 3e-17),
    ([run_at(5e-17, "unresolved")], None),
])
def test_contradicting_gives_the_farthest_run_on_the_wrong_side(points, expected):
    assert bisection.contradicting(points, 0.0) == expected


class Outcomes:
    """A runner whose runs resolve as a table of separations says."""

    def __init__(self, outcomes):
        self.outcomes = outcomes
        self.bench = SimpleNamespace(name="cell", corner=SimpleNamespace(name="corner"), edge="rise", step=5e-13)

    def run_groups(self, groups, stage):
        return [[run_at(group[0], self.outcomes(group[0]))] for group in groups]


def test_run_sides_keeps_a_wrong_side_run_only_when_not_strict():
    runner = Outcomes(lambda separation: REJECT if separation < 2e-17 else CAPTURE)
    distances = [1e-17, 1e-16]
    points = bisection.run_sides(runner, 0.0, distances, 1, strict=False)
    assert [p.outcome for p in points] == [REJECT, CAPTURE, REJECT, REJECT]
    with pytest.raises(bisection.search.SearchError, match=r"point at \+1\.000e-17 s from wc .* gave reject"):
        bisection.run_sides(runner, 0.0, distances, 1)


def test_run_sides_fails_on_an_unresolved_run_even_when_not_strict():
    runner = Outcomes(lambda separation: "unresolved" if separation == 1e-16 else
                      (CAPTURE if separation > 0 else REJECT))
    with pytest.raises(bisection.search.SearchError, match="gave unresolved"):
        bisection.run_sides(runner, 0.0, [1e-17, 1e-16], 1, strict=False)


# perturbed-step probes

SEARCH = {"start_outer_s": 3.2e-16, "start_per_decade": 4}


def test_probes_reach_the_stated_outer_end_from_a_low_floor():
    probes = bisection.probe_distances(1e-17, SEARCH)
    assert probes[0] == pytest.approx(1e-17) and probes[-1] == pytest.approx(10 ** -15.5)
    assert len(probes) == 7


@pytest.mark.parametrize("base", [3.2e-16, 8.2e-16])
def test_probes_reach_a_decade_past_a_base_at_or_beyond_the_outer_end(base):
    probes = bisection.probe_distances(base, SEARCH)
    assert probes[0] >= base * (1 - 1e-9) and probes[-1] <= 10 * base * (1 + 1e-9)
    assert len(probes) >= 4


# crossing differences between the two steps

@pytest.mark.parametrize("one_output, other_output, with_output, expected", [
    (10e-12, 11e-12, True, 1e-12),
    (10e-12, 11e-12, False, 0.0),
    (None, None, True, 0.0),
    (None, 11e-12, True, math.nan),
    (10e-12, None, True, math.nan),
])
def test_crossing_differences(one_output, other_output, with_output, expected):
    one = Sample(1e-16, 5e-12, 1e-16, one_output)
    other = Sample(1e-16, 5.5e-12, 1e-16, other_output)
    master, output = bisection.crossing_differences(one, other, with_output)
    assert master == pytest.approx(0.5e-12)
    assert output == pytest.approx(expected, nan_ok=True)
