#!/usr/bin/env python3
"""Whether two tanh edges a small time apart give different crossings when their midpoint sits in a B-source.

The midpoint is written either as one number, as the separation deck writes it, or as whole
picoseconds plus a remainder, as the secant deck writes it. Each midpoint runs in a deck of its
own, and the edge's 50 % crossing is read from the source's own output with 15 digits.
"""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ivsyncwindow import decks, ngspice  # noqa: E402

PS = 1e-12
VDD = 0.7
SLEW = 20e-12
STEP = 0.5e-12
STOP = 1.2e-9
# 0.9 ns plus 1.1e-21 s, so the close pair (1.1e-21 and 4.1e-21 s past 0.9 ns) shares its first 11 digits
BASE = 9.000000000011e-10
APART = (3e-21, 3e-20)


def one_number(midpoint):
    return f"{midpoint:.15e}"


def picoseconds_and_rest(midpoint):
    # the secant deck's own split
    whole = math.floor(midpoint / PS)
    return f"{whole}e-12-{midpoint - float(f'{whole}e-12'):.15e}"


FORMS = {"one number": one_number, "picoseconds + rest": picoseconds_and_rest}


def deck(midpoint_text):
    return (f"* b-source digits: tanh edge at {midpoint_text}\n"
            f"B_D d 0 V = {VDD}*0.5*(1+tanh((time-{midpoint_text})/{decks.tanh_scale(SLEW):.6e}))\n"
            f"R_D d 0 1k\n"
            f".tran {STEP:.4e} {STOP:.4e}\n"
            f".measure tran tmid when v(d)={VDD / 2} cross=1\n"
            f".end\n")


def crossing(folder, name, midpoint_text):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    path = folder / f"{name}.sp"
    path.write_text(deck(midpoint_text))
    env = dict(os.environ, OMP_NUM_THREADS="1", NGSPICE_MEAS_PRECISION="15")
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=600, env=env)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"{path}: ngspice did not run: {error}")
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    values, _, problems = ngspice.parse_output(log, ["tmid"])
    if proc.returncode != 0:
        problems.insert(0, f"ngspice exit code {proc.returncode}")
    if problems:
        raise SystemExit(f"{path}: {'; '.join(problems)}")
    text = next(line for line in log.splitlines() if line.strip().lower().startswith("tmid"))
    return values["tmid"], text.split("=", 1)[1].strip()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=str(ROOT / "build" / "bench-secant" / "bsource_digits"))
    args = parser.parse_args()
    folder = Path(args.build)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        version = ngspice.version()
    except ngspice.RunFailed as error:
        raise SystemExit(str(error))
    print(f"{version}, tanh edge of {SLEW / PS:g} ps, maximum step {STEP / PS:g} ps, "
          f"crossing at {VDD / 2} V printed with 15 digits")
    print("| midpoint written as | apart (s) | first midpoint | crossing | second midpoint | crossing "
          "| crossings apart (s) | same to 15 digits |")
    print("|---|---|---|---|---|---|---|---|")
    for form, write in FORMS.items():
        for apart in APART:
            runs = []
            for index, midpoint in enumerate((BASE, BASE + apart)):
                name = f"{form.split()[0]}_{apart:.0e}_{index}"
                text = write(midpoint)
                runs.append((text, *crossing(folder, name, text)))
            (first_text, first, first_printed), (second_text, second, second_printed) = runs
            same = first_printed == second_printed
            print(f"| {form} | {apart:.0e} | {first_text} | {first_printed} | {second_text} | {second_printed} "
                  f"| {second - first:+.3e} | {'yes' if same else 'no'} |")
    print(f"decks and logs: {folder}")


if __name__ == "__main__":
    main()
