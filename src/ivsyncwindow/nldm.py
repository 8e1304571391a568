from dataclasses import dataclass

from .interp import bilinear

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# half the arc bound of 5 % or 2 ps, whichever is larger
MISS_PERCENT = 2.5
MISS_PS = 1.0
MAX_ROUNDS = 3


class NldmError(Exception):
    pass


class RefinementFailed(NldmError):
    def __init__(self, message, misses=None):
        super().__init__(message)
        self.misses = misses or {}


class CapacitanceError(NldmError):
    pass


class ChargeTail(CapacitanceError):
    """A pin still drew charge at the end of its phase."""


def miss_bound(direct_ps):
    return max(MISS_PERCENT / 100 * abs(direct_ps), MISS_PS)


def round_index(value):
    return float(f"{value:.6g}")


def midpoint(low, high):
    return round_index(0.5 * (low + high))


@dataclass
class Probe:
    table: str
    slew_ps: float
    load_ff: float
    interpolated_ps: float
    direct_ps: float
    round: int
    cell: tuple = ()

    @property
    def error_ps(self):
        return abs(self.interpolated_ps - self.direct_ps)

    @property
    def bound_ps(self):
        return miss_bound(self.direct_ps)

    @property
    def ratio(self):
        return self.error_ps / self.bound_ps

    @property
    def missed(self):
        return self.error_ps > self.bound_ps

    def as_dict(self, final=None):
        row = {"table": self.table, "slew_ps": self.slew_ps, "load_ff": self.load_ff,
               "interpolated_ps": self.interpolated_ps, "direct_ps": self.direct_ps,
               "error_ps": self.error_ps, "error_pct": 100 * self.error_ps / abs(self.direct_ps),
               "bound_ps": self.bound_ps, "round": self.round}
        if final is not None:
            row["final"] = final
        return row


def worst_probe(probes):
    worst = None
    for probe in probes:
        if worst is None or probe.ratio > worst.ratio:
            worst = probe
    return worst


# grid refinement

@dataclass
class Refinement:
    index_1: list
    index_2: list
    tables: dict
    probes: list
    final_probes: list
    added_1: list
    added_2: list
    rounds: int


def grid_cells(index_1, index_2):
    return [(s0, s1, l0, l1) for s0, s1 in zip(index_1, index_1[1:]) for l0, l1 in zip(index_2, index_2[1:])]


def _bend(index, values, interval):
    """Midpoint error of straight-line interpolation on one interval, from the second divided differences around it."""
    estimates = []
    width = index[interval + 1] - index[interval]
    for start in (interval - 1, interval):
        if start >= 0 and start + 2 < len(index):
            x0, x1, x2 = index[start:start + 3]
            f0, f1, f2 = values[start:start + 3]
            second = ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)
            estimates.append(abs(second) * width ** 2 / 4)
    return max(estimates) if estimates else None


def split_axes(table, index_1, index_2, cell, bound):
    """Which axes of a missed cell to split: the one whose grid shows the larger bend, and the other too if its own bend exceeds the bound."""
    i = index_1.index(cell[0])
    j = index_2.index(cell[2])
    slew_bends = [_bend(index_1, [row[k] for row in table], i) for k in (j, j + 1)]
    load_bends = [_bend(index_2, table[k], j) for k in (i, i + 1)]
    slew = max((b for b in slew_bends if b is not None), default=None)
    load = max((b for b in load_bends if b is not None), default=None)
    if not slew and not load:
        return {"slew", "load"}
    if load is None or slew is not None and slew >= load:
        return {"slew", "load"} if load is not None and load > bound else {"slew"}
    return {"slew", "load"} if slew is not None and slew > bound else {"load"}


