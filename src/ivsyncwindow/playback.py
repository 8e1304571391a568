import math
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from . import cells as celllib, kit as kitlib, recovery, table
from .pool import Simulator
from .search import CAPTURE, REJECT, UNRESOLVED, classify
from .testbench import Conditions, separation_bench

PS = 1e-12
EDGES = ("rise", "fall")
SIDES = (CAPTURE, REJECT)
EDGE_CONSTANTS = ("tau", "window", "wc", "tp")
SIDE_CONSTANTS = ("tau", "window", "reach")
INSIDE_FRACTIONS = (0.15, 0.5, 0.85)
OUTSIDE_FACTOR = 10 ** (3 / 16)
NUDGE = 10 ** (1 / 32)
UNSEEN_MARGIN = 0.01
LIBERTY_AGREEMENT = 1e-6


class PlaybackError(Exception):
    pass


@dataclass
class SideModel:
    tau_ps: float
    window_ps: float
    latch_to_output_ps: float
    window_from_ps: float
    window_to_ps: float
    law_to_ps: float
    seen_ps: list


@dataclass
class EdgeModel:
    tp_ps: float
    wc_ps: float
    sides: dict
    stop_ps: float


@dataclass
class PlaybackPoint:
    corner: str
    edge: str
    side: str
    distance_ps: float
    separation_ps: float
    where: str
    predicted_json_ps: float
    predicted_liberty_ps: float
    predicted_side_ps: float
    direct_ps: float | None = None
    outcome: str = ""
    error_ps: float | None = None
    allowed_ps: float | None = None

    @property
    def excess(self):
        """Error over the allowed error; above 1 is a miss, and a run that did not resolve as predicted is infinite."""
        if self.error_ps is None or self.allowed_ps is None:
            return math.inf
        return self.error_ps / self.allowed_ps


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlaybackError(f"{where} = {value!r} is not a finite number")
    return float(value)


# written files

def read_json_models(path, corners):
    """Per corner and edge, the fitted constants of each side as the JSON table holds them."""
    document = table.read_fitted(path)
    units = document.get("units", {})
    if units.get("time") != "ps":
        raise PlaybackError(f"{path}: time unit {units.get('time')!r}, ps expected")
    models, conditions = {}, {}
    for corner in corners:
        try:
            entry = table.fitted_corner(document, corner, str(path), EDGES)
        except ValueError as error:
            raise PlaybackError(str(error)) from error
        if not isinstance(entry.get("conditions"), dict):
            raise PlaybackError(f"{path} {corner}: no conditions")
        conditions[corner] = entry["conditions"]
        models[corner] = {}
        for edge in EDGES:
            raw = entry["edges"][edge]
            where = f"{path} {corner} {edge}"
            sides = {}
            for side in SIDES:
                figures = raw["sides"].get(side) if isinstance(raw["sides"], dict) else None
                if not isinstance(figures, dict):
                    raise PlaybackError(f"{where}: no {side} side")
                try:
                    seen = [number(sample[0], f"{where} {side} sample") for sample in figures["samples"]]
                    sides[side] = SideModel(
                        *(number(figures[key], f"{where} {side} {key}") for key in
                          ("tau_ps", "window_ps", "latch_to_output_ps", "window_from_ps", "window_to_ps",
                           "law_to_ps")), seen)
                except (KeyError, TypeError, IndexError) as error:
                    raise PlaybackError(f"{where} {side}: missing or garbled figure {error}") from error
            models[corner][edge] = EdgeModel(number(raw["tp_ps"], f"{where} tp_ps"), number(raw["wc_ps"], f"{where} wc_ps"),
                                             sides, number(raw.get("stop_ps"), f"{where} stop_ps"))
    return models, conditions


