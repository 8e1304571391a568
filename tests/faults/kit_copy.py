#!/usr/bin/env python3
# A copy of the installed kit under build/kit_copy/ whose files are links to the kit, for the fault
# commands that run the project on an edited kit. Left as it is where it exists, so a fault's build
# can write its edited files first; without a fault it mirrors the kit exactly.
import os
from pathlib import Path

COPY = Path("build") / "kit_copy" / "asap7"


def linked_copy(copy=COPY, edited=None):
    """Links every kit file into copy, down to the netlist folder, and writes the edited files there."""
    kit = Path(os.environ["PDK_ROOT"]).resolve() / "asap7"
    edited = edited or {}
    copy.mkdir(parents=True, exist_ok=True)
    for entry in kit.iterdir():
        if entry.name != "netlist" and not (copy / entry.name).exists():
            (copy / entry.name).symlink_to(entry)
    (copy / "netlist").mkdir(exist_ok=True)
    for entry in (kit / "netlist").iterdir():
        target = copy / "netlist" / entry.name
        if entry.name in edited:
            target.unlink(missing_ok=True)
            target.write_text(edited[entry.name])
        elif not target.exists() and not target.is_symlink():
            target.symlink_to(entry)
    return kit


if __name__ == "__main__":
    if not COPY.exists():
        linked_copy()
    print(f"kit copy in {COPY}")
