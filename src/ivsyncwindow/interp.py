import bisect
import math


class InterpolationError(ValueError):
    pass


class IndexNotMonotonic(InterpolationError):
    pass


class TableShapeError(InterpolationError):
    pass


class OutsideTable(InterpolationError):
    pass


def _check_index(name, index):
    values = [float(value) for value in index]
    if len(values) < 2:
        raise TableShapeError(f"{name} has {len(values)} values; a table needs at least 2")
    for value in values:
        if not math.isfinite(value):
            raise IndexNotMonotonic(f"{name} holds {value}")
    for before, after in zip(values, values[1:]):
        if not after > before:
            raise IndexNotMonotonic(f"{name} is not strictly increasing at {before:g}, {after:g}")
    return values


def check_table(index_1, index_2, values):
    first = _check_index("index_1", index_1)
    second = _check_index("index_2", index_2)
    rows = [list(row) for row in values]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        shape = (len(rows), sorted({len(row) for row in rows}))
        raise TableShapeError(f"values have shape {shape}, index gives {len(first)} x {len(second)}")
    table = []
    for row in rows:
        table.append([float(value) for value in row])
        if not all(math.isfinite(value) for value in table[-1]):
            raise TableShapeError(f"values hold a non-finite entry: {row}")
    return first, second, table


def _interval(index, value, name):
    # a point on the last index value falls in the last interval
    if not index[0] <= value <= index[-1]:
        raise OutsideTable(f"{name} = {value:g} is outside {index[0]:g} to {index[-1]:g}")
    return min(bisect.bisect_right(index, value) - 1, len(index) - 2)


def bilinear(index_1, index_2, values, x, y):
    first, second, table = check_table(index_1, index_2, values)
    i = _interval(first, float(x), "index_1 point")
    j = _interval(second, float(y), "index_2 point")
    x0, x1 = first[i], first[i + 1]
    y0, y1 = second[j], second[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])