def read_liberty_constants(path, cell):
    """The define()d constants on the data pin in ps, per edge and, under "sides", per side of each edge."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.exists():
        raise PlaybackError(f"Liberty {path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise PlaybackError(f"Liberty {path} does not parse: {error}") from error
    try:
        scale = kitlib.time_scale(str(library["time_unit"]).strip('"')) / PS
    except (KeyError, kitlib.KitError, ValueError) as error:
        raise PlaybackError(f"Liberty {path}: no usable time_unit ({error})") from error
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise PlaybackError(f"Liberty {path}: {len(cells)} cells named {cell}")
    holders = [pin for pin in cells[0].get_groups("pin")
               if any(str(attribute.name).startswith("ivs_") for attribute in pin.attributes)]
    if len(holders) != 1:
        raise PlaybackError(f"Liberty {path}: {len(holders)} pins hold the ivs_ constants, one expected")
    written = {str(attribute.name): attribute.value for attribute in holders[0].attributes}

    def constant(attribute):
        if attribute not in written:
            raise PlaybackError(f"Liberty {path}: {attribute} is missing")
        try:
            value = float(written[attribute])
        except (TypeError, ValueError) as error:
            raise PlaybackError(f"Liberty {path}: {attribute} = {written[attribute]!r} is not a number") from error
        return number(value, f"Liberty {path} {attribute}") * scale

    constants = {}
    for edge in EDGES:
        constants[edge] = {name: constant(f"ivs_{name}_{edge}") for name in EDGE_CONSTANTS}
        constants[edge]["sides"] = {side: {name: constant(f"ivs_{name}_{side}_{edge}") for name in SIDE_CONSTANTS}
                                    for side in SIDES}
    return constants


def check_liberty(models, constants, where):
    """The Liberty constants are the JSON's.

    Per edge they are the larger side tau, both windows summed, wc and Tp, and per side that side's
    own tau, C and the law's reach.
    """
    problems = []

    def compare(attribute, written, value):
        if abs(written - value) > LIBERTY_AGREEMENT * max(abs(value), 1e-6):
            problems.append(f"{attribute} is {written:.10g} ps, the JSON gives {value:.10g} ps")

    for edge in EDGES:
        model = models[edge]
        expected = {"tau": max(side.tau_ps for side in model.sides.values()),
                    "window": sum(side.window_ps for side in model.sides.values()),
                    "wc": model.wc_ps, "tp": model.tp_ps}
        for name, value in expected.items():
            compare(f"ivs_{name}_{edge}", constants[edge][name], value)
        for side in SIDES:
            figures = model.sides[side]
            expected = {"tau": figures.tau_ps, "window": figures.window_ps, "reach": figures.law_to_ps}
            for name, value in expected.items():
                compare(f"ivs_{name}_{side}_{edge}", constants[edge]["sides"][side][name], value)
    if problems:
        raise PlaybackError(f"{where}: Liberty and JSON disagree: " + "; ".join(problems))


# prediction

def predicted(tp_ps, tau_ps, window_ps, distance_ps):
    return tp_ps + tau_ps * math.log(window_ps / distance_ps)


def unseen_distances(side, reach_ps):
    """Three distances spread in ln from the fit start out to the law's reach, and one just past, none fitted."""
    if not reach_ps > side.window_from_ps:
        raise PlaybackError(f"the law reaches from {side.window_from_ps:.3e} to {reach_ps:.3e} ps, no range")
    low, high = math.log(side.window_from_ps), math.log(reach_ps)
    chosen = [(math.exp(low + fraction * (high - low)), "inside") for fraction in INSIDE_FRACTIONS]
    chosen.append((reach_ps * OUTSIDE_FACTOR, "outside"))
    distances = []
    for distance, where in chosen:
        for _ in range(8):
            if all(abs(distance / seen - 1) > UNSEEN_MARGIN for seen in side.seen_ps):
                break
            distance *= NUDGE
        else:
            raise PlaybackError(f"no unseen distance near {distance:.3e} ps")
        distances.append((distance, where))
    return distances


