import pytest

from etalon_drift.errors import UnitError
from etalon_drift.parse import (BATCH_END, parse_capacitance, parse_constraint, parse_delay, parse_points,
                                 without_batch_end)

WIDE = (-1e-9, 1e-9)
VDD = 1.8
EVENTS = [{"table": "cell_rise", "slew_table": "rise_transition", "rising": True},
          {"table": "cell_fall", "slew_table": "fall_transition", "rising": False}]


# CONSTRAINT LOGS

def step(point, **changes):
    fields = {"point": point, "phase": 1, "t": "1e-09", "tlast": "6e-09", "tstop": "6e-09", "window": "3.3e-10",
              "defined": 1, "undecided": 0, "pass": 1, "q": "0.31", "qend": "1.79", "settle": "0.4"}
    fields.update(changes)
    return "step " + " ".join(f"{key}={value}" for key, value in fields.items() if value is not None)


def point(index, pass_fail="-5e-11", second="-4e-11", relaxed="3e-10", start="1", **changes):
    fields = {"index": index, "pass_fail": pass_fail, "second": second, "relaxed_delay": relaxed,
              "scale": "3e-10", "start": start, "settle": "0.6"}
    fields.update(changes)
    return "point " + " ".join(f"{key}={value}" for key, value in fields.items() if value is not None)


def constraint_log(*lines):
    return "\n".join(["Circuit: * etalon-drift setup_rising", *lines, ""])


def wides(count):
    return [list(WIDE)] * count


GOOD_CONSTRAINT = constraint_log(step(0, phase=0), step(0, undecided=1), step(0), point(0, start="0"),
                                 step(1), step(1), step(1),
                                 point(1, "-6e-11", "-6e-11", "3.1e-10", start="3", scale="3.1e-10", settle="0"))


def test_constraint_good():
    points, steps = parse_constraint("unit", GOOD_CONSTRAINT, 2, wides(2))
    assert steps == 6
    assert points == [{"pass_fail": -5e-11, "second": -4e-11, "relaxed_delay": 3e-10, "scale": 3e-10,
                       "start": "wide", "settle": 0.6, "transients": 3, "reruns": 1,
                       "simulated": pytest.approx(18e-9), "windows": pytest.approx(0.99e-9)},
                      {"pass_fail": -6e-11, "second": -6e-11, "relaxed_delay": 3.1e-10, "scale": 3.1e-10,
                       "start": "column", "settle": 0.0, "transients": 3, "reruns": 0,
                       "simulated": pytest.approx(18e-9), "windows": pytest.approx(0.99e-9)}]


def test_simulated_time_sums_each_points_own_steps():
    log = constraint_log(step(0, phase=0, tlast="9e-09", tstop="9e-09", window="4e-09"), step(0), point(0),
                         step(1, tlast="7e-09", tstop="7e-09", window="1e-09"), point(1))
    points, _ = parse_constraint("unit", log, 2, wides(2))
    assert [(p["simulated"], p["windows"]) for p in points] == [(pytest.approx(15e-9), pytest.approx(4.33e-9)),
                                                                (pytest.approx(7e-9), pytest.approx(1e-9))]


def test_each_point_has_its_own_bracket():
    # the second point's bracket is narrower, so its own bracket, not the first point's, must be read
    text = constraint_log(step(0), point(0, "-4e-10", "-4e-10"), step(1), point(1, "-4e-10", "-4e-10"))
    assert len(parse_constraint("unit", text, 2, [[-5e-10, 5e-10], [-5e-10, 5e-10]])[0]) == 2
    with pytest.raises(UnitError, match="point 1 pass_fail .* outside the bracket"):
        parse_constraint("unit", text, 2, [[-5e-10, 5e-10], [-3e-10, 3e-10]])


def test_point_without_a_step_fails():
    with pytest.raises(UnitError, match="point 1 is reported without a step"):
        parse_constraint("unit", constraint_log(step(0), point(0), point(1), step(2), point(2)), 3, wides(3))


def test_no_point_and_no_step_fails():
    with pytest.raises(UnitError, match="no step was reported"):
        parse_constraint("unit", constraint_log(), 0, [])


