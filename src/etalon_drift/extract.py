import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import kit_spice
from .cache import write_atomic
from .cells import ROOT
from .errors import InputError, UnitError
from .kit_files import file_sha256

TCL = ROOT / "tcl"
RECORD = re.compile(r"^\* etalon-drift (\w+) (\S+)$", re.M)
CAPACITOR = re.compile(r"^[Cc]\S*\s+\S+\s+\S+\s+(\S+)\s*$")
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnu]?)[fF]?")
SUFFIX = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}     # to fF
UNIQUE = "Circuits match uniquely."
FAULT_LINES = ("Property errors were found", "do not match", "failed pin matching",
               "Top level cell failed", "**Mismatch**")


@dataclass(frozen=True)
class Extracted:
    cell: str
    path: Path
    ports: tuple
    wiring_ff: float


# VERSIONS

@lru_cache(maxsize=1)
def tool_versions():
    for tool in ("magic", "netgen"):
        if shutil.which(tool) is None:
            raise UnitError(f"{tool} is not on PATH, so no cell can be extracted")
    magic = subprocess.run(["magic", "--version"], capture_output=True, text=True, check=False)
    netgen = subprocess.run(["netgen", "-batch", "quit"], capture_output=True, text=True, check=False,
                            stdin=subprocess.DEVNULL)
    magic_version = magic.stdout.strip()
    found = re.search(r"Netgen (\S+)", netgen.stdout)
    if magic.returncode != 0 or not re.fullmatch(r"\d+(\.\d+)+", magic_version):
        raise UnitError(f"magic --version printed no version: {magic.stdout!r} {magic.stderr!r}")
    if found is None:
        raise UnitError(f"netgen printed no version: {netgen.stdout[:200]!r} {netgen.stderr[:200]!r}")
    return magic_version, found.group(1)


# NETLIST TEXT

def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt_lines(text, cell):
    """The lines of `.subckt CELL` to its `.ends`, or None when the netlist has no such subcircuit."""
    lines = joined_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return lines[start:end + 1]
            raise InputError(f"subcircuit {cell} has no .ends")
    return None


def ports_of(lines):
    words = lines[0].split()[2:]
    return tuple(word for word in words if "=" not in word and word.lower() != "params:")


def netgen_schematic(cdl_lines):
    """The CDL cell with each M device written as a call of its sky130_fd_pr__ model.

    The kit's netgen setup pairs devices by their sky130_fd_pr__ subcircuit names and permutes
    their pins 1 and 3, which is how Magic writes them, so the CDL's MOS lines are given the same
    form. Nothing else in the cell is changed.
    """
    lines = []
    for line in cdl_lines:
        words = line.split()
        if words and words[0][0] in "Mm":
            if len(words) < 6:
                raise InputError(f"CDL device line has no model: {line!r}")
            model = words[5] if words[5].startswith("sky130_fd_pr__") else "sky130_fd_pr__" + words[5]
            line = " ".join(["X" + words[0], *words[1:5], model, *words[6:]])
        lines.append(line)
    return "\n".join(lines) + "\n"


def capacitance_ff(lines):
    """Sum of the capacitor values of a netlist, in fF."""
    total = 0.0
    for line in lines:
        if not line.startswith(("C", "c")):
            continue
        match = CAPACITOR.match(line)
        if match is None:
            raise InputError(f"capacitor line not understood: {line!r}")
        total += _farads(match.group(1), line)
    return total


def _farads(text, line):
    number = VALUE.fullmatch(text)
    if number is None:
        raise InputError(f"capacitor value {text!r} not understood in {line!r}")
    scale = SUFFIX[number.group(2)] if number.group(2) else 1e15
    return float(number.group(1)) * scale


def canonical_capacitors(lines):
    """Capacitors renumbered in order of their node pairs.

    ext2spice writes the same capacitors in a different order and orientation from one Magic
    process to the next, so they are sorted to make the netlist, and the cache keys that hold it,
    the same for the same GDS.
    """
    others, capacitors = [], []
    for line in lines:
        if line.startswith(("C", "c")):
            words = line.split()
            capacitors.append((*sorted(words[1:3]), words[3]))
        else:
            others.append(line)
    capacitors.sort()
    numbered = [f"C{number} {first} {second} {value}" for number, (first, second, value) in enumerate(capacitors)]
    return others[:-1] + numbered + others[-1:]


