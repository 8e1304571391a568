import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from . import cells as celllib, decks, kit as kits, mapping, ngspice, table, testbench
from .cells import ClockEdge, FlipFlop, Latch, opposite
from .kit import PROJECT_ROOT
from .pool import Simulator

PS = 1e-12
BOUND_PERCENT = 10.0
TRANSITIONS = ("rise", "fall")
PATH_TYPES = ("max", "min")
DESIGN = "sync2"
RTL = PROJECT_ROOT / "synth" / "sync2.v"
YOSYS_SCRIPT = PROJECT_ROOT / "synth" / "sync2.tcl"
STA_SCRIPT = PROJECT_ROOT / "sta" / "sync2.tcl"
TOOL_TIMEOUT = 300
LEVEL_TOLERANCE = 0.02
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


class PathError(ValueError):
    pass


# written liberty

@dataclass
class Library:
    path: Path
    time_scale: float
    thresholds: dict
    slew_derate: float

    def threshold(self, key, direction):
        return self.thresholds[f"{key}_threshold_pct_{direction}"] / 100

    def ramp(self, slew, direction):
        # the library's slew times its derate is the time between its slew thresholds
        lower = self.threshold("slew_lower", direction)
        upper = self.threshold("slew_upper", direction)
        return decks.ramp_time(slew * self.slew_derate, lower, upper)


def read_library(path, cell):
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise PathError(f"Liberty {path} is missing")
    try:
        library = parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        raise PathError(f"Liberty {path} does not parse: {str(error).splitlines()[0] if str(error) else error!r}") from error

    def attribute(name):
        value = library.get(name)
        if value is None:
            raise PathError(f"Liberty {path}: {name} is missing")
        try:
            return float(str(value).strip('"'))
        except ValueError as error:
            raise PathError(f"Liberty {path}: {name} = {value!r} is garbled") from error

    names = [str(group.args[0]).strip('"') for group in library.get_groups("cell") if group.args]
    if names != [cell]:
        raise PathError(f"Liberty {path} holds cells {names}, not {cell} alone")
    unit = library.get("time_unit")
    try:
        scale = kits.time_scale(str(unit).strip('"'))
    except kits.KitError as error:
        raise PathError(f"Liberty {path}: {error}") from error
    derate = attribute("slew_derate_from_library")
    thresholds = {key: attribute(key) for key in THRESHOLDS}
    if derate <= 0 or any(not 0 <= value <= 100 for value in thresholds.values()):
        raise PathError(f"Liberty {path}: slew derate or a threshold is out of range")
    return Library(path, scale, thresholds, derate)


# tools

def tool(name):
    found = shutil.which(name)
    if found is None:
        raise PathError(f"{name} is not installed (not on PATH)")
    return found


def version(name, flag):
    try:
        out = subprocess.run([tool(name), flag], capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired as error:
        raise PathError(f"{name} {flag} timed out") from error
    lines = [line.strip() for line in (out.stdout + out.stderr).splitlines() if line.strip()]
    if out.returncode != 0 or not lines:
        raise PathError(f"{name} {flag} printed no version (exit code {out.returncode})")
    return lines[0]


def run_tool(command, environment, log, what):
    command = [command[0] if os.path.isabs(command[0]) else tool(command[0]), *command[1:]]
    env = dict(os.environ, **environment)
    try:
        proc = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_TIMEOUT, env=env)
    except subprocess.TimeoutExpired as error:
        raise PathError(f"{what} timed out after {TOOL_TIMEOUT} s") from error
    text = proc.stdout + proc.stderr
    Path(log).write_text(text)
    if proc.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-10:])
        raise PathError(f"{what} exit code {proc.returncode}, log {log}\n{tail}")
    return text


# mapping

PROBLEM = re.compile(r"^\s*(?:abc: )?(warning|error)\b.*$", re.I | re.M)


