from types import SimpleNamespace

import pytest

from etalon_drift import decks, kit_liberty
from etalon_drift.characterize import arc_grid, constraint_load, first_middle_last
from etalon_drift.cells import load_cell
from etalon_drift.errors import InputError

from helpers import ideal_bench, kit_like_header

VDD = 1.8


def levels():
    return decks.Levels.from_header(kit_like_header(), VDD)


def test_ramp_is_slew_over_the_slew_share():
    # 10 ps between 20 % and 80 % is a 16.67 ps rail-to-rail ramp
    assert levels().ramp(0.01, True) == pytest.approx(0.01e-9 / 0.6)
    assert levels().ramp(1.5, False) == pytest.approx(2.5e-9)


def test_ramp_follows_derate_and_thresholds():
    header = kit_like_header()
    header.slew_derate_from_library = 0.5
    header.slew_lower_threshold_pct_fall = 10.0
    header.slew_upper_threshold_pct_fall = 90.0
    own = decks.Levels.from_header(header, VDD)
    assert own.ramp(0.1, False) == pytest.approx(0.1e-9 * 0.5 / 0.8)
    assert own.ramp(0.1, True) == pytest.approx(0.1e-9 * 0.5 / 0.6)


def test_wave_crosses_its_threshold_on_time():
    wave = decks.Wave(0.0).edge(1e-9, VDD, 100e-12, 0.5).edge(2e-9, 0.0, 50e-12, 0.5)
    expected = [(0.0, 0.0), (0.95e-9, 0.0), (1e-9, 0.9), (1.05e-9, VDD),
                (1.975e-9, VDD), (2e-9, 0.9), (2.025e-9, 0.0)]
    assert wave.points == [pytest.approx(point, abs=1e-18) for point in expected]


def test_wave_refuses_overlapping_edges():
    wave = decks.Wave(0.0).edge(1e-9, VDD, 100e-12, 0.5)
    with pytest.raises(ValueError):
        wave.edge(1.04e-9, 0.0, 100e-12, 0.5)


@pytest.mark.parametrize("time, expected", [(44.8851e-9, 44.895e-9), (44.89e-9, 44.895e-9), (44.8901e-9, 44.905e-9)])
def test_stop_time_is_half_a_step_past_a_whole_number(time, expected):
    assert decks.stop_time(time) == pytest.approx(expected, abs=1e-18)


def test_first_middle_last():
    assert first_middle_last([1, 2, 3, 4, 5, 6, 7]) == [1, 4, 7]
    assert first_middle_last([1, 2, 3]) == [1, 2, 3]


SEVEN_1 = [0.01, 0.0282, 0.0794, 0.2236, 0.63, 1.775, 5.0]
SEVEN_2 = [0.0005, 0.0016, 0.0047, 0.0138, 0.0404, 0.1184, 0.347]


def _kit_index(monkeypatch, constraint=False):
    table = "rise_constraint" if constraint else "cell_rise"
    timing = SimpleNamespace(pin="Q", related_pin="CLK", timing_type="setup_rising" if constraint else "rising_edge",
                             tables=(table,), index_1={table: SEVEN_1}, index_2={table: SEVEN_2})
    monkeypatch.setattr(kit_liberty, "cell_timing", lambda lib, cell: [timing])
    arc = SimpleNamespace(pin="Q", related_pin="CLK", timing_type=timing.timing_type, is_constraint=constraint,
                          kit_points_1=(0, 3, 4, 5, 6), kit_points_2=None, label="Q:x")
    return SimpleNamespace(name="cell", path="cell.toml"), arc


def test_delay_grid_thinned_takes_the_arc_positions(monkeypatch):
    cell, arc = _kit_index(monkeypatch)
    assert arc_grid(None, cell, arc) == ([0.01, 0.2236, 0.63, 1.775, 5.0], [0.0005, 0.0138, 0.347])


def test_delay_grid_kit_takes_every_value_on_both_axes(monkeypatch):
    cell, arc = _kit_index(monkeypatch)
    assert arc_grid(None, cell, arc, "kit") == (SEVEN_1, SEVEN_2)


def test_constraint_grid_is_the_kit_index_either_way(monkeypatch):
    cell, arc = _kit_index(monkeypatch, constraint=True)
    arc = SimpleNamespace(**{**vars(arc), "kit_points_1": None})
    assert arc_grid(None, cell, arc) == arc_grid(None, cell, arc, "kit") == (SEVEN_1, SEVEN_2)


def test_delay_grid_refuses_an_unknown_rule(monkeypatch):
    cell, arc = _kit_index(monkeypatch)
    with pytest.raises(InputError, match="nokit"):
        arc_grid(None, cell, arc, "nokit")


def _kit_loads(monkeypatch, loads):
    timing = SimpleNamespace(pin="Q", tables=("cell_rise",), index_2={"cell_rise": loads})
    monkeypatch.setattr(kit_liberty, "cell_timing", lambda lib, cell: [timing])


@pytest.mark.parametrize("loads", [[0.0005, 0.0093, 0.17], [0.17, 0.0093, 0.0005]], ids=["rising", "falling"])
def test_constraint_load_is_the_least_kit_load(monkeypatch, loads):
    _kit_loads(monkeypatch, loads)
    cell = SimpleNamespace(name="nokit_cell", path="nokit_cell.toml")
    arc = SimpleNamespace(output="Q")
    assert constraint_load(None, cell, arc) == 0.0005


