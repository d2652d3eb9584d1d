import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import InputError

ROOT = Path(__file__).resolve().parents[2]

CELL_KEYS = {"cell", "pin", "ff", "latch", "statetable", "arc", "later"}
PIN_KEYS = {"direction", "clock", "function"}
ARC_KEYS = {"pin", "related_pin", "timing_type", "timing_sense", "output", "event", "state", "start",
            "kit_points_1", "kit_points_2"}
DELAY_TYPES = {"rising_edge", "falling_edge", "combinational", "clear", "preset"}
CONSTRAINT_TYPES = {"setup_rising", "setup_falling", "hold_rising", "hold_falling"}
SENSES = {"positive_unate", "negative_unate", "non_unate"}


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None = None
    output: str | None = None
    event: str | None = None
    state: dict = field(default_factory=dict)
    start: int | None = None
    kit_points_1: tuple | None = None     # positions in the kit's index_1 that our table takes
    kit_points_2: tuple | None = None

    @property
    def is_constraint(self):
        return self.timing_type in CONSTRAINT_TYPES

    @property
    def label(self):
        return f"{self.pin}:{self.timing_type}"


@dataclass(frozen=True)
class Cell:
    name: str
    path: Path
    text: str
    pins: dict
    storage: str
    storage_group: dict
    arcs: tuple
    later: tuple

    @property
    def inputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "input"]

    @property
    def outputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "output"]

    def arc(self, label):
        for arc in self.arcs:
            if arc.label == label:
                return arc
        raise InputError(f"{self.path}: no arc {label}; the cell has {', '.join(a.label for a in self.arcs)}")


def _fail(path, message):
    raise InputError(f"{path}: {message}")


def load_cell(name, root=ROOT):
    path = Path(root) / "cells" / f"{name}.toml"
    if not path.is_file():
        raise InputError(f"unknown cell {name}: {path} does not exist")
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except UnicodeDecodeError as error:
        _fail(path, f"not UTF-8 text ({error})")
    except tomllib.TOMLDecodeError as error:
        _fail(path, f"not valid TOML ({error})")

    unknown = set(data) - CELL_KEYS
    if unknown:
        _fail(path, f"unknown key {sorted(unknown)[0]}; expected one of {', '.join(sorted(CELL_KEYS))}")
    if data.get("cell") != name:
        _fail(path, f"key cell must be {name!r}, found {data.get('cell')!r}")

    # PINS
    pins = data.get("pin")
    if not isinstance(pins, dict) or not pins:
        _fail(path, "key pin must hold at least one [pin.NAME] table")
    for pin_name, pin in pins.items():
        if not isinstance(pin, dict) or set(pin) - PIN_KEYS:
            _fail(path, f"pin.{pin_name} may hold only {', '.join(sorted(PIN_KEYS))}")
        if pin.get("direction") not in ("input", "output"):
            _fail(path, f"pin.{pin_name}.direction must be input or output")
        if pin["direction"] == "output" and not isinstance(pin.get("function"), str):
            _fail(path, f"pin.{pin_name}.function must be a string for an output")

    # STORAGE
    storages = [key for key in ("ff", "latch", "statetable") if key in data]
    if len(storages) != 1:
        _fail(path, "exactly one of ff, latch or statetable is required")
    storage = storages[0]
    if storage == "ff":
        group = data["ff"]
        for key in ("variables", "clocked_on", "next_state"):
            if key not in group:
                _fail(path, f"ff.{key} is missing")
        if group["clocked_on"] not in pins:
            _fail(path, f"ff.clocked_on names {group['clocked_on']}, which is not a pin")

    # ARCS
    raw_arcs = data.get("arc")
    if not isinstance(raw_arcs, list) or not raw_arcs:
        _fail(path, "at least one [[arc]] is required")
    arcs = []
    for number, raw in enumerate(raw_arcs, 1):
        where = f"arc {number}"
        if set(raw) - ARC_KEYS:
            _fail(path, f"{where}: unknown key {sorted(set(raw) - ARC_KEYS)[0]}")
        for key in ("pin", "related_pin", "timing_type"):
            if key not in raw:
                _fail(path, f"{where}: {key} is missing")
        for key in ("pin", "related_pin", "timing_type"):
            if not isinstance(raw[key], str):
                _fail(path, f"{where}: {key} must be a string")
        for key in ("pin", "related_pin"):
            if raw[key] not in pins:
                _fail(path, f"{where}: {key} {raw[key]} is not a pin of the cell")
        timing_type = raw["timing_type"]
        if timing_type in DELAY_TYPES:
            if raw.get("timing_sense") not in SENSES:
                _fail(path, f"{where}: timing_sense must be one of {', '.join(sorted(SENSES))}")
            if pins[raw["pin"]]["direction"] != "output":
                _fail(path, f"{where}: a delay arc ends on an output pin")
        elif timing_type in CONSTRAINT_TYPES:
            if raw.get("event") not in ("edge", "still"):
                _fail(path, f"{where}: event must be edge or still")
            if raw.get("output") not in pins or pins[raw["output"]]["direction"] != "output":
                _fail(path, f"{where}: output must name an output pin")
        else:
            _fail(path, f"{where}: timing_type {timing_type} is not one of "
                        f"{', '.join(sorted(DELAY_TYPES | CONSTRAINT_TYPES))}")
        state = raw.get("state", {})
        if not isinstance(state, dict):
            _fail(path, f"{where}: state must be a table of pin = 0 or 1")
        for pin_name, level in state.items():
            if pin_name not in pins or isinstance(level, bool) or level not in (0, 1):
                _fail(path, f"{where}: state {pin_name} = {level!r} must name a pin and 0 or 1")
        if isinstance(raw.get("start"), bool) or raw.get("start") not in (None, 0, 1):
            _fail(path, f"{where}: start must be 0 or 1")
        for key in ("kit_points_1", "kit_points_2"):
            points = raw.get(key)
            if points is not None and (not isinstance(points, list) or not points
                                       or any(not isinstance(p, int) or isinstance(p, bool) or p < 0 for p in points)
                                       or points != sorted(set(points))):
                _fail(path, f"{where}: {key} must be a rising list of positions in the kit's index")
        arcs.append(Arc(pin=raw["pin"], related_pin=raw["related_pin"], timing_type=timing_type,
                        timing_sense=raw.get("timing_sense"), output=raw.get("output"),
                        event=raw.get("event"), state=dict(state), start=raw.get("start"),
                        kit_points_1=tuple(raw["kit_points_1"]) if "kit_points_1" in raw else None,
                        kit_points_2=tuple(raw["kit_points_2"]) if "kit_points_2" in raw else None))

    later = data.get("later", {})
    if not isinstance(later, dict) or set(later) - {"timing_types"}:
        _fail(path, "later may hold only timing_types")
    later = later.get("timing_types", [])
    if not isinstance(later, list) or any(not isinstance(name, str) for name in later):
        _fail(path, "later.timing_types must be a list of timing_type names")
    later = tuple(later)
    return Cell(name=name, path=path, text=text, pins=pins, storage=storage,
                storage_group=dict(data[storage]), arcs=tuple(arcs), later=later)


def read_cell_list(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"cell list {path} does not exist")
    names = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if len(text.split()) != 1 or not text.replace("_", "").isalnum():
            raise InputError(f"{path}:{number}: expected one full cell name, found {line.strip()!r}")
        if text in names:
            raise InputError(f"{path}:{number}: {text} is listed twice")
        names.append(text)
    if not names:
        raise InputError(f"{path}: no cell listed")
    return names
