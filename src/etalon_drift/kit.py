from __future__ import annotations

import os
from pathlib import Path

from etalon_drift import kit_liberty
from etalon_drift.errors import InputError

_MATCH_TOLERANCE = 1e-6
_TYPICAL = ("tt", 1.80, 25.0)    # section, V, C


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

    def typical_liberty(self) -> Path:
        return self.reference_liberty(*_TYPICAL)

    def reference_liberty(self, section: str, vdd: float, temp: float) -> Path:
        looked_at = []
        matches = []
        for lib in self.liberty_files():
            conditions = kit_liberty.header(lib).operating_conditions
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