def plan(corner, edge, model, constants):
    """Each side's unseen points out to the Liberty's reach, with the JSON's prediction and the Liberty's two.

    The Liberty predicts each side with that side's own tau and C, and again with the edge's tau and
    window, the window split between the sides as the Liberty's own per-side C split it.
    """
    sides = constants["sides"]
    total = sum(sides[side]["window"] for side in SIDES)
    points = []
    for side in SIDES:
        figures, written = model.sides[side], sides[side]
        direction = 1.0 if side == CAPTURE else -1.0
        for distance, where in unseen_distances(figures, written["reach"]):
            points.append(PlaybackPoint(
                corner=corner, edge=edge, side=side, distance_ps=distance,
                separation_ps=model.wc_ps + direction * distance, where=where,
                predicted_json_ps=predicted(model.tp_ps, figures.tau_ps, figures.window_ps, distance),
                predicted_liberty_ps=predicted(constants["tp"], constants["tau"],
                                               constants["window"] * written["window"] / total, distance),
                predicted_side_ps=predicted(constants["tp"], written["tau"], written["window"], distance)))
    return points


def allowed(direct_ps):
    return table.unseen_allowed_ps(direct_ps)


def judge(point, direct_ps, outcome):
    point.outcome = outcome
    if outcome != point.side:
        point.direct_ps = None
        point.error_ps = None
        return point
    point.direct_ps = direct_ps
    point.allowed_ps = allowed(direct_ps)
    point.error_ps = max(abs(prediction - direct_ps) for prediction in
                         (point.predicted_json_ps, point.predicted_liberty_ps, point.predicted_side_ps))
    return point


def worst(points):
    """The point whose error is largest against its own bound; a point that resolved the wrong way is worst of all."""
    if not points:
        raise PlaybackError("no playback points")
    return max(points, key=lambda point: point.excess)


# direct runs

def bench_for(cell, corner, edge, netlist, kit, conditions, stop_ps):
    try:
        stored = Conditions(
            clock_slew_ps=number(conditions["clock_slew_ps"], "clock_slew_ps"),
            data_slew_ps=number(conditions["data_slew_ps"], "data_slew_ps"),
            load_ff=number(conditions["load_ff"], "load_ff"), phase_ps=number(conditions["phase_ps"], "phase_ps"),
            step_ps=number(conditions["step_ps"], "step_ps"), options=str(conditions["options"]))
    except KeyError as error:
        raise PlaybackError(f"{cell.name} {corner.name}: the JSON conditions have no {error}") from error
    return separation_bench(cell, corner, edge, netlist, kit, stored, number(stop_ps, "stop_ps") * PS)


def direct(bench, simulator, separation_s, latch_to_output_ps):
    """Outcome and resolving time of one single-instance run, read from its own measures.

    The side whose output follows the resolution reads the output's last crossing, the other side
    its own master crossing plus the latch-to-output delay.
    """
    expected, may_fail = bench.expected(1)
    values, _ = simulator.run(bench.deck([separation_s]), bench.files, expected, may_fail)
    vdd = bench.corner.vdd
    final, latch = values["final0"], values["latch0"]
    outcome = classify(final, latch, vdd, bench.cell.new_output_level(bench.edge, vdd))
    if outcome == UNRESOLVED:
        return None, "unresolved"

    # a last crossing before the measured edge belongs to the pre-roll, not to this resolution
    clock_start = bench.clock_start
    origin = recovery.reference_time(bench.cell.reference(bench.edge, outcome), bench.edge_time, separation_s)
    # a runt that no longer reaches half the supply is read on the master, as the fit reads it
    if outcome == bench.cell.resolving_side(bench.edge):
        tout = values.get("tout0")
        if tout is not None and tout > clock_start:
            return (tout - origin) / PS, outcome
    crossing = values.get("tlatchp0") if latch > 0 else values.get("tlatchn0")
    if crossing is None or crossing <= clock_start:
        return None, f"{outcome} without a master crossing after the clock edge"
    return (crossing - origin) / PS + latch_to_output_ps, outcome


