from dataclasses import dataclass, replace
from pathlib import Path

import re

from . import decks
from .kit import PROJECT_ROOT, KitError, read_toml

PS = 1e-12
FF = 1e-15


def load_settings(path=None):
    return read_toml(path or PROJECT_ROOT / "config" / "settings.toml")


@dataclass(frozen=True)
class Conditions:
    """Clock and data slews, load, clock phase and tolerance-ladder step of every bench, in the settings' units."""
    clock_slew_ps: float
    data_slew_ps: float
    load_ff: float
    phase_ps: float
    step_ps: float
    options: str

    @property
    def clock_slew(self):
        return self.clock_slew_ps * PS

    @property
    def data_slew(self):
        return self.data_slew_ps * PS

    @property
    def load(self):
        return self.load_ff * FF

    @property
    def phase(self):
        return self.phase_ps * PS

    @property
    def step(self):
        return self.step_ps * PS


def supply_step(ladder, name, vdd):
    """The rung's maximum step at a supply: the entry of supply_step_ps for the lowest supply at or above vdd.

    Without such an entry the rung's own step_ps holds.
    """
    step = ladder["step_ps"]
    entries = ladder.get("supply_step_ps", {})
    if not isinstance(entries, dict):
        raise ValueError(f"ladder rung {name!r}: supply_step_ps is not a table of supply to step")
    chosen = None
    for supply, value in entries.items():
        try:
            supply_v, value_ps = float(supply), float(value)
        except (TypeError, ValueError):
            raise ValueError(f"ladder rung {name!r}: supply_step_ps entry {supply!r} = {value!r} is not a number") from None
        if isinstance(value, bool) or not value_ps > 0:
            raise ValueError(f"ladder rung {name!r}: supply_step_ps entry {supply!r} = {value!r} is not a positive step")
        if vdd <= supply_v + 1e-9 and (chosen is None or supply_v < chosen[0]):
            chosen = (supply_v, value_ps)
    return step if chosen is None else chosen[1]


def conditions(settings, cell=None, corner=None):
    """Slews, load, phase, and the step and tolerances of the cell's own ladder rung, else the default rung.

    Given a corner, the step is the rung's entry for the corner's supply (supply_step).
    """
    name = getattr(cell, "ladder", "") or settings["step_ladder"]
    if name not in settings["ladder"]:
        raise KeyError(f"ladder rung {name!r} is not in config/settings.toml")
    ladder = settings["ladder"][name]
    step = ladder["step_ps"] if corner is None else supply_step(ladder, name, corner.vdd)
    return Conditions(clock_slew_ps=settings["clock_slew_ps"], data_slew_ps=settings["data_slew_ps"],
                      load_ff=settings["load_ff"], phase_ps=settings["phase_ps"], step_ps=step,
                      options=ladder["options"])


@dataclass
class SeparationBench:
    """One cell, corner and data edge, with everything a separation deck needs."""
    cell: object
    corner: object
    edge: str
    netlist: Path
    card: Path
    ports: list
    clock_slew: float
    data_slew: float
    load: float
    phase: float
    stop_after: float
    step: float
    options: str

    @property
    def name(self):
        return self.cell.name

    @property
    def clock(self):
        return decks.Clock(self.cell.metastable_edge, self.corner.vdd, self.clock_slew, self.phase)

    @property
    def edge_time(self):
        return self.clock.edge_mid(2)

    @property
    def clock_start(self):
        """Start of the measured clock ramp; output crossings before it belong to the pre-roll."""
        return self.edge_time - self.clock.ramp / 2

    @property
    def stop(self):
        return self.edge_time + self.stop_after

    @property
    def files(self):
        return [self.netlist, self.card]

    def deck(self, separations, step=None):
        instances = []
        for index, separation in enumerate(separations):
            nets = self.cell.nets("clk", f"d{index}", f"q{index}")
            instances.append({"separation": separation, "data_mid": self.edge_time - separation,
                              "ports": self.cell.port_line(self.ports, nets)})
        return decks.render(
            "separation.sp.j2", cell=self.name, corner=self.corner, edge=self.edge,
            options=self.options, card=self.card, netlist=self.netlist,
            side_inputs=self.cell.side_levels(self.corner.vdd), clock_pwl=self.clock.points(self.stop),
            instances=instances, tanh_scale=decks.tanh_scale(self.data_slew), load=self.load,
            step=step or self.step, stop=self.stop, end=decks.run_end(self.stop, step or self.step),
            master=self.cell.master, clock_start=self.clock_start)

    @staticmethod
    def expected(count):
        names, may_fail = [], []
        for index in range(count):
            names += [f"final{index}", f"latch{index}"]
            may_fail += [f"tout{index}", f"tfirst{index}", f"tlatchp{index}", f"tlatchn{index}"]
        return names + may_fail, may_fail

    def with_step(self, step):
        return replace(self, step=step)


# a node shunt larger than a thousandth of the cell's smallest extracted capacitor would change the cell
SHUNT_SHARE = 1e-3
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([afpnum]?)f?$", re.I)


def spice_number(word, where):
    match = VALUE.match(word)
    if not match:
        raise KitError(f"{where}: {word!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def shunt_of(options):
    """The cshunt value of an options string in F, or None where it has none."""
    found = re.findall(r"\bcshunt\s*=\s*(\S+)", options, re.I)
    if len(found) > 1:
        raise KitError(f"options {options!r} set cshunt more than once")
    return spice_number(found[0], f"options {options!r}") if found else None


def smallest_capacitor(netlist):
    """The smallest capacitor of a prepared netlist, in F."""
    values = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "cC":
            if len(words) < 4:
                raise KitError(f"{netlist}: capacitor line {line!r} has no value")
            values.append(spice_number(words[3], f"{netlist}: {words[0]}"))
    if not values:
        raise KitError(f"{netlist} holds no capacitor")
    return min(values)


def check_shunt(options, netlist, cell):
    shunt = shunt_of(options)
    if shunt is None:
        return
    smallest = smallest_capacitor(netlist)
    if shunt < 0 or shunt > SHUNT_SHARE * smallest:
        raise KitError(f"{cell}: cshunt {shunt:g} F is outside 0 to a thousandth of its smallest extracted "
                       f"capacitor ({smallest:g} F in {netlist})")


def subckt_ports(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise KeyError(f"{cell} has no .subckt line in {netlist}")


def separation_bench(cell, corner, edge, netlist, kit, conditions, stop_after=None):
    """A separation bench; without a stop time it runs one phase past the measured edge."""
    check_shunt(conditions.options, netlist, cell.name)
    return SeparationBench(
        cell=cell, corner=corner, edge=edge, netlist=Path(netlist).resolve(), card=kit.card(corner.card),
        ports=subckt_ports(netlist, cell.name), clock_slew=conditions.clock_slew, data_slew=conditions.data_slew,
        load=conditions.load, phase=conditions.phase,
        stop_after=stop_after if stop_after is not None else conditions.phase, step=conditions.step,
        options=conditions.options)


def make_bench(cell, corner, edge, netlist, kit, settings, stop_after=None):
    return separation_bench(cell, corner, edge, netlist, kit, conditions(settings, cell, corner), stop_after)
