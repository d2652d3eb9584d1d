import re
from pathlib import Path

from .cache import write_atomic
from .errors import InputError

LIBRARY = re.compile(r'^library \("([^"]+)"\) \{$')
TEMPLATE = re.compile(r'^  lu_table_template \("([^"]+)"\) \{$')
CELL = re.compile(r'^  cell \("([^"]+)"\) \{$')


def split_library(path):
    """Header lines, templates by name and the cell block of a one-cell library we wrote."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("/*") or not LIBRARY.match(lines[1]) or lines[-1] != "}":
        raise InputError(f"{path}: not a one-cell library written by etalon-drift liberty")
    header, templates, cells = [], {}, {}
    number = 2
    while number < len(lines) - 1:
        line = lines[number]
        match = TEMPLATE.match(line) or CELL.match(line)
        if match is None:
            if templates or cells:
                raise InputError(f"{path}:{number + 1}: header line after a template or cell: {line!r}")
            header.append(line)
            number += 1
            continue
        end = lines.index("  }", number)
        block = lines[number:end + 1]
        (templates if TEMPLATE.match(line) else cells)[match.group(1)] = block
        number = end + 1
    if len(cells) != 1:
        raise InputError(f"{path}: holds {len(cells)} cells, expected one")
    return header, templates, cells


def merge(folder, target):
    paths = sorted(path for path in Path(folder).glob("*.lib") if path.resolve() != Path(target).resolve())
    if not paths:
        raise InputError(f"{folder}: no cell library to merge")
    header, templates, cells = None, {}, {}
    for path in paths:
        own_header, own_templates, own_cells = split_library(path)
        if header is None:
            header = own_header
        elif own_header != header:
            raise InputError(f"{path}: its header differs from that of {paths[0].name}")
        for name, block in own_templates.items():
            if templates.setdefault(name, block) != block:
                raise InputError(f"{path}: template {name} differs from another file's")
        for name, block in own_cells.items():
            if name in cells:
                raise InputError(f"{path}: cell {name} is in two files")
            cells[name] = block
    name = Path(target).stem.replace("-", "_")
    lines = [f"/* Merged by etalon-drift merge (src/etalon_drift/merge.py) from {len(paths)} cell libraries "
             f"in {folder}. Do not edit. */", f'library ("{name}") {{', *header]
    for template in sorted(templates):
        lines += templates[template]
    for cell in sorted(cells):
        lines += cells[cell]
    lines.append("}")
    write_atomic(target, "\n".join(lines) + "\n")
    return target

