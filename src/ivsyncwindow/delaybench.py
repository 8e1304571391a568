import math
from dataclasses import dataclass
from pathlib import Path

from . import decks
from .cells import ClockEdge, DataChange, opposite
from .nldm import CapacitanceError, ChargeTail, NldmError, state_summary
from .testbench import check_shunt, conditions, subckt_ports

PS = 1e-12
FF = 1e-15

WINDOW_MARGIN = 1.25
SETTLE_FRACTION = 0.01
LEVEL_TOLERANCE = 0.02
TAIL_SHARE = 0.25
TAIL_LIMIT = 0.01
TAIL_PS = 2.0

# ngspice 45 was seen to abort with "Timestep too small" on the last step of delay decks whose
# phases were round numbers of picoseconds, and to finish the same decks with the stop time moved
# off them. A deck that aborts so runs again with every phase nudged by a fraction of a
# picosecond, which moves no measured edge.
NUDGE_PS = 0.0371


def ramp_end(edges, *changes):
    """Last breakpoint, in ps, of the clock edges (start, direction, ramp) and data changes (start, ramp, level)."""
    ends = [start + ramp for start, _, ramp in edges]
    for series in changes:
        ends += [start + ramp for start, ramp, _ in series]
    return max(ends)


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
    """Delay and capacitance decks of one cell and corner.

    Times are in ps here, because the tables are indexed in ps and every deck time is computed from them.
    """
    cell: object
    corner: object
    netlist: Path
    card: Path
    ports: list
    header: object
    data_slew_ps: float
    clock_slew_ps: float
    step_ps: float
    options: str
    load_ff: float
    windows: Windows | None = None
    arc: object = None

    @property
    def timing(self):
        """The delay arc that the deck measures, by default the cell's first."""
        return self.arc or self.cell.delay_arcs()[0]

    @property
    def sequence(self):
        return self.timing.sequence

    @property
    def name(self):
        return self.cell.name

    @property
    def active(self):
        return self.cell.delay_edge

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
        return self.cell.port_line(self.ports, self.cell.nets("clk", "d", "out"))

    def output_edge(self, captured):
        return self.cell.output_direction(captured)

    def measured_values(self):
        return [event.measured for event in self.sequence if event.measured is not None]

    def clock_points(self, edges):
        level = self.level(opposite(edges[0][1]))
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
        """Clock edges, data changes and measured arcs of the arc's delay sequence, in ps.

        The table's slew sets the ramps of the arc's related pin; the other pin ramps at its
        measurement slew.
        """
        by_clock = self.timing.related == self.cell.clock
        clock_slew = slew_ps if by_clock else self.clock_slew_ps
        data_slew = self.data_slew_ps if by_clock else slew_ps
        clock_ramps = {direction: self.ramp_ps(clock_slew, direction) for direction in ("rise", "fall")}
        data_ramps = {direction: self.ramp_ps(data_slew, direction) for direction in ("rise", "fall")}
        window = windows.output(load_ff) + nudge * NUDGE_PS
        gap = windows.gap_ps + nudge * NUDGE_PS

        edges, changes, arcs = [], [], []
        time = windows.settle_ps + nudge * NUDGE_PS
        value = 0
        for event in self.sequence:
            start = time
            if isinstance(event, ClockEdge):
                direction = event.direction
                ramp = clock_ramps[direction]
                edges.append((start, direction, ramp))
                trigger = "clk"
            elif isinstance(event, DataChange):
                direction = "rise" if event.value > value else "fall"
                ramp = data_ramps[direction]
                changes.append((start, ramp, self.vdd * event.value))
                value = event.value
                trigger = "d"
            else:
                raise NldmError(f"{self.name}: unknown delay event {event!r}")
            time += ramp + (window if event.settles else gap)
            if event.measured is not None:
                arcs.append({"captured": event.measured, "trigger": trigger, "trigger_edge": direction,
                             "start": start, "ramp_end": start + ramp, "window_end": time})

        # the last level check must lie inside the run
        return {"edges": edges, "changes": changes, "arcs": arcs, "stop": time + TAIL_PS,
                "active_ramp": clock_ramps[self.active], "window": window, "gap": gap}

    def delay_deck(self, slew_ps, load_ff, windows=None, settle=False, nudge=0):
        windows = windows or self.windows
        if windows is None:
            raise NldmError(f"{self.name}: delay deck needs its phase windows; calibrate first")
        timeline = self.delay_timeline(slew_ps, load_ff, windows, nudge)
        arcs = []
        for arc in timeline["arcs"]:
            direction = arc["trigger_edge"]
            edge = self.output_edge(arc["captured"])
            lower = self.threshold("slew_lower", edge) * self.vdd
            upper = self.threshold("slew_upper", edge) * self.vdd
            arcs.append({
                "value": arc["captured"], "delay": f"cell_{edge}", "transition": f"{edge}_transition",
                "start": arc["start"] * PS, "window_end": arc["window_end"] * PS, "trigger": arc["trigger"],
                "trigger_edge": direction, "trigger_level": self.threshold("input", direction) * self.vdd,
                "output_edge": edge, "output_level": self.threshold("output", edge) * self.vdd,
                "slew_first": lower if edge == "rise" else upper, "slew_second": upper if edge == "rise" else lower,
                "settle_level": (1 - SETTLE_FRACTION) * self.vdd if edge == "rise" else SETTLE_FRACTION * self.vdd,
            })
        text = decks.render(
            "delay.sp.j2", cell=self.name, corner=self.corner, slew_ps=slew_ps, load_ff=load_ff,
            related=self.timing.related,
            options=self.options, card=self.card, netlist=self.netlist, ports=self.ports_line(),
            side_inputs=self.cell.side_levels(self.vdd), clock_pwl=self.clock_points(timeline["edges"]),
            data_pwl=self.data_points(timeline["changes"], 0.0),
            load=load_ff * FF, step=self.step_ps * PS, arcs=arcs, settle=settle,
            end=decks.run_end(ramp_end(timeline["edges"], timeline["changes"]) * PS, self.step_ps * PS,
                              covers=timeline["stop"] * PS))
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
        for captured in self.measured_values():
            edge = self.output_edge(captured)
            start_level = self.level(opposite(edge))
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

    # capacitance deck

    @staticmethod
    def charge_event(pin, source, direction, state, start_ps, phase_ps):
        name = f"{pin.lower()}_{direction}" + (f"_{state}" if state else "")
        return {"name": name, "pin": pin, "source": source, "direction": direction, "state": state,
                "start": start_ps * PS, "end": (start_ps + phase_ps) * PS,
                "tail": (start_ps + (1 - TAIL_SHARE) * phase_ps) * PS}

    def capacitance_deck(self, phase_ps, nudge=0, data_slew_ps=None):
        """The data pin toggles after each clock edge of the cell's capacitance sequence that names a state.

        Every such edge takes three phases and two more for each side input: the edge's own, the data
        rise and the data fall, then each side input away from its tie and back. The clock's charge is
        read on every edge of the sequence but the first. After the sequence and the clock gate's
        further clock edges, the storage closes once more with the data pin high, and the data pin
        falls and rises (then the side inputs toggle) while it holds 1.
        """
        data_slew_ps = data_slew_ps or self.data_slew_ps
        clock_ramp = {direction: self.ramp_ps(self.clock_slew_ps, direction) for direction in ("rise", "fall")}
        data_ramp = {direction: self.ramp_ps(data_slew_ps, direction) for direction in ("rise", "fall")}
        phase = phase_ps + nudge * NUDGE_PS
        start = phase
        data, clock = self.cell.data, self.cell.clock

        # each side input leaves its tie level and returns to it after the data pin's two changes
        sides = self.cell.side_levels(self.vdd)
        side_changes = {pin: [] for pin in sides}
        per_edge = 3 + 2 * len(sides)
        edges, changes, events = [], [], []
        clock_state = self.cell.CLOCK_STATES[0] if self.cell.CLOCK_STATES else None

        def toggles(time, state, level):
            """The data pin away from its level and back, then each side input, in the phases after an edge."""
            first = "fall" if level else "rise"
            away, back = time + phase, time + 2 * phase
            changes.extend([(away, data_ramp[first], self.vdd - level), (back, data_ramp[opposite(first)], level)])
            events.extend([self.charge_event(data, "vd", first, state, away, phase),
                           self.charge_event(data, "vd", opposite(first), state, back, phase)])
            for offset, (pin, tie) in enumerate(sides.items()):
                away = time + (3 + 2 * offset) * phase
                back = away + phase
                leaving = "fall" if tie else "rise"
                side_changes[pin].extend([(away, data_ramp[leaving], self.vdd - tie),
                                          (back, data_ramp[opposite(leaving)], tie)])
                events.extend([self.charge_event(pin, f"v{pin.lower()}", leaving, state, away, phase),
                               self.charge_event(pin, f"v{pin.lower()}", opposite(leaving), state, back, phase)])

        for index, (direction, state) in enumerate(self.cell.capacitance_sequence()):
            time = start + per_edge * index * phase
            edges.append((time, direction, clock_ramp[direction]))
            if index:
                events.append(self.charge_event(clock, "vclk", direction, clock_state, time, phase))
            if state:
                toggles(time, state, 0.0)
        # the output may move from the first clock edge of another stored state on
        quiet_to = edges[-1][0] + phase + TAIL_PS
        time = edges[-1][0] + per_edge * phase
        data_level = 0.0
        for direction, state, level in self.cell.clock_capacitance_edges():
            edges.append((time, direction, clock_ramp[direction]))
            if state:
                events.append(self.charge_event(clock, "vclk", direction, state, time, phase))
            if level is not None:
                changes.append((time + phase, data_ramp["rise" if level else "fall"], self.vdd * level))
                data_level = self.vdd * level
            time += 2 * phase

        # last, the storage closes with the data pin high and holds 1 while the pins toggle; the clock's
        # charge on these edges is not read
        closing = self.cell.metastable_edge
        if edges[-1][1] == closing:
            edges.append((time, opposite(closing), clock_ramp[opposite(closing)]))
            time += phase
        if not data_level:
            changes.append((time, data_ramp["rise"], self.vdd))
            time += phase
        edges.append((time, closing, clock_ramp[closing]))
        toggles(time, self.cell.HOLDING[1], self.vdd)
        stop = time + per_edge * phase + TAIL_PS
        side_sources = {pin: f"PWL({self.data_points(side_changes[pin], level)})" if side_changes[pin] else level
                        for pin, level in sides.items()}

        text = decks.render(
            "capacitance.sp.j2", cell=self.name, corner=self.corner, clock_slew_ps=self.clock_slew_ps,
            data_slew_ps=data_slew_ps, options=self.options, card=self.card, netlist=self.netlist,
            ports=self.ports_line(), side_inputs=side_sources, clock_pwl=self.clock_points(edges),
            data_pwl=self.data_points(changes, 0.0),
            load=self.load_ff * FF, step=self.step_ps * PS, events=events,
            end=decks.run_end(ramp_end(edges, changes, *side_changes.values()) * PS, self.step_ps * PS,
                              covers=stop * PS),
            quiet_from=(start + phase) * PS, quiet_to=quiet_to * PS)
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
            if self.cell.HOLDS_OUTPUT and abs(values[name] - held) > LEVEL_TOLERANCE * self.vdd:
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
                raise ChargeTail(f"{where}: {label} still draws {100 * abs(tail / charge):.2f} % of its charge in"
                                 f" the last {100 * TAIL_SHARE:g} % of a {phase_ps:.4g} ps phase")
            readings.setdefault((event["pin"], event["state"]), {})[f"{event['direction']}_capacitance"] = capacitance

        pins, states = {}, {}
        for (pin, state), figures in readings.items():
            figures["capacitance"] = 0.5 * (figures["rise_capacitance"] + figures["fall_capacitance"])
            if state is None:
                pins[pin] = figures
            else:
                states.setdefault(pin, {})[state] = figures
        for pin, measured in states.items():
            names = self.cell.CLOCK_STATES if pin == self.cell.clock else self.cell.capacitance_states
            pins[pin] = state_summary(measured, f"{where}: {pin}", names)
        return pins


def make_bench(kit, cell, corner, netlist, header, settings, arc=None):
    netlist = Path(netlist).resolve()
    measured = conditions(settings, cell)
    check_shunt(measured.options, netlist, cell.name)
    return DelayBench(
        cell=cell, corner=corner, netlist=netlist, card=kit.card(corner.card),
        ports=subckt_ports(netlist, cell.name), header=header,
        data_slew_ps=float(measured.data_slew_ps), step_ps=float(measured.step_ps),
        options=measured.options, load_ff=float(measured.load_ff), clock_slew_ps=float(measured.clock_slew_ps),
        arc=arc)
