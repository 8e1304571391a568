import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitlib
from .kit import PROJECT_ROOT, KitError
from .search import CAPTURE, REJECT
from .testbench import subckt_ports

EDGES = ("rise", "fall")


class CellError(KitError):
    pass


def opposite(direction):
    return "fall" if direction == "rise" else "rise"


def captured_value(edge):
    """Logic value that a data edge leaves on the data pin."""
    return 1 if edge == "rise" else 0


# delay-deck events

@dataclass(frozen=True)
class ClockEdge:
    direction: str
    # the output may move after this edge, so the deck waits out the output window instead of the gap
    settles: bool = False
    # output value that this edge's delay arc ends at, as the cell's output_direction reads it
    measured: int | None = None


@dataclass(frozen=True)
class DataChange:
    value: int
    settles: bool = False
    measured: int | None = None


@dataclass(frozen=True)
class DelayArc:
    """One timing group of the output: its related pin, Liberty type and sense, and the deck's events."""
    name: str
    related: str
    timing_type: str
    timing_sense: str
    sequence: tuple


@dataclass(frozen=True)
class StorageGroup:
    group: str
    variables: tuple
    attributes: tuple


# cells

@dataclass(frozen=True)
class Cell:
    """One row of the cell list.

    Each kind is a subclass that gives delay_arcs and liberty and accepts its own Tr references. It may
    change output_side, resolving_side, delay_edge, clock_sequence, tp_arc, delay_table and pin_roles.
    """
    name: str
    kind: str
    clock: str
    data: str
    output: str
    output_inverted: bool
    metastable_edge: str
    master: tuple
    master_subnodes: dict
    feedback_devices: tuple
    tr_references: dict
    side_inputs: dict = field(default_factory=dict)
    next_state: str = ""
    ladder: str = ""

    # row keys that the kind reads, the ones that may be left out, and the Tr references it accepts as
    # (capture side, reject side)
    FIELDS = ("name", "kind", "clock", "data", "output", "output_inverted", "metastable_edge", "master",
              "master_subnodes", "feedback_devices", "tr_reference")
    OPTIONAL = ("side_inputs", "next_state", "ladder")
    REFERENCES = ()
    # names of the storage loop's states in the capacitance deck: closed holding 0, open, closed holding 1
    HOLDING = ("latch_holding_0", "latch_holding_1")
    TRANSPARENT = "latch_transparent"
    # whether the output holds through the capacitance deck
    HOLDS_OUTPUT = True
    # stored states in which the clock pin's charge is read; none means one reading
    CLOCK_STATES = ()

    def nets(self, clock, data, output):
        """Net of every pin: the supplies, the given clock, data and output nets, and a tie for each side input."""
        nets = {"VSS": "vss", "VDD": "vdd", self.clock: clock, self.data: data, self.output: output}
        for pin in self.side_inputs:
            nets[pin] = f"{pin.lower()}_tie"
        return nets

    def port_line(self, ports, nets):
        missing = [port for port in ports if port not in nets]
        if missing:
            raise CellError(f"{self.name}: ports {', '.join(missing)} have no net in the testbench")
        return " ".join(nets[port] for port in ports)

    def side_levels(self, vdd):
        return {pin: level * vdd for pin, level in self.side_inputs.items()}

    def reference(self, edge, side):
        """What Tr is measured from on one side of wc: the measured clock edge ("clock") or the data edge ("data")."""
        return self.tr_references[edge][side]

    def output_direction(self, value):
        """Direction in which the output moves when the stored value becomes value."""
        return "rise" if (value == 1) != self.output_inverted else "fall"

    def new_output_level(self, edge, vdd):
        """Output level once the data edge's new value is stored."""
        return vdd if self.output_direction(captured_value(edge)) == "rise" else 0.0

    def output_side(self, edge):
        """The side whose runs far from wc carry the normal output edge, on which Tp is read."""
        return CAPTURE

    def resolving_side(self, edge):
        """The side on which the output's last crossing follows the storage loop's resolution."""
        return self.output_side(edge)

    @property
    def delay_edge(self):
        """The clock edge that launches the clock-to-output arc."""
        return self.metastable_edge

    def clock_sequence(self):
        """Pre-roll edge, then a store of 1 and a store of 0, the data moving while the clock is inactive."""
        active = self.delay_edge
        inactive = opposite(active)
        sequence = [ClockEdge(active, settles=True)]
        for value in (1, 0):
            sequence += [ClockEdge(inactive), DataChange(value), ClockEdge(active, settles=True, measured=value)]
        return sequence

    def delay_sequence(self):
        return self.delay_arcs()[0].sequence

    def tp_arc(self, edge):
        """Name of the delay arc whose table holds Tp of a data edge."""
        return "clock"

    def delay_table(self, edge):
        """The output table of the Tp arc that holds Tp of a data edge."""
        if edge not in EDGES:
            raise CellError(f"{self.name}: data edge {edge!r} is neither rise nor fall")
        return f"cell_{self.output_direction(captured_value(edge))}"

    def capacitance_sequence(self):
        """Clock edges of the capacitance deck, each with the storage state in which the data pin toggles after it.

        The data pin is low at the first edge, so the closed state holds 0. The deck then closes the
        storage once more with the data pin high, for the state that holds 1.
        """
        active = self.metastable_edge
        return [(active, self.HOLDING[0]), (opposite(active), self.TRANSPARENT), (active, None)]

    @property
    def capacitance_states(self):
        return tuple(state for _, state in self.capacitance_sequence() if state) + (self.HOLDING[1],)

    def clock_capacitance_edges(self):
        """Clock edges after the capacitance sequence: direction, clock state read there, data level set after it."""
        return []

    def pin_roles(self):
        """Extra Liberty attributes of each pin, by pin name."""
        return {}


