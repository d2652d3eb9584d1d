from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from etalon_drift.errors import InputError
from etalon_drift.kit_files import file_sha256, file_text


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: list[str]
    text: str
    source: Path
    sha256: str


def subckt(spice_file: Path, cell: str) -> Subckt:
    text = file_text(spice_file, "SPICE netlist")
    start = re.search(r"^\.subckt[ \t]+" + re.escape(cell) + r"(?=[ \t\r\n]|$)",
                      text, re.M | re.I)
    if start is None:
        raise InputError(f"{spice_file}: subcircuit {cell} not found")
    end = re.compile(r"^\.ends\b.*$\n?", re.M | re.I).search(text, start.end())
    if end is None:
        raise InputError(f"{spice_file}: subcircuit {cell} has no .ends")
    body = text[start.start():end.end()]

    # Port list with its + continuation lines
    lines = body.splitlines()
    words = lines[0].split()[2:]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    ports = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)

    return Subckt(name=cell, ports=ports, text=body, source=spice_file,
                  sha256=file_sha256(spice_file))
