import csv
import glob
import hashlib
import io
import json
import math
import os
import re
import statistics
import string
import sys
import tomllib
from bisect import bisect_right
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

CONFIGS = ("signoff/tt.toml", "signoff/ff.toml", "signoff/ss.toml")
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
QUANTITIES = {"cell_rise": "delay", "cell_fall": "delay",
              "rise_transition": "transition", "fall_transition": "transition"}
FLAVOURS = ("R", "L", "SL")
CARDS = ("tt", "ff", "ss")
BIN_EDGES_PCT = tuple(range(0, 55, 5))
SIDES = ("capture", "reject")
AXES = {"input_net_transition": "slew", "total_output_net_capacitance": "load"}
SHA256 = re.compile(r"[0-9a-fA-F]{64}")


class KitRefError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    config: str
    corner: str
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own_ps: float
    kit_ps: float
    point: str = None

    @property
    def flavour(self):
        return flavour_of(self.cell)

    @property
    def card(self):
        return card_of(self.corner)

    @property
    def quantity(self):
        return QUANTITIES[self.table]

    @property
    def error_pct(self):
        return (self.own_ps - self.kit_ps) * 100 / self.kit_ps

    @property
    def key(self):
        return (self.corner, self.cell, self.arc, self.timing_type, self.table, self.index)

    def place(self):
        point = self.point or f"index {self.index}"
        return f"{self.cell} {self.arc} {self.table}, {self.corner}, {point}"


@dataclass
class Summary:
    count: int
    bins: list
    median_abs_pct: float
    worst: Entry


@dataclass
class Run:
    config: str
    name: str
    folder: Path
    verdict: str = "-"
    version: str = "-"
    written: str = "-"
    inputs: dict = None
    reference: list = None
    unhashed: list = None


def flavour_of(cell):
    match = re.search(r"_(R|L|SL)$", cell)
    if not match:
        raise KitRefError(f"cell {cell!r} has no flavour suffix (_R, _L or _SL)")
    return match.group(1)


def card_of(corner):
    card = corner.split("_")[0]
    if card not in CARDS:
        raise KitRefError(f"corner {corner!r} does not start with a card name ({', '.join(CARDS)})")
    return card


def bin_of(error_pct):
    """Index of the bin that holds abs(error); bins are closed below and the last one is open above."""
    return min(bisect_right(BIN_EDGES_PCT, abs(error_pct)) - 1, len(BIN_EDGES_PCT) - 1)


def bin_labels():
    labels = [f"{low} to {high}" for low, high in zip(BIN_EDGES_PCT, BIN_EDGES_PCT[1:])]
    return labels + [f"{BIN_EDGES_PCT[-1]} and above"]


def summarise(entries):
    if not entries:
        raise KitRefError("no entries to summarise")
    bins = [0] * len(BIN_EDGES_PCT)
    for entry in entries:
        bins[bin_of(entry.error_pct)] += 1

    # ties go to the first key in sorted order, so the row order of the files does not matter
    worst = min(entries, key=lambda entry: (-abs(entry.error_pct), entry.config, entry.key))
    return Summary(len(entries), bins, statistics.median(abs(entry.error_pct) for entry in entries), worst)


def grouped(entries):
    """Entries by (flavour, card, quantity), in flavour, card and quantity order."""
    groups = {}
    for entry in entries:
        groups.setdefault((entry.flavour, entry.card, entry.quantity), []).append(entry)
    order = {"delay": 0, "transition": 1}
    return dict(sorted(groups.items(), key=lambda item: (FLAVOURS.index(item[0][0]), CARDS.index(item[0][1]),
                                                         order[item[0][2]])))


# sign-off configuration