class FlipFlop(Cell):
    """Edge-triggered master-slave flip-flop that captures on its metastable clock edge."""

    REFERENCES = (("clock", "clock"),)
    HOLDING = ("master_holding_0", "master_holding_1")
    TRANSPARENT = "master_transparent"

    def delay_arcs(self):
        falling = self.metastable_edge == "fall"
        return [DelayArc("clock", self.clock, "falling_edge" if falling else "rising_edge", "non_unate",
                         tuple(self.clock_sequence()))]

    def liberty(self):
        falling = self.metastable_edge == "fall"
        storage = StorageGroup("ff", ("IQ", "IQN"), (("clocked_on", ("!" if falling else "") + self.clock),
                                                    ("next_state", self.next_state or self.data)))
        return {"storage": storage, "function": "IQN" if self.output_inverted else "IQ"}


class Latch(Cell):
    """Transparent latch, metastable at its closing clock edge.

    On the capture side the output follows the data edge while the latch is open, so Tr is read from
    the data edge and Tp is the transparent data-to-output delay. On the reject side the output never
    moves and Tr is read from the closing clock edge. The opening edge launches the clock-to-output arc.
    """

    REFERENCES = (("data", "clock"),)
    OPTIONAL = ("side_inputs", "ladder")
    # the output follows the data pin while the latch is open
    HOLDS_OUTPUT = False

    @property
    def delay_edge(self):
        return opposite(self.metastable_edge)

    def data_sequence(self):
        """The latch opened once and held open while the data pin rises and falls."""
        return [ClockEdge(self.delay_edge, settles=True),
                DataChange(1, settles=True, measured=1), DataChange(0, settles=True, measured=0)]

    def delay_arcs(self):
        opening = "rising_edge" if self.delay_edge == "rise" else "falling_edge"
        return [DelayArc("clock", self.clock, opening, "non_unate", tuple(self.clock_sequence())),
                DelayArc("data", self.data, "combinational", "negative_unate" if self.output_inverted else
                         "positive_unate", tuple(self.data_sequence()))]

    def tp_arc(self, edge):
        return "data"

    def liberty(self):
        storage = StorageGroup("latch", ("IQ", "IQN"), (("enable", ("!" if self.delay_edge == "fall" else "")
                                                         + self.clock), ("data_in", self.data)))
        return {"storage": storage, "function": "IQN" if self.output_inverted else "IQ"}


