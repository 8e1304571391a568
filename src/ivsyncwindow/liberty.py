import math
from pathlib import Path

import jinja2

from .interp import check_table
from .kit import PROJECT_ROOT, time_scale
from .nldm import TABLES, state_summary
from .search import CAPTURE, REJECT

EDGES = ("rise", "fall")
SIDES = (CAPTURE, REJECT)
CONSTANTS = (("tau", "tau_ps"), ("window", "window_ps"), ("wc", "wc_ps"), ("tp", "tp_ps"))
SIDE_CONSTANTS = (("tau", "tau_ps"), ("window", "window_ps"), ("reach", "law_to_ps"))
POSITIVE = {"tau_ps", "window_ps", "tp_ps", "law_to_ps"}
CAPACITANCES = ("rise_capacitance", "fall_capacitance", "capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")
CAPACITANCE_SCALES = {"ff": 1e-15, "pf": 1e-12}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")

_environment = None


class LibertyError(Exception):
    pass


class MissingConstant(LibertyError):
    pass


def environment():
    global _environment
    if _environment is None:
        _environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(PROJECT_ROOT / "templates")),
                                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                          trim_blocks=True, lstrip_blocks=True)
    return _environment


def number(value):
    return f"{float(value):.6g}"


def library_name(cell, corner):
    return f"ivsyncwindow_{cell}_{corner.name}"


def conditions_name(corner):
    return corner.name.upper()


def time_attribute(name, figures, key, where, per_ps):
    """One constant, given in ps, in the library's time unit."""
    if key not in figures:
        raise MissingConstant(f"{name}: {where} {key} is missing")
    try:
        value = float(figures[key])
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{name}: {where} {key} = {figures[key]!r} is not a number") from error
    if not math.isfinite(value) or key in POSITIVE and value <= 0:
        raise LibertyError(f"{name}: {where} {key} = {value!r} is not a usable value")
    # wc must keep the search's resolution (1e-19 s is 1e-7 ps), so constants get ten digits
    return f"{value * per_ps:.10g}"


def constant_attributes(constants, time_unit):
    """The metastability constants as D-pin attributes in the library's time unit, per edge and then per side."""
    per_ps = 1e-12 / time_scale(time_unit)
    attributes = {}
    for edge in EDGES:
        if not isinstance(constants, dict) or not isinstance(constants.get(edge), dict):
            raise MissingConstant(f"constants for {edge} data are missing")
        figures = constants[edge]
        for short, key in CONSTANTS:
            name = f"ivs_{short}_{edge}"
            attributes[name] = time_attribute(name, figures, key, edge, per_ps)

        sides = figures.get("sides")
        for side in SIDES:
            names = [(f"ivs_{short}_{side}_{edge}", key) for short, key in SIDE_CONSTANTS]
            if not isinstance(sides, dict) or not isinstance(sides.get(side), dict):
                raise MissingConstant(f"{names[0][0]}: {edge} {side} side is missing")
            for name, key in names:
                attributes[name] = time_attribute(name, sides[side], key, f"{edge} {side}", per_ps)
    return attributes


def positive_capacitance(pin, key, value):
    try:
        capacitance = float(value)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"pin {pin}: {key} = {value!r} is missing or not a number") from error
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise LibertyError(f"pin {pin}: {key} = {value!r} is not positive")
    return capacitance


def state_figures(figures, pin, names):
    """The summary of a pin measured in each of the storage states named, checked against its per-state figures."""
    measured = figures.get("states")
    if not isinstance(measured, dict):
        raise LibertyError(f"pin {pin} has no capacitance per clock state")
    states = {}
    for state in names:
        if not isinstance(measured.get(state), dict):
            raise LibertyError(f"pin {pin}: no capacitance with the {state.replace('_', ' ')}")
        states[state] = {key: positive_capacitance(pin, f"{state} {key}", measured[state].get(key))
                         for key in CAPACITANCES}
    expected = state_summary(states, f"pin {pin}", names)

    for key in CAPACITANCES:
        stored = positive_capacitance(pin, key, figures.get(key))
        if not math.isclose(stored, expected[key], rel_tol=1e-9):
            raise LibertyError(f"pin {pin}: {key} = {stored!r} is not the {expected[key]!r} of its master states")
    for key in RANGES:
        stored = figures.get(key)
        if not isinstance(stored, (list, tuple)) or len(stored) != 2:
            raise LibertyError(f"pin {pin}: {key} = {stored!r} is not a pair")
        ends = [positive_capacitance(pin, key, value) for value in stored]
        if not all(math.isclose(end, want, rel_tol=1e-9) for end, want in zip(ends, expected[key])):
            raise LibertyError(f"pin {pin}: {key} = {stored!r} is not the {expected[key]!r} of its master states")
    return expected


