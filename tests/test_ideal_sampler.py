import math

import pytest

from etalon_drift import decks
from etalon_drift.cells import load_cell
from etalon_drift.kit import Kit
from etalon_drift.runner import run_units

from helpers import CASES, ideal_bench

VDD = 1.8
TAU_MASTER = 1e3 * 10e-15          # switch on-resistance times the master capacitor
THRESHOLD = 0.54                   # comparator threshold, 30 % of the supply
WIDTH = 1e-3                       # comparator tanh width
PUSHOUT = 1.10
GLITCH = 0.10
RELATED = [0.01]                   # ns
DATA = [0.01, 0.5]                 # ns
TOLERANCE = 1e-12


def ramp_response(u, ramp):
    """Master node of an RC driven by a rail-to-rail ramp that started u seconds ago."""
    if u <= 0:
        return 0.0
    tau = TAU_MASTER
    if u <= ramp:
        return VDD / ramp * (u - tau * (1 - math.exp(-u / tau)))
    at_end = VDD / ramp * (ramp - tau * (1 - math.exp(-ramp / tau)))
    return VDD - (VDD - at_end) * math.exp(-(u - ramp) / tau)


def time_to_reach(level, ramp):
    low, high = 0.0, ramp + 50 * TAU_MASTER
    for _ in range(200):
        middle = (low + high) / 2
        if ramp_response(middle, ramp) < level:
            low = middle
        else:
            high = middle
    return high


def master_bound(captured_high, criterion):
    """Master level at the clock edge that the criterion needs, from the comparator and slave."""
    if criterion == "pass_fail":
        offset = 0.0
    elif criterion == "pushout":
        # the slave must pass the output threshold by 1.1 relaxed delays: N (1 - 2^-1.1) = VDD / 2
        share = 0.5 / (1 - 2 ** -PUSHOUT)
        offset = WIDTH * math.atanh(2 * share - 1)
    else:
        # the output may move 10 % of the swing from its rail
        offset = WIDTH * math.atanh(1 - 2 * GLITCH)
    return THRESHOLD + offset if captured_high else THRESHOLD - offset


def closed_form(kind, data_rising, slew, criterion):
    """Setup or hold time of the ideal sampler, threshold to threshold, in seconds."""
    ramp = slew * 1e-9 / 0.6
    crossing = 0.5 * ramp
    captured_high = data_rising if kind == "setup" else not data_rising
    bound = master_bound(captured_high, criterion)
    # the ramp response r(u) is the master level for rising data, VDD - r(u) for falling
    level = bound if data_rising else VDD - bound
    u = time_to_reach(level, ramp)
    return u - crossing if kind == "setup" else crossing - u


@pytest.fixture(scope="module")
def sampler_results(tmp_path_factory):
    units = []
    for name in ("ideal_sampler", "ideal_sampler_still"):
        cell = load_cell(name, root=CASES)
        bench = ideal_bench("ideal_sampler.spice")
        for arc in cell.arcs:
            units += decks.constraint_units(bench, cell, arc, RELATED, DATA, load=0.0005)
    values, _, failures = run_units(units, Kit(), tmp_path_factory.mktemp("build"), use_cache=False)
    assert failures == []
    return units, values


@pytest.mark.parametrize("cell_name", ["ideal_sampler", "ideal_sampler_still"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("data_rising", [True, False])
def test_sampler_matches_closed_form(sampler_results, cell_name, kind, data_rising):
    units, values = sampler_results
    edge = "rise" if data_rising else "fall"
    second = "glitch" if cell_name.endswith("still") else "pushout"
    unit = next(u for u in units if u.cell == cell_name and f".{kind}_rising.{edge}." in u.name)
    for column, point in zip(unit.meta["columns"], values[unit.name]["points"]):
        slew = DATA[column]
        for field, criterion in (("pass_fail", "pass_fail"), ("second", second)):
            expected = closed_form(kind, data_rising, slew, criterion)
            assert point[field] == pytest.approx(expected, abs=TOLERANCE), (
                f"{cell_name} {kind} {edge} {slew} ns {criterion}: {point[field]:.4g} s, "
                f"closed form {expected:.4g} s")


def test_closed_form_tells_edges_and_kinds_apart():
    # the comparator sits at 30 % of the supply, so a swapped edge moves the result by far more than 1 ps
    for kind in ("setup", "hold"):
        rise = closed_form(kind, True, 0.5, "pass_fail")
        fall = closed_form(kind, False, 0.5, "pass_fail")
        assert abs(rise - fall) > 100e-12
    assert abs(closed_form("setup", True, 0.5, "pass_fail")
               - 2 * closed_form("setup", True, 0.5, "pass_fail")) > 10e-12
