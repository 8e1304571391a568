import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .table import write_text

KIT_NAME = "asap7"
TEMP_MIN = -40.0
TEMP_MAX = 125.0
FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CARDS = ("tt", "ff", "ss")
PROJECT_ROOT = Path(__file__).resolve().parents[2]


class KitError(Exception):
    pass


class CornerError(KitError):
    pass


class NetlistMismatch(KitError):
    pass


@dataclass
class Kit:
    name: str
    root: Path
    platform: Path

    @property
    def osdi(self):
        return self.root / "models" / "osdi" / "bsimcmg.osdi"

    def card(self, card):
        return self.root / "models" / "ngspice" / f"7nm_{card.upper()}.pm"

    def netlist_file(self, flavour):
        return self.root / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"

    def header_file(self, flavour, card):
        return self.platform / "lib" / "NLDM" / f"asap7sc7p5t_SEQ_{FLAVOURS[flavour]}_{card.upper()}_nldm_220123.lib"

    def logic_files(self, flavour, card):
        """The kit's simple-gate and inverter-buffer Liberty files of one flavour and card, gzipped."""
        folder = self.platform / "lib" / "NLDM"
        threshold, corner = FLAVOURS[flavour], card.upper()
        return [folder / f"asap7sc7p5t_SIMPLE_{threshold}_{corner}_nldm_211120.lib.gz",
                folder / f"asap7sc7p5t_INVBUF_{threshold}_{corner}_nldm_220122.lib.gz"]

    def verilog_models(self):
        """The kit's behavioural models of the sequential, simple-gate and inverter-buffer cells (RVT names only)."""
        folder = self.platform / "verilog" / "stdcell"
        return [folder / name for name in ("asap7sc7p5t_SEQ_RVT_TT_220101.v", "asap7sc7p5t_SIMPLE_RVT_TT_201020.v",
                                           "asap7sc7p5t_INVBUF_RVT_TT_201020.v")]

    def lef_file(self, flavour):
        return self.platform / "lef" / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef"


def open_kit(name=KIT_NAME):
    if name != KIT_NAME:
        raise KitError(f"unknown kit {name!r}: only {KIT_NAME} is supported")
    missing = [variable for variable in ("PDK_ROOT", "FLOW_HOME") if not os.environ.get(variable)]
    if missing:
        raise KitError(f"kit {name}: {' and '.join(missing)} not set")
    # decks run inside their worker folders, so kit paths must not be relative
    pdk_root = Path(os.environ["PDK_ROOT"]).absolute()
    flow_home = Path(os.environ["FLOW_HOME"]).absolute()
    kit = Kit(name, pdk_root / "asap7", flow_home / "platforms" / "asap7")
    for path in (kit.root, kit.platform, kit.osdi):
        if not path.exists():
            raise KitError(f"kit {name}: {path} is missing")
    return kit


def flavour_of(cell):
    match = re.search(r"_ASAP7_75t_(R|L|SL)$", cell)
    if not match:
        raise KitError(f"cell {cell!r} has no ASAP7 flavour suffix")
    return match.group(1)


# kit liberty header

@dataclass
class Header:
    library: str
    nom_voltage: float
    nom_temperature: float
    time_unit: str
    capacitive_load_unit: tuple
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    thresholds: dict
    slew_derate: float
    delay_index_1: list
    delay_index_2: list


def _header_text(path):
    if not path.exists():
        raise KitError(f"kit header {path} is missing")
    text = path.read_text(errors="replace")
    start = text.find("library")
    cut = text.find("  cell (", start)
    if start < 0 or cut < 0:
        raise KitError(f"kit header {path}: no library group before the first cell")
    return text[start:cut] + "}\n"


