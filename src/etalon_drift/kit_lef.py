from __future__ import annotations

import re
from pathlib import Path

from etalon_drift.errors import InputError
from etalon_drift.kit_files import as_number, file_text


def cell_size(lef_file: Path, cell: str) -> tuple[float, float]:
    text = file_text(lef_file, "LEF file")
    start = re.search(r"^[ \t]*MACRO[ \t]+" + re.escape(cell) + r"[ \t]*$", text, re.M)
    if start is None:
        raise InputError(f"{lef_file}: MACRO {cell} not found")
    end = re.compile(r"^[ \t]*END[ \t]+" + re.escape(cell) + r"[ \t]*$", re.M).search(text, start.end())
    if end is None:
        raise InputError(f"{lef_file}: MACRO {cell} has no END line")
    size = re.compile(r"^[ \t]*SIZE[ \t]+(\S+)[ \t]+BY[ \t]+(\S+)[ \t]*;", re.M) \
        .search(text, start.end(), end.start())
    if size is None:
        raise InputError(f"{lef_file}: MACRO {cell} has no SIZE")
    return (as_number(size.group(1), "SIZE", lef_file),
            as_number(size.group(2), "SIZE", lef_file))