def map_design(liberty, folder, falling=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{DESIGN}.v"
    stat = folder / "stat.json"
    for stale in (netlist, stat):
        stale.unlink(missing_ok=True)
    command = [tool("yosys"), "-c", str(YOSYS_SCRIPT)]
    environment = {"SYNC2_LIBERTY": str(Path(liberty).absolute()), "SYNC2_RTL": str(RTL),
                   "SYNC2_NETLIST": str(netlist.absolute()), "SYNC2_STAT": str(stat.absolute()),
                   "SYNC2_FALLING": str(int(falling))}
    log = folder / "yosys.log"
    text = run_tool(command, environment, log, "yosys")
    problems = [match.group(0).strip() for match in PROBLEM.finditer(text)]
    if problems:
        raise PathError(f"yosys reported, log {log}: " + "; ".join(problems))
    return {"command": command, "environment": environment, "netlist": netlist, "stat": stat, "log": log}


def check_stat(path, cell):
    try:
        counts = mapping.read_stat(path, DESIGN)
    except mapping.MappingError as error:
        raise PathError(str(error)) from error
    if counts != {cell: 2}:
        raise PathError(f"yosys statistics {path}: cells {counts}, not two {cell}")
    return counts


@dataclass
class Instance:
    name: str
    kind: str
    pins: dict


IDENTIFIER = r"[A-Za-z_][\w$]*"
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\(\s*({IDENTIFIER})?\s*\)$")


def read_netlist(text, where):
    """Ports, instances and plain net aliases of one flat module written by write_verilog -noexpr."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    body = re.sub(r"\bendmodule\b", " ", text)
    modules = re.findall(r"\bmodule\b", body)
    if len(modules) != 1:
        raise PathError(f"netlist {where} holds {len(modules)} modules, not one")
    instances, aliases, ports = [], {}, {}
    for statement in body.split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] == "module":
            continue
        if words[0] in ("input", "output", "inout"):
            ports[words[-1]] = words[0]
            continue
        if words[0] == "wire":
            continue
        if words[0] == "assign":
            match = re.fullmatch(rf"\s*assign\s+({IDENTIFIER})\s*=\s*({IDENTIFIER})\s*", statement)
            if not match:
                raise PathError(f"netlist {where}: logic left unmapped: {' '.join(words)}")
            aliases[match.group(1)] = match.group(2)
            continue
        match = re.fullmatch(r"\s*(\S+)\s+(\S+)\s*\((.*)\)\s*", statement, re.S)
        if not match:
            raise PathError(f"netlist {where}: statement not understood: {' '.join(words)}")
        kind, name, connections = match.groups()
        pins = {}
        for connection in connections.split(","):
            found = CONNECTION.match(connection.strip())
            if not found:
                raise PathError(f"netlist {where}: {kind} {name} has a connection not understood: {connection.strip()}")
            pins[found.group(1)] = found.group(2)
        instances.append(Instance(name, kind, pins))
    return ports, instances, aliases


def check_netlist(path, cell, pins, pure=True):
    """Two cells on clk, the first's output straight into the second's data pin, the second's output on dout.

    A pure netlist holds nothing else and its first cell takes port din. Returns the first and the second.
    """
    path = Path(path)
    if not path.is_file():
        raise PathError(f"mapped netlist {path} is missing")
    ports, instances, aliases = read_netlist(path.read_text(), path)
    if pure:
        unmapped = [f"{instance.kind} {instance.name}" for instance in instances if instance.kind != cell]
        if unmapped:
            raise PathError(f"netlist {path}: cells left unmapped or unknown: {', '.join(unmapped)}")
    chosen = [instance for instance in instances if instance.kind == cell]
    if len(chosen) != 2:
        raise PathError(f"netlist {path}: {len(chosen)} {cell} cells, not two")

    def net(name):
        seen = set()
        while name in aliases and name not in seen:
            seen.add(name)
            name = aliases[name]
        return name

    clock, data, output = pins["clock"], pins["data"], pins["output"]
    for instance in chosen:
        if set(instance.pins) != {clock, data, output} or None in instance.pins.values():
            raise PathError(f"netlist {path}: {instance.name} connects {sorted(instance.pins)}, not {clock}, {data}, {output}")
        if net(instance.pins[clock]) != net("clk"):
            raise PathError(f"netlist {path}: {instance.name} {clock} is not on port clk")
    if pure:
        firsts = [i for i in chosen if net(i.pins[data]) == net("din")]
        if len(firsts) != 1:
            raise PathError(f"netlist {path}: {len(firsts)} cells take port din on {data}, not one")
        first = firsts[0]
        second = next(i for i in chosen if i is not first)
        if net(second.pins[data]) != net(first.pins[output]):
            raise PathError(f"netlist {path}: {first.name} {output} does not drive {second.name} {data}")
    else:
        seconds = [i for i in chosen if any(net(i.pins[data]) == net(other.pins[output])
                                            for other in chosen if other is not i)]
        if len(seconds) != 1:
            raise PathError(f"netlist {path}: {len(seconds)} cells take the other's {output} on {data}, not one")
        second = seconds[0]
        first = next(i for i in chosen if i is not second)
    if net(second.pins[output]) != net("dout") or ports.get("dout") != "output":
        raise PathError(f"netlist {path}: {second.name} {output} does not drive output port dout")
    for name in (first.name, second.name):
        if not re.fullmatch(IDENTIFIER, name):
            raise PathError(f"netlist {path}: instance name {name} is escaped")
    return first, second


# timing

MARKS = {"rise": "^", "fall": "v"}
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def run_sta(liberty, netlist, top, start, endpoint, period, clock_slew, folder, kit_liberty=()):
    command = [tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)]
    environment = {"SYNC2_LIBERTY": str(Path(liberty).absolute()), "SYNC2_NETLIST": str(Path(netlist).absolute()),
                   "SYNC2_TOP": top, "SYNC2_FROM": start, "SYNC2_ENDPOINT": endpoint,
                   "SYNC2_KIT_LIBERTY": " ".join(str(Path(path).absolute()) for path in kit_liberty),
                   "SYNC2_PERIOD": f"{period:.6g}", "SYNC2_CLOCK_SLEW": f"{clock_slew:.6g}"}
    log = Path(folder) / "sta.log"
    text = run_tool(command, environment, log, "sta")
    return {"command": command, "environment": environment, "log": log, "text": text}


def report_sections(text, where):
    sections = {}
    parts = re.split(r"^sync2 arrival (\w+) (\w+)\s*$", text, flags=re.M)
    lead = parts[0]
    problems = [match.group(0).strip() for match in PROBLEM.finditer(lead)]
    for index in range(1, len(parts), 3):
        key, body = (parts[index], parts[index + 1]), parts[index + 2]
        if key in sections:
            raise PathError(f"STA report {where}: {' '.join(key)} is reported twice")
        sections[key] = body
        problems += [match.group(0).strip() for match in PROBLEM.finditer(body)]
    if problems:
        raise PathError(f"STA report {where}: " + "; ".join(problems))
    return sections


@dataclass(frozen=True)
class Launch:
    """How the first cell of a path is launched: OpenSTA's name for it, and its clock edge's mark and time."""
    description: str
    mark: str
    time: float


def launch_for(cell, period):
    """The clock edge that launches the cell's clock-to-output arc, in a clock that rises at 0 and falls at half the period."""
    rising = cell.delay_edge == "rise"
    if isinstance(cell, FlipFlop):
        description = f"{'rising' if rising else 'falling'} edge-triggered flip-flop"
    elif isinstance(cell, Latch):
        description = f"{'positive' if rising else 'negative'} level-sensitive latch"
    else:
        raise PathError(f"{cell.name}: no timed path is built for the {cell.kind} kind")
    return Launch(description, MARKS["rise" if rising else "fall"], 0.0 if rising else period / 2)


RISING_FLOP = Launch("rising edge-triggered flip-flop", "^", 0.0)


def parse_arrival(section, transition, pins, clock_slew, where, path_type="max", launch=RISING_FLOP):
    """Arrival at the last of pins after the launching clock edge, in library units, from one report_checks section.

    pins is the path expected from the launching clock pin to the endpoint.
    """
    clock_pin, endpoint = pins[0], pins[-1]
    start = clock_pin.split("/")[0]
    label = f"STA report {where}, {path_type} {transition} at {endpoint}"

    def line(pattern, what):
        found = re.findall(pattern, section, re.M)
        if len(found) != 1:
            raise PathError(f"{label}: {what} {'is missing' if not found else 'appears more than once'}")
        return found[0]

    line(rf"^Startpoint: {re.escape(start)} \({launch.description} clocked by clk\)\s*$",
         f"startpoint {start}, a {launch.description} clocked by clk,")
    line(rf"^Path Type: {path_type}\s*$", f"{path_type} path type")
    steps = re.findall(rf"^\s+(?:{NUMBER}\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER}) ([\^v]) (\S+) \(", section, re.M)
    if [step[4] for step in steps] != list(pins):
        raise PathError(f"{label}: path {' '.join(step[4] for step in steps) or 'is missing'}, not {' '.join(pins)}")
    slew, delay, at, mark, _ = steps[0]
    if mark != launch.mark or abs(float(at) - launch.time) > 1e-9 or abs(float(delay)) > 1e-9:
        raise PathError(f"{label}: clock {mark} arrives at {at}, not {launch.mark} at the ideal edge {launch.time:g}")
    if abs(float(slew) - clock_slew) > 1e-3 * clock_slew:
        raise PathError(f"{label}: clock slew {slew}, not {clock_slew:g}")
    marks = [step[3] for step in steps[1:]]
    if marks != [MARKS[transition]] * len(marks):
        raise PathError(f"{label}: edges {' '.join(marks)} after the clock, not {MARKS[transition]} throughout")
    arrival = float(line(rf"^\s+({NUMBER})\s+data arrival time\s*$", "data arrival time"))
    if abs(arrival - float(steps[-1][2])) > 1e-9:
        raise PathError(f"{label}: data arrival time {arrival} differs from {steps[-1][2]} at the endpoint")
    arrival -= launch.time
    if not math.isfinite(arrival) or arrival <= 0:
        raise PathError(f"{label}: arrival {arrival} after the clock edge is not positive")
    return arrival


def parse_report(text, pins, clock_slew, where, launch=RISING_FLOP):
    """Arrivals by path type and transition."""
    sections = report_sections(text, where)
    wanted = [(path_type, transition) for path_type in PATH_TYPES for transition in TRANSITIONS]
    missing = [" ".join(key) for key in wanted if key not in sections]
    if missing:
        raise PathError(f"STA report {where}: no {' or '.join(missing)} section")
    return {path_type: {transition: parse_arrival(sections[(path_type, transition)], transition, pins, clock_slew,
                                                  where, path_type, launch)
                        for transition in TRANSITIONS}
            for path_type in PATH_TYPES}


# transistor level

@dataclass
class PathBench:
    cell: object
    corner: object
    library: Library
    netlist: Path
    card: Path
    ports: list
    clock_slew: float
    data_slew: float
    phase: float
    step: float
    options: str

    @property
    def active(self):
        return self.cell.delay_edge

    def level(self, direction):
        return self.corner.vdd if direction == "rise" else 0.0

    def timeline(self):
        """The cell's delay sequence with one clock edge a phase and each data change half a phase after an edge."""
        phase = self.phase
        edges, changes, arcs = [], [], []
        value = 0
        for event in self.cell.delay_sequence():
            if isinstance(event, ClockEdge):
                count = len(edges) + 1
                edges.append((phase * count, event.direction))
                if event.measured is not None:
                    arcs.append({"value": event.measured, "start": phase * count, "end": phase * (count + 1)})
                continue
            changes.append((phase * len(edges) + 0.5 * phase, "rise" if event.value > value else "fall"))
            value = event.value
        return edges, changes, arcs, phase * (len(edges) + 1)

    def deck(self):
        edges, changes, arcs, stop = self.timeline()
        clock = [(0.0, self.level(opposite(edges[0][1])))]
        for start, direction in edges:
            clock += [(start, clock[-1][1]), (start + self.library.ramp(self.clock_slew, direction), self.level(direction))]
        clock.append((stop, clock[-1][1]))
        data = [(0.0, 0.0)]
        for start, direction in changes:
            data += [(start, data[-1][1]), (start + self.library.ramp(self.data_slew, direction), self.level(direction))]
        rows = []
        for arc in arcs:
            edge = self.cell.output_direction(arc["value"])
            rows.append(dict(arc, edge=edge, level=self.library.threshold("output", edge) * self.corner.vdd,
                             clock_level=self.library.threshold("input", self.active) * self.corner.vdd))
        text = decks.render(
            "sync2.sp.j2", cell=self.cell.name, output=self.cell.output, data=self.cell.data, corner=self.corner, slew_ps=self.clock_slew / PS,
            options=self.options, card=self.card, netlist=self.netlist,
            side_inputs=self.cell.side_levels(self.corner.vdd), clock_pwl=decks.pwl(clock), data_pwl=decks.pwl(data),
            first_ports=self.cell.port_line(self.ports, self.cell.nets("clk", "d1", "d2")),
            second_ports=self.cell.port_line(self.ports, self.cell.nets("clk", "d2", "q2")),
            clock_edge=self.active, step=self.step, stop=stop, end=decks.run_end(stop, self.step), arcs=rows)
        names = [f"{kind}_{row['edge']}" for row in rows for kind in ("arrival", "before", "after")]
        return text, names, rows

    def arrivals(self, values, rows):
        where = f"{self.cell.name} {self.corner.name} timed-path deck"
        result = {}
        for row in rows:
            edge = row["edge"]
            start_level = self.level(opposite(edge))
            for name, wanted in ((f"before_{edge}", start_level), (f"after_{edge}", self.level(edge))):
                if abs(values[name] - wanted) > LEVEL_TOLERANCE * self.corner.vdd:
                    raise PathError(f"{where}: {name} is {values[name]:.4g} V, not {wanted:g} V")
            arrival = values[f"arrival_{edge}"]
            if not math.isfinite(arrival) or not 0 < arrival < row["end"] - row["start"]:
                raise PathError(f"{where}: {edge} arrival {arrival:g} s lies outside its clock phase")
            result[edge] = arrival
        return result


def make_bench(kit, cell, corner, library, netlist, settings):
    conditions = testbench.conditions(settings, cell)
    netlist = Path(netlist).resolve()
    return PathBench(
        cell=cell, corner=corner, library=library, netlist=netlist, card=kit.card(corner.card),
        ports=testbench.subckt_ports(netlist, cell.name), clock_slew=conditions.clock_slew,
        data_slew=conditions.data_slew, phase=conditions.phase, step=conditions.step, options=conditions.options)


def simulate(bench, simulator, folder):
    text, names, rows = bench.deck()
    deck = Path(folder) / f"{DESIGN}.sp"
    deck.write_text(text)
    try:
        values, key = simulator.run(text, [bench.netlist, bench.card], names)
    except ngspice.RunFailed as error:
        raise PathError(f"{bench.cell.name} {bench.corner.name}: ngspice run of {deck} failed: {error}") from error
    return bench.arrivals(values, rows), {"deck": deck, "key": key}


# comparison

def error_percent(sta, spice):
    if not (math.isfinite(sta) and math.isfinite(spice)) or spice <= 0:
        raise PathError(f"arrival {spice!r} from ngspice cannot be compared")
    return 100 * (sta - spice) / spice


def worst(rows):
    """The row with the largest error magnitude, the first of equals."""
    chosen = None
    for row in rows:
        if chosen is None or abs(row["error_pct"]) > abs(chosen["error_pct"]):
            chosen = row
    return chosen


def misses(rows, bound=BOUND_PERCENT):
    return [row for row in rows if not abs(row["error_pct"]) <= bound]


def summarise(old, document):
    """The worst row and the misses over every corner that the record holds, kept ones included."""
    rows = [row for entry in document["corners"].values() for row in entry.get("rows") or []]
    document["worst"] = worst(rows)
    document["misses"] = misses(rows)
    return document


# command

def liberty_path(root, corner, cell):
    return Path(root) / corner / f"{cell}.lib"


def design_mapping(kit, cell, corner, library_file, folder):
    """The kind's own small design mapped on the written library and the kit's gates, and its equivalence run."""
    design = mapping.design_for(cell)
    flavour = kits.flavour_of(cell.name)
    folder = Path(folder) / design.top
    folder.mkdir(parents=True, exist_ok=True)
    logic = mapping.logic_libraries(kit, flavour, corner.card, folder)
    flops = kit.header_file(flavour, corner.card) if design.kit_flops else library_file
    mapped = mapping.map_design(design, library_file, logic, flops, folder, run_tool)
    problems = mapping.unexpected([match.group(0).strip() for match in PROBLEM.finditer(mapped["text"])], design)
    if problems:
        raise PathError(f"yosys reported, log {mapped['log']}: " + "; ".join(problems))
    counts = mapping.read_stat(mapped["stat"], design.top)
    libraries = [library_file, *logic] + ([flops] if design.kit_flops else [])
    mapping.check_cells(counts, design, cell.name, mapping.library_cells(libraries), str(mapped["netlist"]))
    models = mapping.flavour_models(kit, flavour, folder)
    result = mapping.equivalence(design, mapped["netlist"], models, folder, run_tool)
    return design, mapped, logic, {
        "design": str(design.rtl), "top": design.top, "netlist": str(mapped["netlist"]), "cells": counts,
        "kit_liberty": [str(path) for path in kit.logic_files(flavour, corner.card)],
        "flop_liberty": str(flops), "yosys_log": str(mapped["log"]),
        "equivalence": dict(result, cycles=mapping.CYCLES, seed=mapping.SEED, reset_cycles=mapping.RESET_CYCLES,
                            models=[str(path) for path in kit.verilog_models()]),
    }


PHASE_SHARE = 0.4
PHASE_GRID = 100 * PS


def path_phase(phase, longest):
    """The clock phase, grown in whole 100 ps until the longest STA arrival takes at most 40 % of it."""
    if not longest > 0:
        raise PathError(f"longest STA arrival {longest!r} s is not positive")
    if longest <= PHASE_SHARE * phase:
        return phase
    return math.ceil(longest / PHASE_SHARE / PHASE_GRID) * PHASE_GRID


def corner_path(args, kit, cell, corner, settings, simulator, netlist):
    library_file = liberty_path(args.lib or Path(args.build) / "lib", corner.name, cell.name)
    library = read_library(library_file, cell.name)
    folder = Path(args.build) / "path" / cell.name / corner.name
    design, mapped, logic, design_record = design_mapping(kit, cell, corner, library_file, folder)

    bench = make_bench(kit, cell, corner, library, netlist, settings)
    slew = bench.clock_slew / library.time_scale
    period = 2 * bench.phase / library.time_scale
    launch = launch_for(cell, period)
    pins = {"clock": cell.clock, "data": cell.data, "output": cell.output}
    if isinstance(cell, FlipFlop):
        # the pure chain, so that no kit gate sits between the two cells
        sync2 = map_design(library_file, folder, falling=cell.delay_edge == "fall")
        check_stat(sync2["stat"], cell.name)
        timed_netlist, top, kit_liberty = sync2["netlist"], DESIGN, ()
        first, second = check_netlist(timed_netlist, cell.name, pins)
    else:
        timed_netlist, top, kit_liberty = mapped["netlist"], design.top, logic
        first, second = check_netlist(timed_netlist, cell.name, pins, pure=False)
    path = [f"{first.name}/{cell.clock}", f"{first.name}/{cell.output}", f"{second.name}/{cell.data}"]
    timing = run_sta(library_file, timed_netlist, top, path[0], path[-1], period, slew, folder, kit_liberty)
    sta = parse_report(timing["text"], path, slew, timing["log"], launch)

    # at low supply the path can outlast the usual clock phase, so the phase grows to hold it
    longest = max(value for arrivals in sta.values() for value in arrivals.values()) * library.time_scale
    phase = path_phase(bench.phase, longest)
    if phase > bench.phase:
        bench = replace(bench, phase=phase)
        period = 2 * bench.phase / library.time_scale
        launch = launch_for(cell, period)
        timing = run_sta(library_file, timed_netlist, top, path[0], path[-1], period, slew, folder, kit_liberty)
        sta = parse_report(timing["text"], path, slew, timing["log"], launch)

    spice, run = simulate(bench, simulator, folder)
    rows = []
    for path_type in PATH_TYPES:
        for transition in TRANSITIONS:
            sta_ps = sta[path_type][transition] * library.time_scale / PS
            spice_ps = spice[transition] / PS
            rows.append({"corner": corner.name, "path_type": path_type, "transition": transition, "sta_ps": sta_ps,
                         "ngspice_ps": spice_ps, "error_pct": error_percent(sta_ps, spice_ps)})
    record = {
        "liberty": str(library_file), "mapping": design_record, "timed_design": top,
        "netlist": str(timed_netlist), "instances": [first.name, second.name], "startpoint": path[0],
        "endpoint": path[-1], "clock_slew_library_units": slew, "period_library_units": period,
        "clock_edge_library_units": launch.time,
        "sta": {"command": timing["command"], "environment": timing["environment"], "log": str(timing["log"])},
        "ngspice": {"command": "ngspice -b deck.sp", "deck": str(run["deck"]), "cache_key": run["key"]},
        "rows": rows,
    }
    return rows, record


def print_table(rows):
    print(f"{'corner':<14} {'path':<5} {'D2':<5} {'STA ps':>9} {'ngspice ps':>11} {'error %':>8}")
    for row in rows:
        print(f"{row['corner']:<14} {row['path_type']:<5} {row['transition']:<5} {row['sta_ps']:>9.3f}"
              f" {row['ngspice_ps']:>11.3f} {row['error_pct']:>8.2f}")


def command(args, kit, cells, corners, log=print):
    try:
        tools = {"yosys": version("yosys", "-V"), "sta": version("sta", "-version"), "iverilog": version("iverilog", "-V"),
                 "ngspice": ngspice.version()}
    except ngspice.RunFailed as error:
        raise PathError(str(error)) from error
    settings = testbench.load_settings()
    simulator = Simulator(kit, args.build)
    started = time.monotonic()
    failures = []
    for name, cell in cells.items():
        netlist = kits.write_prepared(kit, name, Path(args.build) / "path")
        celllib.check_prepared(kit, cell, netlist)
        rows, records = [], {}
        for corner in corners:
            try:
                corner_rows, records[corner.name] = corner_path(args, kit, cell, corner, settings, simulator, netlist)
            except (PathError, mapping.MappingError, kits.KitError) as error:
                failures.append(f"{name} {corner.name}: {error}")
                continue
            rows += corner_rows
        if rows:
            print_table(rows)
        for row in misses(rows):
            failures.append(f"{name} {row['corner']} {row['path_type']} {row['transition']} at D2: STA {row['sta_ps']:.3f} ps against"
                            f" ngspice {row['ngspice_ps']:.3f} ps, {row['error_pct']:+.2f} % past {BOUND_PERCENT:g} %")
        path = Path(args.build) / "path" / f"{name}.json"
        if len(records) != len(corners):
            log(f"{name}: not every corner ran, {path} is left as it was")
            continue
        chosen = worst(rows)
        document = {
            "generator": "ivsyncwindow path", "cell": name,
            "bound_percent": BOUND_PERCENT, "tools": tools,
            "conditions": {"clock_slew_ps": settings["clock_slew_ps"], "data_slew_ps": settings["data_slew_ps"],
                           "clock": "ideal, straight ramp", "delay": "clock 50 % to D2 50 % (library thresholds)"},
            "corners": records,
        }
        table.merge_corners(path, document, set(records), "timed-path record", finish=summarise)
        log(f"{name}: worst {chosen['corner']} {chosen['path_type']} {chosen['transition']}"
            f" {chosen['error_pct']:+.2f} %, wrote {path}")
    counts = simulator.counts
    log(f"timed path: {counts['runs']} ngspice runs ({counts['run_s']:.1f} s), {counts['cached']} from the cache,"
        f" {counts['failed']} failed, {time.monotonic() - started:.0f} s in all")
    for failure in failures:
        print(f"FAILED {failure}", file=sys.stderr)
    return 1 if failures else 0
