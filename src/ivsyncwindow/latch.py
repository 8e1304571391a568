import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, kit as kitlib, table, testbench
from .pool import Simulator

PS = 1e-12
EDGES = ("rise", "fall")
SIDES = ("capture", "reject")
BOUND = 0.10

# offset search, in parts of the supply
START_SPAN = 0.005
WIDEN = 4.0
WIDEN_STEPS = 3
TARGET_WIDTH = 2e-7

# run lengths, in units of the corner's fitted tau
SETTLE_TAUS = 2.0
# the slave's input charges from the held master through a weakly driven pass transistor and keeps
# moving the balance for many tau after the clock edge; on DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c the
# latch tau rose by 0.2 % from a hold of 4 tau to one of 16 tau and moved by 0.05 % more at 32 tau
HOLD_TAUS = 16.0
GRID_PER_TAU = 4
STEPS_PER_TAU = 32
STOP_MARGIN_TAUS = 1.0
# a stage's runs last long enough to resolve from a three-hundredth of the stage's bracket
REACH = 300.0
SWITCH_ON = 1.0
SWITCH_OFF = 1e12
OPENING = 1e-15

# growth-rate fit
LOCAL_POINTS = 2
FLOOR_FACTOR = 1000.0
RATE_SPREAD = 0.005
MIN_EFOLDS = 5.0


class LatchError(Exception):
    pass


# storage nets and their parasitic subnodes

def check_subnodes(blocks, cell, subnodes):
    known = {word for line in blocks[cell][1:] for word in line.split()[1:]}
    problems = []
    for net, listed in subnodes.items():
        nodes = kitlib.net_nodes(blocks, cell, net)
        for node in listed:
            if node not in known:
                problems.append(f"{node} (listed for {net}) is not in the netlist")
            elif node not in nodes:
                problems.append(f"{node} (listed for {net}) is not on that net")
        problems += [f"{node} of net {net} is not listed" for node in nodes if node != net and node not in listed]
    if problems:
        raise kitlib.KitError(f"config/cells.toml: cell {cell} master_subnodes: " + "; ".join(problems))


def storage_netlist(kit, cell, build):
    """A prepared copy whose .subckt line brings out the master's two storage nets as extra ports."""
    name = cell.name
    prepared = kitlib.prepare_cell(kit, name)
    lines = prepared.text.splitlines()
    blocks = kitlib.subckt_blocks(lines)
    check_subnodes(blocks, name, cell.master_subnodes)
    out = []
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            line = " ".join(words + list(cell.master))
        out.append(line)
    text = "\n".join(out) + "\n"
    kitlib.compare_devices(kitlib.kit_devices(kit, name), kitlib.device_table(out), name)
    path = Path(build) / "latch" / "netlists" / kitlib.flavour_of(name) / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# deck

# D is held at the level it reaches after each data edge, as it is while a separation deck resolves.
# On DFFHQNx1_ASAP7_75t_R the two levels gave latch taus 0.007 % apart at tt_0p70v_25c and 0.014 %
# apart at tt_0p50v_25c (ivsyncwindow latch --per-edge), so one level serves both edges by default.
DATA_LEVELS = {"high": ("rise",), "low": ("fall",)}
ONE_LEVEL = {"low": EDGES}


