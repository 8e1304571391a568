import math
from dataclasses import dataclass, field, replace

from . import cells as celllib
from .delaybench import WINDOW_MARGIN, Windows, make_bench
from .ngspice import RunFailed, StepTooSmall
from .nldm import (MAX_ROUNDS, MISS_PERCENT, MISS_PS, CapacitanceError, ChargeTail, NldmError, refine, worst_probe,
                   written_state)

PS = 1e-12

SETUP_DELAYS = 2.0
CALIBRATION_TRIES = 4
TIMESTEP_RETRIES = 2
CHECK_SLEW_FACTOR = 2.0
CHECK_PERCENT = 2.0
PHASE_DOUBLINGS = 3

# off round picoseconds, because ngspice aborted delay decks whose phases were round (see NUDGE_PS)
CALIBRATION_WINDOW_PS = 1234.7


@dataclass
class Ledger:
    decks: int = 0
    retries: list = field(default_factory=list)


def run_with_retries(simulator, job, points, ledger=None):
    """Runs one deck per point side by side; a deck that ngspice aborts with a time-step error runs again nudged."""
    ledger = ledger if ledger is not None else Ledger()
    futures = {point: simulator.submit(*job(point, 0)) for point in points}
    ledger.decks += len(points)
    attempts = dict.fromkeys(points, 0)
    results = {}
    for point in points:
        while True:
            try:
                values, _ = futures[point].result()
                break
            except RunFailed as error:
                if not isinstance(error, StepTooSmall) or attempts[point] >= TIMESTEP_RETRIES:
                    raise NldmError(f"run at {point} failed after {attempts[point] + 1} attempts: {error}") from error
                attempts[point] += 1
                ledger.retries.append({"point": list(point), "attempt": attempts[point],
                                       "message": str(error).splitlines()[0]})
                futures[point] = simulator.submit(*job(point, attempts[point]))
                ledger.decks += 1
        results[point] = values
    return results, attempts


def measure_points(bench, simulator, points, ledger=None):
    """Delay and transition of both arcs at each (slew_ps, load_ff) point, in ps."""
    def job(point, nudge):
        text, names, may_fail, _ = bench.delay_deck(point[0], point[1], nudge=nudge)
        return text, bench.files, names, may_fail

    raw, _ = run_with_retries(simulator, job, points, ledger)
    return {point: bench.delay_values(raw[point], *point) for point in points}


def calibrate(bench, simulator, slew_ps, loads_ff, ledger=None):
    """Sizes the deck phases from two long runs at the fastest slew, the lightest and the heaviest load.

    The output settles latest after the end of a fast clock ramp, so the fastest slew sets the
    window; every table deck checks again that its output reached the rail in time.
    """
    window = CALIBRATION_WINDOW_PS
    for _ in range(CALIBRATION_TRIES):
        windows = Windows(window / WINDOW_MARGIN, 0.0, window / 4, window / 4)
        calibration = replace(bench, windows=windows)

        def job(point, nudge):
            text, names, may_fail, _ = calibration.delay_deck(point[0], point[1], settle=True, nudge=nudge)
            return text, calibration.files, names, may_fail

        points = [(slew_ps, load) for load in loads_ff]
        raw, attempts = run_with_retries(simulator, job, points, ledger)
        settled = {}
        late = []
        for point in points:
            values = raw[point]
            _, names, _, timeline = calibration.delay_deck(*point, settle=True, nudge=attempts[point])
            if any(name not in values for name in names):
                late.append(None)
                continue
            times = [values[f"settle_cell_{calibration.output_edge(arc['captured'])}"] / PS - arc["ramp_end"]
                     for arc in timeline["arcs"]]
            if max(times) > window:
                late.append(max(times))
            else:
                settled[point] = (max(times), calibration.delay_values(values, *point))
        if len(settled) == len(points):
            break

        # an output that settled after its window tells how long the next one must be
        known = None not in late
        window = max(WINDOW_MARGIN * max(late), 1.25 * window) if known else 2 * window
    else:
        raise NldmError(f"{bench.name} {bench.corner.name}: output did not settle within its window"
                        f" after {CALIBRATION_TRIES} calibration runs")

    light, heavy = points[0], points[-1]
    slope = (settled[heavy][0] - settled[light][0]) / (heavy[1] - light[1])
    intercept = settled[light][0] - slope * light[1]
    delay = max(settled[light][1]["cell_rise"], settled[light][1]["cell_fall"])
    gap = SETUP_DELAYS * delay
    return Windows(intercept, max(slope, 0.0), gap, gap)


