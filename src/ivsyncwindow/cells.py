import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitlib
from .kit import PROJECT_ROOT, KitError
from .search import CAPTURE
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
    # value whose capture this edge's delay arc measures
    measured: int | None = None


@dataclass(frozen=True)
class DataChange:
    value: int


@dataclass(frozen=True)
class StorageGroup:
    group: str
    variables: tuple
    attributes: tuple


# cells

@dataclass(frozen=True)
class Cell:
    """One row of the cell list.

    Each kind is a subclass that gives new_output_level, output_direction, output_side, delay_edge,
    delay_table, delay_sequence, capacitance_sequence and liberty, and accepts its own Tr references.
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

    # row keys that the kind reads, the ones that may be left out, and the Tr references it accepts
    FIELDS = ("name", "kind", "clock", "data", "output", "output_inverted", "metastable_edge", "master",
              "master_subnodes", "feedback_devices", "tr_reference")
    OPTIONAL = ("side_inputs", "next_state", "ladder")
    REFERENCES = ()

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
        return self.tr_references[edge]


class FlipFlop(Cell):
    """Edge-triggered master-slave flip-flop that captures on its metastable clock edge."""

    REFERENCES = ("clock",)

    @property
    def delay_edge(self):
        return self.metastable_edge

    def output_direction(self, value):
        """Direction in which the output moves when the flip-flop captures value."""
        return "rise" if (value == 1) != self.output_inverted else "fall"

    def new_output_level(self, edge, vdd):
        data_new = vdd if edge == "rise" else 0.0
        return vdd - data_new if self.output_inverted else data_new

    def output_side(self, edge):
        return CAPTURE

    def delay_table(self, edge):
        """The clock-to-output table that holds Tp of a data edge."""
        if edge not in EDGES:
            raise CellError(f"{self.name}: data edge {edge!r} is neither rise nor fall")
        return f"cell_{self.output_direction(captured_value(edge))}"

    def delay_sequence(self):
        """Pre-roll edge, then a capture of 1 and a capture of 0, the data moving while the clock is inactive."""
        active = self.delay_edge
        inactive = opposite(active)
        sequence = [ClockEdge(active, settles=True)]
        for value in (1, 0):
            sequence += [ClockEdge(inactive), DataChange(value), ClockEdge(active, settles=True, measured=value)]
        return sequence

    def capacitance_sequence(self):
        """Clock edges of the capacitance deck, each with the master state in which D toggles after it.

        Either the master or the slave is closed in both states, so the output holds throughout.
        """
        active = self.metastable_edge
        return [(active, "master_closed"), (opposite(active), "master_transparent"), (active, None)]

    @property
    def capacitance_states(self):
        return tuple(state for _, state in self.capacitance_sequence() if state)

    def liberty(self):
        falling = self.metastable_edge == "fall"
        storage = StorageGroup("ff", ("IQ", "IQN"), (("clocked_on", ("!" if falling else "") + self.clock),
                                                    ("next_state", self.next_state or self.data)))
        return {"storage": storage, "function": "IQN" if self.output_inverted else "IQ",
                "timing_type": "falling_edge" if falling else "rising_edge"}


KINDS = {"flip-flop": FlipFlop}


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
    references = row["tr_reference"]
    if not isinstance(references, dict) or set(references) != set(EDGES):
        raise CellError(f"{where}: tr_reference = {references!r} does not name a reference for rise and fall")
    for edge in EDGES:
        if references[edge] not in kind.REFERENCES:
            raise CellError(f"{where}: tr_reference.{edge} = {references[edge]!r} is not one of"
                            f" {', '.join(kind.REFERENCES)} for a {row['kind']}")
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
        feedback_devices=tuple(row["feedback_devices"]), tr_references=dict(references),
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