@dataclass
class LatchBench:
    cell: object
    corner: object
    data: str
    netlist: Path
    card: Path
    ports: list
    clock_slew: float
    load: float
    step: float
    options: str
    tau: float

    @property
    def name(self):
        return self.cell.name

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def data_level(self):
        return self.vdd if self.data == "high" else 0.0

    @property
    def storage(self):
        return tuple(self.cell.master)

    @property
    def clock(self):
        return decks.Clock(self.cell.metastable_edge, self.vdd, self.clock_slew, SETTLE_TAUS * self.tau)

    @property
    def release(self):
        return self.clock.edges(1)[0] + self.clock.ramp + HOLD_TAUS * self.tau

    @property
    def files(self):
        return [self.netlist, self.card]

    @property
    def probe_nets(self):
        return [(net, net) for net in self.storage] + [
            (net, f"x0.{node}") for net in self.storage for node in self.cell.master_subnodes[net]]

    @property
    def probes(self):
        return [node for _, node in self.probe_nets]

    def stop(self, distance):
        """Long enough for a run that starts distance (V) from the critical offset to reach half the supply."""
        return self.release + self.tau * (math.log(0.5 * self.vdd / distance) + STOP_MARGIN_TAUS)

    def grid(self, stop):
        spacing = self.tau / GRID_PER_TAU
        return [self.release + k * spacing for k in range(int(math.floor((stop - self.release) / spacing)) + 1)]

    def nets(self):
        nets = self.cell.nets("clk", "d", "q")
        for net in self.storage:
            nets[net] = net
        return nets

    def deck(self, offset, stop):
        return decks.render(
            "latch.sp.j2", cell=self.name, corner=self.corner, options=self.options, card=self.card,
            netlist=self.netlist, data_level=self.data_level, offset=offset,
            side_inputs=self.cell.side_levels(self.vdd), clock_pwl=self.clock.points(stop, count=1),
            ports=self.cell.port_line(self.ports, self.nets()),
            load=self.load, release=self.release, opening=OPENING, storage=self.storage,
            switch_on=SWITCH_ON, switch_off=SWITCH_OFF, step=self.step, stop=stop,
            end=decks.run_end(stop, self.step),
            grid=self.grid(stop), probes=self.probes)

    def expected(self, stop):
        return (["final"] + [f"grid{k}" for k in range(len(self.grid(stop)))]
                + [f"probe{k}" for k in range(len(self.probes))])


def make_bench(cell, corner, data, netlist, kit, settings, tau):
    # the maximum step follows tau, so that every corner gets as many steps a tau; at tt_0p50v_25c a step
    # grown so cut the check's CPU time seven-fold and moved the latch tau of DFFHQNx1_ASAP7_75t_R by less
    # than 0.01 %, and at ff_0p77v_0c the separation decks' 0.5 ps left DFFHQNx3_ASAP7_75t_L fewer than
    # five e-folds of clean growth
    conditions = testbench.conditions(settings, cell)
    testbench.check_shunt(conditions.options, netlist, cell.name)
    step = tau / STEPS_PER_TAU
    return LatchBench(cell=cell, corner=corner, data=data, netlist=Path(netlist).resolve(), card=kit.card(corner.card),
                      ports=testbench.subckt_ports(netlist, cell.name), clock_slew=conditions.clock_slew,
                      load=conditions.load, step=step, options=conditions.options, tau=tau)


# critical offset

@dataclass
class Run:
    offset: float
    stop: float
    final: float
    grid: list
    probes: list
    stage: int

    def side(self, vdd):
        if abs(self.final) < 0.5 * vdd:
            return 0
        return 1 if self.final > 0 else -1


@dataclass
class Bracket:
    low: Run
    high: Run
    stages: int
    tally: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.high.offset - self.low.offset


class OffsetSearch:
    def __init__(self, bench, simulator):
        self.bench = bench
        self.simulator = simulator
        self.tally = {}

    def run(self, offset, distance, stage):
        bench = self.bench
        stop = bench.stop(distance)
        for _ in range(2):
            values, _ = self.simulator.run(bench.deck(offset, stop), bench.files, bench.expected(stop), tally=self.tally)
            run = Run(offset, stop, values["final"], [values[f"grid{k}"] for k in range(len(bench.grid(stop)))],
                      [values[f"probe{k}"] for k in range(len(bench.probes))], stage)
            if run.side(bench.vdd):
                return run
            stop = bench.release + 2 * (stop - bench.release)
        raise LatchError(f"offset {offset:.9e} V settles to neither rail by {run.stop / PS:.0f} ps")

    def stage(self, offsets, distance, stage):
        futures = [self.simulator.executor.submit(self.run, offset, distance, stage) for offset in offsets]
        return [future.result() for future in futures]

    def search(self):
        vdd = self.bench.vdd
        span = START_SPAN * vdd
        for stage in range(WIDEN_STEPS + 1):
            low, high = self.stage([-span, span], 2 * span / REACH, stage)
            if low.side(vdd) != high.side(vdd):
                break
            span *= WIDEN
        else:
            raise LatchError(f"offsets of {-span / WIDEN:.3g} and {span / WIDEN:.3g} V go to the same rail")

        target = TARGET_WIDTH * vdd
        while high.offset - low.offset > target:
            stage += 1
            width = high.offset - low.offset
            inner = self.stage([low.offset + width / 3, low.offset + 2 * width / 3], width / REACH, stage)
            ordered = [low] + inner + [high]
            sides = [run.side(vdd) for run in ordered]
            flips = [k for k in range(3) if sides[k] != sides[k + 1]]
            if len(flips) != 1:
                raise LatchError(f"stage {stage}: outcomes are not monotonic in offset: "
                                 + ", ".join(f"{run.offset:.9e} V to {side:+d}" for run, side in zip(ordered, sides)))
            low, high = ordered[flips[0]], ordered[flips[0] + 1]
        return Bracket(low, high, stage + 1, self.tally)


