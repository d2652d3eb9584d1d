import pytest

from etalon_drift import grids
from etalon_drift.characterize import corner_map, transition_index
from etalon_drift.cells import load_cell
from etalon_drift.config import load_config, reference_liberty
from etalon_drift.errors import InputError
from etalon_drift.unseen import MAX_POINTS, refine_run

from test_crease import KEY, RISING, RUN, result_on

# the kit's input transition index of dfrtp_1 at tt_025C_1v80 and ss_100C_1v60
TT = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
SS = [0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5.0]
DFRTP = "sky130_fd_sc_hd__dfrtp_1"


@pytest.fixture(scope="module")
def corners(kit):
    plain, hot = (load_config(name, kit) for name in ("tt-nominal-plain", "ss-hot-plain"))
    return plain, hot, *(reference_liberty(kit, config) for config in (plain, hot))


# ONE VALUE

def test_the_kit_indexes_read_from_both_corners(kit, corners):
    _, _, tt_lib, ss_lib = corners
    cell = load_cell(DFRTP)
    assert transition_index(tt_lib, cell) == TT and transition_index(ss_lib, cell) == SS


@pytest.mark.parametrize("value, image", list(zip(TT, SS)))
def test_a_kit_index_value_lands_on_the_corners_value(value, image):
    assert grids.map_value(value, TT, SS) == image


def test_a_value_between_two_lands_between_their_images():
    # 0.5 ns lies 0.59086 of the way from 0.282311 to 0.650743 ns, so 0.629961 + 0.59086 x 1.144809 ns
    assert grids.map_value(0.5, TT, SS) == 1.306
    # the last interval: 1.0 ns lies 0.41125 of the way from 0.650743 to 1.5 ns
    assert grids.map_value(1.0, TT, SS) == 3.101


@pytest.mark.parametrize("value", [0.0099, 1.5001], ids=["below", "above"])
def test_a_value_outside_the_kit_index_stops(value):
    with pytest.raises(InputError, match="outside the kit's transition index"):
        grids.map_value(value, TT, SS, "dfrtp_1 index_1")


# KIT VALUES OF THE CORNER

def test_a_mapped_value_near_a_kit_value_gives_way():
    # 2.49 lies 0.01 ns from 2.5, against 1.184 ns to 1.306 on its other side
    assert grids.with_kit_values([0.01, 1.306, 2.49, 5.0], [0.01, 2.5, 5.0]) == [0.01, 1.306, 2.5, 5.0]
    assert grids.with_kit_values([0.01, 2.51, 1.306, 5.0], [0.01, 2.5, 5.0]) == [0.01, 1.306, 2.5, 5.0]


@pytest.mark.parametrize("values, kept", [([0.01, 1.0, 2.18, 5.0], True), ([0.01, 1.0, 2.3, 5.0], False),
                                          ([0.01, 2.9, 4.0, 5.0], True), ([0.01, 2.7, 4.0, 5.0], False)],
                         ids=["below, past a quarter", "below, inside", "above, past a quarter", "above, inside"])
def test_a_mapped_value_gives_way_only_inside_a_quarter_of_its_far_interval(values, kept):
    # 2.18 lies 0.32 ns from 2.5 against a quarter of 1.18 ns (0.295 ns), 2.3 lies 0.2 ns against 0.325 ns,
    # 2.9 lies 0.4 ns against a quarter of 1.1 ns, 2.7 lies 0.2 ns against a quarter of 1.3 ns
    near = values[1] if values[1] > 2.5 else values[2]
    assert (near in grids.with_kit_values(values, [0.01, 2.5, 5.0])) == kept


def test_an_end_value_and_a_kit_value_never_give_way():
    assert grids.with_kit_values([2.49, 5.0], [2.5]) == [2.49, 2.5, 5.0]
    assert grids.with_kit_values([0.01, 2.5, 2.51, 5.0], [0.01, 2.5, 5.0]) == [0.01, 2.5, 2.51, 5.0]


# THE GRIDS FILE

def test_grids_of_another_corner_are_mapped_and_marked(kit, corners, tmp_path):
    plain, hot, tt_lib, ss_lib = corners
    (tmp_path / "grids").mkdir()
    key = (DFRTP, "D:setup_rising", "rise_constraint")
    grids.save("tt-nominal-plain", {key: {"index_1": [0.01, 0.0531329, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5],
                                          "runs": ["tt-run"]}}, tmp_path)
    with pytest.raises(InputError, match="mapped only through"):
        grids.seed(hot, plain, tmp_path)
    corner = corner_map(tt_lib, ss_lib, [load_cell(DFRTP)])
    assert grids.seed(hot, plain, tmp_path, corner) == {key: [[0.01, 0.0793701, 1.306, 2.5, 5.0],
                                                              [0.01, 1.306, 2.5, 5.0]]}
    entry = grids.load("ss-hot-plain", tmp_path)[key]
    assert entry["start_1"] == entry["index_1"] and entry["start_2"] == entry["index_2"]
    assert entry["runs"] == ["tt-run"]


