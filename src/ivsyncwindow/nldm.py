import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import decks, kit as kits
from .interp import bilinear
from .ngspice import RunFailed
from .testbench import subckt_ports

PS = 1e-12
FF = 1e-15
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# half the specification's arc bound (5 % or 2 ps, whichever is larger)
MISS_PERCENT = 2.5
MISS_PS = 1.0
MAX_ROUNDS = 3

WINDOW_MARGIN = 1.25
SETUP_DELAYS = 2.0
SETTLE_FRACTION = 0.01
LEVEL_TOLERANCE = 0.02
CALIBRATION_TRIES = 4
TAIL_SHARE = 0.25
TAIL_LIMIT = 0.01
TIMESTEP_RETRIES = 2
TAIL_PS = 2.0

STATES = ("master_closed", "master_transparent")
CHECK_SLEW_FACTOR = 2.0
CHECK_PERCENT = 2.0

# ngspice 45 was seen to abort with "Timestep too small" on the last step of delay decks whose
# phases were round numbers of picoseconds, and to finish the same decks with the stop time moved
# off them. Phase lengths are therefore kept off round numbers, and a deck that aborts so runs
# again with every phase nudged by a fraction of a picosecond, which moves no measured edge.
CALIBRATION_WINDOW_PS = 1234.7
NUDGE_PS = 0.0371


class NldmError(Exception):
    pass


class RefinementFailed(NldmError):
    def __init__(self, message, misses=None):
        super().__init__(message)
        self.misses = misses or {}


class CapacitanceError(NldmError):
    pass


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


def output_table(cell, data_edge):
    """The clock-to-output table that holds Tp for a data edge: the output edge that capturing it makes."""
    if data_edge not in ("rise", "fall"):
        raise NldmError(f"data edge {data_edge!r} is neither rise nor fall")
    output_rises = (data_edge == "rise") != bool(cell.get("output_inverted", False))
    return "cell_rise" if output_rises else "cell_fall"


# testbench

@dataclass
class Windows:
    """Phase lengths in ps: output settling after the active ramp (linear in load), data gap, settle."""
    intercept_ps: float
    slope_ps_per_ff: float
    gap_ps: float
    settle_ps: float

    def output(self, load_ff):
        return WINDOW_MARGIN * (self.intercept_ps + self.slope_ps_per_ff * load_ff)

    def as_dict(self):
        return {"output_intercept_ps": self.intercept_ps, "output_slope_ps_per_ff": self.slope_ps_per_ff,
                "margin": WINDOW_MARGIN, "gap_ps": self.gap_ps, "settle_ps": self.settle_ps}