def read_header(path):
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        library = parse_liberty(_header_text(path))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"kit header {path} does not parse: {error}") from error

    def attribute(name, convert=float):
        value = library.get(name)
        if value is None:
            raise KitError(f"kit header {path}: {name} is missing")
        try:
            return convert(value)
        except (TypeError, ValueError) as error:
            raise KitError(f"kit header {path}: {name} = {value!r} is garbled") from error

    def text(value):
        return str(value).strip('"')

    thresholds = {}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        thresholds[key] = attribute(key)

    load_unit = None
    for statement in library.attributes:
        if statement.name == "capacitive_load_unit":
            try:
                load_unit = (float(statement.value[0]), str(statement.value[1]))
            except (TypeError, ValueError, IndexError) as error:
                raise KitError(f"kit header {path}: capacitive_load_unit = {statement.value!r} is garbled") from error
    if load_unit is None:
        raise KitError(f"kit header {path}: capacitive_load_unit is missing")

    template = None
    for group in library.get_groups("lu_table_template"):
        if group.args and str(group.args[0]) == "delay_template_7x7":
            template = group
    if template is None:
        raise KitError(f"kit header {path}: delay_template_7x7 is missing")
    indices = []
    for name in ("index_1", "index_2"):
        try:
            values = [float(v) for v in template.get_array(name).flatten()]
        except Exception as error:
            raise KitError(f"kit header {path}: delay_template_7x7 {name} is missing or garbled") from error
        if len(values) != 7:
            raise KitError(f"kit header {path}: delay_template_7x7 {name} has {len(values)} values, not 7")
        indices.append(values)
    index_1, index_2 = indices

    return Header(
        library=str(library.args[0]) if library.args else path.stem,
        nom_voltage=attribute("nom_voltage"),
        nom_temperature=attribute("nom_temperature"),
        time_unit=attribute("time_unit", text),
        capacitive_load_unit=load_unit,
        voltage_unit=attribute("voltage_unit", text),
        current_unit=attribute("current_unit", text),
        leakage_power_unit=attribute("leakage_power_unit", text),
        pulling_resistance_unit=attribute("pulling_resistance_unit", text),
        thresholds=thresholds,
        slew_derate=attribute("slew_derate_from_library"),
        delay_index_1=index_1,
        delay_index_2=index_2,
    )


def time_scale(unit):
    match = re.fullmatch(r"\s*1\s*(ps|ns|fs)\s*", unit)
    if not match:
        raise KitError(f"time unit {unit!r} is not understood")
    return {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}[match.group(1)]


# configuration files

def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_bytes().decode())
    except FileNotFoundError as error:
        raise KitError(f"{path} is missing") from error
    except OSError as error:
        raise KitError(f"{path} cannot be read: {error.strerror or error}") from error
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path} does not parse: {error}") from error


def _rows(path, table, keys):
    rows = read_toml(path).get(table)
    if not isinstance(rows, list) or not rows:
        raise KitError(f"{path}: no [[{table}]] rows")
    for index, row in enumerate(rows):
        if not isinstance(row, dict):
            raise KitError(f"{path}: {table} row {index + 1} is not a table")
        label = row.get("name") if isinstance(row.get("name"), str) else f"row {index + 1}"
        missing = [key for key in keys if key not in row]
        if missing:
            raise KitError(f"{path}: {table} {label} has no {', '.join(missing)}")
    return rows


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    card: str
    vdd: float
    temp: float

    def as_dict(self):
        return {"name": self.name, "card": self.card, "vdd": self.vdd, "temp": self.temp}


def corner_name(card, vdd, temp):
    millivolts = round(vdd * 1000)
    volts = f"{millivolts // 1000}p{millivolts % 1000:03d}".rstrip("0")
    if volts.endswith("p"):
        volts += "0"
    if len(volts.split("p")[1]) < 2:
        volts += "0"
    sign = "m" if temp < 0 else ""
    return f"{card}_{volts}v_{sign}{abs(round(temp))}c"


def make_corner(card, vdd, temp, nominal_vdd, name=None):
    card = card.lower()
    name = name or corner_name(card, vdd, temp)
    if card not in CARDS:
        raise CornerError(f"corner {name}: card {card!r} is not one of {', '.join(CARDS)}")
    if not TEMP_MIN <= temp <= TEMP_MAX:
        raise CornerError(f"corner {name}: temperature {temp} C is outside {TEMP_MIN:g} to {TEMP_MAX:g} C")
    if vdd > nominal_vdd + 1e-9:
        raise CornerError(f"corner {name}: supply {vdd} V is above the card's nominal {nominal_vdd} V")
    if vdd <= 0:
        raise CornerError(f"corner {name}: supply {vdd} V is not positive")
    return Corner(name, card, float(vdd), float(temp))


