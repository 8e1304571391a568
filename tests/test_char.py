import pytest

from ivsyncwindow import char
from ivsyncwindow.recovery import Sample


def test_fit_distances_run_from_the_nearest_distance_on_a_fixed_grid():
    distances = char.fit_distances(2e-17, 1e-14, 8)
    assert distances[0] == pytest.approx(10 ** (-16.625))
    assert distances[-1] == pytest.approx(1e-14)
    ratios = {round(b / a, 9) for a, b in zip(distances, distances[1:])}
    assert ratios == {round(10 ** (1 / 8), 9)}


def test_window_fill_halves_every_gap_in_ln_and_adds_one_beyond():
    samples = [Sample(d, 0.0, 0.0) for d in (1e-17, 4e-17, 1.6e-16)]
    fill = char.window_fill(samples, 1e-17)
    assert fill[:2] == pytest.approx([2e-17, 8e-17])
    assert fill[2] == pytest.approx(1.6e-16 * 10 ** (1 / 16))


def test_window_fill_of_an_empty_window_starts_at_the_nearest_distance():
    assert char.window_fill([], 3e-17) == pytest.approx([3e-17 * 10 ** (1 / 16)])