@dataclass
class DelayBench:
    cell: dict
    corner: object
    netlist: Path
    card: Path
    ports: list
    header: object
    data_slew_ps: float
    step_ps: float
    options: str
    load_ff: float
    windows: Windows | None = None

    @property
    def name(self):
        return self.cell["name"]

    @property
    def active(self):
        return self.cell["metastable_edge"]

    @property
    def inactive(self):
        return "fall" if self.active == "rise" else "rise"

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def files(self):
        return [self.netlist, self.card]

    def threshold(self, key, direction):
        return self.header.thresholds[f"{key}_threshold_pct_{direction}"] / 100

    def ramp_ps(self, slew_ps, direction):
        # the table's slew times the derate is the time between the slew thresholds
        lower = self.threshold("slew_lower", direction)
        upper = self.threshold("slew_upper", direction)
        return decks.ramp_time(slew_ps * self.header.slew_derate, lower, upper)

    def level(self, direction):
        return self.vdd if direction == "rise" else 0.0

    def ports_line(self):
        nets = {"VSS": "vss", "VDD": "vdd", self.cell["clock"]: "clk", self.cell["data"]: "d", self.cell["output"]: "out"}
        nets.update({pin: f"{pin.lower()}_tie" for pin in self.cell.get("side_inputs", {})})
        missing = [port for port in self.ports if port not in nets]
        if missing:
            raise NldmError(f"{self.name}: ports {missing} have no net in the delay testbench")
        return decks.instance_ports(self.ports, nets)

    def side_inputs(self):
        return {pin: level * self.vdd for pin, level in self.cell.get("side_inputs", {}).items()}

    def output_edge(self, captured):
        rises = (captured == 1) != bool(self.cell.get("output_inverted", False))
        return "rise" if rises else "fall"

    def clock_points(self, edges):
        level = self.level(self.inactive)
        points = [(0.0, level)]
        for start, direction, ramp in edges:
            points += [(start * PS, level), ((start + ramp) * PS, self.level(direction))]
            level = self.level(direction)
        return decks.pwl(points)

    @staticmethod
    def data_points(changes, initial):
        points = [(0.0, initial)]
        level = initial
        for start, ramp, target in changes:
            points += [(start * PS, level), ((start + ramp) * PS, target)]
            level = target
        return decks.pwl(points)

    # delay deck

    def delay_timeline(self, slew_ps, load_ff, windows, nudge=0):
        active_ramp = self.ramp_ps(slew_ps, self.active)
        inactive_ramp = self.ramp_ps(slew_ps, self.inactive)
        data_rise = self.ramp_ps(self.data_slew_ps, "rise")
        data_fall = self.ramp_ps(self.data_slew_ps, "fall")
        window = windows.output(load_ff) + nudge * NUDGE_PS
        gap = windows.gap_ps + nudge * NUDGE_PS

        edges, changes, arcs = [], [], []
        time = windows.settle_ps + nudge * NUDGE_PS
        edges.append((time, self.active, active_ramp))
        time += active_ramp + window
        for captured, data_ramp in ((1, data_rise), (0, data_fall)):
            edges.append((time, self.inactive, inactive_ramp))
            time += inactive_ramp + gap
            changes.append((time, data_ramp, self.vdd * captured))
            time += data_ramp + gap
            start = time
            edges.append((start, self.active, active_ramp))
            time += active_ramp + window
            arcs.append({"captured": captured, "start": start, "ramp_end": start + active_ramp, "window_end": time})
        # the last level check must lie inside the run
        return {"edges": edges, "changes": changes, "arcs": arcs, "stop": time + TAIL_PS,
                "active_ramp": active_ramp, "window": window, "gap": gap}

    def delay_deck(self, slew_ps, load_ff, windows=None, settle=False, nudge=0):
        windows = windows or self.windows
        if windows is None:
            raise NldmError(f"{self.name}: delay deck needs its phase windows; calibrate first")
        timeline = self.delay_timeline(slew_ps, load_ff, windows, nudge)
        arcs = []
        for arc in timeline["arcs"]:
            edge = self.output_edge(arc["captured"])
            lower = self.threshold("slew_lower", edge) * self.vdd
            upper = self.threshold("slew_upper", edge) * self.vdd
            arcs.append({
                "value": arc["captured"], "delay": f"cell_{edge}", "transition": f"{edge}_transition",
                "start": arc["start"] * PS, "window_end": arc["window_end"] * PS,
                "clock_edge": self.active, "clock_level": self.threshold("input", self.active) * self.vdd,
                "output_edge": edge, "output_level": self.threshold("output", edge) * self.vdd,
                "slew_first": lower if edge == "rise" else upper, "slew_second": upper if edge == "rise" else lower,
                "settle_level": (1 - SETTLE_FRACTION) * self.vdd if edge == "rise" else SETTLE_FRACTION * self.vdd,
            })
        text = decks.render(
            "delay.sp.j2", cell=self.name, corner=self.corner, slew_ps=slew_ps, load_ff=load_ff,
            options=self.options, card=self.card, netlist=self.netlist, ports=self.ports_line(),
            side_inputs=self.side_inputs(), clock_pwl=self.clock_points(timeline["edges"]),
            data_pwl=self.data_points(timeline["changes"], 0.0),
            load=load_ff * FF, step=self.step_ps * PS, stop=timeline["stop"] * PS, arcs=arcs, settle=settle)
        names = []
        for arc in arcs:
            names += [arc["delay"], arc["transition"], f"before_{arc['delay']}", f"after_{arc['delay']}"]
        if settle:
            # a calibration window that is still too short grows, it does not fail
            names += [f"settle_{arc['delay']}" for arc in arcs]
            return text, names, list(names), timeline
        return text, names, [], timeline

    def delay_values(self, values, slew_ps, load_ff):
        """Checks that the output started and ended on its rails and turns the measures into ps."""
        result = {}
        where = f"{self.name} {self.corner.name} slew {slew_ps:g} ps load {load_ff:g} fF"
        for captured in (1, 0):
            edge = self.output_edge(captured)
            start_level = self.level("fall" if edge == "rise" else "rise")
            end_level = self.level(edge)
            before = values[f"before_cell_{edge}"]
            after = values[f"after_cell_{edge}"]
            if abs(before - start_level) > LEVEL_TOLERANCE * self.vdd:
                raise NldmError(f"{where}: output at {before:.4g} V before the capture of {captured}, not {start_level:g} V")
            if abs(after - end_level) > LEVEL_TOLERANCE * self.vdd:
                raise NldmError(f"{where}: output at {after:.4g} V at the end of its window after the capture of"
                                f" {captured}, not {end_level:g} V; the window is too short")
            delay = values[f"cell_{edge}"] / PS
            transition = values[f"{edge}_transition"] / PS / self.header.slew_derate
            if not (math.isfinite(delay) and math.isfinite(transition)) or delay <= 0 or transition <= 0:
                raise NldmError(f"{where}: cell_{edge} {delay:g} ps or {edge}_transition {transition:g} ps is not positive")
            result[f"cell_{edge}"] = delay
            result[f"{edge}_transition"] = transition
        return result

    def measure_points(self, simulator, points, ledger=None):
        def job(point, nudge):
            text, names, may_fail, _ = self.delay_deck(point[0], point[1], nudge=nudge)
            return text, self.files, names, may_fail

        raw, _ = run_with_retries(simulator, job, points, ledger)
        return {point: self.delay_values(raw[point], *point) for point in points}

    # capacitance deck

    @staticmethod
    def charge_event(pin, source, direction, state, start_ps, phase_ps):
        name = f"{pin.lower()}_{direction}" + (f"_{state}" if state else "")
        return {"name": name, "pin": pin, "source": source, "direction": direction, "state": state,
                "start": start_ps * PS, "end": (start_ps + phase_ps) * PS,
                "tail": (start_ps + (1 - TAIL_SHARE) * phase_ps) * PS}

    def capacitance_deck(self, phase_ps, nudge=0, data_slew_ps=None):
        # D toggles first with the clock held at its active level (master closed) and then at its
        # inactive level (master transparent); the slave is closed in both, so the output holds
        data_slew_ps = data_slew_ps or self.data_slew_ps
        clock_ramp = {direction: self.ramp_ps(self.data_slew_ps, direction) for direction in ("rise", "fall")}
        data_ramp = {direction: self.ramp_ps(data_slew_ps, direction) for direction in ("rise", "fall")}
        phase = phase_ps + nudge * NUDGE_PS
        start = phase
        release = start + 3 * phase
        capture = start + 6 * phase
        stop = capture + phase + TAIL_PS
        edges = [(start, self.active, clock_ramp[self.active]),
                 (release, self.inactive, clock_ramp[self.inactive]),
                 (capture, self.active, clock_ramp[self.active])]

        closed = (start + phase, start + 2 * phase)
        transparent = (release + phase, release + 2 * phase)
        changes = []
        for rise, fall in (closed, transparent):
            changes += [(rise, data_ramp["rise"], self.vdd), (fall, data_ramp["fall"], 0.0)]

        data, clock = self.cell["data"], self.cell["clock"]
        events = [self.charge_event(data, "vd", "rise", "master_closed", closed[0], phase),
                  self.charge_event(data, "vd", "fall", "master_closed", closed[1], phase),
                  self.charge_event(clock, "vclk", self.inactive, None, release, phase),
                  self.charge_event(data, "vd", "rise", "master_transparent", transparent[0], phase),
                  self.charge_event(data, "vd", "fall", "master_transparent", transparent[1], phase),
                  self.charge_event(clock, "vclk", self.active, None, capture, phase)]

        text = decks.render(
            "capacitance.sp.j2", cell=self.name, corner=self.corner, clock_slew_ps=self.data_slew_ps,
            data_slew_ps=data_slew_ps, options=self.options, card=self.card, netlist=self.netlist,
            ports=self.ports_line(), side_inputs=self.side_inputs(), clock_pwl=self.clock_points(edges),
            data_pwl=self.data_points(changes, 0.0),
            load=self.load_ff * FF, step=self.step_ps * PS, stop=stop * PS, events=events,
            quiet_from=(start + phase) * PS)
        return text, self.capacitance_names(events), [], events, phase

    @staticmethod
    def capacitance_names(events):
        names = [f"{kind}_{event['name']}" for event in events for kind in ("q", "tail", "before", "after")]
        return names + ["out_lowest", "out_highest"]

    def capacitance_values(self, values, events, phase_ps):
        where = f"{self.name} {self.corner.name} capacitance deck"
        unusable = [name for name in self.capacitance_names(events)
                    if not isinstance(values.get(name), (int, float)) or not math.isfinite(values[name])]
        if unusable:
            raise CapacitanceError(f"{where}: {', '.join(unusable)} missing or not a number")
        held = self.level(self.output_edge(0))
        for name in ("out_lowest", "out_highest"):
            if abs(values[name] - held) > LEVEL_TOLERANCE * self.vdd:
                raise CapacitanceError(f"{where}: output moved to {values[name]:.4g} V while it should hold {held:g} V")
        readings = {}
        for event in events:
            name = event["name"]
            state = f" with the {event['state'].replace('_', ' ')}" if event["state"] else ""
            label = f"{event['pin']} {event['direction']}{state}"
            leak = 0.5 * (values[f"before_{name}"] + values[f"after_{name}"])
            charge = values[f"q_{name}"] - leak * phase_ps * PS
            tail = values[f"tail_{name}"] - values[f"after_{name}"] * TAIL_SHARE * phase_ps * PS
            # source current is positive into its + node, so a rising pin draws a negative charge
            capacitance = (-charge if event["direction"] == "rise" else charge) / self.vdd / FF
            if not math.isfinite(capacitance) or capacitance <= 0:
                raise CapacitanceError(f"{where}: {label} gives {capacitance:g} fF")
            if abs(tail) > TAIL_LIMIT * abs(charge):
                raise CapacitanceError(f"{where}: {label} still draws"
                                       f" {100 * abs(tail / charge):.2f} % of its charge in the last"
                                       f" {100 * TAIL_SHARE:g} % of a {phase_ps:.4g} ps phase")
            readings.setdefault((event["pin"], event["state"]), {})[f"{event['direction']}_capacitance"] = capacitance

        pins, states = {}, {}
        for (pin, state), figures in readings.items():
            figures["capacitance"] = 0.5 * (figures["rise_capacitance"] + figures["fall_capacitance"])
            if state is None:
                pins[pin] = figures
            else:
                states.setdefault(pin, {})[state] = figures
        for pin, measured in states.items():
            pins[pin] = state_summary(measured, f"{where}: {pin}")
        return pins


