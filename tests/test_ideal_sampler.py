import dataclasses
import math
import re

import pytest

from etalon_drift import decks
from etalon_drift.cells import load_cell
from etalon_drift.kit import Kit
from etalon_drift.runner import run_units

from helpers import CASES, ideal_bench

VDD = 1.8
TAU_MASTER = 1e3 * 10e-15          # switch on-resistance times the master capacitor
THRESHOLD = 0.54                   # comparator threshold, 30 % of the supply
WIDTH = 1e-5                       # comparator tanh width, as in both netlists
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


def sampler_run(tmp_path_factory, step):
    """Both samplers through the setup and hold decks at a given largest transient step."""
    default, decks.T_STEP = decks.T_STEP, step
    try:
        units = []
        for name in ("ideal_sampler", "ideal_sampler_still"):
            cell = load_cell(name, root=CASES)
            bench = ideal_bench("ideal_sampler.spice")
            for arc in cell.arcs:
                units += decks.constraint_units(bench, cell, arc, RELATED, DATA, load=0.0005)
    finally:
        decks.T_STEP = default
    values, _, failures = run_units(units, Kit(), tmp_path_factory.mktemp("build"), use_cache=False)
    assert failures == []
    return units, values


@pytest.fixture(scope="module")
def sampler_results(tmp_path_factory):
    return sampler_run(tmp_path_factory, decks.T_STEP)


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


# SECOND CRITERION ON THE 0.1 PS LATTICE

ROOT_TOLERANCE = 0.2e-12
FINE_STEP = 1e-12                  # largest transient step, so that the step does not hide the search's error

@pytest.fixture(scope="module")
def fine_results(tmp_path_factory):
    return sampler_run(tmp_path_factory, FINE_STEP)


@pytest.mark.parametrize("cell_name", ["ideal_sampler", "ideal_sampler_still"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("data_rising", [True, False])
@pytest.mark.parametrize("column", [0, 1], ids=["10ps_data", "500ps_data"])
def test_root_of_second_criterion_within_tenths(fine_results, cell_name, kind, data_rising, column):
    still = cell_name.endswith("still")
    units, values = fine_results
    edge = "rise" if data_rising else "fall"
    unit = next(u for u in units if u.cell == cell_name and f".{kind}_rising.{edge}." in u.name)
    point = values[unit.name]["points"][unit.meta["columns"].index(column)]
    expected = closed_form(kind, data_rising, DATA[column], "glitch" if still else "pushout")
    assert point["second"] == pytest.approx(expected, abs=ROOT_TOLERANCE), (
        f"{cell_name} {kind} {edge} {DATA[column]} ns: {point['second'] / 1e-12:.3f} ps, closed form "
        f"{expected / 1e-12:.3f} ps")


def test_closed_form_tells_edges_and_kinds_apart():
    # the comparator sits at 30 % of the supply, so a swapped edge moves the result by far more than 1 ps
    for kind in ("setup", "hold"):
        rise = closed_form(kind, True, 0.5, "pass_fail")
        fall = closed_form(kind, False, 0.5, "pass_fail")
        assert abs(rise - fall) > 100e-12
    assert abs(closed_form("setup", True, 0.5, "pass_fail")
               - 2 * closed_form("setup", True, 0.5, "pass_fail")) > 10e-12


@pytest.mark.parametrize("netlist", ["ideal_sampler.spice", "ideal_latch.spice"])
def test_closed_form_uses_the_netlist_comparator(netlist):
    text = (CASES / netlist).read_text()
    found = re.search(r"^\.param vdd=(\S+) threshold=(\S+) width=(\S+)$", text, re.M)
    assert found, f"{netlist}: no comparator parameters"
    assert [float(value) for value in found.groups()] == [VDD, THRESHOLD, WIDTH]


# IDEAL LATCH

LATCH_PORTS = ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q")
TAU_OUTPUT = 10e3 * 50e-15         # comparator to Q


def latch_pushout(data_rising, slew):
    """Setup of the ideal latch by pushout of D to Q, threshold to threshold, in seconds."""
    ramp = slew * 1e-9 / 0.6
    crossing = 0.5 * ramp
    level = THRESHOLD if data_rising else VDD - THRESHOLD
    # the comparator switches this long after D crosses, and Q follows through its RC
    lead = time_to_reach(level, ramp) - crossing
    relaxed = lead + math.log(2) * TAU_OUTPUT
    window = PUSHOUT * relaxed - lead
    share = 0.5 / (1 - math.exp(-window / TAU_OUTPUT))
    offset = WIDTH * math.atanh(2 * share - 1)
    bound = THRESHOLD + offset if data_rising else THRESHOLD - offset
    return time_to_reach(bound if data_rising else VDD - bound, ramp) - crossing


@pytest.fixture(scope="module")
def latch_results(tmp_path_factory):
    found = {}

    def results(step):
        if step not in found:
            cell = load_cell("ideal_latch", root=CASES)
            bench = dataclasses.replace(ideal_bench("ideal_latch.spice"), ports=LATCH_PORTS)
            default, decks.T_STEP = decks.T_STEP, step
            try:
                units = []
                for arc in cell.arcs:
                    units += decks.constraint_units(bench, cell, arc, RELATED, DATA, load=0.0005)
            finally:
                decks.T_STEP = default
            values, _, failures = run_units(units, Kit(), tmp_path_factory.mktemp("build"), use_cache=False)
            assert failures == []
            found[step] = units, values
        return found[step]
    return results


@pytest.mark.parametrize("step", [decks.T_STEP, 1e-12], ids=["deck_step", "1ps_step"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("data_rising", [True, False])
@pytest.mark.parametrize("column", [0, 1], ids=["10ps_data", "500ps_data"])
def test_latch_matches_closed_form(latch_results, step, kind, data_rising, column):
    # the master freezes where GATE falls through half the supply, as the sampler's does where CLK
    # rises, so pass-fail and the glitch bound share the sampler's closed form
    units, values = latch_results(step)
    edge = "rise" if data_rising else "fall"
    unit = next(u for u in units if f".{kind}_falling.{edge}." in u.name)
    point = values[unit.name]["points"][unit.meta["columns"].index(column)]
    slew = DATA[column]
    expected = {"pass_fail": closed_form(kind, data_rising, slew, "pass_fail"),
                "second": (latch_pushout(data_rising, slew) if kind == "setup"
                           else closed_form(kind, data_rising, slew, "glitch"))}
    for field in ("pass_fail", "second"):
        assert point[field] == pytest.approx(expected[field], abs=TOLERANCE), (
            f"latch {kind} {edge} {slew} ns {field}: {point[field]:.4g} s, closed form {expected[field]:.4g} s")


def test_latch_pushout_tells_edges_apart():
    assert abs(latch_pushout(True, 0.5) - latch_pushout(False, 0.5)) > 100e-12