# growth-rate fit

@dataclass
class GrowthFit:
    tau: float
    start: float
    end: float
    start_amplitude: float
    end_amplitude: float
    efolds: float
    rate_spread: float
    worst_residual: float
    points: int


def print_resolution(value):
    # ngspice prints a measure with six decimals after the leading digit
    magnitude = abs(value)
    if magnitude == 0:
        return 0.0
    return 10.0 ** (math.floor(math.log10(magnitude)) - 6)


def local_rates(times, logs, valid, half=LOCAL_POINTS):
    rates = np.full(len(times), np.nan)
    for index in range(half, len(times) - half):
        window = slice(index - half, index + half + 1)
        if valid[window].all():
            rates[index] = np.polyfit(times[window], logs[window], 1)[0]
    return rates


def flat_stretch(rates, spread=RATE_SPREAD):
    """The longest run of positive local rates whose largest is within spread of its smallest."""
    best = None
    for first in range(len(rates)):
        if not rates[first] > 0:
            continue
        low = high = rates[first]
        last = first
        for index in range(first + 1, len(rates)):
            rate = rates[index]
            if not rate > 0:
                break
            low, high = min(low, rate), max(high, rate)
            if high > low * (1 + spread):
                break
            last = index
        if best is None or last - first > best[1] - best[0]:
            best = (first, last)
    return best


def growth_rate(times, first, second):
    """tau from the difference of two trajectories over its exponential range.

    The range is the longest stretch of grid points, each clear of the print resolution by a factor of
    FLOOR_FACTOR, whose local growth rates (a straight line through LOCAL_POINTS points either side)
    lie within RATE_SPREAD of each other. A stretch of fewer than MIN_EFOLDS e-folds of growth fails.
    """
    times = np.asarray(times, dtype=float)
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    difference = np.abs(first - second)
    noise = 0.5 * np.array([print_resolution(a) + print_resolution(b) for a, b in zip(first, second)])
    valid = (difference > 0) & (difference >= FLOOR_FACTOR * noise)
    logs = np.log(np.where(difference > 0, difference, 1.0))
    rates = local_rates(times, logs, valid)
    stretch = flat_stretch(rates)
    if stretch is None:
        raise LatchError("the difference of the bracketing runs has no exponential range")
    start, end = stretch
    efolds = logs[end] - logs[start]
    if efolds < MIN_EFOLDS:
        raise LatchError(f"exponential range from {times[start] / PS:.1f} to {times[end] / PS:.1f} ps covers"
                         f" {efolds:.2f} e-folds of growth, fewer than {MIN_EFOLDS:g}")
    span = slice(start, end + 1)
    slope, intercept = np.polyfit(times[span], logs[span], 1)
    residual = np.max(np.abs(logs[span] - (slope * times[span] + intercept)))
    return GrowthFit(tau=float(1.0 / slope), start=float(times[start]), end=float(times[end]),
                     start_amplitude=float(difference[start]), end_amplitude=float(difference[end]),
                     efolds=float(efolds), rate_spread=float((np.max(rates[span]) - np.min(rates[span])) / slope),
                     worst_residual=float(residual), points=int(end - start + 1))


def fit_bracket(bench, bracket):
    stop = min(bracket.low.stop, bracket.high.stop)
    times = [time - bench.release for time in bench.grid(stop)]
    return growth_rate(times, bracket.low.grid[:len(times)], bracket.high.grid[:len(times)])


# comparison with the fitted tau

def agreement(latch_tau, fitted_tau):
    return (latch_tau - fitted_tau) / fitted_tau