def state_summary(states, where):
    """Figures of a pin measured in both master states: the larger of each, and the range of each edge."""
    missing = [state for state in STATES if not isinstance(states.get(state), dict)]
    if missing:
        names = " or the ".join(state.replace("_", " ") for state in missing)
        raise CapacitanceError(f"{where}: no capacitance with the {names}")
    summary = {"capacitance": max(states[state]["capacitance"] for state in STATES)}
    for edge in ("rise", "fall"):
        values = [states[state][f"{edge}_capacitance"] for state in STATES]
        summary[f"{edge}_capacitance"] = max(values)
        summary[f"{edge}_capacitance_range"] = [min(values), max(values)]
    summary["states"] = {state: dict(states[state]) for state in STATES}
    return summary


def written_state(pin):
    """The master state whose capacitance is written, the first of STATES on a tie."""
    return max(STATES, key=lambda state: pin["states"][state]["capacitance"])


def check_capacitance(bench, pins, check_pins, check_slew_ps):
    """Compares the written state's data capacitance with the same state's from the deck of another data ramp."""
    data = bench.cell["data"]
    state = written_state(pins[data])
    value = pins[data]["states"][state]["capacitance"]
    again = check_pins[data]["states"][state]["capacitance"]
    difference = 100 * abs(again - value) / value
    record = {"pin": data, "state": state, "slew_ps": bench.data_slew_ps, "capacitance": value,
              "check_slew_ps": check_slew_ps, "check_capacitance": again, "difference_percent": difference,
              "limit_percent": CHECK_PERCENT}
    if not math.isfinite(difference) or difference > CHECK_PERCENT:
        raise CapacitanceError(f"{bench.name} {bench.corner.name}: {data} with the {state.replace('_', ' ')} is"
                               f" {value:.4g} fF with {bench.data_slew_ps:g} ps data ramps and {again:.4g} fF with"
                               f" {check_slew_ps:g} ps, {difference:.2f} % apart against {CHECK_PERCENT:g} %")
    return record


