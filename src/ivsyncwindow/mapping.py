import gzip
import json
import random
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import kit as kits
from .cells import ClockGate, FlipFlop, Latch
from .kit import PROJECT_ROOT

DESIGNS = PROJECT_ROOT / "tests" / "cases" / "designs"
YOSYS_SCRIPT = PROJECT_ROOT / "synth" / "map.tcl"
TESTBENCH = "equivalence.v.j2"
CYCLES = 64
RESET_CYCLES = 2
RESET_SHARE = 0.125
SEED = 15
QUARTER_NS = 10
LEAST_TOGGLES = 4

# the kit's models are the RVT ones; the other flavours differ only in the name's suffix
MODEL_SUFFIX = "_ASAP7_75t_R"


class MappingError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    top: str
    inputs: tuple
    output: str
    output_width: int
    active: str
    cells: int
    kit_flops: bool = False
    # yosys warnings that the design asks for, such as the latches it infers on purpose
    expected: tuple = ()

    @property
    def rtl(self):
        return DESIGNS / f"{self.top}.v"


FLIP_FLOP_RISE = Design("sync2_reset", (("rst", 1), ("din", 1)), "dout", 1, "rise", 2)
FLIP_FLOP_FALL = Design("sync2_reset_falling", (("rst", 1), ("din", 1)), "dout", 1, "fall", 2)
LATCH_HIGH = Design("latch_pair", (("rst", 1), ("din", 1)), "dout", 1, "rise", 2,
                    expected=(r"Warning: Latch inferred for signal `\\latch_pair\.\\(first|second)' from process .*",))
CLOCK_GATE = Design("gated_bank", (("rst", 1), ("en", 1), ("din", 4)), "dout", 4, "rise", 1, kit_flops=True)


def design_for(cell):
    """The small design of a cell's kind, in the sense of the clock edge that stores."""
    if isinstance(cell, FlipFlop):
        return FLIP_FLOP_RISE if cell.metastable_edge == "rise" else FLIP_FLOP_FALL
    if isinstance(cell, Latch):
        if cell.delay_edge != "rise":
            raise MappingError(f"{cell.name}: only a latch open while the clock is high has a design here")
        return LATCH_HIGH
    if isinstance(cell, ClockGate):
        if cell.name not in CLOCK_GATE.rtl.read_text():
            raise MappingError(f"{cell.name}: {CLOCK_GATE.rtl} instantiates another clock gate")
        return CLOCK_GATE
    raise MappingError(f"{cell.name}: no design for cell kind {cell.kind!r}")


# kit files

def unpack(source, folder):
    """A plain copy of a gzipped kit Liberty file, which ABC's read_lib needs."""
    source = Path(source)
    if not source.is_file():
        raise MappingError(f"kit library {source} is missing")
    target = Path(folder) / source.name.removesuffix(".gz")
    try:
        with gzip.open(source, "rt") as compressed:
            target.write_text(compressed.read())
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise MappingError(f"kit library {source} does not unpack: {error}") from error
    return target


def logic_libraries(kit, flavour, card, folder):
    return [unpack(source, folder) for source in kit.logic_files(flavour, card)]


def flavour_models(kit, flavour, folder):
    """Copies of the kit's behavioural models with the flavour's cell names."""
    suffix = f"_ASAP7_75t_{flavour}"
    models = []
    for source in kit.verilog_models():
        if not source.is_file():
            raise MappingError(f"kit model {source} is missing")
        text = source.read_text(errors="replace")
        if MODEL_SUFFIX not in text:
            raise MappingError(f"kit model {source} names no {MODEL_SUFFIX} cell")
        target = Path(folder) / source.name.replace("_RVT_", f"_{kits.FLAVOURS[flavour]}_")
        target.write_text(text.replace(MODEL_SUFFIX, suffix))
        models.append(target)
    return models


# mapping

def abc_script(libraries, folder):
    """ABC commands for the combinational logic, reading the kit's gate and inverter libraries as one.

    The adder cells have two outputs, which the mapper can't use, so read_lib skips them.
    """
    script = Path(folder) / "map.abc"
    names = " ".join(str(Path(library).absolute()) for library in libraries)
    script.write_text(f"read_lib -w -s {names}\nstrash\ndch\nmap\ntopo\n")
    return script


