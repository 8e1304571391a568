#!/usr/bin/env python3
# Deliberate test bug: doubles the gate length of the master latch's feedback devices in the prepared
# netlist copy under build/netlists/, for the netlist check to catch. Planted by signoff/ivsyncwindow.toml.
import re
import sys
import tomllib
from pathlib import Path

CELL = "DFFHQNx1_ASAP7_75t_R"

root = Path(__file__).resolve().parents[2]
cells = {row["name"]: row for row in tomllib.loads((root / "config" / "cells.toml").read_text())["cell"]}
devices = {f"NM{name[1:]}" if name.startswith("M") else name for name in cells[CELL]["feedback_devices"]}
path = Path("build") / "netlists" / "R" / f"{CELL}.sp"
lines = path.read_text().splitlines()

changed = 0
for index, line in enumerate(lines):
    words = line.split()
    if words and words[0] in devices:
        lines[index] = re.sub(r"\bL=([0-9.eE+-]+)", lambda match: f"L={2 * float(match.group(1)):g}", line)
        changed += lines[index] != line
if changed != len(devices):
    sys.exit(f"{path}: doubled the length of {changed} of the devices {sorted(devices)}")
path.write_text("\n".join(lines) + "\n")
print(f"{path}: gate length doubled on {', '.join(sorted(devices))}")