@dataclass
class Ledger:
    decks: int = 0
    retries: list = field(default_factory=list)


def run_with_retries(simulator, job, points, ledger=None):
    """Runs one deck per point side by side; a deck that ngspice aborts with a time-step error runs again nudged."""
    ledger = ledger if ledger is not None else Ledger()
    futures = {point: simulator.submit(*job(point, 0)) for point in points}
    ledger.decks += len(points)
    attempts = dict.fromkeys(points, 0)
    results = {}
    for point in points:
        while True:
            try:
                values, _ = futures[point].result()
                break
            except RunFailed as error:
                if "timestep too small" not in str(error).lower() or attempts[point] >= TIMESTEP_RETRIES:
                    raise NldmError(f"run at {point} failed after {attempts[point] + 1} attempts: {error}") from error
                attempts[point] += 1
                ledger.retries.append({"point": list(point), "attempt": attempts[point],
                                       "message": str(error).splitlines()[0]})
                futures[point] = simulator.submit(*job(point, attempts[point]))
                ledger.decks += 1
        results[point] = values
    return results, attempts


def make_bench(kit, cell, corner, netlist, header, settings):
    ladder = settings["ladder"][settings["step_ladder"]]
    netlist = Path(netlist).resolve()
    return DelayBench(
        cell=cell, corner=corner, netlist=netlist, card=kit.card(corner.card),
        ports=subckt_ports(netlist, cell["name"]), header=header,
        data_slew_ps=float(settings["data_slew_ps"]), step_ps=float(ladder["step_ps"]),
        options=ladder["options"], load_ff=float(settings["load_ff"]))