@pytest.mark.parametrize("pass_fail, second", [
    ("-9.99e-10", "-9.99e-10"),
    ("9.99e-10", "9.99e-10"),
    ("2e-10", "1.99e-10"),
], ids=["inside low end", "inside high end", "second exactly 1 ps below"])
def test_constraint_edges_pass(pass_fail, second):
    points, _ = parse_constraint("unit", constraint_log(step(0), point(0, pass_fail, second)), 1, wides(1))
    assert points[0]["pass_fail"] == float(pass_fail)


@pytest.mark.parametrize("pass_fail, second, words", [
    ("-1.001e-09", "-1.001e-09", "pass_fail .* outside the bracket"),
    ("1.001e-09", "1.001e-09", "pass_fail .* outside the bracket"),
    ("-1e-09", "-1.0005e-09", "second .* outside the bracket"),
    ("9e-10", "1.001e-09", "second .* outside the bracket"),
    ("2e-10", "1.989e-10", "below pass-fail"),
    ("abc", "-4e-11", "'abc' is not a number"),
    ("nan", "-4e-11", "not finite"),
], ids=["pass-fail past low end", "pass-fail past high end", "second past low end",
        "second past high end", "second 1.1 ps below", "not a number", "nan"])
def test_constraint_point_fails(pass_fail, second, words):
    with pytest.raises(UnitError, match=words):
        parse_constraint("unit", constraint_log(step(0), point(0, pass_fail, second)), 1, wides(1))


@pytest.mark.parametrize("lines, words", [
    ([step(0), point(0)], "no result for point 1"),
    ([step(0), point(0), step(1), point(1), point(1)], "point 1 reported where point 2 was due"),
    ([step(0), point(0), step(1), point(1), step(2), point(2)], "a step of point 2 past the deck's last point 1"),
    ([point(0), point(1)], "point 0 is reported without a step"),
    ([step(0, defined=0), point(0), step(1), point(1)], "undefined"),
    ([step(0, tlast="5.999993e-09"), point(0), step(1), point(1)], "short of"),
    ([step(0, qend=None), point(0), step(1), point(1)], "qend missing"),
    ([step(0, t="x"), point(0), step(1), point(1)], "'x' is not a number"),
    ([step(0), point(0, relaxed_delay=None), step(1), point(1)], "relaxed_delay missing"),
    ([step(0), point(0, start=None), step(1), point(1)], "start missing"),
    ([step(0, q=None), point(0), step(1), point(1)], "q missing"),
    ([step(0, q="nan"), point(0), step(1), point(1)], "q is not finite"),
    ([step(0, undecided=2), point(0), step(1), point(1)], "undecided='2' is neither 0 nor 1"),
    (["Error: no such vector qend", step(0), point(0), step(1), point(1)], "ngspice reported"),
    (["simulation aborted", step(0), point(0), step(1), point(1)], "ngspice reported"),
    (["measure delay_relaxed failed", step(0), point(0), step(1), point(1)], "ngspice reported"),
    (["error point=0 relaxed end t=1e-09 fails", step(1), point(1)], "ngspice reported"),
    (["doAnalyses: TRAN:  Timestep too small", step(0), point(0), step(1), point(1)], "ngspice reported"),
    ([step(0), point(0), step(1), point(1), "doAnalyses: TRAN:  Timestep too small"], "ngspice reported"),
], ids=["point missing", "point twice", "extra point", "no step", "undefined", "short step",
        "step field missing", "step not a number", "point field missing", "start missing",
        "quantity missing", "quantity not finite", "undecided flag 2", "error", "aborted",
        "failed", "template error", "timestep too small", "error after the last point"])
def test_constraint_log_fails(lines, words):
    with pytest.raises(UnitError, match=words):
        parse_constraint("unit", constraint_log(*lines), 2, wides(2))


def test_constraint_step_rounding_passes():
    # 5 fs short of 6 ns is within the 1e-6 share allowed for a printed stop time
    points, _ = parse_constraint("unit", constraint_log(step(0, tlast="5.999995e-09"), point(0)), 1, wides(1))
    assert len(points) == 1