def load_corners(path, kit, flavour="R"):
    """Corners of a corner list; a row with nominal = true takes its supply and temperature from the card's header."""
    path = Path(path)
    corners = []
    for index, row in enumerate(_rows(path, "corner", ("card",))):
        label = row.get("name", f"row {index + 1}")
        if not isinstance(row["card"], str) or row["card"].lower() not in CARDS:
            raise CornerError(f"{path}: corner {label}: card {row['card']!r} is not one of {', '.join(CARDS)}")
        header = read_header(kit.header_file(flavour, row["card"]))
        nominal = row.get("nominal", False)
        if not isinstance(nominal, bool):
            raise CornerError(f"{path}: corner {label}: nominal = {nominal!r} is not true or false")
        given = [key for key in ("vdd", "temp") if key in row]
        if nominal and given:
            raise CornerError(f"{path}: corner {label}: a nominal corner takes {' and '.join(given)} from the kit header")
        if not nominal and len(given) < 2:
            raise CornerError(f"{path}: corner {label} has no {', '.join(k for k in ('vdd', 'temp') if k not in row)}")
        values = {"vdd": header.nom_voltage, "temp": header.nom_temperature} if nominal else row
        for key in ("vdd", "temp"):
            if isinstance(values[key], bool) or not isinstance(values[key], (int, float)):
                raise CornerError(f"{path}: corner {label}: {key} = {values[key]!r} is not a number")
        # a name must say its card, supply and temperature, so that no run stands under another corner's name
        expected = corner_name(row["card"].lower(), values["vdd"], values["temp"])
        if "name" in row and row["name"] != expected:
            what = f"the {row['card']} header's nominal corner" if nominal else "its card, supply and temperature make"
            raise CornerError(f"{path}: corner {label}: {what} {expected}")
        try:
            corner = make_corner(row["card"], values["vdd"], values["temp"], header.nom_voltage, row.get("name"))
        except CornerError as error:
            raise CornerError(f"{path}: {error}") from error
        if any(other.name == corner.name for other in corners):
            raise CornerError(f"{path}: corner {corner.name} is listed twice")
        corners.append(corner)
    return corners


def corners_for(kit, cell, path=None):
    """The corners of config/corners.toml, validated against the header of the cell's flavour."""
    path = path or PROJECT_ROOT / "config" / "corners.toml"
    return {c.name: c for c in load_corners(path, kit, flavour_of(cell))}


# netlist preparation

@dataclass
class Device:
    name: str
    terminals: tuple
    model: str
    length: float
    nfin: int
    params: tuple = ()

    def key(self):
        return (self.terminals, self.model, self.length, self.nfin, self.params)


@dataclass
class Prepared:
    cell: str
    text: str
    devices: dict = field(default_factory=dict)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _strip_annotation(line):
    cut = line.find("$")
    return line[:cut].rstrip() if cut >= 0 else line


def subckt_blocks(lines):
    blocks = {}
    name = None
    body = []
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            name = line.split()[1]
            body = [line]
        elif name is not None:
            body.append(line)
            if lower.startswith(".ends"):
                blocks[name] = body
                name = None
    return blocks


def _resistor_groups(block):
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for line in block[1:]:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "rR":
            parent[find(words[1])] = find(words[2])
    return find


def net_nodes(blocks, cell, net):
    """Every node of the parasitic network that carries net, as the cell's instance of that network names them."""
    holders = [line.split() for line in blocks[cell][1:] if line[:1] in "xX" and net in line.split()[1:-1]]
    if len(holders) != 1:
        raise KitError(f"{cell}: storage net {net} is on {len(holders)} parasitic networks in the netlist, not one")
    words = holders[0]
    actual = words[1:-1]
    formal = blocks[words[-1]][0].split()[2:]
    if len(formal) != len(actual):
        raise KitError(f"{cell}: {words[0]} has {len(actual)} nodes, its subcircuit {len(formal)}")
    find = _resistor_groups(blocks[words[-1]])
    names = dict(zip(actual, formal))
    return [node for node in actual if find(names[node]) == find(names[net])]


_blocks_cache = {}


def kit_blocks(path):
    path = Path(path)
    if not path.exists():
        raise KitError(f"kit netlist {path} is missing")
    key = (str(path), path.stat().st_mtime)
    if key not in _blocks_cache:
        lines = [_strip_annotation(line) for line in _logical_lines(path.read_text(errors="replace"))]
        _blocks_cache[key] = subckt_blocks(lines)
    return _blocks_cache[key]


def _parameter(words, name):
    for word in words:
        if word.lower().startswith(name.lower() + "="):
            return word.split("=", 1)[1]
    return None


