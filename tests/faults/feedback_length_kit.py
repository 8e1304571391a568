#!/usr/bin/env python3
# Deliberate test bug: the kit copy under build/kit_copy/ gets the master latch's feedback devices of
# DFFHQNx1_ASAP7_75t_R at twice their gate length. Every other kit file stays a link to the installed
# kit. The project run on that copy sees a consistent kit, so its netlist check passes, and the balanced
# latch must catch the longer feedback devices against the written tau. Planted by signoff/ivsyncwindow.toml.
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from feedback_length import CELL, feedback_devices, lengthen  # noqa: E402
from kit_copy import COPY, linked_copy  # noqa: E402

NETLIST = "asap7sc7p5t_28_R.sp"

kit = Path(os.environ["PDK_ROOT"]).resolve() / "asap7"
devices = feedback_devices(prepared=False)
lines = (kit / "netlist" / NETLIST).read_text().splitlines()
linked_copy(edited={NETLIST: "\n".join(lengthen(lines, devices)) + "\n"})
print(f"{COPY / 'netlist' / NETLIST}: gate length of {CELL} doubled on {', '.join(sorted(devices))}")
