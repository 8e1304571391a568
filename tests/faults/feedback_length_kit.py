#!/usr/bin/env python3
# Deliberate test bug: a copy of the kit, under build/fault_kit/, in which the master latch's feedback
# devices of DFFHQNx1_ASAP7_75t_R have twice their gate length. Every other kit file is a link to the
# installed kit. The project run with PDK_ROOT=build/fault_kit sees a consistent kit, so its netlist
# check passes, and the balanced latch must catch the longer feedback devices against the written tau.
# Planted by signoff/ivsyncwindow.toml.
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from feedback_length import CELL, feedback_devices, lengthen  # noqa: E402

kit = Path(os.environ["PDK_ROOT"]).resolve() / "asap7"
copy = Path("build") / "fault_kit" / "asap7"
netlist = "asap7sc7p5t_28_R.sp"

copy.mkdir(parents=True, exist_ok=True)
for entry in kit.iterdir():
    if entry.name != "netlist" and not (copy / entry.name).exists():
        (copy / entry.name).symlink_to(entry)
(copy / "netlist").mkdir(exist_ok=True)
for entry in (kit / "netlist").iterdir():
    if entry.name != netlist and not (copy / "netlist" / entry.name).exists():
        (copy / "netlist" / entry.name).symlink_to(entry)

devices = feedback_devices(prepared=False)
lines = (kit / "netlist" / netlist).read_text().splitlines()
(copy / "netlist" / netlist).write_text("\n".join(lengthen(lines, devices)) + "\n")
print(f"{copy / 'netlist' / netlist}: gate length of {CELL} doubled on {', '.join(sorted(devices))}")
