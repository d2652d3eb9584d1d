import math

import pytest

from etalon_drift import decks, parse
from etalon_drift.cache import Cache
from etalon_drift.cells import load_cell
from etalon_drift.errors import InputError
from etalon_drift.runner import point_key, run_deck, run_units, spiceinit_text

from helpers import CASES, ideal_bench

PS = 1e-12
RELATED = [0.01]                   # ns
DATA = [0.01, 0.5]                 # ns
LOAD = 0.0005                      # pF
VDD = 1.8
SLAVE_RC = 1e3 * 20e-15            # slave switch on-resistance times its capacitor
MARGIN = 1.25                      # rule's multiple over the largest settle at the long window
SHORT_MULTIPLE = 5.0               # the slave settles to 90 % within 3.3 relaxed delays
LATE_CASES = [("ideal_sampler", True), ("ideal_sampler", False),
              ("ideal_sampler_still", True), ("ideal_sampler_still", False)]


def case_id(case):
    cell_name, rising = case
    return f"{'still' if cell_name.endswith('still') else 'edge'}-{'rise' if rising else 'fall'}"


def setup_unit(netlist, cell_name="ideal_sampler", rising=True):
    cell = load_cell(cell_name, root=CASES)
    arc = next(arc for arc in cell.arcs if arc.timing_type == "setup_rising")
    table = decks.constraint_table(ideal_bench(netlist), cell, arc, RELATED, DATA, LOAD, rising, None, arc.state)
    return decks.table_unit(table, table.points, "all", decks.predictions(table, table.points, {}))


def run(unit, folder, kit):
    text = run_deck(unit, folder, spiceinit_text(kit))
    points, _, error = parse.parse_points(unit.name, text, len(unit.meta["points"]), unit.meta["wide"],
                                          edge=unit.meta["criterion"] == "pushout")
    return text, points, error


def step_lines(text):
    return [dict(parse.FIELD.findall(line)) for line in text.splitlines() if line.startswith("step ")]


def judged(text, index):
    """Last judgement of each pass-fail lattice point of one point's search, by lattice count."""
    found = {}
    for step in step_lines(text):
        if int(step["point"]) == index and int(step["phase"]) < 4:
            found[round(float(step["t"]) / PS)] = step
    return found


def bracket(point):
    low = round(point["pass_fail"] / PS - 0.5)
    return low, low + 1


# LATE FLIP

def late_cases(kit, folder, multiple):
    found = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(decks, "SETTLE_MULTIPLE", {"ideal": multiple})
        for case in LATE_CASES:
            unit = setup_unit("ideal_sampler_late.spice", *case)
            text, points, error = run(unit, folder / case_id(case), kit)
            assert error is None, f"{case_id(case)} at multiple {multiple}: {error}"
            found[case] = text, points
    return found