# POINTS UP TO A FAILURE

@pytest.mark.parametrize("failing, words", [
    (step(1, defined=0), "a measurement is undefined"),
    (step(1, tlast="5e-09"), "short of"),
    ("error point=1 output undecided at the end of the long window t=1e-09", "ngspice reported: error point=1"),
], ids=["undefined step", "short step", "undecided in the long window"])
def test_a_failure_keeps_the_points_before_it(failing, words):
    text = constraint_log(step(0), step(0), point(0), step(1), failing, step(1), point(1), step(2), point(2))
    points, steps, error = parse_points("unit", text, 3, wides(3))
    assert [found["pass_fail"] for found in points] == [-5e-11]
    assert points[0]["transients"] == 2
    assert steps == 3
    assert error is not None and words in error
    with pytest.raises(UnitError, match=words):
        parse_constraint("unit", text, 3, wides(3))


def test_a_failure_in_the_first_point_keeps_nothing():
    text = constraint_log(step(0), "error point=0 relaxed run t=1e-09 fails", step(1), point(1))
    points, steps, error = parse_points("unit", text, 2, wides(2))
    assert points == [] and steps == 1
    assert "error point=0 relaxed run" in error


def test_every_point_through_gives_no_failure():
    points, steps, error = parse_points("unit", GOOD_CONSTRAINT, 2, wides(2))
    assert error is None and steps == 6 and len(points) == 2


@pytest.mark.parametrize("lines, words", [
    ([step(0), step(1), point(0), point(1)], "a step of point 1 while point 0 is open"),
    ([step(0), point(0), step(2), point(1)], "a step of point 2 past the deck's last point 1"),
    ([step(0), point(0), step(1), point(1), step(0)], "a step of point 0 while point 2 is open"),
], ids=["next point early", "a point skipped", "earlier point after the last"])
def test_a_step_out_of_its_point_fails(lines, words):
    points, _, error = parse_points("unit", constraint_log(*lines), 2, wides(2))
    assert error is not None and words in error
    with pytest.raises(UnitError, match=words):
        parse_constraint("unit", constraint_log(*lines), 2, wides(2))


@pytest.mark.parametrize("lines, words", [
    ([step(0), point(1)], "point 1 reported where point 0 was due"),
    ([step(0), point(0), step(1), point(2)], "point 2 reported where point 1 was due"),
    ([step(0), point(0), step(1), point(0)], "point 0 reported where point 1 was due"),
], ids=["second point first", "a point skipped", "first point again"])
def test_a_point_out_of_order_fails(lines, words):
    with pytest.raises(UnitError, match=words):
        parse_constraint("unit", constraint_log(*lines), 3, wides(3))


def test_a_step_past_the_last_point_fails():
    with pytest.raises(UnitError, match="point 2"):
        parse_constraint("unit", constraint_log(step(0), point(0), step(1), point(1), step(2)), 2, wides(2))


@pytest.mark.parametrize("lines, words", [
    ([step(0, settle=None), point(0)], "settle missing"),
    ([step(0, window=None), point(0)], "window missing"),
    ([step(0, undecided=None), point(0)], "undecided missing"),
    ([step(0), point(0, settle=None)], "settle missing"),
    ([step(0), point(0, scale=None)], "scale missing"),
    ([step(0, window="")], "window missing"),
], ids=["step settle", "step window", "step undecided", "point settle", "point scale", "step window empty"])
def test_a_missing_new_field_fails(lines, words):
    with pytest.raises(UnitError, match=words):
        parse_constraint("unit", constraint_log(*lines), 1, wides(1))


@pytest.mark.parametrize("changes, words", [
    ({"settle": "-0.001"}, "settling -0.001 is negative"),
    ({"settle": "-1e-09"}, "settling -1e-09 is negative"),
    ({"scale": "0"}, "window scale 0 s is not positive"),
    ({"scale": "-1e-12"}, "window scale -1e-12 s is not positive"),
    ({"settle": "inf"}, "settle is not finite"),
], ids=["settle -0.001", "settle -1e-9", "zero scale", "negative scale", "settle infinite"])
def test_garbled_settle_or_scale_fails(changes, words):
    with pytest.raises(UnitError, match=words):
        parse_constraint("unit", constraint_log(step(0), point(0, **changes)), 1, wides(1))


