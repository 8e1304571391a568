import hashlib
import json
import os
import tempfile
import warnings
from pathlib import Path

_file_hashes = {}


def file_hash(path):
    path = Path(path)
    stat = path.stat()
    key = (str(path), stat.st_mtime_ns, stat.st_size)
    if key not in _file_hashes:
        _file_hashes[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_hashes[key]


def deck_key(deck_text, files, simulator_version):
    digest = hashlib.sha256(deck_text.encode())
    for path in files:
        digest.update(file_hash(path).encode())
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
            if entry.get("status") != "ok" or not isinstance(entry.get("values"), dict):
                raise ValueError("entry has no ok status and values")
            return entry
        except (ValueError, OSError) as error:
            aside = path.with_suffix(".garbled")
            os.replace(path, aside)
            warnings.warn(f"cache entry {path.name} does not parse ({error}); moved to {aside.name}, the deck runs again")
            return None

    def put(self, key, values, failed=()):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        entry = {"status": "ok", "values": values, "failed_measures": sorted(failed)}
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".tmp-")
        with os.fdopen(handle, "w") as stream:
            json.dump(entry, stream, sort_keys=True)
        os.replace(temporary, path)
