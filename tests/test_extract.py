import hashlib
import re
import subprocess
import sys
from collections import Counter, defaultdict
from types import SimpleNamespace

import pytest

from etalon_drift import kit_spice
from etalon_drift.cells import read_cell_list
from etalon_drift.characterize import netlist_record
from etalon_drift.cli import main
from etalon_drift.errors import InputError, UnitError
from etalon_drift.extract import (canonical_capacitors, capacitance_ff, checked_netlist, extract_cells,
                                  lvs_verdict, netgen_schematic, run_magic, subckt_lines, tool_versions,
                                  written_netlist)
from etalon_drift.kit_files import file_sha256

from helpers import CASES

CELLS = read_cell_list(CASES / "seq6.txt")
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
NOKIT = "sky130_fd_sc_hd__nokit_1"
WIDE_CDL = CASES / "dfrtp_1_wide.cdl"

# ext2spice writes each capacitor to 0.01 aF and one below 1 aF as 0, so the second reading
# applies the same rule and the rounding stays below 0.005 aF a capacitor. The smallest net of the
# six .ext files is a_600_413# of dlclkp_1 at 6.4 aF (node and coupling capacitance).
PRINTED_AF = 1.0
ROUNDING_FF = 0.005e-3
LOST_SHARE = 1e-3


# EXTRACTION, ONCE PER MODULE

@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    done = extract_cells(kit, CELLS, folder / "build", work=folder / "work")
    assert [item.cell for item in done] == CELLS
    return SimpleNamespace(build=folder / "build", work=folder / "work")


def netlist(build, cell):
    return build / "extracted" / f"{cell}.spice"