@pytest.mark.parametrize("changes", [{"settle": "0"}, {"scale": "1e-15"}], ids=["settle 0", "scale 1 fs"])
def test_settle_and_scale_at_their_limits_pass(changes):
    points, _ = parse_constraint("unit", constraint_log(step(0), point(0, **changes)), 1, wides(1))
    assert points[0][next(iter(changes))] == float(next(iter(changes.values())))


# DELAY LOGS

def delay_line(index, **changes):
    fields = {"index": index, "tlast": "8e-09", "tstop": "8e-09",
              "cell_rise": "3e-10", "rise_transition": "6e-11", "cell_rise_start": "0.001",
              "cell_rise_settled": "1.799",
              "cell_fall": "3.2e-10", "fall_transition": "5e-11", "cell_fall_start": "1.799",
              "cell_fall_settled": "0.001"}
    fields.update(changes)
    return "point " + " ".join(f"{key}={value}" for key, value in fields.items() if value is not None)


def delay_log(*lines):
    return "\n".join(["Circuit: * etalon-drift delay", *lines, ""])


def test_delay_good():
    text = delay_log(delay_line(0), delay_line(1, cell_rise="4e-10"))
    points = parse_delay("unit", text, 2, EVENTS, VDD)
    assert [point["cell_rise"] for point in points] == [3e-10, 4e-10]
    assert points[0] == {"cell_rise": 3e-10, "rise_transition": 6e-11, "cell_fall": 3.2e-10,
                         "fall_transition": 5e-11}


@pytest.mark.parametrize("changes", [
    {"cell_rise_start": "0.179"},
    {"cell_rise_start": "-0.179"},
    {"cell_fall_start": "1.621"},
    {"cell_rise_settled": "1.621"},
    {"cell_fall_settled": "0.179"},
], ids=["rise start high", "rise start low", "fall start", "rise settled", "fall settled"])
def test_delay_level_just_inside_passes(changes):
    assert parse_delay("unit", delay_log(delay_line(0, **changes)), 1, EVENTS, VDD)


@pytest.mark.parametrize("changes, words", [
    ({"cell_rise": "abc"}, "'abc' is not a number"),
    ({"cell_rise": "0"}, "cell_rise .* not positive"),
    ({"cell_fall": "-1e-12"}, "cell_fall .* not positive"),
    ({"rise_transition": "0"}, "rise_transition .* not positive"),
    ({"fall_transition": "-1e-12"}, "fall_transition .* not positive"),
    ({"cell_rise_start": "0.181"}, "starts at"),
    ({"cell_rise_start": "-0.181"}, "starts at"),
    ({"cell_fall_start": "1.619"}, "starts at"),
    ({"cell_rise_settled": "1.619"}, "not settled"),
    ({"cell_fall_settled": "0.181"}, "not settled"),
    ({"tlast": "7.9e-09"}, "short of"),
    ({"cell_fall_settled": None}, "cell_fall_settled missing"),
], ids=["not a number", "zero delay", "negative delay", "zero transition", "negative transition",
        "rise start high", "rise start low", "fall start", "rise not settled", "fall not settled",
        "short step", "field missing"])
def test_delay_point_fails(changes, words):
    with pytest.raises(UnitError, match=words):
        parse_delay("unit", delay_log(delay_line(0, **changes)), 1, EVENTS, VDD)


@pytest.mark.parametrize("lines, words", [
    ([delay_line(0)], "no result for point 1"),
    ([delay_line(0), delay_line(1), delay_line(1)], "point 1 reported twice"),
    ([delay_line(0), delay_line(1), delay_line(2)], "unexpected point 2"),
    ([delay_line(0), "Error: measure cell_fall failed", delay_line(1)], "ngspice reported"),
], ids=["point missing", "point twice", "extra point", "error"])
def test_delay_log_fails(lines, words):
    with pytest.raises(UnitError, match=words):
        parse_delay("unit", delay_log(*lines), 2, EVENTS, VDD)


# CAPACITANCE LOGS

