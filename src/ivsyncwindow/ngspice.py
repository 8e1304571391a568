import hashlib
import os
import re
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")
FAILED_MEASURE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\S+)\s.*failed!\s*$", re.I)
FATAL = re.compile(r"timestep too small|singular matrix|simulation interrupted|fatal|aborted|"
                   r"no such vector|unknown subckt|could not find|can't find|unable to find|"
                   r"error on line|circuit not parsed|error opening osdi|couldn't be loaded", re.I)
STEP_TOO_SMALL = re.compile(r"timestep too small", re.I)
MEASURE_ERROR = re.compile(r"^Error: measure\s+(\S+)", re.I)


class RunFailed(Exception):
    pass


class StepTooSmall(RunFailed):
    """ngspice gave up with "Timestep too small"."""


@dataclass
class Result:
    values: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)
    log: str = ""


_version = None


def version():
    global _version
    if _version is None:
        try:
            out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60).stdout
        except FileNotFoundError as error:
            raise RunFailed("ngspice is not installed") from error
        lines = [line.strip("* ").strip() for line in out.splitlines() if "ngspice" in line.lower()]
        if not lines:
            raise RunFailed(f"ngspice --version printed no version: {out!r}")
        _version = lines[0]
    return _version


def spiceinit(osdi):
    # ngspice's command line takes a path with spaces only inside single quotes; double quotes stay in
    # the file name and a backslash escapes nothing, so a path holding a single quote cannot be given
    osdi = Path(osdi).absolute()
    if "'" in str(osdi):
        raise RunFailed(f"osdi library {osdi}: ngspice cannot load a path that holds a single quote")
    return f"set num_threads=1\nset ngbehavior=hsa\nosdi '{osdi}'\n"


# a deck that aborts loses every measure; the message names this many and counts the rest
MISSING_SHOWN = 8


def parse_output(text, expected, may_fail=()):
    values = {}
    failed = []
    problems = []
    for line in text.splitlines():
        match = FAILED_MEASURE.match(line)
        if match:
            failed.append(match.group(1).lower())
            continue
        if MEASURE_ERROR.match(line):
            continue
        if FATAL.search(line):
            problems.append(line.strip())
            continue
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    for name in expected:
        name = name.lower()
        if name in values:
            continue
        if name in failed and name in {m.lower() for m in may_fail}:
            continue
        problems.append(f"measure {name} " + ("failed" if name in failed else "is missing"))
    return values, failed, problems


def shortened(problems, shown=MISSING_SHOWN):
    """The problems with a long run of missing or failed measures told by its first few and a count."""
    measures = [problem for problem in problems if problem.startswith("measure ")]
    if len(measures) <= shown:
        return problems
    others = [problem for problem in problems if not problem.startswith("measure ")]
    return others + measures[:shown] + [f"{len(measures) - shown} more measures missing or failed"]


def worker_folder(root):
    folder = Path(root) / f"worker-{os.getpid()}-{threading.get_ident()}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck_text, expected, osdi, runs_root, may_fail=(), timeout=3600):
    folder = worker_folder(runs_root)
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=env)
    except subprocess.TimeoutExpired as error:
        raise RunFailed(f"ngspice timed out after {timeout} s") from error
    except FileNotFoundError as error:
        raise RunFailed("ngspice is not installed") from error
    log = proc.stdout + proc.stderr
    (folder / "deck.log").write_text(log)
    values, failed, problems = parse_output(log, expected, may_fail)
    if proc.returncode != 0:
        problems.insert(0, f"ngspice exit code {proc.returncode}")
    if problems:
        # the worker folder is reused by the next run, so a failed deck and its log are kept aside
        kept = Path(runs_root) / "failed" / hashlib.sha256(deck_text.encode()).hexdigest()[:16]
        kept.mkdir(parents=True, exist_ok=True)
        (kept / "deck.sp").write_text(deck_text)
        (kept / "deck.log").write_text(log)
        tail = "\n".join(log.strip().splitlines()[-15:])
        kind = StepTooSmall if any(STEP_TOO_SMALL.search(problem) for problem in problems) else RunFailed
        raise kind("; ".join(shortened(problems)) + f" (deck and log kept in {kept})\n" + tail)
    return Result(values, failed, log)