def read_config(path, root):
    """Name, corners, listed cells, files read and variables of a sign-off configuration, with its included files
    added in."""
    path = Path(path)
    data = read_toml(path)
    name = data.get("name", path.stem)
    if not isinstance(name, str):
        raise KitRefError(f"{path}: name is not a string")
    variables = data.get("vars", {})
    if not isinstance(variables, dict):
        raise KitRefError(f"{path}: [vars] is not a table")
    name = string.Template(name).safe_substitute({key: str(value) for key, value in variables.items()})
    corners, cells, sources = [], [], []
    pending = [(path, data)]
    seen = {path.resolve()}
    while pending:
        source, table = pending.pop(0)
        sources.append(source)
        rows = table.get("corner", [])
        library = table.get("library", {})
        if not isinstance(rows, list) or not isinstance(library, dict) or not isinstance(library.get("cells", []), list):
            raise KitRefError(f"{source}: [[corner]] is not a list of tables or [library] cells is not a list")
        corners += [(row, source) for row in rows]
        cells += library.get("cells", [])
        includes = table.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            included = Path(root) / include
            if included.resolve() not in seen:
                seen.add(included.resolve())
                pending.append((included, read_toml(included)))
    if not corners:
        raise KitRefError(f"{path}: no [[corner]] in the configuration or its included files")
    if not cells:
        raise KitRefError(f"{path}: no [library] cells in the configuration or its included files")
    for row, source in corners:
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise KitRefError(f"{source}: a [[corner]] has no name")
        card_of(row["name"])
        patterns = row.get("lib", [])
        patterns = [patterns] if isinstance(patterns, str) else patterns
        if not isinstance(patterns, list) or not all(isinstance(pattern, str) for pattern in patterns):
            raise KitRefError(f"{source}: lib of corner {row['name']} is not a path or a list of paths")
    for cell in cells:
        if not isinstance(cell, str):
            raise KitRefError(f"{path}: cell {cell!r} is not a name")
        flavour_of(cell)
    return name, [row for row, _ in corners], cells, sources, variables


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise KitRefError(f"{path} is missing") from error
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KitRefError(f"{path} does not parse: {error}") from error


# sign-off run

def read_run(path):
    """Verdict, identification and reference items of a sign-off report.json."""
    path = Path(path)
    if not path.exists():
        raise KitRefError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitRefError(f"{path} does not parse: {error}") from error
    if not isinstance(report, dict):
        raise KitRefError(f"{path} is not a JSON object")
    missing = [key for key in ("name", "verdict", "checks") if key not in report]
    if missing:
        raise KitRefError(f"{path} has no {', '.join(missing)}")
    reference = report["checks"].get("reference") if isinstance(report["checks"], dict) else None
    if not isinstance(reference, dict) or not isinstance(reference.get("items"), list):
        raise KitRefError(f"{path} has no checks.reference section with items")
    for item in reference["items"]:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise KitRefError(f"{path}: a checks.reference item lacks its name, status or text")
    return report


def corner_libs(corner, variables, root):
    """The files that a corner's lib patterns match now, resolved."""
    patterns = corner.get("lib", [])
    values = {**os.environ, **{key: str(value) for key, value in variables.items()}}
    found = set()
    for pattern in [patterns] if isinstance(patterns, str) else patterns:
        expanded = Path(root) / string.Template(pattern).safe_substitute(values)
        found |= {Path(match).resolve() for match in glob.glob(str(expanded)) if Path(match).is_file()}
    return found


def shown(path, root):
    try:
        return Path(path).relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return str(path)


def read_inputs(report, path):
    """Path and SHA-256 of every file that a run lists as read, from its report.json."""
    inputs = report.get("inputs")
    if inputs is None or inputs == {}:
        raise KitRefError(f"{path} records no inputs (the SHA-256 of each file the run read), so whether the run is "
                          "stale cannot be decided and its figures are left out")
    if not isinstance(inputs, dict):
        raise KitRefError(f"{path}: inputs is not a table of paths and SHA-256 digests")
    for name, digest in inputs.items():
        if not isinstance(digest, str) or not SHA256.fullmatch(digest):
            raise KitRefError(f"{path}: the SHA-256 of input {name} is {digest!r}, not 64 hex digits")
    return {name: digest.lower() for name, digest in inputs.items()}


def changed_inputs(inputs, libs, root):
    """How the files a run read differ from the project's now; empty for a current run."""
    changes, read = [], set()
    for name, digest in sorted(inputs.items()):
        file = Path(root) / name
        read.add(file.resolve())
        try:
            now = hashlib.sha256(file.read_bytes()).hexdigest()
        except FileNotFoundError:
            changes.append(f"{name} is missing now")
            continue
        except OSError as error:
            raise KitRefError(f"{file}, which the run read, cannot be read now: {error}") from error
        if now != digest:
            changes.append(f"{name} has changed (SHA-256 {now[:16]} now, {digest[:16]} as judged)")
    changes += [f"{shown(file, root)} was not read by the run" for file in sorted(libs - read)]
    return changes