def capacitance_line(pin="D", first="rise", charge_first="-3.6e-15", second="fall", charge_second="3.42e-15",
                     tlast="2e-08"):
    return (f"capacitance pin={pin} tlast={tlast} tstop=2e-08 first={first} charge_first={charge_first} "
            f"second={second} charge_second={charge_second}")


def test_capacitance_rise_first():
    result = parse_capacitance("unit", capacitance_line(), "D", VDD)
    assert result["rise_capacitance"] == pytest.approx(3.6e-15 / 1.8, rel=1e-12)
    assert result["fall_capacitance"] == pytest.approx(1.9e-15, rel=1e-12)


def test_capacitance_fall_first():
    # a pin at rest high (RESET_B) falls first, so the signs swap places
    text = capacitance_line("RESET_B", "fall", "3.6e-15", "rise", "-3.42e-15")
    result = parse_capacitance("unit", text, "RESET_B", VDD)
    assert result == pytest.approx({"fall_capacitance": 2e-15, "rise_capacitance": 1.9e-15}, rel=1e-12)


@pytest.mark.parametrize("text, words", [
    ("capacitance pin=D tlast=2e-08 tstop=2e-08 first=rise", "charge_first, second, charge_second missing"),
    (capacitance_line(charge_first="-3.6e-15.2"), "not a number"),
    ("Circuit: * etalon-drift input capacitance", "no capacitance line"),
    (capacitance_line() + "\n" + capacitance_line(), "reported twice"),
    (capacitance_line(pin="CLK"), "names pin CLK, expected D"),
    (capacitance_line(first="up"), "'up' is neither rise nor fall"),
    (capacitance_line(second="rise", charge_second="-3.42e-15"), "one rising and one falling"),
    (capacitance_line(charge_first="3.6e-15"), "rise ramp drew"),
    (capacitance_line(charge_second="-3.42e-15"), "fall ramp drew"),
    (capacitance_line(charge_first="0"), "rise ramp drew"),
    (capacitance_line(tlast="1.9e-08"), "short of"),
    (capacitance_line() + "\nmeasure charge_first failed", "ngspice reported"),
], ids=["garbled", "charge not a number", "missing", "twice", "wrong pin", "neither edge", "two rises",
        "rise charge positive", "fall charge negative", "zero charge", "short step", "failed"])
def test_capacitance_fails(text, words):
    with pytest.raises(UnitError, match=words):
        parse_capacitance("unit", text, "D", VDD)


# CHECKS ADDED AFTER THE FIRST ROUND OF TESTS

@pytest.mark.parametrize("text, words", [
    (constraint_log(step(0), point("0.7")), "not a point number"),
    (constraint_log(step("0.7"), point(0)), "not a point number"),
    (constraint_log(step(0, **{"pass": 7}), point(0)), "neither 0 nor 1"),
    (constraint_log(step(0), point(0, start="4")), "start '4' is not one of"),
    (constraint_log(step(0), point(0, start="-1")), "start '-1' is not one of"),
    (constraint_log(step(0), point(0, start="1.5")), "start '1.5' is not one of"),
    (constraint_log(step(0), point(0, relaxed="0")), "relaxed delay .* not positive"),
    (constraint_log(step(0), point(0, relaxed="-1e-12")), "relaxed delay .* not positive"),
], ids=["fractional index", "fractional step point", "pass flag 7", "start 4", "start -1", "start 1.5", "zero relaxed delay",
        "negative relaxed delay"])
def test_constraint_garbled_fields_fail(text, words):
    with pytest.raises(UnitError, match=words):
        parse_constraint("unit", text, 1, wides(1))


def test_still_arc_has_no_relaxed_delay():
    points, _ = parse_constraint("unit", constraint_log(step(0), point(0, relaxed="0")), 1, wides(1), edge=False)
    assert points[0]["relaxed_delay"] == 0


def test_capacitance_needs_a_swing():
    line = ("capacitance pin=CLK tlast=4e-09 tstop=4e-09 first=rise charge_first=-2e-15 "
            "second=fall charge_second=2e-15")
    with pytest.raises(UnitError, match="swing"):
        parse_capacitance("unit", line, "CLK", 0.0)


