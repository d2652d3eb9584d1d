from __future__ import annotations

import hashlib
import math
import os
from pathlib import Path
from typing import Any

from liberty.types import EscapedString, WithUnit

from etalon_drift.errors import InputError

# PROCESS CACHES
_TEXTS: dict[Path, str] = {}
_DIGESTS: dict[Path, str] = {}


# FILE ACCESS

def path_key(path: Path | str) -> Path:
    return Path(os.path.abspath(path))


def _read(path: Path, what: str) -> str:
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise InputError(f"{path}: {what} not found") from None
    except OSError as error:
        raise InputError(f"{path}: {what} cannot be read ({error.strerror})") from None


def file_text(path: Path | str, what: str = "file") -> str:
    key = path_key(path)
    if key not in _TEXTS:
        _TEXTS[key] = _read(key, what)
    return _TEXTS[key]


def cached_text(path: Path | str) -> str | None:
    return _TEXTS.get(path_key(path))


def file_sha256(path: Path) -> str:
    key = path_key(path)
    if key not in _DIGESTS:
        try:
            _DIGESTS[key] = hashlib.sha256(key.read_bytes()).hexdigest()
        except OSError as error:
            raise InputError(f"{key}: cannot be read ({error.strerror})") from None
    return _DIGESTS[key]


# VALUES

def plain(value: Any) -> Any:
    if isinstance(value, EscapedString):
        return value.value
    return value


def as_number(value: Any, name: str, path: Path) -> float:
    value = plain(value)
    if isinstance(value, bool):
        number = math.nan
    elif isinstance(value, (int, float)):
        number = float(value)
    else:
        try:
            number = float(str(value))
        except ValueError:
            number = math.nan
    if not math.isfinite(number):
        raise InputError(f"{path}: attribute {name} is not a finite number ({value!r})")
    return number


def as_text(value: Any, name: str, path: Path) -> str:
    value = plain(value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    if isinstance(value, str) and value:
        return value
    raise InputError(f"{path}: attribute {name} is not a name or string ({value!r})")


def index_values(value: Any, name: str, path: Path) -> list[float]:
    parts = value if isinstance(value, list) else [value]
    numbers = []
    for part in parts:
        part = plain(part)
        for item in str(part).split(","):
            if item.strip():
                numbers.append(as_number(item.strip(), name, path))
    if not numbers:
        raise InputError(f"{path}: {name} is empty")
    return numbers