# liberty grids

def bare(value):
    return str(value).strip('"')


def liberty_units(library, path):
    """Names and scales of the time and capacitance units of a parsed library."""
    time = re.fullmatch(r"\s*1\s*(fs|ps|ns)\s*", bare(library.get("time_unit", "")))
    if not time:
        raise KitRefError(f"Liberty {path}: time_unit {library.get('time_unit')} is not 1fs, 1ps or 1ns")
    load = library.get("capacitive_load_unit")
    if (not isinstance(load, list) or len(load) != 2 or not isinstance(load[0], (int, float)) or load[0] <= 0
            or bare(load[1]).lower() not in ("ff", "pf")):
        raise KitRefError(f"Liberty {path}: capacitive_load_unit {load} is not a number of ff or pf")
    return {"slew": (time.group(1), 1), "load": (bare(load[1]).lower()[0] + "F", load[0])}


def index_values(value, where):
    text = ",".join(str(part) for part in value) if isinstance(value, list) else str(value)
    try:
        return [float(part) for part in text.replace('"', "").split(",")]
    except ValueError:
        raise KitRefError(f"{where}: index {text} is not a list of numbers") from None


def table_axes(table, templates, units, where):
    """The slew or load and the index values, with unit, of each of a table's two axes."""
    template = templates.get(bare(table.args[0])) if table.args else None
    axes = []
    for number in (1, 2):
        variable = str(template.get(f"variable_{number}")) if template is not None else None
        if variable not in AXES:
            raise KitRefError(f"{where}: variable_{number} of its template is {variable}, not "
                              f"{' or '.join(AXES)}")
        value = table.get(f"index_{number}") or template.get(f"index_{number}")
        if not value:
            raise KitRefError(f"{where} and its template have no index_{number}")
        unit, scale = units[AXES[variable]]
        axes.append((AXES[variable], tuple(f"{point * scale:g} {unit}" for point in index_values(value, where))))
    if {axis for axis, _ in axes} != set(AXES.values()):
        raise KitRefError(f"{where}: both axes are {axes[0][0]}")
    return tuple(axes)


