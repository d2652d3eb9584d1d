from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from liberty.parser import parse_liberty
from liberty.types import Group

from etalon_drift.errors import InputError
from etalon_drift.kit_files import (as_number, as_text, cached_text, file_text, index_values, path_key,
                                    plain)


# PROCESS CACHES
# Kit Liberty files are about 12 MB each, so headers and parsed cells are
# kept for the life of the process.
_HEADER_TEXTS: dict[Path, tuple[str, bool]] = {}
_HEADER_GROUPS: dict[Path, Group] = {}
_HEADERS: dict[Path, "Header"] = {}
_CELL_OFFSETS: dict[Path, dict[str, list[int]]] = {}
_CELL_GROUPS: dict[tuple[Path, str], Group] = {}

_CELL_START = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)
_CELL_OPEN = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)[ \t]*\{', re.M)
_BRACE_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|//[^\n]*|[{}]', re.S)
_HEADER_CHUNK = 1 << 16


# RECORDS

@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float        # V
    temperature: float    # C
    tree_type: str


@dataclass(frozen=True)
class Header:
    path: Path
    library: str
    time_unit: str
    voltage_unit: str
    capacitive_load_unit: tuple[float, str]
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: OperatingConditions
    default_operating_conditions: str
    voltage_map: tuple[tuple[str, float], ...]


@dataclass(frozen=True)
class KitTiming:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    tables: tuple[str, ...]
    index_1: dict[str, list[float]]
    index_2: dict[str, list[float]]    # empty list for a one-dimensional table
    when: str | None = None


@dataclass(frozen=True)
class KitPin:
    name: str
    direction: str
    clock: bool
    function: str | None
    timing: list[tuple[str, str]]      # (timing_type, related_pin)


# HEADER TEXT

def _header_text(path: Path | str) -> tuple[str, bool]:
    """Text before the first cell group, and whether a cell group followed."""
    key = path_key(path)
    if key in _HEADER_TEXTS:
        return _HEADER_TEXTS[key]

    text = cached_text(key)
    if text is not None:
        match = _CELL_START.search(text)
    else:
        text = ""
        match = None
        try:
            with key.open(encoding="utf-8", errors="replace") as stream:
                while match is None:
                    chunk = stream.read(_HEADER_CHUNK)
                    if not chunk:
                        break
                    resume = text.rfind("\n") + 1
                    text += chunk
                    match = _CELL_START.search(text, resume)
        except FileNotFoundError:
            raise InputError(f"{key}: Liberty file not found") from None
        except OSError as error:
            raise InputError(f"{key}: Liberty file cannot be read ({error.strerror})") from None

    result = (text[:match.start()], True) if match else (text, False)
    _HEADER_TEXTS[key] = result
    return result


def _header_group(path: Path | str) -> Group:
    key = path_key(path)
    if key not in _HEADER_GROUPS:
        text, cut = _header_text(key)
        if cut:
            text += "\n}\n"
        try:
            group = parse_liberty(text)
        except Exception as error:
            raise InputError(f"{key}: library header does not parse ({error})") from None
        if group.group_name != "library":
            raise InputError(f"{key}: file does not start with a library group")
        _HEADER_GROUPS[key] = group
    return _HEADER_GROUPS[key]


# ATTRIBUTE VALUES

def _attribute(group: Group, name: str, path: Path, where: str) -> Any:
    values = group.get_attributes(name)
    if not values:
        raise InputError(f"{path}: attribute {name} missing from {where}")
    if len(values) > 1:
        raise InputError(f"{path}: attribute {name} given {len(values)} times in {where}")
    return values[0]


def _number(group: Group, name: str, path: Path, where: str = "the library header") -> float:
    return as_number(_attribute(group, name, path, where), name, path)


def _text(group: Group, name: str, path: Path, where: str = "the library header") -> str:
    return as_text(_attribute(group, name, path, where), name, path)


def _unit_pair(value: Any, name: str, path: Path) -> tuple[float, str]:
    # The kit writes capacitive_load_unit(1.0000000000, "pf"); a "1pf" string is also taken.
    if isinstance(value, list) and len(value) == 2:
        return as_number(value[0], name, path), as_text(value[1], name, path)
    text = as_text(value, name, path)
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([A-Za-z]+)\s*", text)
    if match is None:
        raise InputError(f"{path}: attribute {name} is not a value and unit ({value!r})")
    return as_number(match.group(1), name, path), match.group(2)


def _flag(value: Any, name: str, path: Path) -> bool:
    text = str(plain(value)).strip().lower()
    if text not in ("true", "false"):
        raise InputError(f"{path}: attribute {name} is neither true nor false ({value!r})")
    return text == "true"


# BRACE MATCHING

def _group_end(text: str, open_brace: int, path: Path, what: str) -> int:
    depth = 0
    for token in _BRACE_TOKEN.finditer(text, open_brace):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return token.end()
    raise InputError(f"{path}: {what} has no closing brace")


# LIBRARY HEADER

def header(lib: Path) -> Header:
    key = path_key(lib)
    if key in _HEADERS:
        return _HEADERS[key]

    group = _header_group(key)
    library = group.args[0] if group.args else None
    if library is None:
        raise InputError(f"{key}: library group has no name")

    default = _text(group, "default_operating_conditions", key)
    candidates = [g for g in group.get_groups("operating_conditions")
                  if g.args and plain(g.args[0]) == default]
    if len(candidates) != 1:
        raise InputError(f"{key}: operating_conditions {default} found "
                         f"{len(candidates)} times in the library header")
    where = f"operating_conditions {default}"
    conditions = OperatingConditions(
        name=default,
        process=_number(candidates[0], "process", key, where),
        voltage=_number(candidates[0], "voltage", key, where),
        temperature=_number(candidates[0], "temperature", key, where),
        tree_type=_text(candidates[0], "tree_type", key, where),
    )

    voltage_map = []
    for entry in group.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise InputError(f"{key}: attribute voltage_map is not a name and voltage ({entry!r})")
        voltage_map.append((as_text(entry[0], "voltage_map", key),
                            as_number(entry[1], "voltage_map", key)))
    if not voltage_map:
        raise InputError(f"{key}: attribute voltage_map missing from the library header")

    result = Header(
        path=key,
        library=as_text(library, "library", key),
        time_unit=_text(group, "time_unit", key),
        voltage_unit=_text(group, "voltage_unit", key),
        capacitive_load_unit=_unit_pair(
            _attribute(group, "capacitive_load_unit", key, "the library header"),
            "capacitive_load_unit", key),
        current_unit=_text(group, "current_unit", key),
        leakage_power_unit=_text(group, "leakage_power_unit", key),
        pulling_resistance_unit=_text(group, "pulling_resistance_unit", key),
        input_threshold_pct_rise=_number(group, "input_threshold_pct_rise", key),
        input_threshold_pct_fall=_number(group, "input_threshold_pct_fall", key),
        output_threshold_pct_rise=_number(group, "output_threshold_pct_rise", key),
        output_threshold_pct_fall=_number(group, "output_threshold_pct_fall", key),
        slew_lower_threshold_pct_rise=_number(group, "slew_lower_threshold_pct_rise", key),
        slew_lower_threshold_pct_fall=_number(group, "slew_lower_threshold_pct_fall", key),
        slew_upper_threshold_pct_rise=_number(group, "slew_upper_threshold_pct_rise", key),
        slew_upper_threshold_pct_fall=_number(group, "slew_upper_threshold_pct_fall", key),
        slew_derate_from_library=_number(group, "slew_derate_from_library", key),
        nom_process=_number(group, "nom_process", key),
        nom_temperature=_number(group, "nom_temperature", key),
        nom_voltage=_number(group, "nom_voltage", key),
        operating_conditions=conditions,
        default_operating_conditions=default,
        voltage_map=tuple(voltage_map),
    )
    _HEADERS[key] = result
    return result


# CELL GROUPS

def cell_group(lib: Path, cell: str) -> Group:
    key = path_key(lib)
    if (key, cell) in _CELL_GROUPS:
        return _CELL_GROUPS[(key, cell)]

    text = file_text(key, "Liberty file")
    if key not in _CELL_OFFSETS:
        offsets: dict[str, list[int]] = {}
        for match in _CELL_OPEN.finditer(text):
            offsets.setdefault(match.group(1), []).append(match.start())
        _CELL_OFFSETS[key] = offsets
    starts = _CELL_OFFSETS[key].get(cell, [])
    if not starts:
        raise InputError(f"{key}: cell {cell} not found")
    if len(starts) > 1:
        raise InputError(f"{key}: cell {cell} is defined more than once")

    opening = text.index("{", starts[0])
    end = _group_end(text, opening, key, f"cell {cell}")
    try:
        group = parse_liberty(text[starts[0]:end])
    except Exception as error:
        raise InputError(f"{key}: cell {cell} does not parse ({error})") from None
    _CELL_GROUPS[(key, cell)] = group
    return group


def _table_index(lib: Path, table: Group, name: str) -> tuple[list[float], list[float]]:
    if "index_1" not in table:
        if table.args and plain(table.args[0]) == "scalar":
            return [], []
        # The kit templates carry placeholder indexes (1, 2, 3), so a table
        # without its own index is refused instead of taking the template's.
        raise InputError(f"{lib}: table {name} has no index_1 of its own")
    index_1 = index_values(_attribute(table, "index_1", lib, name), f"{name} index_1", lib)
    index_2 = []
    if "index_2" in table:
        index_2 = index_values(_attribute(table, "index_2", lib, name), f"{name} index_2", lib)
    return index_1, index_2


def _pins(lib: Path, cell: str) -> list[tuple[str, Group]]:
    pins = []
    for group in cell_group(lib, cell).get_groups("pin"):
        for name in group.args:
            pins.append((as_text(name, "pin", path_key(lib)), group))
    return pins


def cell_timing(lib: Path, cell: str) -> list[KitTiming]:
    key = path_key(lib)
    result = []
    for pin, group in _pins(key, cell):
        for timing in group.get_groups("timing"):
            where = f"cell {cell} pin {pin} timing"
            related = _text(timing, "related_pin", key, where)
            timing_type = "combinational"
            if "timing_type" in timing:
                timing_type = _text(timing, "timing_type", key, where)
            sense = _text(timing, "timing_sense", key, where) if "timing_sense" in timing else None
            when = _text(timing, "when", key, where) if "when" in timing else None

            tables = []
            index_1 = {}
            index_2 = {}
            for table in timing.groups:
                if "values" not in table:
                    continue
                name = table.group_name
                label = f"cell {cell} pin {pin} {timing_type} {name}"
                index_1[name], index_2[name] = _table_index(key, table, label)
                tables.append(name)

            result.append(KitTiming(pin=pin, related_pin=related, timing_type=timing_type,
                                    timing_sense=sense, tables=tuple(tables),
                                    index_1=index_1, index_2=index_2, when=when))
    return result


def cell_structure(lib: Path, cell: str) -> dict[str, KitPin]:
    key = path_key(lib)
    structure = {}
    for pin, group in _pins(key, cell):
        where = f"cell {cell} pin {pin}"
        timing = []
        for entry in group.get_groups("timing"):
            timing_type = "combinational"
            if "timing_type" in entry:
                timing_type = _text(entry, "timing_type", key, where)
            timing.append((timing_type, _text(entry, "related_pin", key, where)))
        clock = _flag(_attribute(group, "clock", key, where), "clock", key) \
            if "clock" in group else False
        function = _text(group, "function", key, where) if "function" in group else None
        structure[pin] = KitPin(name=pin, direction=_text(group, "direction", key, where),
                                clock=clock, function=function, timing=timing)
    return structure


# CELL FILE CHECK

def structure_misses(cell_file: dict, kit_pins: dict[str, KitPin]) -> list[str]:
    """Differences between a cell file and the kit pins and timing groups of that cell."""
    misses = []
    later = set(cell_file.get("later", {}).get("timing_types", []))
    pins = cell_file.get("pin", {})

    # Pins
    for name, kit_pin in kit_pins.items():
        if name not in pins:
            misses.append(f"pin {name} ({kit_pin.direction}) missing from the cell file")
            continue
        direction = pins[name].get("direction")
        if direction != kit_pin.direction:
            misses.append(f"pin {name} is {direction} in the cell file, {kit_pin.direction} in the kit")
        clock = bool(pins[name].get("clock", False))
        if clock != kit_pin.clock:
            misses.append(f"pin {name} has clock {str(clock).lower()} in the cell file, "
                          f"{str(kit_pin.clock).lower()} in the kit")
    for name in pins:
        if name not in kit_pins:
            misses.append(f"pin {name} of the cell file is not a kit pin")

    # Timing arcs
    kit_arcs = {(pin.name, timing_type, related)
                for pin in kit_pins.values() for timing_type, related in pin.timing}
    file_arcs = set()
    for arc in cell_file.get("arc", []):
        try:
            file_arcs.add((arc["pin"], arc["timing_type"], arc["related_pin"]))
        except KeyError as error:
            raise InputError(f"cell file arc {arc!r} has no {error.args[0]}") from None

    for pin, timing_type, related in sorted(kit_arcs - file_arcs):
        if timing_type not in later:
            misses.append(f"kit timing {timing_type} on pin {pin} from {related} "
                          "missing from the cell file")
    for pin, timing_type, related in sorted(file_arcs - kit_arcs):
        kit_types = {kind for owner, kind, _ in kit_arcs if owner == pin}
        if timing_type in kit_types:
            misses.append(f"cell file timing {timing_type} on pin {pin} from {related} "
                          "has no kit timing group with that related pin")
        else:
            misses.append(f"cell file timing {timing_type} on pin {pin} is not in the kit")
    return misses
