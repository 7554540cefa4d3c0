# Boolean function tests

import pytest

from kuballast.characterize import function


@pytest.mark.parametrize("text, canonical", [
    ("!(A&B)", "!(A&B)"),
    ("!(A*B)", "!(A&B)"),
    ("(A B)'", "!(A&B)"),
    ("!(A|B)", "!(A|B)"),
    ("!(A+B)", "!(A|B)"),
    ("A&!B | C", "(A&!B)|C"),
    ("A^B", "A^B"),
    ("!A", "!A"),
    ("(A|B)&C", "(A|B)&C"),
])
def test_parse_and_print(text, canonical):
    node = function.parse(text)
    print(f"{text!r} reads as {function.to_liberty(node)!r}")
    assert function.to_liberty(node) == canonical
    assert function.to_liberty(function.parse(canonical)) == canonical


def test_truth_tables():
    nand = function.parse("!(A&B)")
    nor = function.parse("!(A+B)")
    table = [(state["A"], state["B"]) for state in function.states(["A", "B"])]
    assert table == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert [function.evaluate(nand, s) for s in function.states(["A", "B"])] == [1, 1, 1, 0]
    assert [function.evaluate(nor, s) for s in function.states(["A", "B"])] == [1, 0, 0, 0]
    assert [function.evaluate(function.parse("A^B^C"), s) for s in function.states(["A", "B", "C"])] \
        == [0, 1, 1, 0, 1, 0, 0, 1]


def test_precedence():
    node = function.parse("A|B&C")
    assert function.evaluate(node, {"A": 0, "B": 1, "C": 0}) == 0
    assert function.evaluate(node, {"A": 1, "B": 0, "C": 0}) == 1


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("!(A&B", "ends early"),
    ("A&B)", "unexpected"),
    ("A & # B", "unexpected '#'"),
    ("A &", "ends early"),
    ("()", "unexpected"),
])
def test_garbled_functions_fail(text, message):
    print(f"parsing {text!r}")
    with pytest.raises(function.FunctionError, match=message):
        function.parse(text)


def test_missing_pin_value_fails():
    with pytest.raises(function.FunctionError, match="no value for pin B"):
        function.evaluate(function.parse("A&B"), {"A": 1})


def test_when_strings():
    assert function.when({"A": 0, "B": 1}) == "!A&B"
    assert function.when({}) == ""


def test_verilog_gates():
    lines, wires = function.verilog_gates(function.parse("!(A&B)"), "Y", "Y_w")
    print("\n".join(lines))
    assert lines == ["and (Y_w0, A, B);", "not (Y, Y_w0);"]
    assert wires == ["Y_w0"]
    lines, wires = function.verilog_gates(function.parse("!(A|B)&C"), "Z", "Z_w")
    assert lines == ["or (Z_w1, A, B);", "not (Z_w0, Z_w1);", "and (Z, Z_w0, C);"]
    assert wires == ["Z_w0", "Z_w1"]
    with pytest.raises(function.FunctionError):
        function.verilog_gates(function.parse("1"), "Y", "w")
