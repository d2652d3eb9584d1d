import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import InputError
from .logic import Function, Statetable

ROOT = Path(__file__).resolve().parents[2]

CELL_KEYS = {"cell", "pin", "ff", "latch", "statetable", "arc", "later", "clock_gating_integrated_cell"}
PIN_KEYS = {"direction", "clock", "function", "state_function", "internal_node", "nextstate_type",
            "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"}
ARC_KEYS = {"pin", "related_pin", "timing_type", "timing_sense", "output", "event", "state", "start",
            "data", "kit_points_1", "kit_points_2"}
STORAGE_KEYS = {"ff": ("variables", "clocked_on", "next_state"),
                "latch": ("variables", "enable", "data_in"),
                "statetable": ("input_nodes", "internal_nodes", "table")}
EDGES = ("rise", "fall")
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
    event: dict | None = None             # rise and fall data edges: edge or still
    states: tuple = ({},)                 # side states; the larger constraint is written
    start: int | None = None
    data: str | None = None               # the input a clock-to-Q deck toggles
    kit_points_1: tuple | None = None     # positions in the kit's index_1 that our table takes
    kit_points_2: tuple | None = None

    @property
    def is_constraint(self):
        return self.timing_type in CONSTRAINT_TYPES

    @property
    def label(self):
        return f"{self.pin}:{self.timing_type}"

    @property
    def state(self):
        return self.states[0]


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
    attributes: dict = field(default_factory=dict)

    @property
    def inputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "input"]

    @property
    def outputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "output"]

    @property
    def clock(self):
        """The input whose edge stores: clocked_on, the latch enable, or the gating cell's clock."""
        if self.storage == "ff":
            return self.storage_group["clocked_on"]
        if self.storage == "latch":
            return self.storage_group["enable"]
        clocks = [name for name, pin in self.pins.items() if pin.get("clock_gate_clock_pin")]
        if len(clocks) != 1:
            raise InputError(f"{self.path}: a statetable cell needs one pin with clock_gate_clock_pin")
        return clocks[0]

    def _output(self, output, levels):
        pin = self.pins[output]
        return Function(pin.get("function") or pin["state_function"])(levels)

    def _variables(self, stored):
        first, second = self.storage_group["variables"]
        return {first: stored, second: 1 - stored}

    def next_state(self, levels, stored):
        """The stored variable after the clock's active edge, for input levels held at the edge."""
        group = self.storage_group
        known = {**levels, **self._variables(stored)}
        if self.storage == "ff":
            clear = Function(group["clear"])(known) if "clear" in group else 0
            preset = Function(group["preset"])(known) if "preset" in group else 0
            if clear or preset:
                return 0 if clear else 1
            return Function(group["next_state"])(known)
        if self.storage == "latch":
            return Function(group["data_in"])(known)
        raise InputError(f"{self.path}: a statetable cell stores no ff or latch variable")

    def output_around_edge(self, output, before, at_edge, stored):
        """Output levels just before and after the active edge, with the stored variable before it."""
        if self.storage == "ff":
            after_state = self.next_state(at_edge, stored)
            return (self._output(output, {**before, **self._variables(stored)}),
                    self._output(output, {**at_edge, **self._variables(after_state)}))
        if self.storage == "latch":
            # open before its closing edge, so the output follows data_in
            open_state = self.next_state(before, stored)
            closed_state = self.next_state(at_edge, stored)
            return (self._output(output, {**before, **self._variables(open_state)}),
                    self._output(output, {**at_edge, **self._variables(closed_state)}))
        table = Statetable(self.storage_group["input_nodes"], self.storage_group["internal_nodes"],
                           self.storage_group["table"])
        clock, node = self.clock, table.internal[0]
        low = table.next_state({**before, clock: 0}, stored)
        held = table.next_state({**at_edge, clock: 0}, stored)
        held = table.next_state({**at_edge, clock: 1}, held)
        if low is None or held is None:
            raise InputError(f"{self.path}: the statetable has no row for these inputs")
        return (self._output(output, {**before, clock: 0, node: low}),
                self._output(output, {**at_edge, clock: 1, node: held}))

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
        if pin.get("direction") not in ("input", "output", "internal"):
            _fail(path, f"pin.{pin_name}.direction must be input, output or internal")
        if pin["direction"] == "output":
            functions = [key for key in ("function", "state_function") if isinstance(pin.get(key), str)]
            if len(functions) != 1:
                _fail(path, f"pin.{pin_name} is an output and needs one string function or state_function")
            _parse_function(path, f"pin.{pin_name}.{functions[0]}", pin[functions[0]])

    # STORAGE
    storages = [key for key in ("ff", "latch", "statetable") if key in data]
    if len(storages) != 1:
        _fail(path, "exactly one of ff, latch or statetable is required")
    storage = storages[0]
    group = data[storage]
    if set(group) - set(STORAGE_KEYS[storage]) - {"clear", "preset"}:
        _fail(path, f"{storage} has an unknown key {sorted(set(group) - set(STORAGE_KEYS[storage]))[0]}")
    for key in STORAGE_KEYS[storage]:
        if key not in group:
            _fail(path, f"{storage}.{key} is missing")
        if key == "variables":
            if not isinstance(group[key], list) or len(group[key]) != 2 \
                    or any(not isinstance(name, str) for name in group[key]):
                _fail(path, f"{storage}.variables must be a list of two names")
        elif not isinstance(group[key], str):
            _fail(path, f"{storage}.{key} must be a string")
    for key in ("clear", "preset"):
        if key in group:
            if storage != "ff":
                _fail(path, f"{storage}.{key} is a key of ff only")
            _parse_function(path, f"ff.{key}", group[key])
    if storage in ("ff", "latch"):
        pin_key = "clocked_on" if storage == "ff" else "enable"
        if group[pin_key] not in pins:
            _fail(path, f"{storage}.{pin_key} names {group[pin_key]}, which is not a pin")
        data_key = "next_state" if storage == "ff" else "data_in"
        _parse_function(path, f"{storage}.{data_key}", group[data_key])
    else:
        try:
            Statetable(group["input_nodes"], group["internal_nodes"], group["table"])
        except InputError as error:
            _fail(path, f"statetable: {error}")
    if "clock_gating_integrated_cell" in data and storage != "statetable":
        _fail(path, "clock_gating_integrated_cell needs a statetable group")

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
            event = raw.get("event")
            if isinstance(event, str):
                event = {edge: event for edge in EDGES}
            if not isinstance(event, dict) or set(event) != set(EDGES) \
                    or any(value not in ("edge", "still") for value in event.values()):
                _fail(path, f"{where}: event must be edge or still, or a table of both for rise and fall")
            if raw.get("output") not in pins or pins[raw["output"]]["direction"] != "output":
                _fail(path, f"{where}: output must name an output pin")
        else:
            _fail(path, f"{where}: timing_type {timing_type} is not one of "
                        f"{', '.join(sorted(DELAY_TYPES | CONSTRAINT_TYPES))}")
        states = raw.get("state", {})
        states = [states] if isinstance(states, dict) else states
        if not isinstance(states, list) or not states or any(not isinstance(state, dict) for state in states):
            _fail(path, f"{where}: state must be a table of pin = 0 or 1, or a list of such tables")
        for state in states:
            for pin_name, level in state.items():
                if pin_name not in pins or isinstance(level, bool) or level not in (0, 1):
                    _fail(path, f"{where}: state {pin_name} = {level!r} must name a pin and 0 or 1")
                if pins[pin_name]["direction"] == "output" and pin_name != raw.get("output"):
                    _fail(path, f"{where}: state may give only the observed output's level before the edge")
        if len(states) > 1 and timing_type not in CONSTRAINT_TYPES:
            _fail(path, f"{where}: only a constraint arc takes more than one state")
        if "data" in raw and (timing_type in CONSTRAINT_TYPES or raw["data"] not in pins
                              or pins[raw["data"]]["direction"] != "input"):
            _fail(path, f"{where}: data must name the input pin that a delay deck toggles")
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
                        event=event if timing_type in CONSTRAINT_TYPES else None,
                        states=tuple(dict(state) for state in states), start=raw.get("start"), data=raw.get("data"),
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
                storage_group=dict(group), arcs=tuple(arcs), later=later,
                attributes={key: data[key] for key in ("clock_gating_integrated_cell",) if key in data})


def _parse_function(path, where, text):
    if not isinstance(text, str):
        _fail(path, f"{where} must be a string")
    try:
        return Function(text)
    except InputError as error:
        _fail(path, f"{where}: {error}")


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