class ClockGate(Cell):
    """Integrated clock gate seen from its enable: a latch open while the clock is low, closing at the rise.

    The output pulses with the clock only while the stored enable is 1, so a rising enable carries
    the output edge on the capture side and a falling enable on the reject side, where the old
    enable is kept. Tp is read there. Tr is read from the closing clock edge on both sides.
    """

    REFERENCES = (("clock", "clock"),)
    OPTIONAL = ("side_inputs", "ladder")
    CLOCK_STATES = ("enable_stored_0", "enable_stored_1")

    def output_side(self, edge):
        return CAPTURE if captured_value(edge) == 1 else REJECT

    def clock_capacitance_edges(self):
        """With the enable stored as 1 the clock also drives the output gate as the pulse swings.

        The capacitance sequence ends closed with 0 stored. The latch opens, the enable is set, and
        the clock's next rise and fall are read with 1 stored.
        """
        closing = self.metastable_edge
        opening = opposite(closing)
        return [(opening, None, 1), (closing, self.CLOCK_STATES[1], None), (opening, self.CLOCK_STATES[1], None)]

    def resolving_side(self, edge):
        """The side on which the enable latch resolves to 0.

        The latch's metastable level lies above the output gate's threshold, so the output pulse
        starts on both sides while the latch is still undecided. Where the latch then resolves to 1
        the pulse stays and its crossing does not follow the resolution; where it resolves to 0 the
        pulse is a runt whose fall, the output's last crossing, does.
        """
        return REJECT if self.output_side(edge) == CAPTURE else CAPTURE

    def clock_sequence(self):
        """A closing edge that keeps 0, the enable set while the latch is open, then the pulse's rise and fall."""
        closing = self.metastable_edge
        opening = opposite(closing)
        return [ClockEdge(closing, settles=True), ClockEdge(opening), DataChange(1),
                ClockEdge(closing, settles=True, measured=1), ClockEdge(opening, settles=True, measured=0)]

    def delay_arcs(self):
        return [DelayArc("clock", self.clock, "combinational", "positive_unate", tuple(self.clock_sequence()))]

    def delay_table(self, edge):
        """Tp of both enable edges is the output's rise with the enable stored as 1."""
        if edge not in EDGES:
            raise CellError(f"{self.name}: data edge {edge!r} is neither rise nor fall")
        return f"cell_{self.output_direction(1)}"

    def pin_roles(self):
        roles = {self.clock: (("clock_gate_clock_pin", "true"),),
                 self.data: (("clock_gate_enable_pin", "true"),)}
        for pin in self.side_inputs:
            roles[pin] = (("clock_gate_test_pin", "true"),)
        return roles

    def liberty(self):
        if self.metastable_edge != "rise" or self.output_inverted:
            raise CellError(f"{self.name}: only a clock gate that closes at the clock rise, with a true output,"
                            " has a Liberty group here")
        tests = list(self.side_inputs)
        inputs = [self.clock, self.data] + tests
        # the enable latch is open while the clock is low and stores the OR of enable and test inputs
        rows = []
        for enable in "LH":
            for test in ("LH" if tests else [""]):
                stored = "H" if "H" in enable + test else "L"
                rows.append(" ".join(["L", enable] + ([test] if test else [])) + f" : - : {stored}")
        rows.append(" ".join(["H", "-"] + (["-"] if tests else [])) + " : - : N")
        storage = StorageGroup("statetable", (" ".join(inputs), "IQ"), (("table", ", ".join(rows)),))
        return {"storage": storage, "function": None, "state_function": f"{self.clock} & IQ",
                "clock_gating_integrated_cell": "latch_posedge_precontrol", "internal": "IQ"}


KINDS = {"flip-flop": FlipFlop, "latch": Latch, "clock-gate": ClockGate}