def compare(latch_tau_ps, edges, bound=BOUND):
    """One row for each side and for the combined tau of every data edge given."""
    rows = []
    for edge, entry in edges.items():
        figures = [(side, entry["sides"][side]) for side in SIDES] + [("edge", entry["tau_ps"])]
        for figure, fitted in figures:
            relative = agreement(latch_tau_ps, fitted)
            rows.append({"edge": edge, "figure": figure, "fitted_tau_ps": fitted, "latch_tau_ps": latch_tau_ps,
                         "agreement_pct": 100 * relative, "within": bool(abs(relative) <= bound)})
    return rows


def fitted_taus(path, document, corner):
    """Fitted tau of both edges at one corner; a missing or unusable figure fails with the file's name."""
    entries = {}
    for edge in EDGES:
        where = f"corners.{corner}.edges.{edge}"
        holder, entry = document, None
        for key in ("corners", corner, "edges", edge):
            holder = holder.get(key) if isinstance(holder, dict) else None
            if not isinstance(holder, dict):
                raise ValueError(f"fitted table {path}: {where} is missing or not a table (at {key})")
        entry = holder
        sides = entry.get("sides")
        if "tau_ps" not in entry or not isinstance(sides, dict) or not all(
                isinstance(sides.get(side), dict) and "tau_ps" in sides[side] for side in SIDES):
            raise ValueError(f"fitted table {path}: {where} has no tau_ps for the edge and both sides")
        values = {"tau_ps": entry["tau_ps"], "sides": {side: sides[side]["tau_ps"] for side in SIDES}}
        for label, value in [("tau_ps", values["tau_ps"])] + [(f"sides.{s}.tau_ps", v) for s, v in values["sides"].items()]:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ValueError(f"fitted table {path}: {where}.{label} = {value!r} is not a positive number")
        entries[edge] = values
    return entries


def load_fitted(path, corners):
    document = table.read_fitted(path)
    return {corner: fitted_taus(path, document, corner) for corner in corners}


def read_fitted(build, cell, corners):
    return load_fitted(Path(build) / "json" / f"{cell}.json", corners)


# one corner

def measure(bench, simulator):
    search = OffsetSearch(bench, simulator)
    bracket = search.search()
    fit = fit_bracket(bench, bracket)
    spreads = {}
    for net in bench.storage:
        for run in (bracket.low, bracket.high):
            values = [value for (owner, _), value in zip(bench.probe_nets, run.probes) if owner == net]
            spreads[net] = max(spreads.get(net, 0.0), max(values) - min(values))
    return bracket, fit, spreads


def level_entry(bench, bracket, fit, spreads):
    tally = bracket.tally
    return {
        "data_level_v": bench.data_level,
        "critical_offset_v": [bracket.low.offset, bracket.high.offset],
        "bracket_width_v": bracket.width,
        "stages": bracket.stages,
        "tau_ps": fit.tau / PS,
        "range_ps": [fit.start / PS, fit.end / PS],
        "range_v": [fit.start_amplitude, fit.end_amplitude],
        "range_efolds": fit.efolds,
        "range_points": fit.points,
        "rate_spread_rel": fit.rate_spread,
        "worst_residual": fit.worst_residual,
        "release_ps": bench.release / PS,
        "hold_ps": HOLD_TAUS * bench.tau / PS,
        "stop_ps": [bracket.low.stop / PS, bracket.high.stop / PS],
        "net_spread_at_release_v": spreads,
        "runs": tally.get("runs", 0),
        "cached": tally.get("cached", 0),
        "ngspice_s": tally.get("run_s", 0.0),
    }