def _number(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
    if not match:
        raise KitError(f"number {value!r} is garbled")
    suffix = match.group(2).lower()
    return float(match.group(1)) * (scale.get(suffix[:1], 1.0) if suffix else 1.0)


def device_table(lines):
    devices = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() not in "MN" or words[0].lower().startswith(".") or len(words) < 6:
            continue
        name = words[0].upper()
        if name.startswith("NM"):
            name = name[1:]
        if not name.startswith("M"):
            continue
        length = _parameter(words, "L")
        nfin = _parameter(words, "nfin")
        if length is None or nfin is None:
            raise KitError(f"device {name}: L or nfin is missing")
        try:
            length, fins = _number(length), _number(nfin)
        except KitError as error:
            raise KitError(f"device {name}: {error}") from error
        fins = int(fins) if fins.is_integer() else fins

        # any other instance parameter (a multiplier, say) must match too
        params = tuple(sorted(word.lower() for word in words[6:]
                              if "=" in word and word.split("=", 1)[0].lower() not in ("l", "w", "nfin")))
        devices[name] = Device(name, tuple(words[1:5]), words[5], length, fins, params)
    return devices


def _cell_lines(blocks, cell):
    if cell not in blocks:
        raise KitError(f"cell {cell} is not in the kit netlist")
    main = blocks[cell]
    used = []
    for line in main:
        words = line.split()
        if words and words[0][0] in "xX":
            sub = words[-1]
            if sub not in blocks:
                raise KitError(f"cell {cell}: subcircuit {sub} is missing")
            if sub not in used:
                used.append(sub)
    return main, used


def kit_devices(kit, cell):
    blocks = kit_blocks(kit.netlist_file(flavour_of(cell)))
    main, _ = _cell_lines(blocks, cell)
    return device_table(main)


def _prepare_line(line):
    words = line.split()
    if not words:
        return line
    if words[0][0] in "mM" and not words[0].lower().startswith(".model"):
        words = ["N" + words[0]] + [w for w in words[1:] if not w.upper().startswith("W=")]
    return " ".join(words)


def prepare_cell(kit, cell):
    blocks = kit_blocks(kit.netlist_file(flavour_of(cell)))
    main, used = _cell_lines(blocks, cell)
    out = [f"* {cell} prepared by ivsyncwindow from the kit netlist"]
    for sub in used:
        out.extend(blocks[sub])
    out.extend(_prepare_line(line) for line in main)
    text = "\n".join(line for line in out if line.strip() and not line.lstrip().startswith("*")) + "\n"
    text = f"* {cell} prepared by ivsyncwindow from the kit netlist\n" + text
    return Prepared(cell, text, device_table(text.splitlines()))


def compare_devices(reference, prepared, cell):
    problems = []
    for name in sorted(set(reference) | set(prepared)):
        if name not in prepared:
            problems.append(f"{name} is missing from the prepared copy")
        elif name not in reference:
            problems.append(f"{name} is not in the kit netlist")
        elif reference[name].key() != prepared[name].key():
            kit_device, copy = reference[name], prepared[name]
            problems.append(f"{name} differs: kit {kit_device.terminals} {kit_device.model} L={kit_device.length:g}"
                            f" nfin={kit_device.nfin:g} {' '.join(kit_device.params)}, prepared {copy.terminals}"
                            f" {copy.model} L={copy.length:g} nfin={copy.nfin:g} {' '.join(copy.params)}")
    if problems:
        raise NetlistMismatch(f"{cell}: prepared netlist differs from the kit: " + "; ".join(problems))


def write_prepared(kit, cell, build):
    prepared = prepare_cell(kit, cell)
    path = Path(build) / "netlists" / flavour_of(cell) / f"{cell}.sp"
    # runs of another process may be reading the file, so it is only ever replaced whole
    if not path.exists() or path.read_text() != prepared.text:
        write_text(path, prepared.text)
    return path


def check_prepared(kit, cell, path):
    path = Path(path)
    if not path.exists():
        raise KitError(f"prepared netlist {path} is missing")
    compare_devices(kit_devices(kit, cell), device_table(path.read_text().splitlines()), cell)


def cell_area(kit, cell):
    lef = kit.lef_file(flavour_of(cell))
    if not lef.exists():
        raise KitError(f"kit LEF {lef} is missing")
    text = lef.read_text(errors="replace")
    match = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)
    if not match:
        raise KitError(f"cell {cell} has no SIZE in {lef.name}")
    return round(float(match.group(1)) * float(match.group(2)), 6)