def refine(measure, index_1, index_2, rounds=MAX_ROUNDS, tables=TABLES):
    """Adds index values until bilinear interpolation meets a direct run in every grid cell.

    measure takes a list of (slew_ps, load_ff) points and returns {point: {table: value_ps}}.
    """
    index_1 = sorted(round_index(v) for v in index_1)
    index_2 = sorted(round_index(v) for v in index_2)
    start_1, start_2 = set(index_1), set(index_2)
    values = {}
    probes = {}
    history = []

    for round_number in range(rounds + 1):
        cells = grid_cells(index_1, index_2)
        fresh = [cell for cell in cells if cell not in probes]
        # one probe a cell, at its centre in both axes, the point furthest from all four corners
        centres = {cell: (midpoint(cell[0], cell[1]), midpoint(cell[2], cell[3])) for cell in fresh}
        wanted = [(s, l) for s in index_1 for l in index_2] + list(centres.values())
        missing = list(dict.fromkeys(point for point in wanted if point not in values))
        if missing:
            measured = measure(missing)
            for point in missing:
                if point not in measured:
                    raise NldmError(f"no result for slew {point[0]:g} ps, load {point[1]:g} fF")
                values[point] = measured[point]

        for cell in fresh:
            slew, load = centres[cell]
            made = []
            for name in tables:
                corners = [[values[(cell[0], cell[2])][name], values[(cell[0], cell[3])][name]],
                           [values[(cell[1], cell[2])][name], values[(cell[1], cell[3])][name]]]
                interpolated = bilinear(cell[:2], cell[2:], corners, slew, load)
                made.append(Probe(name, slew, load, interpolated, values[(slew, load)][name], round_number, cell))
            probes[cell] = made
            history.extend(made)

        missed = [probe for cell in cells for probe in probes[cell] if probe.missed]
        if not missed:
            break
        if round_number == rounds:
            lines, misses = [], {}
            for name in tables:
                worst = worst_probe(probe for probe in missed if probe.table == name)
                if worst is not None:
                    misses[name] = worst.as_dict()
                    lines.append(f"{name} misses by {worst.error_ps:.3g} ps ({100 * worst.error_ps / abs(worst.direct_ps):.2f} %)"
                                 f" against {worst.bound_ps:.3g} ps at slew {worst.slew_ps:g} ps, load {worst.load_ff:g} fF")
            raise RefinementFailed(f"interpolation still misses after {rounds} rounds: " + "; ".join(lines), misses)

        grid = {name: [[values[(s, l)][name] for l in index_2] for s in index_1] for name in tables}
        new_1, new_2 = set(), set()
        for probe in missed:
            axes = split_axes(grid[probe.table], index_1, index_2, probe.cell, probe.bound_ps)
            if "slew" in axes:
                new_1.add(midpoint(probe.cell[0], probe.cell[1]))
            if "load" in axes:
                new_2.add(midpoint(probe.cell[2], probe.cell[3]))
        index_1 = sorted(set(index_1) | new_1)
        index_2 = sorted(set(index_2) | new_2)

    final_cells = set(grid_cells(index_1, index_2))
    return Refinement(
        index_1=index_1, index_2=index_2,
        tables={name: [[values[(s, l)][name] for l in index_2] for s in index_1] for name in tables},
        probes=history, final_probes=[probe for probe in history if probe.cell in final_cells],
        added_1=sorted(set(index_1) - start_1), added_2=sorted(set(index_2) - start_2),
        rounds=round_number)


def delay_at(tables, table_name, slew_ps, load_ff):
    if table_name not in TABLES:
        raise NldmError(f"no table {table_name!r}; tables are {', '.join(TABLES)}")
    return bilinear(tables["index_1"], tables["index_2"], tables[table_name], slew_ps, load_ff)


# pin capacitance

def state_summary(states, where, names):
    """Figures of a pin measured in each of the storage states named: the largest of each, and the range of each edge."""
    missing = [state for state in names if not isinstance(states.get(state), dict)]
    if missing:
        listed = " or the ".join(state.replace("_", " ") for state in missing)
        raise CapacitanceError(f"{where}: no capacitance with the {listed}")
    summary = {"capacitance": max(states[state]["capacitance"] for state in names)}
    for edge in ("rise", "fall"):
        values = [states[state][f"{edge}_capacitance"] for state in names]
        summary[f"{edge}_capacitance"] = max(values)
        summary[f"{edge}_capacitance_range"] = [min(values), max(values)]
    summary["states"] = {state: dict(states[state]) for state in names}
    return summary


def written_state(pin, names):
    """The state whose capacitance is written, the first of names on a tie."""
    return max(names, key=lambda state: pin["states"][state]["capacitance"])