def test_crease_cuts_of_the_base_corner_arrive_as_plain_start_values(kit, corners, tmp_path):
    plain, hot, tt_lib, ss_lib = corners
    (tmp_path / "grids").mkdir()
    key = (DFRTP, "D:setup_rising", "rise_constraint")
    grids.save("tt-nominal-plain", {key: {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 0.7143, 1.5],
                                          "creases_2": [0.7143], "runs": ["tt-run"]}}, tmp_path)
    grids.seed(hot, plain, tmp_path, corner_map(tt_lib, ss_lib, [load_cell(DFRTP)]))
    entry = grids.load("ss-hot-plain", tmp_path)[key]
    assert "creases_2" not in entry and 2.016 in entry["start_2"]


def test_crease_points_of_the_base_corner_are_not_mapped(kit, corners, tmp_path):
    plain, hot, tt_lib, ss_lib = corners
    (tmp_path / "grids").mkdir()
    key = ("sky130_fd_sc_hd__sdfxtp_2", "SCE:setup_rising", "rise_constraint")
    grids.save("tt-nominal-plain", {key: {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5],
                                          "crease_points": [(1.25, 1.25)], "runs": ["tt-run"]}}, tmp_path)
    grids.seed(hot, plain, tmp_path, corner_map(tt_lib, ss_lib, [load_cell(key[0])]))
    assert "crease_points" not in grids.load("ss-hot-plain", tmp_path)[key]


def test_an_index_outside_the_kit_range_exits_2(kit, corners, tmp_path):
    plain, hot, tt_lib, ss_lib = corners
    (tmp_path / "grids").mkdir()
    key = (DFRTP, "D:setup_rising", "rise_constraint")
    grids.save("tt-nominal-plain", {key: {"index_1": [0.01, 0.5, 1.6], "index_2": [0.01, 0.5, 1.5],
                                          "runs": ["tt-run"]}}, tmp_path)
    corner = corner_map(tt_lib, ss_lib, [load_cell(DFRTP)])
    with pytest.raises(InputError, match="1.6 ns lies outside"):
        grids.seed(hot, plain, tmp_path, corner)
    assert not grids.path_of("ss-hot-plain", tmp_path).exists()


def test_a_table_with_no_kit_index_at_the_corner_stops(kit, corners):
    plain, hot, tt_lib, ss_lib = corners
    corner = corner_map(tt_lib, ss_lib, [load_cell(DFRTP)])
    with pytest.raises(InputError, match="no kit index at the corner"):
        corner.entry(("sky130_fd_sc_hd__nokit_1", "D:setup_rising", "rise_constraint"),
                     {"index_1": [0.5], "index_2": [0.5], "runs": ["r"]})


def test_the_grids_command_exits_2_across_netlist_kinds(capsys):
    from etalon_drift.cli import main
    assert main(["grids", "--config", "ss-hot-plain", "--from", "tt-nominal"]) == 2
    assert "differ in netlist" in capsys.readouterr().err


# THE CAP AT ANOTHER CORNER

@pytest.mark.parametrize("start, capped", [([0.01, 0.1, 0.2, 0.5, 1.5], False), ([], True)],
                         ids=["start aside", "no start"])
def test_the_cap_counts_only_values_added_at_the_corner(start, capped):
    index_2 = [0.01, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 1.5]
    assert len(set(index_2) - {0.01, 0.5, 1.5}) == MAX_POINTS
    found = {KEY: {"index_1": [0.01, 0.5, 1.5], "index_2": index_2, "runs": ["tt-run"]}}
    if start:
        found[KEY]["start_2"] = start
    # a miss of 3 ps splits 0.01 to 0.05 once more: 16 values, 11 of them added at the corner past the
    # start, 13 past the kit's own three
    changes, capped_tables = refine_run([result_on(index_2, (RISING, RISING), {(0.01, 0.03): 3.0})], RUN, found)
    assert bool(capped_tables) == capped and bool(changes) != capped
    if not capped:
        assert len(found[KEY]["index_2"]) == len(index_2) + 1 and found[KEY]["start_2"] == start


def test_delay_grids_are_not_mapped_to_another_corner(kit, corners, tmp_path):
    plain, hot, tt_lib, ss_lib = corners
    (tmp_path / "grids").mkdir()
    constraint = (DFRTP, "D:setup_rising", "rise_constraint")
    delay = (DFRTP, "Q:rising_edge", grids.DELAY_TABLE)
    grids.save("tt-nominal-plain", {
        constraint: {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5], "runs": ["tt-run"]},
        delay: {"index_1": [0.01, 0.0531329, 1.5], "index_2": [0.0005, 0.0165, 0.17], "runs": ["tt-run"]}}, tmp_path)
    added = grids.seed(hot, plain, tmp_path, corner_map(tt_lib, ss_lib, [load_cell(DFRTP)]))
    assert set(added) == {constraint} and set(grids.load("ss-hot-plain", tmp_path)) == {constraint}