# cell list

def name_list(value, count=None):
    return (isinstance(value, list) and bool(value) and all(isinstance(item, str) and item for item in value)
            and (count is None or len(value) == count))


def subnode_lists(master, nodes, where):
    if not isinstance(nodes, dict):
        raise CellError(f"{where}: master_subnodes is not a table")
    if set(nodes) != set(master):
        raise CellError(f"{where}: master_subnodes names {', '.join(sorted(nodes))},"
                        f" not the master nets {', '.join(master)}")
    for net in master:
        listed = nodes[net]
        if not name_list(listed):
            raise CellError(f"{where}: master_subnodes.{net} is not a list of node names")
        if len(set(listed)) != len(listed):
            raise CellError(f"{where}: master_subnodes.{net} repeats a node")
        if net in listed:
            raise CellError(f"{where}: master_subnodes.{net} lists the net itself")
    return {net: tuple(nodes[net]) for net in master}


def tr_references(references, kind, kind_name, where):
    """Each data edge's reference per side; one name for an edge stands for both of its sides."""
    if not isinstance(references, dict) or set(references) != set(EDGES):
        raise CellError(f"{where}: tr_reference = {references!r} does not name a reference for rise and fall")
    accepted = " or ".join(" and ".join(pair) if pair[0] != pair[1] else pair[0] for pair in kind.REFERENCES)
    sides = {}
    for edge in EDGES:
        value = references[edge]
        if isinstance(value, str):
            pair = (value, value)
        elif isinstance(value, dict) and set(value) == {CAPTURE, REJECT}:
            pair = (value[CAPTURE], value[REJECT])
        else:
            raise CellError(f"{where}: tr_reference.{edge} = {value!r} is neither a reference nor a table of"
                            " capture and reject")
        if pair not in kind.REFERENCES:
            shown = value if isinstance(value, str) else dict(zip((CAPTURE, REJECT), pair))
            raise CellError(f"{where}: tr_reference.{edge} = {shown!r} is not {accepted} for a {kind_name}")
        sides[edge] = dict(zip((CAPTURE, REJECT), pair))
    return sides


def make(row, where):
    """A cell of the row's kind; every key of the row must be one that kind reads."""
    kind = KINDS.get(row.get("kind"))
    if kind is None:
        raise CellError(f"{where}: kind {row.get('kind')!r} is not one of {', '.join(KINDS)}")
    unread = [key for key in row if key not in kind.FIELDS + kind.OPTIONAL]
    if unread:
        raise CellError(f"{where}: no code reads the field {', '.join(unread)}")
    missing = [key for key in kind.FIELDS if key not in row]
    if missing:
        raise CellError(f"{where} has no {', '.join(missing)}")

    for key in ("clock", "data", "output"):
        if not isinstance(row[key], str) or not row[key]:
            raise CellError(f"{where}: {key} = {row[key]!r} is not a pin name")
    if row["metastable_edge"] not in EDGES:
        raise CellError(f"{where}: metastable_edge = {row['metastable_edge']!r} is neither rise nor fall")
    if not isinstance(row["output_inverted"], bool):
        raise CellError(f"{where}: output_inverted = {row['output_inverted']!r} is not true or false")
    if not name_list(row["master"], 2) or len(set(row["master"])) != 2:
        raise CellError(f"{where}: master = {row['master']!r} is not two net names")
    if not name_list(row["feedback_devices"]):
        raise CellError(f"{where}: feedback_devices = {row['feedback_devices']!r} is not a list of device names")
    references = tr_references(row["tr_reference"], kind, row["kind"], where)
    side_inputs = row.get("side_inputs", {})
    if not isinstance(side_inputs, dict):
        raise CellError(f"{where}: side_inputs is not a table")
    for pin, level in side_inputs.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise CellError(f"{where}: side input {pin} = {level!r} is neither 0 nor 1")
        if pin in (row["clock"], row["data"], row["output"], "VDD", "VSS"):
            raise CellError(f"{where}: side input {pin} is not a side input")
    if "next_state" in row:
        next_state = row["next_state"]
        if not isinstance(next_state, str) or not next_state.strip():
            raise CellError(f"{where}: next_state = {next_state!r} is not a Liberty function")
        names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", next_state))
        if names - {row["data"], *side_inputs} or row["data"] not in names:
            raise CellError(f"{where}: next_state = {next_state!r} must name the data pin and no pin"
                            " but the side inputs")

    ladder = row.get("ladder", "")
    if not isinstance(ladder, str) or "ladder" in row and not ladder:
        raise CellError(f"{where}: ladder = {ladder!r} is not the name of a ladder rung")

    return kind(
        name=row["name"], kind=row["kind"], clock=row["clock"], data=row["data"], output=row["output"],
        output_inverted=row["output_inverted"], metastable_edge=row["metastable_edge"], master=tuple(row["master"]),
        master_subnodes=subnode_lists(row["master"], row["master_subnodes"], where),
        feedback_devices=tuple(row["feedback_devices"]), tr_references=references,
        side_inputs=dict(side_inputs), next_state=row.get("next_state", ""), ladder=ladder)