@pytest.fixture(scope="module")
def late_runs(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("late")
    long = late_cases(kit, folder / "long", 0)
    largest = max(point["settle"] for _, points in long.values() for point in points)
    multiple = MARGIN * largest
    return {"long": long, "rule": late_cases(kit, folder / "rule", multiple),
            "short": late_cases(kit, folder / "short", SHORT_MULTIPLE), "largest": largest, "multiple": multiple}


def test_late_flip_settles_many_relaxed_delays(late_runs):
    for case, (_, points) in late_runs["long"].items():
        for point in points:
            # the relaxed delay is the slave's own RC, because the comparator switches with the clock
            assert point["scale"] == pytest.approx(math.log(2) * SLAVE_RC, abs=0.5 * PS), case_id(case)
            assert point["reruns"] == 0
    largest = late_runs["largest"]
    scale = late_runs["long"][LATE_CASES[0]][1][0]["scale"]
    assert largest > 50, f"largest settle {largest:.4g} relaxed delays"
    assert 500 * PS < largest * scale < decks.WINDOW_LONG
    assert late_runs["multiple"] > SHORT_MULTIPLE * 10


def test_point_settle_is_the_largest_of_its_judged_steps(late_runs):
    # the root search steps nearer the capture time than the pass-fail bracket, so its steps count too
    beyond_bracket = 0
    for case, (text, points) in late_runs["long"].items():
        for index, point in enumerate(points):
            steps = [step for step in step_lines(text)
                     if int(step["point"]) == index and int(step["phase"]) > 0 and step["undecided"] == "0"]
            assert point["settle"] == max(float(step["settle"]) for step in steps), f"{case_id(case)} point {index}"
            low, high = bracket(point)
            ends = judged(text, index)
            assert (ends[low]["pass"], ends[high]["pass"]) == ("0", "1"), f"{case_id(case)} point {index}"
            beyond_bracket += point["settle"] > max(float(ends[low]["settle"]), float(ends[high]["settle"]))
    assert beyond_bracket > 0


@pytest.mark.parametrize("case", [pytest.param(case, id=case_id(case)) for case in LATE_CASES])
def test_window_from_largest_settle_matches_long_window(late_runs, case):
    long, rule = late_runs["long"][case][1], late_runs["rule"][case][1]
    for index, (expected, found) in enumerate(zip(long, rule)):
        for field in ("pass_fail", "second"):
            assert found[field] == expected[field], (
                f"point {index} {field}: {found[field] / PS:.6g} ps at {late_runs['multiple']:.4g} relaxed delays, "
                f"{expected[field] / PS:.6g} ps at 4 ns")


@pytest.mark.parametrize("cell_name", ["ideal_sampler", "ideal_sampler_still"], ids=["edge", "still"])
def test_short_window_passes_a_late_flip_the_long_window_fails(late_runs, cell_name):
    assert decks.PUSHOUT_RATIO <= SHORT_MULTIPLE
    differing = 0
    for rising in (True, False):
        long, short = late_runs["long"][(cell_name, rising)][1], late_runs["short"][(cell_name, rising)][1]
        differing += sum(found["pass_fail"] != expected["pass_fail"] for expected, found in zip(long, short))
    assert differing > 0

    # rising data: the long window fails every lattice point up to its own lower end, and the short
    # window passes one of them before Q flips low
    long, short = late_runs["long"][(cell_name, True)][1], late_runs["short"][(cell_name, True)][1]
    passed_early = [index for index, (expected, found) in enumerate(zip(long, short))
                    if bracket(found)[1] <= bracket(expected)[0]]
    assert passed_early, [(found["pass_fail"], expected["pass_fail"]) for expected, found in zip(long, short)]


# UNDECIDED OUTPUT

@pytest.fixture(scope="module")
def tail_long(kit, tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(decks, "SETTLE_MULTIPLE", {"ideal": 0})
        unit = setup_unit("ideal_sampler_tail.spice")
    text, points, error = run(unit, tmp_path_factory.mktemp("tail") / "long", kit)
    assert error is None, error
    return text, points


@pytest.mark.parametrize("multiple", [decks.PUSHOUT_RATIO, 3.0], ids=["pushout_ratio", "three"])
def test_output_between_thresholds_reruns_with_the_long_window(kit, tmp_path, monkeypatch, tail_long, multiple):
    monkeypatch.setattr(decks, "SETTLE_MULTIPLE", {"ideal": multiple})
    unit = setup_unit("ideal_sampler_tail.spice")
    text, points, error = run(unit, tmp_path / "run", kit)
    assert error is None, error

    steps = step_lines(text)
    undecided = {}
    for step, following in zip(steps, steps[1:]):
        if step["undecided"] != "1":
            continue
        assert float(step["window"]) < decks.WINDOW_LONG
        assert decks.DECIDED_SHARE * VDD < float(step["qend"]) < (1 - decks.DECIDED_SHARE) * VDD
        assert (following["point"], following["t"]) == (step["point"], step["t"])
        assert float(following["window"]) == decks.WINDOW_LONG and following["undecided"] == "0"
        undecided[int(step["point"])] = undecided.get(int(step["point"]), 0) + 1
    assert steps[-1]["undecided"] == "0"
    assert undecided.get(0, 0) > 0
    assert [point["reruns"] for point in points] == [undecided.get(index, 0) for index in range(len(points))]

    for index, (expected, found) in enumerate(zip(tail_long[1], points)):
        for field in ("pass_fail", "second"):
            assert found[field] == expected[field], f"point {index} {field}"


@pytest.mark.parametrize("netlist, steps_before", [
    ("ideal_sampler_linear.spice", 3),
    ("ideal_sampler_half.spice", 0),
], ids=["held master level, after a rerun", "middle half of the supply, at the relaxed run"])
def test_output_undecided_at_the_long_window_fails(kit, tmp_path, monkeypatch, netlist, steps_before):
    monkeypatch.setattr(decks, "SETTLE_MULTIPLE", {"ideal": 3.0})
    unit = setup_unit(netlist)
    values, keys, failures = run_units([unit], kit, tmp_path)
    assert values == {} and len(failures) == 1
    assert "error point=0 output undecided at the end of the long window" in failures[0]
    cache = Cache(tmp_path / "cache")
    for point in unit.meta["points"]:
        assert cache.get(keys[point.name]) is None, point.name

    # the linear sampler's first bisection step leaves Q at 16 % of the swing, which a rerun keeps
    text = (tmp_path / "failed" / unit.name / "ngspice.log").read_text()
    steps = step_lines(text)
    assert len(steps) == steps_before + 1
    last = steps[-1]
    assert float(last["window"]) == decks.WINDOW_LONG and last["undecided"] == "1"
    if steps_before:
        rerun = steps[-2]
        assert rerun["undecided"] == "1" and float(rerun["window"]) < decks.WINDOW_LONG
        assert rerun["t"] == last["t"]
    assert "\npoint " not in text


# MULTIPLE

def test_multiple_at_the_pushout_ratio_is_accepted_and_below_it_fails(monkeypatch):
    config = ideal_bench("ideal_sampler.spice").config
    monkeypatch.setattr(decks, "SETTLE_MULTIPLE", {"ideal": decks.PUSHOUT_RATIO})
    assert decks.window_multiple(config) == decks.PUSHOUT_RATIO
    assert f"let multiple = {decks.spice_number(decks.PUSHOUT_RATIO)}\n" in setup_unit("ideal_sampler.spice").deck

    monkeypatch.setattr(decks, "SETTLE_MULTIPLE", {"ideal": math.nextafter(decks.PUSHOUT_RATIO, 0)})
    with pytest.raises(InputError):
        decks.window_multiple(config)
    with pytest.raises(InputError):
        setup_unit("ideal_sampler.spice")

    monkeypatch.setattr(decks, "SETTLE_MULTIPLE", {"other": 3.0})
    assert decks.window_multiple(config) == 0


@pytest.mark.parametrize("value", [math.nan, math.inf, "3", None, True], ids=["nan", "inf", "string", "none", "bool"])
def test_garbled_multiple_fails(monkeypatch, value):
    monkeypatch.setattr(decks, "SETTLE_MULTIPLE", {"ideal": value})
    with pytest.raises(InputError):
        decks.window_multiple(ideal_bench("ideal_sampler.spice").config)


def test_multiple_is_in_every_point_key(monkeypatch):
    found = []
    for multiple in (0, decks.PUSHOUT_RATIO, 3.0):
        monkeypatch.setattr(decks, "SETTLE_MULTIPLE", {"ideal": multiple})
        unit = setup_unit("ideal_sampler.spice")
        found.append([point_key(unit, point, "ngspice-45", "") for point in unit.meta["points"]])
    assert len({key for keys in found for key in keys}) == len(found) * len(DATA)