def pin_capacitance(caps, pin, per_ff, states=()):
    if not isinstance(caps, dict) or not isinstance(caps.get(pin), dict):
        raise LibertyError(f"pin {pin} has no capacitance")
    figures = caps[pin]
    if states:
        figures = state_figures(figures, pin, states)
    values = {key: number(positive_capacitance(pin, key, figures.get(key)) * per_ff) for key in CAPACITANCES}
    if states:
        for key in RANGES:
            values[key] = ", ".join(number(value * per_ff) for value in figures[key])
    return values


def storage_header(storage):
    """The storage group's arguments: bare variables for ff and latch, quoted lists for a statetable."""
    if storage.group == "statetable":
        return ", ".join(f'"{value}"' for value in storage.variables)
    return ", ".join(storage.variables)


def timing_groups(cell, arcs, per_ps, per_ff):
    """One timing group per delay arc, each with its own table template; arcs may be the first arc's tables alone."""
    if isinstance(arcs, dict):
        arcs = [(cell.delay_arcs()[0], arcs)]
    groups, templates = [], {}
    for arc, tables in arcs:
        missing = [key for key in ("index_1", "index_2") if key not in tables]
        if missing:
            raise LibertyError(f"{arc.related} arc: {' and '.join(missing)} missing")
        index_1 = [value * per_ps for value in tables["index_1"]]
        index_2 = [value * per_ff for value in tables["index_2"]]
        rendered = []
        for name in TABLES:
            if name not in tables:
                raise LibertyError(f"{arc.related} arc: table {name} is missing")
            _, _, values = check_table(index_1, index_2, tables[name])
            rendered.append({"name": name,
                             "rows": [", ".join(number(value * per_ps) for value in row) for row in values]})
        template = f"ivs_delay_{len(index_1)}x{len(index_2)}"
        grid = (", ".join(number(value) for value in index_1), ", ".join(number(value) for value in index_2))
        if templates.setdefault(template, grid) != grid:
            template = f"{template}_{arc.name}"
            templates[template] = grid
        groups.append({"related": arc.related, "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
                       "template": template, "index_1": grid[0], "index_2": grid[1], "tables": rendered})
    return groups, [{"name": name, "index_1": grid[0], "index_2": grid[1]} for name, grid in templates.items()]


def render(cell, corner, header, area, arcs, caps, constants):
    """The cell's Liberty file; arcs lists (delay arc, tables) pairs, or is the first arc's tables alone."""
    per_ps = 1e-12 / time_scale(header.time_unit)
    load_count, load_unit = header.capacitive_load_unit
    if load_unit.lower() not in CAPACITANCE_SCALES:
        raise LibertyError(f"capacitive load unit {load_unit!r} is not understood")
    per_ff = 1e-15 / (load_count * CAPACITANCE_SCALES[load_unit.lower()])
    timings, templates = timing_groups(cell, arcs, per_ps, per_ff)

    missing = [key for key in THRESHOLDS if key not in header.thresholds]
    if missing:
        raise LibertyError(f"kit header has no {', '.join(missing)}")
    groups = cell.liberty()
    roles = cell.pin_roles()
    return environment().get_template("cell.lib.j2").render(
        library=library_name(cell.name, corner), cell=cell.name, area=number(area),
        units={"time": header.time_unit, "capacitive_load": (number(load_count), load_unit),
               "voltage": header.voltage_unit, "current": header.current_unit,
               "leakage_power": header.leakage_power_unit, "pulling_resistance": header.pulling_resistance_unit},
        thresholds=[(key, number(header.thresholds[key])) for key in THRESHOLDS],
        slew_derate=number(header.slew_derate),
        voltage=number(corner.vdd), temperature=number(corner.temp), conditions=conditions_name(corner),
        constants=constant_attributes(constants, header.time_unit),
        templates=templates, timings=timings,
        clock=cell.clock, data=cell.data, output=cell.output, storage=groups["storage"],
        storage_header=storage_header(groups["storage"]), function=groups.get("function"),
        state_function=groups.get("state_function"), internal=groups.get("internal"),
        gating=groups.get("clock_gating_integrated_cell"), roles=roles,
        clock_pin=pin_capacitance(caps, cell.clock, per_ff, states=cell.CLOCK_STATES),
        data_pin=pin_capacitance(caps, cell.data, per_ff, states=cell.capacitance_states),
        side_pins=[(pin, pin_capacitance(caps, pin, per_ff, states=cell.capacitance_states)) for pin in cell.side_inputs])


def write(path, cell, corner, header, area, tables, caps, constants):
    text = render(cell, corner, header, area, tables, caps, constants)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return path
