import pytest

from ivsyncwindow.interp import IndexNotMonotonic, OutsideTable, TableShapeError, bilinear

SLEWS = [5.0, 10.0, 40.0, 160.0]
LOADS = [0.72, 2.88, 11.52]


def surface(x, y):
    # bilinear in x and y, so the interpolation must return it exactly
    return 11.0 + 0.3 * x + 4.0 * y + 0.05 * x * y


def table():
    return [[surface(x, y) for y in LOADS] for x in SLEWS]


def test_table_corners_all_differ():
    values = [value for row in table() for value in row]
    assert len(set(values)) == len(values)


def test_off_grid_in_both_axes():
    assert bilinear(SLEWS, LOADS, table(), 23.0, 1.5) == pytest.approx(surface(23.0, 1.5), rel=1e-12)


def test_last_interval():
    assert bilinear(SLEWS, LOADS, table(), 100.0, 7.0) == pytest.approx(surface(100.0, 7.0), rel=1e-12)
    assert bilinear(SLEWS, LOADS, table(), 160.0, 11.52) == pytest.approx(surface(160.0, 11.52), rel=1e-12)


def test_hand_calculation_on_unequal_corners():
    # u = 0.25 along index_1, v = 0.5 along index_2:
    # 0.375*1 + 0.125*4 + 0.375*2 + 0.125*8 = 2.625
    assert bilinear([0.0, 4.0], [10.0, 20.0], [[1.0, 2.0], [4.0, 8.0]], 1.0, 15.0) == pytest.approx(2.625)
    # the same point with the axes swapped must not give the same answer
    assert bilinear([0.0, 4.0], [10.0, 20.0], [[1.0, 4.0], [2.0, 8.0]], 1.0, 15.0) != pytest.approx(2.625)


def test_grid_points_come_back():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, table(), x, y) == table()[i][j]


def test_non_monotonic_index_fails():
    with pytest.raises(IndexNotMonotonic):
        bilinear([5.0, 40.0, 10.0, 160.0], LOADS, table(), 20.0, 1.0)
    with pytest.raises(IndexNotMonotonic):
        bilinear(SLEWS, [0.72, 0.72, 11.52], table(), 20.0, 1.0)


def test_wrong_shape_fails():
    with pytest.raises(TableShapeError):
        bilinear(SLEWS, LOADS, table()[:-1], 20.0, 1.0)
    with pytest.raises(TableShapeError):
        bilinear(SLEWS, LOADS, [row[:-1] for row in table()], 20.0, 1.0)
    with pytest.raises(TableShapeError):
        bilinear([5.0], LOADS, [table()[0]], 5.0, 1.0)


def test_point_outside_fails():
    with pytest.raises(OutsideTable):
        bilinear(SLEWS, LOADS, table(), 160.1, 1.0)
    with pytest.raises(OutsideTable):
        bilinear(SLEWS, LOADS, table(), 20.0, 0.71)