def lvs_verdict(report):
    """True for a unique match with no property error; the lines that say otherwise."""
    final = report.rfind("Final result:")
    if final < 0:
        return False, ["netgen wrote no final result"]
    faults = [line.strip() for line in report.splitlines() if any(text in line for text in FAULT_LINES)]
    matched = UNIQUE in report[final:] and not faults
    ending = [line.strip() for line in report[final:].splitlines() if line.strip()]
    return matched, faults + [line for line in ending if line not in faults]


# NETLIST WE WRITE

def written_netlist(kit, cell, cap_lines, lvs_lines, records):
    """The extracted subcircuit in the kit SPICE's port order, with the records that run checks."""
    kit_subckt = kit_spice.subckt(kit.spice_file, cell)
    ports = ports_of(cap_lines)
    if sorted(ports) != sorted(kit_subckt.ports):
        raise UnitError(f"{cell}: extracted ports {' '.join(ports)} are not the kit's "
                        f"{' '.join(kit_subckt.ports)}")

    devices = [line for line in cap_lines[1:-1] if line.startswith(("X", "x"))]
    if sorted(devices) != sorted(line for line in lvs_lines[1:-1] if line.startswith(("X", "x"))):
        raise UnitError(f"{cell}: the capacitance netlist and the LVS netlist hold different devices")
    models = Counter(line.split()[5] for line in devices)
    kit_models = Counter(line.split()[5] for line in joined_lines(kit_subckt.text) if line.startswith(("X", "x")))
    if models != kit_models:
        raise UnitError(f"{cell}: extracted device models {dict(models)} differ from the kit SPICE's "
                        f"{dict(kit_models)}")

    # a netlist with no capacitor at all would pass for a plain one
    if not any(line.startswith(("C", "c")) for line in cap_lines):
        raise UnitError(f"{cell}: Magic's capacitance netlist holds no capacitor")
    wiring = capacitance_ff(cap_lines)
    cap_lines = canonical_capacitors(cap_lines)
    head = [f"* {cell} extracted from the kit GDS by Magic {records['magic']}, wiring capacitance only, "
            f"LVS against the kit CDL by netgen {records['netgen']}: {UNIQUE}"]
    head += [f"* etalon-drift {key} {value}" for key, value in records.items()]
    head.append(f"* etalon-drift wiring_fF {wiring:.6g}")
    body = [f".subckt {cell} {' '.join(kit_subckt.ports)}"] + cap_lines[1:]
    return "\n".join(head + body) + "\n", wiring


def netlist_path(build, cell):
    return Path(build) / "extracted" / f"{cell}.spice"


def read_records(text):
    return dict(RECORD.findall(text))


def checked_netlist(kit, cell, build):
    """The extracted netlist of a cell, refused when it is missing or was made from other kit files."""
    path = netlist_path(build, cell)
    if not path.is_file():
        raise InputError(f"{path}: no extracted netlist of {cell}; run `etalon-drift extract {cell}` first")
    text = path.read_text()
    records = read_records(text)
    for key, source in (("gds_sha256", kit.gds_file), ("cdl_sha256", kit.cdl_file),
                        ("spice_sha256", kit.spice_file)):
        if key not in records:
            raise InputError(f"{path}: no {key} record; run `etalon-drift extract {cell}` again")
        if records[key] != file_sha256(source):
            raise InputError(f"{path}: made from another {source.name} (its {key} differs from the kit's); "
                             f"run `etalon-drift extract {cell}` again")
    lines = subckt_lines(text, cell)
    if lines is None:
        raise InputError(f"{path}: no subcircuit {cell}")
    return path, ports_of(lines)


# EXTRACTION AND LVS

