from pathlib import Path

import pytest

from etalon_drift.config import corner_of, load_config
from etalon_drift.errors import InputError
from etalon_drift.kit import Kit

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = REPOSITORY / "configs" / "tt-nominal-plain.toml"


@pytest.fixture(scope="module")
def kit():
    return Kit()


def with_value(tmp_path, key, value):
    lines = [f"{key} = {value}" if line.split("=")[0].strip() == key else line
             for line in NOMINAL.read_text().splitlines()]
    path = tmp_path / f"config_{key}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# VALID FILE

def test_nominal_by_name(kit):
    config = load_config("tt-nominal-plain", kit)
    assert config.name == "tt-nominal-plain"
    assert config.path == NOMINAL
    assert config.text == NOMINAL.read_text()
    assert (config.section, config.vdd, config.temp) == ("tt", 1.80, 25.0)
    assert (config.options, config.netlist) == ("", "plain")
    assert config.models_path == kit.libs_tech / "combined" / "sky130.lib.spice"


def test_delay_index_defaults_to_thinned(kit):
    assert load_config("tt-nominal-plain", kit).delay_index == "thinned"


def test_ss_hot_takes_every_kit_value(kit):
    config = load_config("ss-hot", kit)
    assert (config.section, config.vdd, config.temp, config.netlist) == ("ss", 1.60, 100.0, "extracted")
    assert config.delay_index == "kit"


def test_configs_at_one_corner_share_their_delay_index(kit):
    # configs of one corner compare point for point only on the same delay grids
    found = {}
    for path in sorted((REPOSITORY / "configs").glob("*.toml")):
        config = load_config(path, kit)
        found.setdefault(corner_of(kit, config), set()).add(config.delay_index)
    assert found["tt_025C_1v80"] == {"thinned"}
    assert all(len(indexes) == 1 for indexes in found.values()), found


def test_nominal_by_path(kit):
    assert load_config(NOMINAL, kit).name == "tt-nominal-plain"


def test_name_under_other_root(kit):
    with pytest.raises(InputError, match="not found"):
        load_config("tt-nominal-plain", kit, root=CASES)


# BAD FILES

@pytest.mark.parametrize("case, words", [
    ("config_garbled.toml", ["line 3", "TOML"]),
    ("config_unknown_key.toml", ["'supply'", "unknown"]),
    ("config_missing_temp.toml", ["'temp'", "missing", "temperature in C"]),
    ("config_bool_vdd.toml", ["'vdd'", "number", "bool"]),
    ("config_string_vdd.toml", ["'vdd'", "number", "str"]),
    ("config_inf_vdd.toml", ["'vdd'", "finite"]),
    ("config_nan_temp.toml", ["'temp'", "finite"]),
    ("config_number_options.toml", ["'options'", "string"]),
    ("config_netlist_nokit.toml", ["'netlist'", "plain or extracted", "nokit"]),
    ("config_section_nokit.toml", ["'section'", "nokit", "sky130.lib.spice"]),
    ("config_models_missing.toml", ["'models'", "nokit.lib.spice"]),
    ("config_delay_index_nokit.toml", ["'delay_index'", "thinned or kit", "nokit"]),
    ("config_number_delay_index.toml", ["'delay_index'", "string", "int"]),
])
def test_bad_file(kit, case, words):
    with pytest.raises(InputError) as error:
        load_config(CASES / case, kit)
    message = str(error.value)
    assert case in message
    for word in words:
        assert word in message


def test_missing_file(kit):
    with pytest.raises(InputError, match="config_nokit.toml: config file not found"):
        load_config(CASES / "config_nokit.toml", kit)


# LIMITS

@pytest.mark.parametrize("key, value, words", [
    ("vdd", "0", "above 0 V and at most 5 V"),
    ("vdd", "-0.5", "above 0 V and at most 5 V"),
    ("vdd", "5.000001", "above 0 V and at most 5 V"),
    ("temp", "-55.1", "within -55 to 175 C"),
    ("temp", "175.1", "within -55 to 175 C"),
])
def test_just_past_limit(kit, tmp_path, key, value, words):
    with pytest.raises(InputError, match=f"key '{key}' must be {words}"):
        load_config(with_value(tmp_path, key, value), kit)


@pytest.mark.parametrize("key, value", [
    ("vdd", "5"), ("vdd", "0.000001"), ("temp", "-55"), ("temp", "175"),
])
def test_at_limit(kit, tmp_path, key, value):
    config = load_config(with_value(tmp_path, key, value), kit)
    assert getattr(config, key) == float(value)
