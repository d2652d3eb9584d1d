import itertools

import pytest

from etalon_drift.errors import InputError
from etalon_drift.logic import Function, Statetable


def table(function, names):
    return [function(dict(zip(names, values))) for values in itertools.product((0, 1), repeat=len(names))]


def test_scan_mux():
    function = Function("(D&!SCE) | (SCD&SCE)")
    assert function.names == {"D", "SCE", "SCD"}
    # rows in the order D, SCD, SCE
    assert table(function, ["D", "SCD", "SCE"]) == [0, 0, 0, 1, 1, 0, 1, 1]


def test_enable_feedback():
    function = Function("(D&DE) | (IQ&!DE)")
    assert table(function, ["D", "DE", "IQ"]) == [0, 1, 0, 0, 0, 1, 1, 1]


@pytest.mark.parametrize("text, expected", [
    ("A B", [0, 0, 0, 1]), ("A*B", [0, 0, 0, 1]), ("A+B", [0, 1, 1, 1]), ("A^B", [0, 1, 1, 0]),
    ("A'", [1, 1, 0, 0]), ("!(A|B)", [1, 0, 0, 0]), ("A|B&0", [0, 0, 1, 1]), ("1", [1, 1, 1, 1]),
])
def test_operators_and_precedence(text, expected):
    assert table(Function(text), ["A", "B"]) == expected


@pytest.mark.parametrize("text", ["(A&B", "A&", "A $ B", "", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(InputError):
        Function(text)


def test_missing_level_fails():
    with pytest.raises(InputError, match="no level for B"):
        Function("A&B")({"A": 1})


def test_clock_gate_statetable():
    statetable = Statetable("CLK GATE", "M0", "L L : - : L, L H : - : H, H - : - : N")
    assert statetable.next_state({"CLK": 0, "GATE": 1}, 0) == 1
    assert statetable.next_state({"CLK": 0, "GATE": 0}, 1) == 0
    assert statetable.next_state({"CLK": 1, "GATE": 0}, 1) == 1
    assert statetable.next_state({"CLK": 1, "GATE": 1}, 0) == 0


def test_statetable_without_a_row():
    statetable = Statetable("CLK GATE", "M0", "L L : - : L")
    assert statetable.next_state({"CLK": 1, "GATE": 1}, 0) is None


@pytest.mark.parametrize("inputs, internal, text", [
    ("CLK GATE", "M0", "L L : - "), ("CLK GATE", "M0", "L : - : L"), ("CLK GATE", "M0 M1", "L L : - : L"),
])
def test_garbled_statetable_fails(inputs, internal, text):
    with pytest.raises(InputError):
        Statetable(inputs, internal, text)


def test_unknown_statetable_symbol_fails():
    statetable = Statetable("CLK GATE", "M0", "L X : - : L")
    with pytest.raises(InputError, match="'X'"):
        statetable.next_state({"CLK": 0, "GATE": 0}, 0)