def run_magic(kit, cells, work):
    env = dict(os.environ, ETALON_GDS=str(kit.gds_file), ETALON_OUT=str(work), ETALON_CELLS=" ".join(cells))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc),
                             str(TCL / "extract.tcl")],
                            cwd=work, env=env, capture_output=True, text=True, check=False,
                            stdin=subprocess.DEVNULL)
    (work / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise UnitError(f"magic exited {result.returncode} (log in {work / 'magic.log'})")
    return result.stdout


def run_netgen(kit, cell, layout, schematic, report):
    env = dict(os.environ, ETALON_CELL=cell, ETALON_LAYOUT=str(layout), ETALON_SCHEMATIC=str(schematic),
               ETALON_SETUP=str(kit.netgen_setup), ETALON_REPORT=str(report))
    result = subprocess.run(["netgen", "-batch", "source", str(TCL / "lvs.tcl")], cwd=report.parent,
                            env=env, capture_output=True, text=True, check=False, stdin=subprocess.DEVNULL)
    report.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not report.is_file():
        return False, [f"netgen exited {result.returncode} with no report (log in {report.with_suffix('.log')})"]
    return lvs_verdict(report.read_text(errors="replace"))


def extract_cells(kit, cells, build, cdl=None, work=None):
    """Extract and LVS each cell; write build/extracted/CELL.spice for each unique match.

    A cell that does not match has its old netlist removed, and UnitError lists every such cell
    once all are done. A work folder given by the caller is kept.
    """
    for cell in cells:
        kit_spice.subckt(kit.spice_file, cell)
    cdl = Path(cdl) if cdl is not None else kit.cdl_file
    cdl_text = cdl.read_text(errors="replace") if cdl.is_file() else None
    if cdl_text is None:
        raise InputError(f"{cdl}: CDL netlist not found")
    keep = work is not None
    work = Path(work) if keep else Path(build) / "extract" / str(os.getpid())
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    magic, netgen = tool_versions()
    records = {"gds_sha256": file_sha256(kit.gds_file), "cdl_sha256": file_sha256(cdl),
               "spice_sha256": file_sha256(kit.spice_file), "magic": magic, "netgen": netgen}
    log = run_magic(kit, cells, work)

    done, failures = [], []
    for cell in cells:
        target = netlist_path(build, cell)
        try:
            done.append(_one_cell(kit, cell, cdl, cdl_text, work, log, records, target))
        except UnitError as error:
            target.unlink(missing_ok=True)
            failures.append(str(error))
    if failures:
        raise UnitError("\n".join(failures) + f"\n(Magic and netgen files in {work})")
    if not keep:
        shutil.rmtree(work)
    return done


def _one_cell(kit, cell, cdl, cdl_text, work, log, records, target):
    layout = work / f"{cell}.lvs.spice"
    capacitance = work / f"{cell}.cap.spice"
    if f"etalon-drift: extracted {cell}" not in log or not layout.is_file() or not capacitance.is_file():
        missing = [line for line in log.splitlines() if cell in line and "not in" in line]
        raise UnitError(f"{cell}: Magic wrote no netlist" + (f" ({missing[0]})" if missing else ""))

    cdl_lines = subckt_lines(cdl_text, cell)
    if cdl_lines is None:
        raise UnitError(f"{cell}: LVS failed, {cdl} has no subcircuit {cell}")
    schematic = work / f"{cell}.schematic.spice"
    schematic.write_text(netgen_schematic(cdl_lines))
    matched, summary = run_netgen(kit, cell, layout, schematic, work / f"{cell}.lvs.txt")
    if not matched:
        raise UnitError(f"{cell}: LVS against {cdl.name} is not a unique match:\n  " + "\n  ".join(summary))

    cap_lines = subckt_lines(capacitance.read_text(), cell)
    lvs_lines = subckt_lines(layout.read_text(), cell)
    if cap_lines is None or lvs_lines is None:
        raise UnitError(f"{cell}: Magic's netlists hold no subcircuit {cell}")
    text, wiring = written_netlist(kit, cell, cap_lines, lvs_lines, records)
    write_atomic(target, text)
    ports = tuple(kit_spice.subckt(kit.spice_file, cell).ports)
    return Extracted(cell=cell, path=target, ports=ports, wiring_ff=wiring)