# ABORTS AT THE STOP TIME

ABORT = 'doAnalyses: TRAN:  Timestep too small; time = {at}, timestep = {step}: trouble with node "vd#branch"'


def aborted_log(at="6e-09", zero_step="0", aborted=True, tlast="6e-09", after=True):
    lines = [step(0, phase=0), " Reference value :  5.9e-09" + ABORT.format(at=at, step=zero_step), ""]
    lines += ["tran simulation(s) aborted"] if aborted else []
    lines += ["qend                =  1.79e+00"]
    lines += [step(0, tlast=tlast), step(0), point(0, start="0")] if after else []
    return constraint_log(*lines)


@pytest.mark.parametrize("zero_step", ["0", "1.25e-23", "1e-20"])
def test_an_abort_at_the_stop_time_with_a_step_of_zero_is_dropped(zero_step):
    points, steps = parse_constraint("unit", aborted_log(zero_step=zero_step), 1, wides(1))
    assert steps == 3 and points[0]["transients"] == 3


@pytest.mark.parametrize("changes, words", [
    ({"at": "5.99e-09"}, "Timestep too small"),
    ({"at": "6.01e-09"}, "Timestep too small"),
    ({"zero_step": "1.25e-16"}, "Timestep too small"),
    ({"zero_step": "1.1e-20"}, "Timestep too small"),
    ({"aborted": False}, "Timestep too small"),
    ({"tlast": "5.98e-09"}, "Timestep too small"),
    ({"after": False}, "Timestep too small"),
], ids=["before the stop time", "past the stop time", "a step above zero", "a step just past the limit",
        "no aborted line", "short of the stop",
        "no step after it"])
def test_every_other_abort_fails(changes, words):
    with pytest.raises(UnitError, match=words):
        parse_constraint("unit", aborted_log(**changes), 1, wides(1))


def test_a_delay_log_drops_the_same_abort():
    line = ("point index=0 tlast=8e-09 tstop=8e-09 cell_rise=1e-10 rise_transition=5e-11 cell_rise_start=0 "
            "cell_rise_settled=1.8 cell_fall=1e-10 fall_transition=5e-11 cell_fall_start=1.8 cell_fall_settled=0")
    good = "\n".join([ABORT.format(at="8e-09", step="0"), "", "tran simulation(s) aborted", line])
    assert len(parse_delay("unit", good, 1, EVENTS, VDD)) == 1
    with pytest.raises(UnitError, match="Timestep too small"):
        parse_delay("unit", good.replace("time = 8e-09", "time = 7e-09"), 1, EVENTS, VDD)


# ABORTS THAT THE DECK RAN AGAIN

def retried_log(retry=True, tlast="3.575e-09", second_retry=False, aborted=True, point_of_retry=0):
    abort = " Reference value :  3.1e-10" + ABORT.format(at="3.575e-09", step="1.25e-23")
    lines = [step(0, phase=0), step(0), abort, ""]
    lines += ["tran simulation(s) aborted"] if aborted else []
    if retry:
        lines.append(f"retry point={point_of_retry} phase=1 t=1e-09 tlast={tlast} tstop=6e-09")
    if second_retry:
        lines += [abort, "tran simulation(s) aborted", "retry point=0 phase=1 t=1e-09 tlast=4e-09 tstop=6e-09"]
    lines += [step(0), point(0, start="0")]
    return constraint_log(*lines)


def test_an_abort_that_the_deck_ran_again_is_dropped_and_counted():
    points, steps = parse_constraint("unit", retried_log(), 1, wides(1))
    assert steps == 3 and points[0]["retries"] == 1
    points, _ = parse_constraint("unit", GOOD_CONSTRAINT, 2, wides(2))
    assert "retries" not in points[0]


@pytest.mark.parametrize("changes, words", [
    ({"retry": False}, "Timestep too small"),
    ({"aborted": False}, "Timestep too small"),
    ({"tlast": "6e-09"}, "reached its stop time"),
    ({"second_retry": True}, "second retry"),
    ({"point_of_retry": 1}, "retry of point 1 while point 0 is open"),
], ids=["no retry", "no aborted line", "retry of a whole transient", "two retries of one transient",
        "retry of another point"])