def calibrate(bench, simulator, slew_ps, loads_ff, ledger=None):
    """Sizes the deck phases from two long runs at the fastest slew, the lightest and the heaviest load.

    The output settles latest after the end of a fast clock ramp, so the fastest slew sets the
    window; every table deck checks again that its output reached the rail in time.
    """
    window = CALIBRATION_WINDOW_PS
    for attempt in range(CALIBRATION_TRIES):
        windows = Windows(window / WINDOW_MARGIN, 0.0, window / 4, window / 4)
        calibration = replace(bench, windows=windows)

        def job(point, nudge):
            text, names, may_fail, _ = calibration.delay_deck(point[0], point[1], settle=True, nudge=nudge)
            return text, calibration.files, names, may_fail

        points = [(slew_ps, load) for load in loads_ff]
        raw, attempts = run_with_retries(simulator, job, points, ledger)
        settled = {}
        late = []
        for point in points:
            values = raw[point]
            _, names, _, timeline = calibration.delay_deck(*point, settle=True, nudge=attempts[point])
            if any(name not in values for name in names):
                late.append(None)
                continue
            times = [values[f"settle_cell_{calibration.output_edge(arc['captured'])}"] / PS - arc["ramp_end"]
                     for arc in timeline["arcs"]]
            if max(times) > window:
                late.append(max(times))
            else:
                settled[point] = (max(times), calibration.delay_values(values, *point))
        if len(settled) == len(points):
            break
        # an output that settled after its window tells how long the next one must be
        known = None not in late
        window = max(WINDOW_MARGIN * max(late), 1.25 * window) if known else 2 * window
    else:
        raise NldmError(f"{bench.name} {bench.corner.name}: output did not settle within its window"
                        f" after {CALIBRATION_TRIES} calibration runs")

    light, heavy = points[0], points[-1]
    slope = (settled[heavy][0] - settled[light][0]) / (heavy[1] - light[1])
    intercept = settled[light][0] - slope * light[1]
    delay = max(settled[light][1]["cell_rise"], settled[light][1]["cell_fall"])
    gap = SETUP_DELAYS * delay
    return Windows(intercept, max(slope, 0.0), gap, gap)


