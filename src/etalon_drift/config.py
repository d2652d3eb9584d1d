from __future__ import annotations

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from etalon_drift.errors import InputError
from etalon_drift.kit import Kit
from etalon_drift.kit_models import find_section

REPOSITORY = Path(__file__).resolve().parents[2]

KEYS = {
    "models": (str, "a model file name relative to libs.tech"),
    "section": (str, "a section name of the model file"),
    "vdd": (float, "a supply voltage in V"),
    "temp": (float, "a temperature in C"),
    "options": (str, "the body of the .options line, or an empty string"),
    "netlist": (str, "plain or extracted"),
}
# Keys a config may leave out, with the value that stands when it does.
OPTIONAL = {
    "delay_index": (str, "thinned or kit", "thinned"),
}
NETLISTS = ("plain", "extracted")
# Index values of delay tables: "thinned" takes the first, middle and last of the kit's values on each axis,
# or the positions that the cell's arc names; "kit" takes every value of the kit's index on both axes.
DELAY_INDEXES = ("thinned", "kit")
SIGNOFF = {"plain": "seq-plain", "extracted": "seq-extracted"}    # the signoff configuration of each kind
RECORD_MODELS = "combined/sky130.lib.spice"    # the model file of every config of record
VDD_RANGE = (0.0, 5.0)        # V, above the low end and up to the high end
TEMP_RANGE = (-55.0, 175.0)   # C, both ends included


@dataclass(frozen=True)
class Config:
    name: str
    path: Path
    text: str
    models: str
    section: str
    vdd: float            # V
    temp: float           # C
    options: str          # body of the .options line, "" for none
    netlist: str
    models_path: Path
    delay_index: str = "thinned"


def reference_liberty(kit: Kit, config: Config) -> Path:
    """The kit Liberty whose process letters, voltage and temperature are the config's."""
    return kit.reference_liberty(config.section, config.vdd, config.temp)


def corner_of(kit: Kit, config: Config) -> str:
    """The kit corner of the config's reference Liberty, as tt_025C_1v80."""
    return reference_liberty(kit, config).stem.removeprefix(f"{kit.library}__")


def of_record(config: Config) -> bool:
    """A config on the continuous models with no options; its corner is checked where it is matched."""
    return Path(os.path.normpath(config.models)) == Path(RECORD_MODELS) and config.options.strip() == ""


def config_path(ref: str | Path, root: Path | None = None) -> Path:
    text = str(ref)
    if isinstance(ref, Path) or text.endswith(".toml") or os.sep in text:
        return Path(ref)
    return (root or REPOSITORY) / "configs" / f"{text}.toml"


def load_config(ref: str | Path, kit: Kit, root: Path | None = None) -> Config:
    path = config_path(ref, root)

    # File and TOML
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise InputError(f"{path}: config file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: config file cannot be read ({error})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML ({error})") from None

    # Keys and types
    for key in table:
        if key not in KEYS and key not in OPTIONAL:
            raise InputError(f"{path}: unknown key {key!r}, the keys are {', '.join([*KEYS, *OPTIONAL])}")
    for key, (kind, expected, _) in OPTIONAL.items():
        if key in table and not isinstance(table[key], kind):
            raise InputError(f"{path}: key {key!r} must be a string ({expected}), not {type(table[key]).__name__}")
    for key, (kind, expected) in KEYS.items():
        if key not in table:
            raise InputError(f"{path}: key {key!r} missing, {expected} is expected")
        value = table[key]
        if kind is str and not isinstance(value, str):
            raise InputError(f"{path}: key {key!r} must be a string, not {type(value).__name__}")
        if kind is float:
            # TOML gives booleans as bool, a subclass of int, so they are refused by name.
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise InputError(f"{path}: key {key!r} must be a number, not {type(value).__name__}")
            if not math.isfinite(value):
                raise InputError(f"{path}: key {key!r} must be a finite number, not {value}")

    vdd = float(table["vdd"])
    temp = float(table["temp"])

    # Values
    if table["netlist"] not in NETLISTS:
        raise InputError(f"{path}: key 'netlist' must be plain or extracted, "
                         f"not {table['netlist']!r}")
    delay_index = table.get("delay_index", OPTIONAL["delay_index"][2])
    if delay_index not in DELAY_INDEXES:
        raise InputError(f"{path}: key 'delay_index' must be thinned or kit, not {delay_index!r}")
    if not VDD_RANGE[0] < vdd <= VDD_RANGE[1]:
        raise InputError(f"{path}: key 'vdd' must be above {VDD_RANGE[0]:g} V and at most "
                         f"{VDD_RANGE[1]:g} V, not {vdd:g} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise InputError(f"{path}: key 'temp' must be within {TEMP_RANGE[0]:g} to "
                         f"{TEMP_RANGE[1]:g} C, not {temp:g} C")

    # Model file and section
    models = table["models"]
    if not models or Path(models).is_absolute():
        raise InputError(f"{path}: key 'models' must be a file name relative to {kit.libs_tech}")
    models_path = Path(os.path.normpath(kit.libs_tech / models))
    if not models_path.is_file():
        raise InputError(f"{path}: key 'models' names {models_path}, which does not exist")
    section = table["section"]
    try:
        model_text = models_path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise InputError(f"{path}: key 'models' names {models_path}, "
                         f"which cannot be read ({error.strerror})") from None
    if not section or find_section(model_text, section) is None:
        raise InputError(f"{path}: key 'section' names {section!r}, "
                         f"which {models_path} does not define with a .lib line")

    return Config(
        name=path.stem,
        path=path,
        text=text,
        models=models,
        section=section,
        vdd=vdd,
        temp=temp,
        options=table["options"],
        netlist=table["netlist"],
        models_path=models_path,
        delay_index=delay_index,
    )
