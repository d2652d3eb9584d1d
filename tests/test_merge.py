import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from etalon_drift.errors import InputError
from etalon_drift.merge import merge

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lib" / "tt-nominal-plain"


def test_merge_committed_cells(tmp_path):
    target = merge(COMMITTED, tmp_path / "etalon_tt-nominal-plain.lib")
    library = parse_liberty(target.read_text())
    names = sorted(group.args[0].value for group in library.get_groups("cell"))
    assert names == sorted(path.stem for path in COMMITTED.glob("*.lib"))
    assert library.args[0].value == "etalon_tt_nominal_plain"
    assert merge(COMMITTED, tmp_path / "again.lib").read_text().splitlines()[2:] == \
        target.read_text().splitlines()[2:]


def test_merge_refuses_other_headers(tmp_path):
    for path in COMMITTED.glob("*.lib"):
        shutil.copy(path, tmp_path / path.name)
    first = sorted(tmp_path.glob("*.lib"))[-1]
    first.write_text(first.read_text().replace("nom_temperature : 25;", "nom_temperature : 26;"))
    with pytest.raises(InputError, match="header differs"):
        merge(tmp_path, tmp_path / "out" / "merged.lib")


@pytest.mark.parametrize("text", ["", "library (x) {\n}\n", "/* a */\nlibrary (\"x\") {\n  cell (\"a\") {\n"])
def test_merge_refuses_garbled(tmp_path, text):
    (tmp_path / "bad.lib").write_text(text)
    with pytest.raises(InputError):
        merge(tmp_path, tmp_path / "out" / "merged.lib")


def test_merge_needs_a_library(tmp_path):
    with pytest.raises(InputError, match="no cell library"):
        merge(tmp_path, tmp_path / "merged.lib")


def test_merge_command_exits_2_on_an_empty_folder(tmp_path, capsys):
    from etalon_drift.cli import main
    assert main(["merge", str(tmp_path), str(tmp_path / "merged.lib")]) == 2
    assert "no cell library" in capsys.readouterr().err