def read_grids(path):
    """Axes of every delay and transition table of a Liberty file, by cell, arc, timing type and table."""
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        first = str(error).splitlines()[0] if str(error) else repr(error)
        raise KitRefError(f"Liberty {path} does not parse: {first}") from error
    units = liberty_units(library, path)
    templates = {bare(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    grids = {}
    for cell in library.get_groups("cell"):
        name = bare(cell.args[0]) if cell.args else ""
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = bare(timing.get("timing_type", "combinational"))
                arcs = [f"{source}-{bare(output)}" for source in bare(timing.get("related_pin", "")).split()
                        for output in pin.args]
                tables = [(table, group) for table in QUANTITIES for group in timing.get_groups(table)]
                for (table, group), arc in [(pair, arc) for pair in tables for arc in arcs]:
                    where = f"Liberty {path}: {name} {arc} {table} ({kind})"
                    axes = table_axes(group, templates, units, where)
                    if grids.setdefault((name, arc, kind, table), axes) != axes:
                        raise KitRefError(f"{where} comes in two timing groups of different grids")
    return grids


def placed(entries, libs, grids, source):
    """The entries with their index point named by slew and load, from the corner's Liberty files."""
    named = []
    for entry in entries:
        key = (entry.cell, entry.arc, entry.timing_type, entry.table)
        holders = []
        for lib in sorted(libs):
            if lib not in grids:
                grids[lib] = read_grids(lib)
            if key in grids[lib]:
                holders.append(lib)
        if not holders:
            raise KitRefError(f"{source}: no Liberty file of corner {entry.corner} has the table of {entry.place()} "
                              f"({entry.timing_type})")
        if len(holders) > 1:
            raise KitRefError(f"{source}: {len(holders)} Liberty files of corner {entry.corner} have the table of "
                              f"{entry.place()}: {', '.join(str(lib) for lib in holders)}")
        axes = grids[holders[0]][key]
        positions = entry.index.split()
        if len(positions) != 2 or not all(position.isdigit() for position in positions):
            raise KitRefError(f"{source}: {entry.place()} is not two index positions")
        if any(int(position) >= len(values) for position, (_, values) in zip(positions, axes)):
            raise KitRefError(f"{source}: {entry.place()} lies outside the {len(axes[0][1])} x {len(axes[1][1])} "
                              f"table in {holders[0]}")
        point = {axis: values[int(position)] for position, (axis, values) in zip(positions, axes)}
        named.append(replace(entry, point=f"slew {point['slew']}, load {point['load']}"))
    return named


def read_reference(path, corner, config):
    """The entries of one models/reference.CORNER.csv; a garbled file fails whole, naming the line."""
    path = Path(path)
    if not path.exists():
        raise KitRefError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitRefError(f"{path} cannot be read as text: {error}") from error
    if "\0" in text:
        raise KitRefError(f"{path} holds NUL bytes, so it is no CSV text")
    with io.StringIO(text, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None:
            raise KitRefError(f"{path} is empty")
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise KitRefError(f"{path} has no column {', '.join(missing)}")
        position = {column: header.index(column) for column in COLUMNS}
        entries = []
        for line, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(header):
                raise KitRefError(f"{path} line {line} has {len(fields)} fields, the header {len(header)}")
            row = {column: fields[position[column]].strip() for column in COLUMNS}
            values = {}
            for column in ("own_ps", "kit_ps"):
                try:
                    values[column] = float(row[column])
                except ValueError:
                    raise KitRefError(f"{path} line {line}: {column} {row[column]!r} is not a number") from None
                if not math.isfinite(values[column]):
                    raise KitRefError(f"{path} line {line}: {column} is {row[column]}")
            if values["kit_ps"] <= 0:
                raise KitRefError(f"{path} line {line}: kit_ps {row['kit_ps']} gives no percent error")
            empty = [column for column in COLUMNS if not row[column]]
            if empty:
                raise KitRefError(f"{path} line {line}: {', '.join(empty)} is empty")
            try:
                flavour_of(row["cell"])
            except KitRefError as error:
                raise KitRefError(f"{path} line {line}: {error}") from None
            entries.append(Entry(config, corner, row["cell"], row["arc"], row["timing_type"], row["table"],
                                 row["index"], values["own_ps"], values["kit_ps"]))
    return entries


@dataclass
class Collected:
    runs: list
    entries: list
    problems: list
    notes: list
    unread: list


def pending_keys(path):
    if not path.exists():
        return set()
    rows = path.read_text().splitlines()
    return {row.split()[0] for row in rows if row.strip() and not row.lstrip().startswith("#")}


def collect(configs, build, root):
    """Every entry of the configurations named; what can't be read goes into problems, what is left out into notes."""
    runs, entries, problems, notes, unread = [], [], [], [], []
    left_out = pending_keys(Path(root) / "signoff" / "pending")
    grids = {}
    for config in configs:
        try:
            name, corners, cells, sources, variables = read_config(Path(root) / config, root)
        except KitRefError as error:
            problems.append(f"configuration {config} not found or not read: {error}")
            unread.append(config)
            continue
        folder = Path(build) / "signoff" / name
        run = Run(config, name, folder)
        try:
            report = read_run(folder / "report.json")
        except KitRefError as error:
            problems.append(str(error))
            unread.append(config)
            continue
        if report["name"] != name:
            problems.append(f"{folder / 'report.json'} is of run {report['name']!r}, not {name!r} of {config}")
            unread.append(config)
            continue

        # stale by content, because file times change with every clone, copy or touch
        libs = {corner["name"]: corner_libs(corner, variables, root) for corner in corners}
        try:
            inputs = read_inputs(report, folder / "report.json")
            changes = changed_inputs(inputs, set().union(*libs.values()), root)
        except KitRefError as error:
            problems.append(str(error))
            unread.append(config)
            continue
        if changes:
            problems.append(f"{folder / 'report.json'} is stale and its figures are left out: {'; '.join(changes)}. "
                            "Run the sign-off again")
            unread.append(config)
            continue
        read = {(Path(root) / name).resolve() for name in inputs}
        run.unhashed = [shown(source.resolve(), root) for source in sources if source.resolve() not in read]

        written = (folder / "report.json").stat().st_mtime
        run.verdict = str(report["verdict"])
        run.version = str(report.get("version", "-"))
        run.inputs = report.get("inputs") or {}
        run.written = datetime.fromtimestamp(written, timezone.utc).strftime("%Y-%m-%d %H:%M:%S")
        run.reference = report["checks"]["reference"]["items"]
        runs.append(run)

        listed = {}
        for cell in cells:
            listed.setdefault(flavour_of(cell), []).append(cell)
        for corner in corners:
            if "unlike_kit" in corner:
                notes.append(f"{config}: corner {corner['name']} is not compared, the configuration says it is "
                             f"unlike the kit ({corner['unlike_kit']})")
                continue
            items = [item for item in run.reference if item["name"].startswith(f"{corner['name']}/")]
            if not items:
                problems.append(f"{folder / 'report.json'}: checks.reference has no item for corner {corner['name']}")
            path = folder / "models" / f"reference.{corner['name']}.csv"
            try:
                found = read_reference(path, corner["name"], config)
            except KitRefError as error:
                problems.append(str(error))
                continue
            present = {entry.flavour for entry in found}
            for flavour, names in listed.items():
                if flavour in present:
                    continue
                # a cell that the samples leave out stands in signoff/pending under the sign-off's own key
                kept = [cell for cell in names if f"{name}:liberty:{cell}/{corner['name']}/present" not in left_out]
                if kept:
                    problems.append(f"{path}: no rows for flavour {flavour}, which {config} lists "
                                    f"({', '.join(kept)})")
                else:
                    notes.append(f"{path}: no rows for flavour {flavour}, whose cells {config} lists but "
                                 f"signoff/pending leaves out ({', '.join(names)})")
            absent = [cell for cell in cells
                      if flavour_of(cell) in present and not any(entry.cell == cell for entry in found)]
            if absent:
                notes.append(f"{path} holds no rows for {', '.join(absent)}")
            other = sorted({entry.table for entry in found if entry.table not in QUANTITIES})
            if other:
                notes.append(f"{path}: tables {', '.join(other)} are not clock-to-output delays or transitions "
                             "and are left out")
            try:
                entries += placed([entry for entry in found if entry.table in QUANTITIES], libs[corner["name"]],
                                  grids, path)
            except KitRefError as error:
                problems.append(str(error))

    first = {}
    for entry in entries:
        if entry.key in first:
            problems.append(f"{entry.place()} is read twice, from {first[entry.key]} and {entry.config}")
        else:
            first[entry.key] = entry.config
    return Collected(runs, entries, problems, notes, unread)


# report

def render(collected, configs, plotted):
    lines = ["# Kit reference", "",
             "Generated by `ivsyncwindow report --kit-reference` from the sign-off runs listed below. Do not edit: the "
             "next run overwrites this file.", "",
             "Every entry is one index point of a delay or transition table (`cell_rise`, `cell_fall`, "
             "`rise_transition`, `fall_transition`) of an output arc in the project's Liberty (clock to output, and "
             "for the latch also D to Q), as the sign-off's reference check set it beside the kit's "
             "table of the same cell, corner and index point in `models/reference.<corner>.csv`. The worst entry is "
             "named by the input slew and output load of its index point, which are the index values of the "
             "project's table in the library's units. The error is (project - kit) / kit × 100, so a positive "
             "error means the project's value is larger than the kit's. The median is that of the absolute error, and "
             "the worst is the entry of largest absolute error, with its sign.", ""]

    lines += ["## Runs", "",
              "A run is taken as current when every file listed under `inputs` in its `report.json` still has the "
              "SHA-256 recorded there, and every Liberty file that its corners match now is listed. A stale run, "
              "or one that records no inputs, is left out and stands under Problems. "
              "The written time is the modification time of `report.json`, because the report carries no time or "
              "commit of its own.", "",
              "| configuration | run folder | signoff | verdict | written (UTC) | reference items |",
              "|---|---|---|---|---|---|"]
    for run in collected.runs:
        items = "; ".join(f"{item['name']} {item['status']}: {item['text']}" for item in run.reference or []) or "-"
        lines.append(f"| {run.config} | {run.folder} | {run.version} | SIGNOFF {run.verdict} | {run.written} "
                     f"| {items} |")
    inputs = sorted({(path, digest) for run in collected.runs for path, digest in (run.inputs or {}).items()})
    if inputs:
        lines += ["", "Inputs as the runs list them, with the start of their SHA-256:", ""]
        lines += [f"- `{path}` {str(digest)[:16]}" for path, digest in inputs]
    unhashed = sorted({source for run in collected.runs for source in run.unhashed or []})
    if unhashed:
        lines += ["", "The runs record no SHA-256 of these configuration files, so an edit to them since the run is "
                  "not noticed: " + ", ".join(f"`{source}`" for source in unhashed) + "."]
    lines += ["", "Configurations asked for: " + ", ".join(f"`{config}`" for config in configs) + "."]
    if collected.unread:
        lines[-1] += (" Not found or not read: " + ", ".join(f"`{config}`" for config in collected.unread)
                      + ", with the reason under Problems.")

    groups = grouped(collected.entries)
    summaries = {key: summarise(entries) for key, entries in groups.items()}
    lines += ["", "## Summary", "",
              "| flavour | card | quantity | entries | median abs error (%) | worst error (%) | worst at "
              "| project (ps) | kit (ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for (flavour, card, quantity), summary in summaries.items():
        worst = summary.worst
        lines.append(f"| {flavour} | {card} | {quantity} | {summary.count} | {summary.median_abs_pct:.2f} "
                     f"| {worst.error_pct:+.2f} | {worst.place()} | {worst.own_ps:g} | {worst.kit_ps:g} |")

    lines += ["", "## Histograms", "",
              f"Counts of entries by absolute error in percent. Each bin holds its lower edge and not its upper one, "
              f"and the last bin holds {BIN_EDGES_PCT[-1]} % and above.", "",
              "| flavour | card | quantity | " + " | ".join(bin_labels()) + " |",
              "|---|---|---|" + "---|" * len(BIN_EDGES_PCT)]
    for (flavour, card, quantity), summary in summaries.items():
        lines.append(f"| {flavour} | {card} | {quantity} | " + " | ".join(str(count) for count in summary.bins) + " |")

    if collected.notes:
        lines += ["", "## Left out", ""] + [f"- {note}" for note in collected.notes]
    if collected.problems:
        lines += ["", "## Problems", "",
                  "The figures above are incomplete, and the command exits with 1 for these:", ""]
        lines += [f"- {problem}" for problem in collected.problems]
    lines += ["", "## Plots", "", plotted]
    return "\n".join(lines).rstrip() + "\n"


# plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        return None
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    return plt


def plot_histograms(plt, collected, folder):
    drawn = []
    groups = grouped(collected.entries)
    for flavour in FLAVOURS:
        for card in CARDS:
            panels = [(quantity, groups[(flavour, card, quantity)]) for quantity in ("delay", "transition")
                      if (flavour, card, quantity) in groups]
            if not panels:
                continue
            figure, axes = plt.subplots(1, len(panels), figsize=(5 * len(panels), 3.5), squeeze=False)
            for axis, (quantity, entries) in zip(axes[0], panels):
                summary = summarise(entries)
                axis.bar(range(len(summary.bins)), summary.bins)
                axis.set_xticks(range(len(summary.bins)), [f"{edge}" for edge in BIN_EDGES_PCT[:-1]] + [
                    f"{BIN_EDGES_PCT[-1]}+"])
                axis.set_xlabel("abs error against the kit (%), lower bin edge")
                axis.set_ylabel("entries")
                axis.set_title(f"{flavour} {card} {quantity}: median {summary.median_abs_pct:.2f} %, "
                               f"worst {summary.worst.error_pct:+.2f} %", fontsize=9)
            figure.tight_layout()
            path = folder / f"kit_reference_{flavour}_{card}.png"
            figure.savefig(path, dpi=100)
            plt.close(figure)
            drawn.append(path)
    return drawn


def side_series(side, where):
    """ln distance, Tr and master crossing of one side; the reject side's Tr is its master crossing plus the
    latch-to-output delay, as the method defines it."""
    if not isinstance(side, dict) or not isinstance(side.get("samples"), list):
        raise KitRefError(f"{where} has no samples")
    offset = side.get("latch_to_output_ps")
    series = []
    for sample in side["samples"]:
        if (not isinstance(sample, list) or len(sample) != 3 or not all(isinstance(value, (int, float))
                                                                      for value in sample[:2])
                or sample[0] <= 0 or not (sample[2] is None or isinstance(sample[2], (int, float)))):
            raise KitRefError(f"{where}: sample {sample!r} is not [distance_ps, master_ps, output_ps or null]")
        series.append((math.log(sample[0] * 1e-12), sample[1], sample[2]))
    return series, offset


def plot_resolving(plt, cells, build, folder):
    drawn, notes = [], []
    for cell in cells:
        path = Path(build) / "json" / f"{cell}.json"
        if not path.exists():
            notes.append(f"no Tr plot for {cell}: {path} is missing")
            continue
        try:
            document = json.loads(path.read_text())
            corners = document["corners"]
        except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
            raise KitRefError(f"{path} has no readable corners: {error}") from error
        for corner, entry in corners.items():
            edges = entry.get("edges") if isinstance(entry, dict) else None
            if not isinstance(edges, dict) or not edges:
                raise KitRefError(f"{path}: corner {corner} has no edges")
            figure, axes = plt.subplots(len(edges), len(SIDES), figsize=(10, 3.2 * len(edges)), squeeze=False)
            for row, (edge, figures) in enumerate(edges.items()):
                for column, side in enumerate(SIDES):
                    where = f"{path} {corner} {edge} data {side} side"
                    series, offset = side_series((figures.get("sides") or {}).get(side), where)
                    axis = axes[row][column]
                    distance = [point[0] for point in series]
                    axis.plot(distance, [point[1] for point in series], "o-", markersize=3, label="master crossing")
                    if side == "capture":
                        resolving = [(point[0], point[2]) for point in series if point[2] is not None]
                    elif isinstance(offset, (int, float)):
                        resolving = [(point[0], point[1] + offset) for point in series]
                    else:
                        raise KitRefError(f"{where} has no latch_to_output_ps")
                    axis.plot([point[0] for point in resolving], [point[1] for point in resolving], "s-",
                              markersize=3, label="Tr")
                    axis.set_xlabel("ln(abs(wi - wc) / 1 s)")
                    axis.set_ylabel("time after the clock edge (ps)")
                    axis.set_title(f"{cell} {corner}, {edge} data, {side} side", fontsize=9)
                    axis.legend(fontsize=8)
            figure.tight_layout()
            target = folder / f"resolving_{cell}_{corner}.png"
            figure.savefig(target, dpi=100)
            plt.close(figure)
            drawn.append(target)
    return drawn, notes


def listed_cells(configs, root):
    cells = []
    for config in configs:
        try:
            cells += [cell for cell in read_config(Path(root) / config, root)[2] if cell not in cells]
        except KitRefError:
            continue
    return cells


def command(configs, build, out, log, root="."):
    configs = list(configs or CONFIGS)
    out = Path(out) if out else Path(build) / "reports" / "kit_reference.md"
    collected = collect(configs, build, root)

    plt = pyplot()
    if plt is None:
        plotted = "Not drawn, because matplotlib is not installed (optional extra `plots`)."
        log("plots not drawn, because matplotlib is not installed")
    else:
        folder = Path(build) / "reports"
        folder.mkdir(parents=True, exist_ok=True)
        try:
            drawn = plot_histograms(plt, collected, folder)
            resolving, notes = plot_resolving(plt, listed_cells(configs, root), build, folder)
        except KitRefError as error:
            collected.problems.append(str(error))
            drawn, resolving, notes = [], [], []
        collected.notes += notes
        plotted = (f"{len(drawn)} histogram and {len(resolving)} Tr plots drawn into `{folder}/`, which is not "
                   "committed.")
        log(f"drew {len(drawn) + len(resolving)} plots into {folder}")

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(collected, configs, plotted))
    log(f"wrote {out}")
    for problem in collected.problems:
        print(f"FAILED {problem}", file=sys.stderr)
    return 1 if collected.problems else 0
