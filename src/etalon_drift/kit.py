from __future__ import annotations

import hashlib
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import TYPE_CHECKING, Any

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

from etalon_drift.errors import InputError

if TYPE_CHECKING:
    from etalon_drift.config import Config

# PROCESS CACHES
# Kit Liberty files are about 12 MB each, so texts, headers and parsed cells
# are kept for the life of the process.
_TEXTS: dict[Path, str] = {}
_HEADER_TEXTS: dict[Path, tuple[str, bool]] = {}
_HEADER_GROUPS: dict[Path, Group] = {}
_HEADERS: dict[Path, "Header"] = {}
_CELL_OFFSETS: dict[Path, dict[str, list[int]]] = {}
_CELL_GROUPS: dict[tuple[Path, str], Group] = {}
_DIGESTS: dict[Path, str] = {}

_CELL_START = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)
_CELL_OPEN = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)[ \t]*\{', re.M)
_BRACE_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|//[^\n]*|[{}]', re.S)
_SPICE_TOKEN = re.compile(r'"[^"]*"|\'[^\']*\'|\S+')
_HEADER_CHUNK = 1 << 16
_MATCH_TOLERANCE = 1e-6
_TYPICAL = ("tt", 1.80, 25.0)    # section, V, C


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


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: list[str]
    text: str
    source: Path
    sha256: str


# FILE ACCESS

def _key(path: Path | str) -> Path:
    return Path(os.path.abspath(path))


def _read(path: Path, what: str) -> str:
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise InputError(f"{path}: {what} not found") from None
    except OSError as error:
        raise InputError(f"{path}: {what} cannot be read ({error.strerror})") from None


def _full_text(path: Path | str, what: str = "file") -> str:
    key = _key(path)
    if key not in _TEXTS:
        _TEXTS[key] = _read(key, what)
    return _TEXTS[key]


def _digest(path: Path) -> str:
    key = _key(path)
    if key not in _DIGESTS:
        try:
            _DIGESTS[key] = hashlib.sha256(key.read_bytes()).hexdigest()
        except OSError as error:
            raise InputError(f"{key}: cannot be read ({error.strerror})") from None
    return _DIGESTS[key]


def _header_text(path: Path | str) -> tuple[str, bool]:
    """Text before the first cell group, and whether a cell group followed."""
    key = _key(path)
    if key in _HEADER_TEXTS:
        return _HEADER_TEXTS[key]

    if key in _TEXTS:
        text = _TEXTS[key]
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
    key = _key(path)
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

def _plain(value: Any) -> Any:
    if isinstance(value, EscapedString):
        return value.value
    return value


def _attribute(group: Group, name: str, path: Path, where: str) -> Any:
    values = group.get_attributes(name)
    if not values:
        raise InputError(f"{path}: attribute {name} missing from {where}")
    if len(values) > 1:
        raise InputError(f"{path}: attribute {name} given {len(values)} times in {where}")
    return values[0]


def _as_number(value: Any, name: str, path: Path) -> float:
    value = _plain(value)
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


def _as_text(value: Any, name: str, path: Path) -> str:
    value = _plain(value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    if isinstance(value, str) and value:
        return value
    raise InputError(f"{path}: attribute {name} is not a name or string ({value!r})")


def _number(group: Group, name: str, path: Path, where: str = "the library header") -> float:
    return _as_number(_attribute(group, name, path, where), name, path)


def _text(group: Group, name: str, path: Path, where: str = "the library header") -> str:
    return _as_text(_attribute(group, name, path, where), name, path)


def _unit_pair(value: Any, name: str, path: Path) -> tuple[float, str]:
    # The kit writes capacitive_load_unit(1.0000000000, "pf"); a "1pf" string is also taken.
    if isinstance(value, list) and len(value) == 2:
        return _as_number(value[0], name, path), _as_text(value[1], name, path)
    text = _as_text(value, name, path)
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([A-Za-z]+)\s*", text)
    if match is None:
        raise InputError(f"{path}: attribute {name} is not a value and unit ({value!r})")
    return _as_number(match.group(1), name, path), match.group(2)


def _index(value: Any, name: str, path: Path) -> list[float]:
    parts = value if isinstance(value, list) else [value]
    numbers = []
    for part in parts:
        part = _plain(part)
        for item in str(part).split(","):
            if item.strip():
                numbers.append(_as_number(item.strip(), name, path))
    if not numbers:
        raise InputError(f"{path}: {name} is empty")
    return numbers


def _flag(value: Any, name: str, path: Path) -> bool:
    text = str(_plain(value)).strip().lower()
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


# KIT

class Kit:
    pdk = "sky130A"
    library = "sky130_fd_sc_hd"

    def __init__(self, root: Path | str | None = None):
        if root is None:
            root = os.environ.get("PDK_ROOT", "")
            if not root:
                raise InputError("PDK_ROOT is not set, so the kit cannot be found")
        self.root = Path(root)
        if not (self.root / self.pdk).is_dir():
            raise InputError(f"{self.root}: no {self.pdk} kit under this PDK root")

        self.libs_tech = self.root / self.pdk / "libs.tech"
        self.libs_ref = self.root / self.pdk / "libs.ref"
        reference = self.libs_ref / self.library
        if not reference.is_dir():
            raise InputError(f"{reference}: library {self.library} not found in the kit")

        self.liberty_dir = reference / "lib"
        self.spice_file = reference / "spice" / f"{self.library}.spice"
        self.cdl_file = reference / "cdl" / f"{self.library}.cdl"
        self.gds_file = reference / "gds" / f"{self.library}.gds"
        self.lef_file = reference / "lef" / f"{self.library}.lef"
        self.spinit = self.libs_tech / "combined" / "spinit"
        self.magicrc = self.libs_tech / "magic" / f"{self.pdk}.magicrc"
        self.netgen_setup = self.libs_tech / "netgen" / f"{self.pdk}_setup.tcl"

    def __repr__(self) -> str:
        return f"Kit({str(self.root)!r})"

    # LIBERTY FILES

    def liberty_files(self) -> list[Path]:
        if not self.liberty_dir.is_dir():
            raise InputError(f"{self.liberty_dir}: Liberty folder not found")
        files = sorted(path for path in self.liberty_dir.glob("*.lib")
                       if not path.name.endswith("_ccsnoise.lib"))
        if not files:
            raise InputError(f"{self.liberty_dir}: no Liberty files")
        return files

    def process_letters(self, lib: Path) -> str | None:
        prefix = f"{self.library}__"
        if not lib.stem.startswith(prefix):
            return None
        return lib.stem[len(prefix):].split("_")[0]

    def reference_liberty(self, config: Config) -> Path:
        return self._match(config.section, config.vdd, config.temp)

    def typical_liberty(self) -> Path:
        return self._match(*_TYPICAL)

    def _match(self, section: str, vdd: float, temp: float) -> Path:
        looked_at = []
        matches = []
        for lib in self.liberty_files():
            conditions = self.header(lib).operating_conditions
            process = self.process_letters(lib)
            looked_at.append(f"{lib.name} (process {process}, {conditions.voltage:g} V, "
                             f"{conditions.temperature:g} C)")
            if process is not None and process.lower() == section.lower() \
                    and abs(conditions.voltage - vdd) <= _MATCH_TOLERANCE \
                    and abs(conditions.temperature - temp) <= _MATCH_TOLERANCE:
                matches.append(lib)

        if len(matches) == 1:
            return matches[0]
        wanted = f"process {section}, {vdd:g} V, {temp:g} C"
        found = "no Liberty file" if not matches else f"{len(matches)} Liberty files"
        raise InputError(f"{self.liberty_dir}: {found} for {wanted} among:\n  "
                         + "\n  ".join(looked_at))

    # LIBRARY HEADER

    def header(self, lib: Path) -> Header:
        key = _key(lib)
        if key in _HEADERS:
            return _HEADERS[key]

        group = _header_group(key)
        library = group.args[0] if group.args else None
        if library is None:
            raise InputError(f"{key}: library group has no name")

        default = _text(group, "default_operating_conditions", key)
        candidates = [g for g in group.get_groups("operating_conditions")
                      if g.args and _plain(g.args[0]) == default]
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
            voltage_map.append((_as_text(entry[0], "voltage_map", key),
                                _as_number(entry[1], "voltage_map", key)))
        if not voltage_map:
            raise InputError(f"{key}: attribute voltage_map missing from the library header")

        header = Header(
            path=key,
            library=_as_text(library, "library", key),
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
        _HEADERS[key] = header
        return header

    # CELL GROUPS

    def cell_group(self, lib: Path, cell: str) -> Group:
        key = _key(lib)
        if (key, cell) in _CELL_GROUPS:
            return _CELL_GROUPS[(key, cell)]

        text = _full_text(key, "Liberty file")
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

    def _table_index(self, lib: Path, table: Group, name: str) -> tuple[list[float], list[float]]:
        if "index_1" not in table:
            if table.args and _plain(table.args[0]) == "scalar":
                return [], []
            # The kit templates carry placeholder indexes (1, 2, 3), so a table
            # without its own index is refused instead of taking the template's.
            raise InputError(f"{lib}: table {name} has no index_1 of its own")
        index_1 = _index(_attribute(table, "index_1", lib, name), f"{name} index_1", lib)
        index_2 = []
        if "index_2" in table:
            index_2 = _index(_attribute(table, "index_2", lib, name), f"{name} index_2", lib)
        return index_1, index_2

    def _pins(self, lib: Path, cell: str) -> list[tuple[str, Group]]:
        pins = []
        for group in self.cell_group(lib, cell).get_groups("pin"):
            for name in group.args:
                pins.append((_as_text(name, "pin", _key(lib)), group))
        return pins

    def cell_timing(self, lib: Path, cell: str) -> list[KitTiming]:
        key = _key(lib)
        result = []
        for pin, group in self._pins(key, cell):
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
                    index_1[name], index_2[name] = self._table_index(key, table, label)
                    tables.append(name)

                result.append(KitTiming(pin=pin, related_pin=related, timing_type=timing_type,
                                        timing_sense=sense, tables=tuple(tables),
                                        index_1=index_1, index_2=index_2, when=when))
        return result

    def cell_structure(self, lib: Path, cell: str) -> dict[str, KitPin]:
        key = _key(lib)
        structure = {}
        for pin, group in self._pins(key, cell):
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

    # LAYOUT AND NETLIST

    def lef_size(self, cell: str) -> tuple[float, float]:
        text = _full_text(self.lef_file, "LEF file")
        start = re.search(r"^[ \t]*MACRO[ \t]+" + re.escape(cell) + r"[ \t]*$", text, re.M)
        if start is None:
            raise InputError(f"{self.lef_file}: MACRO {cell} not found")
        end = re.compile(r"^[ \t]*END[ \t]+" + re.escape(cell) + r"[ \t]*$", re.M).search(text, start.end())
        if end is None:
            raise InputError(f"{self.lef_file}: MACRO {cell} has no END line")
        size = re.compile(r"^[ \t]*SIZE[ \t]+(\S+)[ \t]+BY[ \t]+(\S+)[ \t]*;", re.M) \
            .search(text, start.end(), end.start())
        if size is None:
            raise InputError(f"{self.lef_file}: MACRO {cell} has no SIZE")
        return (_as_number(size.group(1), "SIZE", self.lef_file),
                _as_number(size.group(2), "SIZE", self.lef_file))

    def subckt(self, cell: str) -> Subckt:
        text = _full_text(self.spice_file, "SPICE netlist")
        start = re.search(r"^\.subckt[ \t]+" + re.escape(cell) + r"(?=[ \t\r\n]|$)",
                          text, re.M | re.I)
        if start is None:
            raise InputError(f"{self.spice_file}: subcircuit {cell} not found")
        end = re.compile(r"^\.ends\b.*$\n?", re.M | re.I).search(text, start.end())
        if end is None:
            raise InputError(f"{self.spice_file}: subcircuit {cell} has no .ends")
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

        return Subckt(name=cell, ports=ports, text=body, source=self.spice_file,
                      sha256=_digest(self.spice_file))

    def sha256(self, path: Path) -> str:
        return _digest(path)

    # MODEL FILES

    def model_files(self, models_path: Path, section: str) -> list[Path]:
        """Files that `.lib "models_path" section` brings into a deck, in the order read."""
        top = Path(os.path.abspath(models_path))
        if not top.is_file():
            raise InputError(f"{top}: model file not found")
        files: list[Path] = []
        self._walk(top, section, files, set(), f"{top}")
        return files

    def _walk(self, path: Path, section: str | None, files: list[Path],
              visited: set[tuple[Path, str | None]], origin: str) -> None:
        mark = (path, section.lower() if section else None)
        if mark in visited:
            return
        visited.add(mark)
        if path not in files:
            files.append(path)

        lines = _full_text(path, "model file").splitlines()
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
                self._walk(target, None, files, visited, place)

            elif name == ".lib" and len(words) == 2:
                target = _resolve(words[0], path)
                if not target.is_file():
                    raise InputError(f"{place}: .lib {words[0]}: file {target} not found")
                self._walk(target, words[1], files, visited, place)

            elif name == ".lib" and len(words) == 1:
                # Another section definition, which takes effect only where a .lib line selects it.
                number = self._skip_section(lines, number, path)

            elif name == ".lib":
                raise InputError(f"{place}: .lib needs a section, or a file and a section")

        if section is not None:
            raise InputError(f"{path}: section {section} has no .endl")

    @staticmethod
    def _skip_section(lines: list[str], number: int, path: Path) -> int:
        opened = number
        while number < len(lines):
            directive = _directive(lines[number])
            number += 1
            if directive and directive[0] == ".endl":
                return number
        raise InputError(f"{path}:{opened}: section has no .endl")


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
