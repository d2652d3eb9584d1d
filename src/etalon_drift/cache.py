import hashlib
import json
import os
import tempfile
from functools import lru_cache
from pathlib import Path

from .errors import InputError

# mkstemp creates files 0600, so written files are given the mode the process umask allows
UMASK = os.umask(0o022)
os.umask(UMASK)


def unit_key(deck, options_line, includes, ngspice_version, spiceinit, root=None):
    """sha256 over everything that can change what ngspice computes for a deck.

    Paths under root are keyed relative to it, so a copy of the project (as signoff makes for a
    fault) finds the entries of the original. Their content is in the key either way.
    """
    if deck.count(options_line) < 1:
        raise ValueError("the options line is not in the deck")
    prefix = str(Path(root).resolve()) + "/" if root is not None else None

    def relative(text):
        return text.replace(prefix, "$ROOT/") if prefix else text

    digest = hashlib.sha256()

    def add(label, data):
        if isinstance(data, str):
            data = data.encode()
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    add("deck", relative(deck.replace(options_line, "", 1)))
    add("options", options_line)
    for path in includes:
        add(f"file {relative(str(path))}", file_digest(Path(path)))
    add("ngspice", ngspice_version)
    add("spiceinit", spiceinit)
    return digest.hexdigest()


def file_digest(path):
    if not path.is_file():
        raise InputError(f"deck include {path} does not exist")
    status = path.stat()
    return _digest(str(path.resolve()), status.st_mtime_ns, status.st_size)


@lru_cache(maxsize=4096)
def _digest(path, mtime, size):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


class Cache:
    def __init__(self, root):
        self.root = Path(root)

    def path(self, key):
        return self.root / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.is_file():
            return None
        # an unreadable or incomplete entry is a miss, so the unit runs again and overwrites it
        try:
            entry = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError):
            return None
        if not isinstance(entry, dict) or entry.get("key") != key or entry.get("complete") is not True:
            return None
        if not isinstance(entry.get("values"), dict):
            return None
        return entry

    def put(self, key, unit_name, values):
        entry = {"key": key, "unit": unit_name, "complete": True, "values": values}
        write_atomic(self.path(key), json.dumps(entry, indent=1, sort_keys=True))


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            os.fchmod(stream.fileno(), 0o666 & ~UMASK)
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