def check(kit, cells, corners, build, workers, log, per_edge=False):
    settings = testbench.load_settings()
    levels = DATA_LEVELS if per_edge else ONE_LEVEL
    fitted = {}
    netlists = {}
    for name, cell in cells.items():
        fitted[name] = read_fitted(build, name, [corner.name for corner in corners])
        netlists[name] = storage_netlist(kit, cell, build)
        log(f"{name}: storage nets {' and '.join(cell.master)} checked against every subnode and brought out")

    simulator = Simulator(kit, build, workers=workers)
    started = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    jobs = {}
    with ThreadPoolExecutor(max_workers=8) as tasks:
        for name, cell in cells.items():
            for corner in corners:
                # the corner's fitted tau only sizes the runs: a latch tau twice as long is still resolved
                tau = max(max(entry["sides"].values()) for entry in fitted[name][corner.name].values()) * PS
                for data in levels:
                    bench = make_bench(cell, corner, data, netlists[name], kit, settings, tau)
                    jobs[(name, corner.name, data)] = (bench, tasks.submit(measure, bench, simulator))
        results, failures = {}, []
        for (name, corner_name, data), (bench, future) in jobs.items():
            label = f"{name} {corner_name} D {data}"
            try:
                results[(name, corner_name, data)] = level_entry(bench, *future.result())
            except (LatchError, kitlib.KitError, ValueError) as error:
                failures.append(f"{label}: {error}")
                continue
            except Exception as error:
                failures.append(f"{label}: {type(error).__name__}: {error}")
                continue
            found = results[(name, corner_name, data)]
            log(f"{label}: latch tau {found['tau_ps']:.3f} ps over {found['range_efolds']:.1f} e-folds,"
                f" {found['runs']} runs")

    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    counts = simulator.counts
    cost = {"runs": counts["runs"], "cached": counts["cached"], "failed": counts["failed"],
            "cpu_s": cpu_after.ru_utime + cpu_after.ru_stime - cpu_before.ru_utime - cpu_before.ru_stime,
            "wall_s": time.monotonic() - started, "workers": simulator.workers}
    misses = []
    rows = []
    for name in cells:
        document = {"generator": "ivsyncwindow latch", "cell": name, "bound_rel": BOUND,
                    "fitted_from": str(Path(build) / "json" / f"{name}.json"), "cost": cost, "corners": {}}
        for corner in corners:
            entry = {"data": {}}
            for data, edges in levels.items():
                level = results.get((name, corner.name, data))
                if level is None:
                    continue
                level["comparison"] = compare(level["tau_ps"], {edge: fitted[name][corner.name][edge] for edge in edges})
                entry["data"][data] = level
                for row in level["comparison"]:
                    rows.append((name, corner.name, data, row, level))
                    if not row["within"]:
                        misses.append(f"{name} {corner.name} {row['edge']} data {row['figure']}: latch tau"
                                      f" {row['latch_tau_ps']:.3f} ps against fitted {row['fitted_tau_ps']:.3f} ps,"
                                      f" {row['agreement_pct']:+.2f} %")
            if set(entry["data"]) == {"high", "low"}:
                entry["data_level_effect_rel"] = entry["data"]["high"]["tau_ps"] / entry["data"]["low"]["tau_ps"] - 1
            document["corners"][corner.name] = entry
        path = Path(build) / "latch" / f"{name}.json"
        if any((name, corner.name, data) not in results for corner in corners for data in levels):
            log(f"{name}: not written, {path} is left as it was")
            continue
        table.merge_corners(path, document, {corner.name for corner in corners}, "balanced-latch record")
        log(f"{name}: wrote {path}")

    print(render_table(rows), flush=True)
    log(f"latch check: {cost['runs']} ngspice runs, {cost['cached']} from the cache, {cost['failed']} failed,"
        f" {cost['cpu_s']:.1f} CPU-s, {cost['wall_s']:.1f} s")
    for miss in misses:
        print(f"MISS {miss}", file=sys.stderr)
    for failure in failures:
        print(f"FAILED {failure}", file=sys.stderr)
    return 1 if misses or failures else 0


def render_table(rows):
    header = ("cell", "corner", "D", "edge", "side", "fitted ps", "latch ps", "agreement", "verdict",
              "range e-folds", "rate spread", "runs", "ngspice s")
    lines = [header]
    for name, corner, data, row, level in rows:
        lines.append((name, corner, data, row["edge"], row["figure"], f"{row['fitted_tau_ps']:.3f}",
                      f"{row['latch_tau_ps']:.3f}", f"{row['agreement_pct']:+.2f} %",
                      "ok" if row["within"] else "MISS", f"{level['range_efolds']:.1f}",
                      f"{level['rate_spread_rel'] * 100:.2f} %", str(level["runs"]), f"{level['ngspice_s']:.1f}"))
    widths = [max(len(line[k]) for line in lines) for k in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)