def check_capacitance(bench, pins, check_pins, check_slew_ps):
    """Compares the written state's data capacitance with the same state's from the deck of another data ramp."""
    data = bench.cell.data
    state = written_state(pins[data], bench.cell.capacitance_states)
    value = pins[data]["states"][state]["capacitance"]
    again = check_pins[data]["states"][state]["capacitance"]
    difference = 100 * abs(again - value) / value
    record = {"pin": data, "state": state, "slew_ps": bench.data_slew_ps, "capacitance": value,
              "check_slew_ps": check_slew_ps, "check_capacitance": again, "difference_percent": difference,
              "limit_percent": CHECK_PERCENT}
    if not math.isfinite(difference) or difference > CHECK_PERCENT:
        raise CapacitanceError(f"{bench.name} {bench.corner.name}: {data} with the {state.replace('_', ' ')} is"
                               f" {value:.4g} fF with {bench.data_slew_ps:g} ps data ramps and {again:.4g} fF with"
                               f" {check_slew_ps:g} ps, {difference:.2f} % apart against {CHECK_PERCENT:g} %")
    return record


def measure_capacitance(bench, simulator, ledger=None):
    """Pin capacitance at the data slew, with the written state's D figure run again at another data ramp.

    Each toggle's phase starts at twice the deck gap. A pin that still draws charge at the end of
    its phase, as the clock gate's enable does through its latch's stack while the latch is closed,
    runs again with every phase doubled, at most PHASE_DOUBLINGS times.
    """
    phase = 2 * bench.windows.gap_ps
    check_slew = CHECK_SLEW_FACTOR * bench.data_slew_ps
    points = [("capacitance", bench.data_slew_ps), ("capacitance", check_slew)]
    for doubling in range(PHASE_DOUBLINGS + 1):
        def job(point, nudge):
            text, names, may_fail, _, _ = bench.capacitance_deck(phase, nudge, point[1])
            return text, bench.files, names, may_fail

        raw, attempts = run_with_retries(simulator, job, points, ledger)
        try:
            measured = {}
            for point in points:
                _, _, _, events, used_phase = bench.capacitance_deck(phase, attempts[point], point[1])
                measured[point] = bench.capacitance_values(raw[point], events, used_phase)
            break
        except ChargeTail:
            if doubling == PHASE_DOUBLINGS:
                raise
            phase *= 2
    pins = measured[points[0]]
    record = check_capacitance(bench, pins, measured[points[1]], check_slew)
    record["phase_ps"] = phase
    return pins, record


def characterise(kit, cell, corner, netlist, simulator, header, settings, rounds=MAX_ROUNDS, log=print, arc=None):
    """One delay arc's tables over its related pin's slew and the load, for one cell and corner.

    The cell's first arc, the clock-to-output one, also measures every input pin's capacitance.
    """
    celllib.check_prepared(kit, cell, netlist)
    arc = arc or cell.delay_arcs()[0]
    bench = make_bench(kit, cell, corner, netlist, header, settings, arc)
    ledger = Ledger()
    label = f"{cell.name} {corner.name} {arc.related} arc"

    index_1 = [float(v) for v in header.delay_index_1]
    index_2 = [float(v) for v in header.delay_index_2]
    windows = calibrate(bench, simulator, min(index_1), [min(index_2), max(index_2)], ledger)
    bench = replace(bench, windows=windows)
    if log:
        log(f"{label}: windows {windows.as_dict()}")

    def measure(points):
        if log:
            log(f"{label}: {len(points)} delay decks")
        return measure_points(bench, simulator, points, ledger)

    refinement = refine(measure, index_1, index_2, rounds)
    pins = {}
    if arc == cell.delay_arcs()[0]:
        capacitance, capacitance_check = measure_capacitance(bench, simulator, ledger)
        pins = {"capacitance": capacitance, "capacitance_check": capacitance_check}

    final = set(id(probe) for probe in refinement.final_probes)
    worst = worst_probe(refinement.final_probes)
    tables = {"index_1": refinement.index_1, "index_2": refinement.index_2}
    tables.update(refinement.tables)
    return {
        "cell": cell.name,
        "corner": corner.as_dict(),
        "clock_edge": bench.active,
        "related_pin": arc.related,
        "timing_type": arc.timing_type,
        "timing_sense": arc.timing_sense,
        "thresholds": dict(header.thresholds),
        "slew_derate": header.slew_derate,
        "tables": tables,
        **pins,
        "added_index_1": refinement.added_1,
        "added_index_2": refinement.added_2,
        "rounds": refinement.rounds,
        "miss_bound": {"percent": MISS_PERCENT, "ps": MISS_PS},
        "probes": [probe.as_dict(id(probe) in final) for probe in refinement.probes],
        "worst_probe": worst.as_dict() if worst else None,
        "windows": windows.as_dict(),
        "decks": ledger.decks,
        "retries": ledger.retries,
    }