def test_constraint_load_needs_a_delay_table(monkeypatch):
    _kit_loads(monkeypatch, [])
    cell = SimpleNamespace(name="nokit_cell", path="nokit_cell.toml")
    with pytest.raises(InputError, match="no delay table"):
        constraint_load(SimpleNamespace(name="nokit.lib"), cell, SimpleNamespace(output="Q"))


# INITIALISING PULSE

def _clock_fall(wave, vdd=VDD):
    """The time at which the clock's first falling edge crosses half the supply."""
    for (t0, v0), (t1, v1) in zip(wave.points, wave.points[1:]):
        if v0 > vdd / 2 >= v1:
            return t0 + (v0 - vdd / 2) / (v0 - v1) * (t1 - t0)
    raise AssertionError("no falling clock edge")


@pytest.mark.parametrize("section, high", [("tt", 0.4), ("ff", 0.4), ("ss", 1.0), ("nokit", 1.0)])
def test_initialising_pulse_by_section(section, high):
    assert decks.init_high(section) == pytest.approx(high * 1e-9)


@pytest.mark.parametrize("high", [0.4e-9, 1e-9])
def test_delay_stimulus_holds_the_clock_high_for_the_initialising_pulse(high):
    cell = load_cell("sky130_fd_sc_hd__dfxtp_4")
    arc = cell.arc("Q:rising_edge")
    fast = levels().ramp(0.01, True)
    waves, _, events, _ = decks._delay_stimulus(cell, arc, cell.clock, 0.01, 1e-9, fast, levels(), high)
    assert _clock_fall(waves[cell.clock]) == pytest.approx(decks.T_INIT + high, abs=1e-15)
    # the data edge and the first measured clock edge move with the pulse
    data = waves["D"].points
    assert data[2][0] == pytest.approx(decks.T_INIT + high + 0.2e-9, abs=1e-15)
    assert events[0]["start_at"] > decks.T_INIT + high + 0.2e-9 + decks.DATA_LEAD


def test_clear_stimulus_waits_for_the_initialising_pulse():
    cell = load_cell("sky130_fd_sc_hd__dfrtp_1")
    arc = cell.arc("Q:clear")
    fast = levels().ramp(0.01, True)
    short = decks._delay_stimulus(cell, arc, cell.clock, 0.01, 0.1e-9, fast, levels(), 0.4e-9)[2][0]["start_at"]
    long = decks._delay_stimulus(cell, arc, cell.clock, 0.01, 0.1e-9, fast, levels(), 1e-9)[2][0]["start_at"]
    assert long - short == pytest.approx(0.6e-9, abs=1e-15)


@pytest.mark.parametrize("section, gap", [("tt", 0.4), ("ff", 0.4), ("ss", 1.0), ("nokit", 1.0)])
def test_wide_bracket_by_section(section, gap):
    assert decks.relaxed_gap(section) == pytest.approx(gap * 1e-9)


def test_the_still_step_and_the_side_order_enter_every_key(monkeypatch):
    cell = load_cell("sky130_fd_sc_hd__edfxtp_1")
    bench = ideal_bench("ideal_sampler.spice")
    arc = cell.arc("DE:setup_rising")
    grid = [0.01, 0.5, 1.5]

    def keys(data_rising):
        table = decks.constraint_table(bench, cell, arc, grid, grid, 0.0005, data_rising, 0, arc.states[0])
        return [point.key_text for point in table.points]

    still, edge = keys(False), keys(True)
    assert "let tstep = 3e-12" in still[0] and "let tstep = 1e-11" in edge[0]
    monkeypatch.setattr(decks, "STILL_STEP", 1e-12)
    assert all(a != b for a, b in zip(still, keys(False))) and keys(True) == edge
    monkeypatch.setattr(decks, "_side_order", lambda *args: ())
    assert all(a != b for a, b in zip(edge, keys(True)))


@pytest.mark.parametrize("still", [True, False])
def test_stop_times_print_in_six_digits(still):
    # the deck hands its stop time, half a step past a whole number of steps, to tran through $&
    step = decks.largest_step(still)
    for count in range(100, 33000, 7):
        stop = (count + 0.5) * step
        assert float(f"{stop:.6g}") == pytest.approx(stop, rel=1e-12, abs=0)


def test_the_delay_deck_runs_an_aborted_point_again_at_the_smaller_step(kit):
    from etalon_drift.characterize import build_units
    from etalon_drift.config import load_config
    from helpers import ROOT
    cell = load_cell("sky130_fd_sc_hd__dlclkp_1")
    units, _, _ = build_units(kit, load_config("tt-nominal-plain", kit), cell, ROOT / "build",
                              arc_label="GCLK:combinational", point=(0, 0))
    deck = units[0].deck
    assert decks.RETRY_STEP < decks.T_STEP
    assert deck.count(f"tran {decks.spice_number(decks.RETRY_STEP)} ") == 1
    assert deck.index("retry point=0") < deck.index(f"tran {decks.spice_number(decks.RETRY_STEP)} ") \
        < deck.index("point index=0")
