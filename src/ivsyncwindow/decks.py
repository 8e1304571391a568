import math
from dataclasses import dataclass

import jinja2

from .kit import PROJECT_ROOT

ATANH_08 = math.atanh(0.8)
_environment = None


def environment():
    global _environment
    if _environment is None:
        _environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(PROJECT_ROOT / "decks")),
                                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return _environment


def render(template, **context):
    return environment().get_template(template).render(**context)


def ramp_time(slew, lower=0.1, upper=0.9):
    return slew / (upper - lower)


def tanh_scale(slew):
    # a tanh edge v = (1 + tanh(t/a))/2 has its 10 % to 90 % time at 2*atanh(0.8)*a
    return slew / (2 * ATANH_08)


# ngspice adds up the time of its steps in floating point. A run that ended a whole number of maximum
# steps past its last breakpoint landed about 5e-23 s short of its stop and tried a last step of
# that size, and one scan flip-flop deck aborted there ("Timestep too small"). Every deck ends a whole
# number of maximum steps plus a third past its last breakpoint: a third of a step stays a fraction
# at every halving of the step.
END_STEPS = 4
END_FRACTION = 1 / 3


def run_end(last_breakpoint, step, covers=None):
    """The .tran stop of a deck whose sources end at last_breakpoint, past the time covers if given.

    The run goes END_STEPS whole steps past the later of the two (rounded up to whole steps from the
    breakpoint) and a third of a step more, so a find at either time stays inside the run.
    """
    whole = END_STEPS
    if covers is not None and covers > last_breakpoint:
        whole += math.ceil((covers - last_breakpoint) / step)
    return last_breakpoint + (whole + END_FRACTION) * step


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


@dataclass
class Clock:
    """Clock of a separation or delay deck: settle, pre-roll edge, release, measured edge."""
    active: str
    vdd: float
    slew: float
    phase: float

    @property
    def ramp(self):
        return ramp_time(self.slew)

    def levels(self):
        return (0.0, self.vdd) if self.active == "rise" else (self.vdd, 0.0)

    def edges(self, count=3):
        return [self.phase * (k + 1) for k in range(count)]

    def edge_mid(self, index):
        return self.edges(index + 1)[index] + self.ramp / 2

    def points(self, stop, count=3):
        inactive, active = self.levels()
        points = [(0.0, inactive)]
        level = inactive
        for start in self.edges(count):
            other = active if level == inactive else inactive
            points += [(start, level), (start + self.ramp, other)]
            level = other
        points.append((stop, level))
        return pwl(points)


def instance_ports(ports, nets):
    return " ".join(nets[port] for port in ports)
