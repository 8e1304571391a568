#!/usr/bin/env python3
# Deliberate test bug: doubles the gate length of the master latch's feedback devices in the prepared
# netlist copy under build/netlists/, for the netlist check to catch. Planted by signoff/ivsyncwindow.toml.
import re
import sys
import tomllib
from pathlib import Path

CELL = "DFFHQNx1_ASAP7_75t_R"
ROOT = Path(__file__).resolve().parents[2]


def feedback_devices(cell=CELL, prepared=True):
    """The feedback devices as the prepared netlist names them (NM5), or as the kit does (M5)."""
    cells = {row["name"]: row for row in tomllib.loads((ROOT / "config" / "cells.toml").read_text())["cell"]}
    names = cells[cell]["feedback_devices"]
    return {f"N{name}" for name in names} if prepared else set(names)


def lengthen(lines, devices, cell=CELL):
    """Doubles L on the named device lines inside the cell's .subckt block only."""
    inside, changed = False, 0
    out = []
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0] in devices:
            edited = re.sub(r"\bL=([0-9.eE+-]+)", lambda match: f"L={2 * float(match.group(1)):g}", line)
            changed += edited != line
            line = edited
        out.append(line)
    if changed != len(devices):
        sys.exit(f"{cell}: doubled the length of {changed} of the devices {sorted(devices)}")
    return out


if __name__ == "__main__":
    devices = feedback_devices()
    path = Path("build") / "netlists" / "R" / f"{CELL}.sp"
    path.write_text("\n".join(lengthen(path.read_text().splitlines(), devices)) + "\n")
    print(f"{path}: gate length doubled on {', '.join(sorted(devices))}")