def measure_capacitance(bench, simulator, ledger=None):
    """Pin capacitance at the data slew, with the written state's D figure run again at another data ramp."""
    phase = 2 * bench.windows.gap_ps
    check_slew = CHECK_SLEW_FACTOR * bench.data_slew_ps

    def job(point, nudge):
        text, names, may_fail, _, _ = bench.capacitance_deck(phase, nudge, point[1])
        return text, bench.files, names, may_fail

    points = [("capacitance", bench.data_slew_ps), ("capacitance", check_slew)]
    raw, attempts = run_with_retries(simulator, job, points, ledger)
    measured = {}
    for point in points:
        _, _, _, events, used_phase = bench.capacitance_deck(phase, attempts[point], point[1])
        measured[point] = bench.capacitance_values(raw[point], events, used_phase)
    pins = measured[points[0]]
    return pins, check_capacitance(bench, pins, measured[points[1]], check_slew)


def characterise(kit, cell, corner, netlist, simulator, header, settings, rounds=MAX_ROUNDS, log=print):
    """Clock-to-output tables over clock slew and load, and CLK and D pin capacitance, for one cell and corner."""
    kits.check_prepared(kit, cell["name"], netlist)
    bench = make_bench(kit, cell, corner, netlist, header, settings)
    ledger = Ledger()

    index_1 = [float(v) for v in header.delay_index_1]
    index_2 = [float(v) for v in header.delay_index_2]
    windows = calibrate(bench, simulator, min(index_1), [min(index_2), max(index_2)], ledger)
    bench = replace(bench, windows=windows)
    if log:
        log(f"{cell['name']} {corner.name}: windows {windows.as_dict()}")

    def measure(points):
        if log:
            log(f"{cell['name']} {corner.name}: {len(points)} delay decks")
        return bench.measure_points(simulator, points, ledger)

    refinement = refine(measure, index_1, index_2, rounds)
    capacitance, capacitance_check = measure_capacitance(bench, simulator, ledger)

    final = set(id(probe) for probe in refinement.final_probes)
    worst = worst_probe(refinement.final_probes)
    tables = {"index_1": refinement.index_1, "index_2": refinement.index_2}
    tables.update(refinement.tables)
    return {
        "cell": cell["name"],
        "corner": corner.as_dict(),
        "clock_edge": bench.active,
        "thresholds": dict(header.thresholds),
        "slew_derate": header.slew_derate,
        "tables": tables,
        "capacitance": capacitance,
        "capacitance_check": capacitance_check,
        "added_index_1": refinement.added_1,
        "added_index_2": refinement.added_2,
        "rounds": refinement.rounds,
        "miss_bound": {"percent": MISS_PERCENT, "ps": MISS_PS},
        "probes": [probe.as_dict(id(probe) in final) for probe in refinement.probes],
        "worst_probe": worst.as_dict() if worst else None,
        "windows": windows.as_dict(),
        "decks": ledger.decks,
        "retries": ledger.retries,
    }