def stand_in(build, cell):
    path = netlist(build, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* stand-in for {cell}\n")
    return path


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def record(text, key):
    found = re.findall(rf"^\* etalon-drift {key} (\S+)$", text, re.M)
    assert len(found) == 1, f"{len(found)} {key} records"
    return found[0]


def device_models(text):
    return Counter(line.split()[5] for line in joined(text) if line[:1] in ("X", "x"))


# MAGIC .EXT FILE

def ext_capacitance(path):
    """Capacitance of a flat .ext file in fF: as ext2spice prints it, below its print limit, and
    the count and smallest net."""
    cscale = None
    values = []
    nets = defaultdict(float)
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue

        # Lines are `scale RSCALE CSCALE LSCALE`, `node NAME R C X Y TYPE ...` and
        # `cap NAME NAME C`, with C in attofarads before cscale
        if words[0] in ("use", "merge"):
            raise AssertionError(f"{path}: hierarchical .ext, the subcells would be missed")
        if words[0] == "scale":
            cscale = float(words[2])
        elif words[0] == "node":
            values.append(float(words[3]))
            nets[words[1]] += float(words[3])
        elif words[0] == "cap":
            values.append(float(words[3]))
            nets[words[1]] += float(words[3])
            nets[words[2]] += float(words[3])

    assert cscale is not None and values, f"{path}: no scale, node or cap line"
    attofarads = [value * cscale for value in values]
    printed = sum(value for value in attofarads if value >= PRINTED_AF) * 1e-3
    lost = sum(value for value in attofarads if value < PRINTED_AF) * 1e-3
    return SimpleNamespace(printed=printed, lost=lost, count=len(values),
                           smallest=min(nets.values()) * cscale * 1e-3)


# WIRING CAPACITANCE

def test_cell_list():
    assert len(CELLS) == 6


@pytest.mark.parametrize("cell", CELLS)
def test_wiring_matches_ext(extracted, cell):
    ext = ext_capacitance(extracted.work / f"{cell}.ext")
    tolerance = ext.count * ROUNDING_FF + 1e-6 * ext.printed
    assert tolerance < ext.smallest / 2
    wiring = float(record(netlist(extracted.build, cell).read_text(), "wiring_fF"))
    assert wiring == pytest.approx(ext.printed, abs=tolerance)


# The case as first written: the record against every capacitor of the .ext file. It fails on
# every cell, because ext2spice writes a capacitor below 1 aF as 0, and stays as a listed miss.
@pytest.mark.xfail(strict=True, reason="miss: ext2spice writes capacitors below 1 aF as 0, "
                   "2.3 aF to 11.4 aF a cell")
@pytest.mark.parametrize("cell", CELLS)
def test_wiring_matches_every_ext_capacitor(extracted, cell):
    ext = ext_capacitance(extracted.work / f"{cell}.ext")
    wiring = float(record(netlist(extracted.build, cell).read_text(), "wiring_fF"))
    assert wiring == pytest.approx(ext.printed + ext.lost, abs=1e-3)


@pytest.mark.parametrize("cell", CELLS)
def test_capacitance_below_print_limit_is_small(extracted, cell):
    ext = ext_capacitance(extracted.work / f"{cell}.ext")
    assert ext.lost < LOST_SHARE * ext.printed


# PORTS AND DEVICES

@pytest.mark.parametrize("cell", CELLS)
def test_port_order(kit, extracted, cell):
    lines = joined(netlist(extracted.build, cell).read_text())
    subckt = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert len(subckt) == 1
    assert subckt[0][1] == cell
    assert subckt[0][2:] == kit_spice.subckt(kit.spice_file, cell).ports


@pytest.mark.parametrize("cell", CELLS)
def test_device_models(kit, extracted, cell):
    models = device_models(netlist(extracted.build, cell).read_text())
    assert models
    assert models == device_models(kit_spice.subckt(kit.spice_file, cell).text)


# LVS FAILURES

def test_wide_cdl_is_current(kit, tmp_path):
    fresh = tmp_path / "wide.cdl"
    subprocess.run([sys.executable, str(CASES / "make_dfrtp_1_wide.py"), str(fresh)], check=True)
    assert fresh.read_text() == WIDE_CDL.read_text()

    kit_lines = subckt_lines(kit.cdl_file.read_text(), DFRTP)
    wide_lines = subckt_lines(WIDE_CDL.read_text(), DFRTP)
    changed = [(old, new) for old, new in zip(kit_lines, wide_lines, strict=True) if old != new]
    assert len(changed) == 1
    assert changed[0][0].replace(" w=0.84 ", " w=1.26 ") == changed[0][1]


def test_wide_device_fails_lvs(kit, tmp_path):
    old = stand_in(tmp_path / "build", DFRTP)
    with pytest.raises(UnitError) as error:
        extract_cells(kit, [DFRTP], tmp_path / "build", cdl=WIDE_CDL, work=tmp_path / "work")
    assert DFRTP in str(error.value)
    assert "Property errors were found" in str(error.value)
    assert not old.exists()


def test_cdl_without_cell_fails_lvs(kit, tmp_path):
    text = kit.cdl_file.read_text()
    start = text.index(f".SUBCKT {DFRTP} ")
    end = text.index(f".ENDS {DFRTP}\n", start) + len(f".ENDS {DFRTP}\n")
    cdl = tmp_path / "without_dfrtp_1.cdl"
    cdl.write_text(text[:start] + text[end:])
    assert DFRTP not in cdl.read_text()

    old = stand_in(tmp_path / "build", DFRTP)
    with pytest.raises(UnitError, match=DFRTP):
        extract_cells(kit, [DFRTP], tmp_path / "build", cdl=cdl, work=tmp_path / "work")
    assert not old.exists()


def test_unknown_kit_cell(kit, tmp_path):
    with pytest.raises(InputError, match=NOKIT):
        extract_cells(kit, [NOKIT], tmp_path / "build", work=tmp_path / "work")


def test_unknown_kit_cell_exits_2(capsys, tmp_path):
    assert main(["--build", str(tmp_path), "extract", NOKIT]) == 2
    assert NOKIT in capsys.readouterr().err


# CHECKED NETLIST

@pytest.mark.parametrize("cell", CELLS)
def test_checked_fresh(kit, extracted, cell):
    path, ports = checked_netlist(kit, cell, extracted.build)
    assert path == netlist(extracted.build, cell)
    assert list(ports) == kit_spice.subckt(kit.spice_file, cell).ports


def test_checked_missing(kit, tmp_path):
    with pytest.raises(InputError, match="etalon-drift extract"):
        checked_netlist(kit, DFRTP, tmp_path)


@pytest.mark.parametrize("key", ["gds_sha256", "cdl_sha256", "spice_sha256"])
@pytest.mark.parametrize("change", ["other digest", "no record"])
def test_checked_refused(kit, extracted, tmp_path, key, change):
    text = netlist(extracted.build, DFRTP).read_text()
    line = rf"^\* etalon-drift {key} \S+\n"
    replacement = f"* etalon-drift {key} {'0' * 64}\n" if change == "other digest" else ""
    text, count = re.subn(line, replacement, text, flags=re.M)
    assert count == 1
    netlist(tmp_path, DFRTP).parent.mkdir()
    netlist(tmp_path, DFRTP).write_text(text)

    with pytest.raises(InputError, match="etalon-drift extract"):
        checked_netlist(kit, DFRTP, tmp_path)


# NETGEN REPORT

PINS_EQUIVALENT = "Cell pin lists are equivalent.\n"


@pytest.mark.parametrize("report, matched", [
    (PINS_EQUIVALENT + "\nFinal result: Circuits match uniquely.\n", True),
    (PINS_EQUIVALENT + "\nFinal result: Circuits match uniquely.\nProperty errors were found.\n", False),
    ("Netlists do not match.\n\nFinal result: Netlists do not match.\n", False),
    (PINS_EQUIVALENT + "Circuits match uniquely.\n", False),
    ("", False),
], ids=["unique", "property errors", "no match", "no final result", "empty"])
def test_lvs_verdict(report, matched):
    assert lvs_verdict(report)[0] is matched


# CAPACITOR VALUES

@pytest.mark.parametrize("value, femtofarads", [
    ("2.5f", 2.5), ("0.3p", 300.0), ("40a", 0.04), ("1.5e-15", 1.5), ("0", 0.0),
])
def test_capacitance_units(value, femtofarads):
    assert capacitance_ff([f"C0 a_27_47# VGND {value}"]) == pytest.approx(femtofarads)


@pytest.mark.parametrize("other", [
    "* wiring", "X0 Q a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", ".ends", "",
], ids=["comment", "device", "ends", "blank"])
def test_capacitance_skips_other_lines(other):
    assert capacitance_ff(["C0 Q VGND 1.25f", other, "C1 Q VPWR 0.75f"]) == pytest.approx(2.0)


def test_capacitance_lower_case():
    assert capacitance_ff(["c0 Q VGND 1.25f"]) == pytest.approx(1.25)


@pytest.mark.parametrize("value", ["2x", "f", "1.2.3f", "1e-15e3"])
def test_capacitance_garbled(value):
    with pytest.raises(InputError):
        capacitance_ff([f"C0 a_27_47# VGND {value}"])


# NETGEN SCHEMATIC

def test_netgen_schematic():
    cdl = "\n".join([
        ".SUBCKT latch D Q VGND VNB",
        "*.PININFO D:I Q:O VGND:I VNB:I",
        "MI1 Q D VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1",
        "+ sa=0.265 sb=0.265",
        "R1 D Q 1k",
        ".ENDS latch",
    ])
    assert netgen_schematic(subckt_lines(cdl, "latch")).splitlines() == [
        ".SUBCKT latch D Q VGND VNB",
        "*.PININFO D:I Q:O VGND:I VNB:I",
        "XMI1 Q D VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265",
        "R1 D Q 1k",
        ".ENDS latch",
    ]


# CAPACITOR ORDER

def test_capacitor_order_is_canonical():
    lines = [".subckt cell A B C", "X0 A B C C sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
             "C0 B A 1.5f", "C1 C A 0.2f", ".ends"]
    turned = [lines[0], lines[1], "C0 A C 0.2f", "C1 A B 1.5f", lines[4]]
    assert canonical_capacitors(lines) == canonical_capacitors(turned) == [
        lines[0], lines[1], "C0 A B 1.5f", "C1 A C 0.2f", ".ends"]


def test_same_gds_same_netlist(kit, extracted, tmp_path):
    extract_cells(kit, [DFRTP], tmp_path / "build", work=tmp_path / "work")
    assert netlist(tmp_path / "build", DFRTP).read_bytes() == netlist(extracted.build, DFRTP).read_bytes()


def test_magic_refuses_a_cell_the_gds_lacks(kit, tmp_path):
    log = run_magic(kit, [NOKIT], tmp_path)
    assert f"etalon-drift: cell {NOKIT} is not in" in log
    assert not (tmp_path / f"{NOKIT}.cap.spice").exists()


# RESULTS NAME THEIR NETLIST

def test_results_name_the_netlist(kit, extracted):
    path = netlist(extracted.build, DFRTP)
    record_ = netlist_record([SimpleNamespace(includes=(str(path), str(kit.spice_file)))])
    assert record_["sha256"] == hashlib.sha256(path.read_bytes()).hexdigest()
    assert record_["records"]["gds_sha256"] == file_sha256(kit.gds_file)
    assert float(record_["records"]["wiring_fF"]) > 0


def test_missing_tool_fails(kit, tmp_path, monkeypatch):
    tool_versions.cache_clear()
    monkeypatch.setenv("PATH", str(tmp_path))
    try:
        with pytest.raises(UnitError, match="magic is not on PATH"):
            extract_cells(kit, [DFRTP], tmp_path / "build", work=tmp_path / "work")
    finally:
        tool_versions.cache_clear()


def test_netlist_without_capacitors_is_refused(kit, extracted):
    lines = subckt_lines(netlist(extracted.build, DFRTP).read_text(), DFRTP)
    bare = [line for line in lines if not line.startswith("C")]
    with pytest.raises(UnitError, match="holds no capacitor"):
        written_netlist(kit, DFRTP, bare, bare, {"magic": "8.3.629", "netgen": "1.5.321"})