def load(path=None):
    path = Path(path or PROJECT_ROOT / "config" / "cells.toml")
    rows = kitlib.read_toml(path).get("cell")
    if not isinstance(rows, list) or not rows:
        raise CellError(f"{path}: no [[cell]] rows")
    seen = []
    for index, row in enumerate(rows):
        if not isinstance(row, dict):
            raise CellError(f"{path}: cell row {index + 1} is not a table")
        if not isinstance(row.get("name"), str) or not row["name"]:
            raise CellError(f"{path}: cell row {index + 1} has no name")
        if row["name"] in seen:
            raise CellError(f"{path}: cell {row['name']} is listed twice")
        seen.append(row["name"])
    return {row["name"]: make(row, f"{path}: cell {row['name']}") for row in rows}


# netlist checks

def check_feedback(cell, netlist):
    """Each listed feedback device has its gate on the master's second storage net or one of its subnodes."""
    netlist = Path(netlist)
    blocks = kitlib.subckt_blocks(netlist.read_text().splitlines())
    if cell.name not in blocks:
        raise CellError(f"{netlist}: no .subckt {cell.name}")
    devices = kitlib.device_table(blocks[cell.name])
    # both storage nets must be in the netlist; a missing first one would only show later as a singular matrix
    for name in cell.master:
        try:
            kitlib.net_nodes(blocks, cell.name, name)
        except kitlib.KitError as error:
            raise CellError(f"{cell.name}: master net {name} against {netlist}: {error}") from error
    net = cell.master[1]
    nodes = set(kitlib.net_nodes(blocks, cell.name, net))
    problems = []
    for device in cell.feedback_devices:
        if device not in devices:
            problems.append(f"{device} is not in the netlist")
        elif devices[device].terminals[1] not in nodes:
            problems.append(f"{device} has its gate on {devices[device].terminals[1]}, not on the master net {net}")
    if problems:
        raise CellError(f"{cell.name}: feedback devices against {netlist}: " + "; ".join(problems))


def check_ports(cell, netlist):
    """The cell list's pins and side inputs are exactly the ports of the netlist's .subckt line."""
    ports = subckt_ports(netlist, cell.name)
    listed = set(cell.nets("clk", "d", "q"))
    problems = [f"{port} has no pin or side input in the cell list" for port in ports if port not in listed]
    problems += [f"{pin} is not a port" for pin in cell.nets("clk", "d", "q") if pin not in ports]
    if problems:
        raise CellError(f"{cell.name}: ports against {netlist}: " + "; ".join(problems))


def check_prepared(kit, cell, netlist):
    """The prepared copy against the kit file device by device, then the cell list's ports and feedback devices."""
    kitlib.check_prepared(kit, cell.name, netlist)
    check_ports(cell, netlist)
    check_feedback(cell, netlist)
