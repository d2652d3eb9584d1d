import contextlib
import json
import os
import stat

import pytest

from etalon_drift.cache import Cache, unit_key, write_atomic
from etalon_drift.errors import InputError

DECK = "* etalon-drift delay\n.include \"{netlist}\"\n{options}\nX1 clk d q cell\n.end\n"
OPTIONS = "* options none"
VERSION = "ngspice-45 : Circuit level simulation program"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
KEY = "3f" * 32


@pytest.fixture
def parts(tmp_path):
    netlist = tmp_path / "cell.spice"
    models = tmp_path / "models.lib"
    netlist.write_text(".subckt cell clk d q\n.ends\n")
    models.write_text(".lib tt\n.endl tt\n")
    return {"deck": DECK.format(netlist=netlist, options=OPTIONS), "options_line": OPTIONS,
            "includes": (str(netlist), str(models)), "ngspice_version": VERSION, "spiceinit": SPICEINIT}


# UNIT KEY

def test_key_stable(parts):
    again = dict(parts, deck=DECK.format(netlist=parts["includes"][0], options=OPTIONS))
    assert unit_key(**parts) == unit_key(**parts) == unit_key(**again)


def test_key_options_line(parts):
    options = ".options gmin=1e-13"
    changed = dict(parts, deck=parts["deck"].replace(OPTIONS, options), options_line=options)
    assert unit_key(**changed) != unit_key(**parts)


def test_key_options_line_moved(parts):
    deck = parts["deck"].replace(OPTIONS + "\n", "").replace(".end\n", OPTIONS + "\n.end\n")
    assert unit_key(**dict(parts, deck=deck)) != unit_key(**parts)


@pytest.mark.parametrize("name, old, new", [
    ("deck", "X1", "X2"),
    ("ngspice_version", "45", "44"),
    ("spiceinit", "hsa", "hs"),
])
def test_key_changes(parts, name, old, new):
    changed = dict(parts, **{name: parts[name].replace(old, new)})
    assert changed[name] != parts[name]
    assert unit_key(**changed) != unit_key(**parts)


def test_key_include_content(parts):
    before = unit_key(**parts)

    # the new text is longer because the file digest is cached on path, mtime and size
    with open(parts["includes"][1], "a") as stream:
        stream.write("* corner\n")
    assert unit_key(**parts) != before


def test_key_include_missing(parts, tmp_path):
    with pytest.raises(InputError, match="nokit.spice does not exist"):
        unit_key(**dict(parts, includes=parts["includes"] + (str(tmp_path / "nokit.spice"),)))


def test_key_options_line_not_in_deck(parts):
    with pytest.raises(ValueError, match="options line is not in the deck"):
        unit_key(**dict(parts, options_line=".options gmin=1e-13"))


# CACHE ENTRIES

def test_put_get(tmp_path):
    cache = Cache(tmp_path)
    values = {"points": [{"cell_rise": 3e-10, "rise_transition": 6e-11}]}
    cache.put(KEY, "sky130_fd_sc_hd__dfrtp_1.Q.rising_edge.delay", values)
    entry = cache.get(KEY)
    assert entry["values"] == values
    assert entry["unit"] == "sky130_fd_sc_hd__dfrtp_1.Q.rising_edge.delay"
    assert cache.get("40" * 32) is None


@pytest.mark.parametrize("changes", [{"complete": False}, {"complete": "true"}, {"complete": None}])
def test_incomplete_entry(tmp_path, changes):
    cache = Cache(tmp_path)
    cache.put(KEY, "unit", {"points": []})
    path = cache.path(KEY)
    path.write_text(json.dumps(dict(json.loads(path.read_text()), **changes)))
    assert cache.get(KEY) is None


def test_entry_under_other_key(tmp_path):
    cache = Cache(tmp_path)
    other = "40" * 32
    cache.put(KEY, "unit", {"points": []})
    cache.path(other).parent.mkdir(parents=True)
    cache.path(other).write_text(cache.path(KEY).read_text())
    assert cache.get(other) is None


@pytest.mark.parametrize("text", ["", '{"key": "' + KEY + '", "complete": tr', "complete"],
                         ids=["empty", "cut short", "not json"])
def test_garbled_entry(tmp_path, text):
    cache = Cache(tmp_path)
    cache.path(KEY).parent.mkdir(parents=True)
    cache.path(KEY).write_text(text)

    # a read error is acceptable, a hit is not
    with contextlib.suppress(json.JSONDecodeError):
        assert cache.get(KEY) is None


# ATOMIC WRITE

def test_write_atomic(tmp_path):
    target = tmp_path / "run" / "cell.json"
    write_atomic(target, "{}\n")
    write_atomic(target, "[]\n")
    assert target.read_text() == "[]\n"
    assert list(target.parent.iterdir()) == [target]


def test_write_atomic_mode(tmp_path):
    umask = os.umask(0o022)
    os.umask(umask)
    target = tmp_path / "cell.lib"
    write_atomic(target, "library (x) {}\n")
    assert stat.S_IMODE(target.stat().st_mode) == 0o666 & ~umask


def test_write_atomic_bad_text(tmp_path):
    target = tmp_path / "cell.json"
    with pytest.raises(TypeError):
        write_atomic(target, object())
    assert list(tmp_path.iterdir()) == []


def test_write_atomic_replace_fails(tmp_path, monkeypatch):
    target = tmp_path / "cell.json"
    write_atomic(target, "old\n")

    def refuse(source, destination):
        raise OSError("replace refused")

    monkeypatch.setattr(os, "replace", refuse)
    with pytest.raises(OSError, match="replace refused"):
        write_atomic(target, "new\n")
    assert target.read_text() == "old\n"
    assert list(tmp_path.iterdir()) == [target]


def test_put_unserialisable(tmp_path):
    cache = Cache(tmp_path)
    with pytest.raises(TypeError):
        cache.put(KEY, "unit", {"points": [object()]})
    assert [path for path in tmp_path.rglob("*") if path.is_file()] == []
    assert cache.get(KEY) is None


def test_key_follows_the_project_root(tmp_path):
    # a copy of the project at another place gives the same key; a changed file does not
    keys = []
    for place in ("original", "copy"):
        root = tmp_path / place
        netlist = root / "build" / "netlists" / "cell.spice"
        netlist.parent.mkdir(parents=True)
        netlist.write_text(".subckt cell a b\n.ends\n")
        deck = f'* title\n.include "{netlist}"\n* options none\n.end\n'
        keys.append(unit_key(deck, "* options none", [netlist], "ngspice-45", "set num_threads=1\n", root=root))
    assert keys[0] == keys[1]
    netlist.write_text(".subckt cell a b c\n.ends\n")
    changed = unit_key(deck, "* options none", [netlist], "ngspice-45", "set num_threads=1\n", root=tmp_path / "copy")
    assert changed != keys[1]
    assert unit_key(deck, "* options none", [netlist], "ngspice-45", "set num_threads=1\n") != keys[1]