def test_a_retry_out_of_place_fails(changes, words):
    with pytest.raises(UnitError, match=words):
        parse_constraint("unit", retried_log(**changes), 1, wides(1))


def delay_retried_log(retry=True, tlast="3.755e-09", second_abort=False, aborted=True, point_of_retry=1):
    abort = ABORT.format(at="3.755e-09", step="1.25e-23")
    lines = [delay_line(0), abort, ""]
    lines += ["tran simulation(s) aborted"] if aborted else []
    if retry:
        lines.append(f"retry point={point_of_retry} tlast={tlast} tstop=8e-09")
    if second_abort:
        lines += [abort, "tran simulation(s) aborted"]
    lines.append(delay_line(1, cell_rise="4e-10"))
    return delay_log(*lines)


def test_a_delay_abort_that_the_deck_ran_again_is_dropped():
    points = parse_delay("unit", delay_retried_log(), 2, EVENTS, VDD)
    assert [point["cell_rise"] for point in points] == [3e-10, 4e-10]


@pytest.mark.parametrize("changes, words", [
    ({"retry": False}, "Timestep too small"),
    ({"aborted": False}, "Timestep too small"),
    ({"tlast": "8e-09"}, "reached its stop time"),
    ({"second_abort": True}, "Timestep too small"),
    ({"point_of_retry": 0}, "retry of point 0 while point 1 is open"),
    ({"point_of_retry": 2}, "retry of point 2 while point 1 is open"),
], ids=["no retry", "no aborted line", "retry of a whole transient", "abort of the retry", "retry of a done point",
        "retry of a later point"])
def test_a_delay_retry_out_of_place_fails(changes, words):
    with pytest.raises(UnitError, match=words):
        parse_delay("unit", delay_retried_log(**changes), 2, EVENTS, VDD)


# SIMULATED TIME SPLIT

def test_simulated_split_against_a_hand_count():
    from etalon_drift.characterize import simulated_split
    # two transients of 15 ns and 7 ns, lead-in 1.92 ns each, windows 4 ns and 1 ns
    split = simulated_split({"transients": 2, "simulated": 22e-9, "windows": 5e-9}, 1.92e-9)
    assert split == {"points": 1, "transients": 2, "lead_in": pytest.approx(3.84),
                     "ramps": pytest.approx(22 - 3.84 - 5), "window": pytest.approx(5.0)}


def test_simulated_split_refuses_time_shorter_than_its_parts():
    from etalon_drift.characterize import simulated_split
    from etalon_drift.errors import InputError
    with pytest.raises(InputError, match="shorter than its lead-in"):
        simulated_split({"transients": 2, "simulated": 8e-9, "windows": 5e-9}, 1.92e-9)


# THE BATCH-MODE COMPLAINT AFTER A LAST TRANSIENT THAT ABORTED AT ITS STOP TIME

def batch_ended(log):
    return log + "\n".join(BATCH_END) + "\n"


def test_a_last_stop_abort_takes_the_batch_end_off():
    log = aborted_log(zero_step="1.25e-23")
    kept = without_batch_end(batch_ended(log))
    assert kept is not None and "no simulations run" not in kept
    points, steps = parse_constraint("unit", kept, 1, wides(1))
    assert steps == 3 and points[0]["transients"] == 3


@pytest.mark.parametrize("log", [
    constraint_log(step(0), point(0)),
    aborted_log(at="5.99e-09"),
    aborted_log(zero_step="1.25e-16"),
    aborted_log() + constraint_log(" Reference value :  3.1e-10" + ABORT.format(at="3.575e-09", step="1.25e-23"),
                                   "tran simulation(s) aborted", step(0), point(0)),
], ids=["no abort", "an abort before the stop time", "a step above the limit", "a later abort mid-run"])
def test_every_other_batch_end_stays(log):
    assert without_batch_end(batch_ended(log)) is None


def test_a_batch_end_inside_the_log_stays():
    assert without_batch_end(batch_ended(aborted_log()) + "step point=0\n") is None
