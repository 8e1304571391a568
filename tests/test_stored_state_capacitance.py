"""The data pin's written capacitance ranges against a deck of this test's own, on every committed sample.

The deck closes the master (for the latch, the latch itself) with D low and toggles D, opens it and
toggles D, then closes it with D high and toggles D again. Each toggle's charge over the swing,
less the leakage read at both ends of its phase, is one reading. The written range of each edge
must reach the least and the greatest reading, and the written edge capacitance the greatest,
within the specification's 5 %. The deck is written apart from the characteriser's: its data
ramp is a straight 20 ps line from rail to rail, its step is 1 ps and it keeps ngspice's default
tolerances. It uses the KLU solver, as the characteriser's decks do: on the 0.70 V and 0.40 V samples
the default solver took twice as long and moved no reading by more than 0.27 %.
"""
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import pytest
from liberty.parser import parse_liberty

from ivsyncwindow import cells as celllib, kit as kitlib, ngspice, testbench

ROOT = Path(__file__).resolve().parents[1]
LIBS = ROOT / "libs"
DECK = ROOT / "tests" / "cases" / "capacitance" / "stored_states.sp.j2"
SAMPLES = sorted((path.parent.name, path.stem) for path in LIBS.glob("*/*.lib"))
LIMIT = 0.05
RAMP_PS = 20.0
STEP_PS = 1.0
# the phase of each toggle, in written Tp of the rising data edge, and the share of it read as its tail
PHASE_TPS = 4.0
LATE_SHARE = 0.25
LATE_LIMIT = 0.01

# (name, level of D after the change, clock state while it changes); a name of None is not read
SEQUENCE = (("close", None), ("rise_closed_0", 1), ("fall_closed_0", 0), ("open", None),
            ("rise_open", 1), ("fall_open", 0), (None, 1), ("close", None),
            ("fall_closed_1", 0), ("rise_closed_1", 1))


def pin_figures(path, cell, pin):
    library = parse_liberty(path.read_text())
    scale, unit = library["capacitive_load_unit"]
    per_ff = {"ff": 1.0, "pf": 1e3}[str(unit).strip('"').lower()] * float(scale)
    group = [g for g in library.get_groups("cell") if str(g.args[0]).strip('"') == cell][0]
    found = [p for p in group.get_groups("pin") if str(p.args[0]).strip('"') == pin]
    if len(found) != 1:
        raise AssertionError(f"{path}: {len(found)} pin groups named {pin}")
    figures = {}
    for key in ("rise_capacitance", "fall_capacitance", "rise_capacitance_range", "fall_capacitance_range"):
        value = found[0][key]
        if value is None:
            raise AssertionError(f"{path}: pin {pin} has no {key}")
        figures[key] = [float(v) * per_ff for v in value] if key.endswith("range") else float(value) * per_ff
    tp = float(found[0]["ivs_tp_rise"])
    return figures, tp


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def deck(cell, corner, kit, netlist, tp_ps):
    """The deck text and its toggle windows, in s."""
    vdd = corner.vdd
    phase = PHASE_TPS * tp_ps * 1e-12
    ramp = RAMP_PS * 1e-12
    closed_level = vdd if cell.metastable_edge == "rise" else 0.0
    clock = [(0.0, vdd - closed_level)]
    data = [(0.0, 0.0)]
    level, windows = 0.0, []
    for index, (name, value) in enumerate(SEQUENCE):
        start = (index + 1) * phase
        if name in ("close", "open"):
            target = closed_level if name == "close" else vdd - closed_level
            clock += [(start, clock[-1][1]), (start + ramp, target)]
            continue
        data += [(start, level), (start + ramp, value * vdd)]
        level = value * vdd
        if name:
            windows.append({"name": name, "start": start, "end": start + phase,
                            "late": start + (1 - LATE_SHARE) * phase})
    stop = (len(SEQUENCE) + 1) * phase + 10e-12
    ports = testbench.subckt_ports(netlist, cell.name)
    nets = {"VDD": "vdd", "VSS": "vss", cell.clock: "clk", cell.data: "d", cell.output: "out"}
    nets.update({pin: f"{pin.lower()}_tie" for pin in cell.side_inputs})
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise AssertionError(f"{cell.name}: ports {unknown} have no net in this deck")
    text = jinja2.Template(DECK.read_text(), undefined=jinja2.StrictUndefined).render(
        cell=cell.name, corner=corner, card=kit.card(corner.card), netlist=netlist,
        ties=cell.side_levels(vdd), clock_pwl=pwl(clock), data_pwl=pwl(data),
        ports=" ".join(nets[port] for port in ports), load=testbench.load_settings()["load_ff"] * 1e-15,
        step=STEP_PS * 1e-12, stop=stop, windows=windows)
    return text, windows


def readings(values, windows, vdd):
    """Capacitance in fF of each toggle; a toggle still drawing charge at the end of its phase fails."""
    result = {}
    for window in windows:
        name = window["name"]
        length = window["end"] - window["start"]
        leak = 0.5 * (values[f"i0_{name}"] + values[f"i1_{name}"])
        charge = values[f"q_{name}"] - leak * length
        late = values[f"late_{name}"] - values[f"i1_{name}"] * LATE_SHARE * length
        if not math.isfinite(charge) or abs(late) > LATE_LIMIT * abs(charge):
            raise AssertionError(f"D {name}: {late:.3g} C of {charge:.3g} C in the last quarter of its phase")
        # the source's current is positive into its + node, so a rising pin draws a negative charge
        result[name] = (-charge if name.startswith("rise") else charge) / vdd * 1e15
    return result


def run_sample(sample, root):
    corner_name, cell_name = sample
    kit = kitlib.open_kit()
    cell = celllib.load()[cell_name]
    corner = kitlib.corners_for(kit, cell_name)[corner_name]
    netlist = kitlib.write_prepared(kit, cell_name, root / cell_name)
    figures, tp = pin_figures(LIBS / corner_name / f"{cell_name}.lib", cell_name, cell.data)
    text, windows = deck(cell, corner, kit, netlist, tp)
    names = [f"{kind}_{w['name']}" for w in windows for kind in ("q", "late", "i0", "i1")]
    result = ngspice.run(text, names, kit.osdi, root / "runs")
    return figures, readings(result.values, windows, corner.vdd)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    root = tmp_path_factory.mktemp("stored_states")
    workers = max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(workers) as pool:
        futures = {sample: pool.submit(run_sample, sample, root) for sample in SAMPLES}
    return futures


def test_every_committed_sample_is_read():
    assert len(SAMPLES) >= 38, SAMPLES


@pytest.mark.parametrize("sample", SAMPLES, ids=["/".join(s) for s in SAMPLES])
def test_data_pin_ranges_reach_each_stored_state(measured, sample):
    figures, read = measured[sample].result()
    misses = []
    for edge in ("rise", "fall"):
        values = {name: value for name, value in read.items() if name.startswith(edge)}
        low, high = figures[f"{edge}_capacitance_range"]
        least, greatest = min(values, key=values.get), max(values, key=values.get)
        for written, name, what in ((low, least, "range minimum"), (high, greatest, "range maximum"),
                                    (figures[f"{edge}_capacitance"], greatest, "capacitance")):
            error = written / values[name] - 1
            if abs(error) > LIMIT:
                misses.append(f"{edge} {what} {written:.4g} fF against {values[name]:.4g} fF with D {name}"
                              f" ({100 * error:+.1f} %)")
    assert not misses, f"{'/'.join(sample)}: " + "; ".join(misses) + f"; readings {read}"
