import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice
from .cache import Cache, deck_key


class Simulator:
    """Runs decks through ngspice with the result cache, one process and one thread a run."""

    def __init__(self, kit, build, workers=None, executor=None):
        self.kit = kit
        self.build = Path(build)
        self.cache = Cache(self.build / "cache")
        self.runs_root = self.build / "runs"
        self.workers = workers or int(os.environ.get("IVS_WORKERS", len(os.sched_getaffinity(0))))
        self.executor = executor or ThreadPoolExecutor(max_workers=self.workers)
        self.lock = threading.Lock()
        self.counts = {"runs": 0, "cached": 0, "failed": 0, "run_s": 0.0}
        self.stopped = threading.Event()

    def stop(self):
        """Every later run fails at once; a run already in ngspice finishes and is cached."""
        self.stopped.set()

    def count(self, key, amount=1, tally=None):
        with self.lock:
            self.counts[key] += amount
            if tally is not None:
                tally[key] = tally.get(key, 0) + amount

    def run(self, deck, files, expected, may_fail=(), tally=None):
        key = deck_key(deck, list(files) + [self.kit.osdi], ngspice.version())
        entry = self.cache.get(key)
        if entry is not None:
            self.count("cached", tally=tally)
            return entry["values"], key
        if self.stopped.is_set():
            raise ngspice.RunFailed("the characterisation was interrupted before this run")
        wall = time.monotonic()
        try:
            result = ngspice.run(deck, expected, self.kit.osdi, self.runs_root, may_fail)
        except ngspice.RunFailed:
            self.count("failed", tally=tally)
            raise
        finally:
            seconds = time.monotonic() - wall
            self.count("run_s", seconds, tally=tally)
        self.count("runs", tally=tally)
        self.cache.put(key, result.values, result.failed, run_s=seconds)
        return result.values, key

    def submit(self, deck, files, expected, may_fail=()):
        return self.executor.submit(self.run, deck, files, expected, may_fail)