def play(kit, cell, corners, build, workers=None):
    """Every playback point of one cell at the given corners, with the direct run of each."""
    name = cell.name
    folder = Path(build) / "playback"
    models, conditions = read_json_models(Path(build) / "json" / f"{name}.json", [c.name for c in corners])
    points = []
    for corner in corners:
        constants = read_liberty_constants(Path(build) / "lib" / corner.name / f"{name}.lib", name)
        check_liberty(models[corner.name], constants, f"{name} {corner.name}")
        for edge in EDGES:
            points += plan(corner.name, edge, models[corner.name][edge], constants[edge])

    # an own copy from the kit file, so a damaged build/netlists/ never reaches the direct runs
    netlist = kitlib.write_prepared(kit, name, folder)
    celllib.check_prepared(kit, cell, netlist)
    simulator = Simulator(kit, folder, workers=workers)
    started = time.monotonic()
    by_name = {c.name: c for c in corners}
    futures = []
    for point in points:
        bench = bench_for(cell, by_name[point.corner], point.edge, netlist, kit, conditions[point.corner],
                          models[point.corner][point.edge].stop_ps)
        model = models[point.corner][point.edge].sides[cell.resolving_side(point.edge)]
        futures.append(simulator.executor.submit(direct, bench, simulator, point.separation_ps * PS,
                                                 model.latch_to_output_ps))
    for point, future in zip(points, futures):
        judge(point, *future.result())
    simulator.executor.shutdown()
    return points, {"runs": simulator.counts["runs"], "cached": simulator.counts["cached"],
                    "run_s": simulator.counts["run_s"], "wall_s": time.monotonic() - started,
                    "netlist": str(netlist)}


def summary(points):
    """Worst point per corner and edge."""
    groups = {}
    for point in points:
        groups.setdefault((point.corner, point.edge), []).append(point)
    return {key: worst(group) for key, group in groups.items()}


def render(points):
    lines = ["| corner | data | side | distance (ps) | where | direct Tr (ps) | JSON Tr (ps) | Liberty edge Tr (ps) | "
             "Liberty side Tr (ps) | error (ps) | allowed (ps) | verdict |", "|---" * 12 + "|"]
    for p in points:
        direct_text = f"{p.direct_ps:.3f}" if p.direct_ps is not None else p.outcome
        error_text = f"{p.error_ps:.3f}" if p.error_ps is not None else "-"
        allowed_text = f"{p.allowed_ps:.3f}" if p.allowed_ps is not None else "-"
        verdict = "pass" if p.excess <= 1 else "MISS"
        lines.append(f"| {p.corner} | {p.edge} | {p.side} | {p.distance_ps:.4e} | {p.where} | {direct_text} | "
                     f"{p.predicted_json_ps:.3f} | {p.predicted_liberty_ps:.3f} | {p.predicted_side_ps:.3f} | "
                     f"{error_text} | {allowed_text} | {verdict} |")
    return "\n".join(lines)


def keep_worst(old, document):
    """The worst points of corners kept from an earlier run stand beside those just run."""
    run_now = {key.split()[0] for key in document["worst"]}
    kept = {key: value for key, value in (old.get("worst") or {}).items() if key.split()[0] not in run_now}
    document["worst"] = dict(kept, **document["worst"])
    return document


def document(cell, points, cost):
    return {"generator": "ivsyncwindow playback", "cell": cell,
            "bound": {"relative": table.UNSEEN_RELATIVE, "absolute_ps": table.UNSEEN_ABSOLUTE_PS},
            "points": [dict(asdict(p), excess=p.excess if math.isfinite(p.excess) else None) for p in points],
            "worst": {f"{corner} {edge}": {"distance_ps": p.distance_ps, "side": p.side, "error_ps": p.error_ps,
                                           "allowed_ps": p.allowed_ps, "outcome": p.outcome}
                      for (corner, edge), p in summary(points).items()},
            "cost": cost}