def map_design(design, liberty, logic, flops, folder, run_tool):
    """dfflibmap on the flip-flop library and abc on the kit's logic; the mapped netlist and its statistics."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{design.top}.v"
    stat = folder / "stat.json"
    for stale in (netlist, stat):
        stale.unlink(missing_ok=True)
    if not design.rtl.is_file():
        raise MappingError(f"design {design.rtl} is missing")
    kit_liberty = [str(Path(path).absolute()) for path in logic]
    if design.kit_flops:
        kit_liberty.insert(0, str(Path(flops).absolute()))
    environment = {
        "MAP_LIBERTY": str(Path(liberty).absolute()), "MAP_KIT_LIBERTY": " ".join(kit_liberty),
        "MAP_FLOPS": str(Path(flops).absolute()), "MAP_RTL": str(design.rtl), "MAP_TOP": design.top,
        "MAP_ABC": str(abc_script(logic, folder).absolute()), "MAP_NETLIST": str(netlist.absolute()),
        "MAP_STAT": str(stat.absolute()),
    }
    log = folder / "yosys.log"
    text = run_tool(["yosys", "-c", str(YOSYS_SCRIPT)], environment, log, f"yosys mapping of {design.top}")
    return {"netlist": netlist, "stat": stat, "log": log, "environment": environment, "text": text}


def unexpected(problems, design):
    """The yosys warnings and errors that the design does not ask for."""
    return [problem for problem in problems
            if not any(re.fullmatch(pattern, problem) for pattern in design.expected)]


def read_stat(path, top):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
        counts = document["modules"][f"\\{top}"]["num_cells_by_type"]
    except FileNotFoundError as error:
        raise MappingError(f"yosys statistics {path} are missing") from error
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MappingError(f"yosys statistics {path} are garbled: {error!r}") from error
    if not isinstance(counts, dict) or not all(isinstance(count, int) for count in counts.values()):
        raise MappingError(f"yosys statistics {path} are garbled: cell counts {counts!r}")
    return counts


def library_cells(paths):
    """Names of the cells that a list of Liberty files defines."""
    names = set()
    for path in paths:
        text = Path(path).read_text(errors="replace")
        names.update(re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", text, re.M))
    return names


def check_cells(counts, design, cell, known, where):
    """Only library cells, and the cell under test as often as the design holds it."""
    strange = sorted(name for name in counts if name not in known)
    if strange:
        raise MappingError(f"{where}: cells left unmapped or not in the libraries read: {', '.join(strange)}")
    if counts.get(cell, 0) != design.cells:
        raise MappingError(f"{where}: {counts.get(cell, 0)} {cell}, not {design.cells}")
    return counts


# equivalence

def stimulus(design, cycles=CYCLES, seed=SEED):
    """Input values per cycle: reset for the first cycles, then random levels with an occasional reset."""
    draw = random.Random(seed)
    rows = []
    for index in range(cycles):
        values = {}
        for name, width in design.inputs:
            if name == "rst":
                values[name] = 1 if index < RESET_CYCLES else int(draw.random() < RESET_SHARE)
            else:
                values[name] = draw.getrandbits(width)
        rows.append(values)
    return rows


def testbench(design, rows):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(PROJECT_ROOT / "synth")),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    active = 1 if design.active == "rise" else 0
    cycles = [{"judged": int(index >= RESET_CYCLES),
               "inputs": [(name, f"{width}'d{rows[index + 1][name]}") for name, width in design.inputs]}
              for index in range(len(rows) - 1)]
    return environment.get_template(TESTBENCH).render(
        top=design.top, inputs=design.inputs, output=design.output, output_width=design.output_width,
        first=rows[0], cycles=cycles, active=active, inactive=1 - active, quarter=QUARTER_NS)


def reference_copy(design, folder):
    """The RTL with its module renamed, so that it and the netlist can sit in one simulation."""
    text = design.rtl.read_text()
    renamed, count = re.subn(rf"\bmodule\s+{design.top}\b", f"module {design.top}_rtl", text)
    if count != 1:
        raise MappingError(f"design {design.rtl} holds {count} modules named {design.top}, not one")
    target = Path(folder) / f"{design.top}_rtl.v"
    target.write_text(renamed)
    return target


RESULT = re.compile(r"^equivalence compared (\d+) mismatched (\d+) unknown (\d+) toggles (\d+)\s*$", re.M)


def read_result(text, where):
    found = RESULT.findall(text)
    if len(found) != 1:
        raise MappingError(f"{where}: {'no' if not found else 'more than one'} equivalence summary in the simulation output")
    compared, mismatched, unknown, toggles = (int(value) for value in found[0])
    return {"compared": compared, "mismatched": mismatched, "unknown": unknown, "toggles": toggles}


def judge(result, expected, where):
    if result["compared"] != expected:
        raise MappingError(f"{where}: {result['compared']} comparisons, not {expected}")
    if result["unknown"]:
        raise MappingError(f"{where}: the RTL output is unknown at {result['unknown']} comparisons after reset")
    if result["mismatched"]:
        raise MappingError(f"{where}: the mapped netlist differs from the RTL at {result['mismatched']} of "
                           f"{result['compared']} comparisons")
    if result["toggles"] < LEAST_TOGGLES:
        raise MappingError(f"{where}: the output moved {result['toggles']} times, fewer than {LEAST_TOGGLES},"
                           " so the stimulus shows nothing")
    return result


def equivalence(design, netlist, models, folder, run_tool, cycles=CYCLES, seed=SEED):
    """The mapped netlist against the RTL in one iverilog simulation of a fixed stimulus, after a reset cycle."""
    folder = Path(folder)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MappingError(f"mapped netlist {netlist} is missing")
    bench = folder / "equivalence_tb.v"
    bench.write_text(testbench(design, stimulus(design, cycles, seed)))
    reference = reference_copy(design, folder)
    program = folder / "equivalence.vvp"
    program.unlink(missing_ok=True)
    sources = [str(bench), str(reference), str(netlist)] + [str(model) for model in models]
    run_tool(["iverilog", "-g2012", "-o", str(program)] + sources, {}, folder / "iverilog.log",
             f"iverilog of {design.top}")
    text = run_tool(["vvp", "-n", str(program)], {}, folder / "vvp.log", f"simulation of {design.top}")
    where = f"equivalence of {netlist}"
    return judge(read_result(text, where), 2 * (cycles - 1 - RESET_CYCLES), where)


def which(name):
    found = shutil.which(name)
    if found is None:
        raise MappingError(f"{name} is not installed (not on PATH)")
    return found
