from __future__ import annotations

import os
import re
from pathlib import Path

from etalon_drift.errors import InputError
from etalon_drift.kit_files import file_text

_SPICE_TOKEN = re.compile(r'"[^"]*"|\'[^\']*\'|\S+')


# SPICE DIRECTIVES

def _directive(line: str) -> tuple[str, list[str]] | None:
    stripped = line.strip()
    if not stripped.startswith("."):
        return None
    words = []
    for token in _SPICE_TOKEN.findall(stripped):
        if token[0] in "\"'":
            words.append(token.strip("\"'"))
        elif token.startswith(("$", ";", "//")):
            break
        else:
            words.append(token)
    return words[0].lower(), words[1:]


def find_section(text: str | list[str], section: str) -> int | None:
    """Index of the line that opens `.lib SECTION` in a model file, or None."""
    lines = text.splitlines() if isinstance(text, str) else text
    for number, line in enumerate(lines):
        directive = _directive(line)
        if directive and directive[0] == ".lib" and len(directive[1]) == 1 \
                and directive[1][0].lower() == section.lower():
            return number
    return None


def _resolve(name: str, including: Path) -> Path:
    path = Path(os.path.expanduser(name))
    if not path.is_absolute():
        path = including.parent / path
    return Path(os.path.normpath(path))


# MODEL WALK

def model_files(models_path: Path, section: str) -> list[Path]:
    """Files that `.lib "models_path" section` brings into a deck, in the order read."""
    top = Path(os.path.abspath(models_path))
    if not top.is_file():
        raise InputError(f"{top}: model file not found")
    files: list[Path] = []
    _walk(top, section, files, set(), f"{top}")
    return files


def _walk(path: Path, section: str | None, files: list[Path],
          visited: set[tuple[Path, str | None]], origin: str) -> None:
    mark = (path, section.lower() if section else None)
    if mark in visited:
        return
    visited.add(mark)
    if path not in files:
        files.append(path)

    lines = file_text(path, "model file").splitlines()
    number = 0
    if section is not None:
        opening = find_section(lines, section)
        if opening is None:
            raise InputError(f"{origin}: section {section} not defined in {path}")
        number = opening + 1

    while number < len(lines):
        line = lines[number]
        number += 1
        directive = _directive(line)
        if directive is None:
            continue
        name, words = directive
        place = f"{path}:{number}"

        if name == ".endl":
            if section is not None:
                return
            continue

        if name in (".include", ".inc"):
            if len(words) != 1:
                raise InputError(f"{place}: {name} needs exactly one file name")
            target = _resolve(words[0], path)
            if not target.is_file():
                raise InputError(f"{place}: {name} {words[0]}: file {target} not found")
            _walk(target, None, files, visited, place)

        elif name == ".lib" and len(words) == 2:
            target = _resolve(words[0], path)
            if not target.is_file():
                raise InputError(f"{place}: .lib {words[0]}: file {target} not found")
            _walk(target, words[1], files, visited, place)

        elif name == ".lib" and len(words) == 1:
            # Another section definition, which takes effect only where a .lib line selects it.
            number = _skip_section(lines, number, path)

        elif name == ".lib":
            raise InputError(f"{place}: .lib needs a section, or a file and a section")

    if section is not None:
        raise InputError(f"{path}: section {section} has no .endl")


def _skip_section(lines: list[str], number: int, path: Path) -> int:
    opened = number
    while number < len(lines):
        directive = _directive(lines[number])
        number += 1
        if directive and directive[0] == ".endl":
            return number
    raise InputError(f"{path}:{opened}: section has no .endl")
