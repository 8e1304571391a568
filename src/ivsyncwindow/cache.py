import hashlib
import json
import os
import re
import warnings
from pathlib import Path

from . import table


def file_hash(path):
    # hashed on every call: a file rewritten within one timestamp tick keeps its mtime and size
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def deck_key(deck_text, files, simulator_version):
    files = list(files)
    hashes = [file_hash(path) for path in files]
    spellings = {}
    for path, content in zip(files, hashes):
        spellings[str(path)] = content
        spellings[str(Path(path).resolve())] = content

    # each file path in the deck becomes that file's hash, so a moved or copied build folder keeps its keys;
    # longer spellings go first so that one path never replaces the start of another
    if spellings:
        pattern = re.compile("|".join(map(re.escape, sorted(spellings, key=len, reverse=True))))
        deck_text = pattern.sub(lambda match: spellings[match.group(0)], deck_text)

    digest = hashlib.sha256(deck_text.encode())
    for content in hashes:
        digest.update(content.encode())
    digest.update(simulator_version.encode())
    return digest.hexdigest()


class Cache:
    def __init__(self, root):
        self.root = Path(root)
        self.root.mkdir(parents=True, exist_ok=True)

    def path(self, key):
        return self.root / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            if not isinstance(entry, dict) or entry.get("status") != "ok" or not isinstance(entry.get("values"), dict):
                raise ValueError("entry has no ok status and values")
            return entry
        except (ValueError, OSError) as error:
            aside = path.with_suffix(".garbled")
            try:
                os.replace(path, aside)
            except FileNotFoundError:
                pass
            warnings.warn(f"cache entry {path.name} does not parse ({error}); moved to {aside.name}, the deck runs again")
            return None

    def put(self, key, values, failed=(), run_s=None):
        """Stores a run's measures; run_s, the run's time in ngspice, lets a benchmark cost runs read from the cache."""
        entry = {"status": "ok", "values": values, "failed_measures": sorted(failed)}
        if run_s is not None:
            entry["run_s"] = run_s
        table.write_text(self.path(key), json.dumps(entry, sort_keys=True))
