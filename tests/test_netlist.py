# ------------------------------------------------------------------------------
# test_netlist.py    shared reader of SPICE netlists
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from hokvane import netlist
from hokvane.netlist import NetlistError

CASES = Path(__file__).resolve().parent / "cases" / "netlist"


def lines(case):
    return (CASES / case).read_text().splitlines()

# ------------------------------------------------------------------------------
# Statements
# ------------------------------------------------------------------------------

def test_continuations_join_over_a_comment_and_an_indent():
    found = netlist.statements(lines("deck.spice"))
    device = found[1]
    assert device.number == 3
    assert device.words == ["X0", "D__1", "G", "VSS", "VSS", "sg13_lv_nmos",
                            "ad=0.19p", "pd=1.38u", "as=0.19p", "ps=1.38u"]
    assert [statement.number for statement in found] == [2, 3, 7, 9, 10, 11, 12, 13]


def test_comments_are_statements_only_when_asked():
    assert not any(statement.comment for statement in netlist.statements(lines("deck.spice")))
    found = netlist.statements(lines("deck.spice"), comments=True)
    assert [statement.number for statement in found if statement.comment] == [1, 8]


def test_every_line_stays_in_its_place():
    found = netlist.statements(lines("deck.spice"), comments=True)
    assert [line for statement in found for line in statement.lines] == lines("deck.spice")
    assert len(found[2].lines) == 4


def test_keyword_and_kind():
    found = netlist.statements(lines("deck.spice"))
    assert [statement.keyword for statement in found] == [
        ".subckt", "", "", "", ".ends", ".subckt", "", ".ends"]
    assert [statement.kind for statement in found] == [".", "x", "c", "r", ".", ".", "x", "."]


def test_lines_numbered_from_a_given_first():
    found = netlist.statements(lines("deck.spice")[1:], first=2)
    assert found[1].number == 3


@pytest.mark.parametrize("text, number", [
    (["+ ad=1p"], 1),
    (["* title", "", "  + ad=1p"], 3),
])
def test_a_continuation_without_a_statement_fails(text, number):
    with pytest.raises(NetlistError, match="continuation without a statement") as error:
        netlist.statements(text)
    assert error.value.number == number


def test_instance_target():
    assert netlist.instance_target(["x1", "IN", "OUT", "leaf", "w=1u"]) == 3
    assert netlist.instance_target(["X1", "IN", "m=2", "OUT", "leaf"]) == 4
    assert netlist.instance_target(["X1", "leaf"]) == 1
    assert netlist.instance_target(["X1", "w=1u"]) is None
    assert netlist.instance_target(["R1", "A", "B", "1k"]) is None
    assert netlist.instance_target([]) is None


def test_net_of_a_piece():
    assert netlist.net_of("gmp__a_1164_10456t73") == "gmp"
    assert netlist.net_of("VSS") == "VSS"
    assert netlist.net_of("x1_g2__joined0__1") == "x1_g2"

# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

def test_subcircuits_by_lower_case_name():
    cells = netlist.subcircuits(netlist.statements(lines("deck.spice"), comments=True))
    assert sorted(cells) == ["leaf", "top"]
    leaf = cells["leaf"]
    assert leaf.ports == ["D", "G", "VSS"]
    assert [statement.words[:1] for statement in leaf.body] == [["X0"], ["C0"], [], ["R0"]]
    assert leaf.statements[-1].words == [".ENDS", "leaf"]


@pytest.mark.parametrize("case, says, number", [
    ("nested.spice", ".subckt inside .subckt outer", 4),
    ("unended.spice", ".subckt open has no .ends", None),
])
def test_a_garbled_block_fails(case, says, number):
    with pytest.raises(NetlistError, match=says) as error:
        netlist.subcircuits(netlist.statements(lines(case)))
    assert error.value.number == number


@pytest.mark.parametrize("text, says, number", [
    ([".ends leaf"], ".ends outside a .subckt", 1),
    (["* title", ".subckt"], ".subckt without a name", 2),
])
def test_a_stray_block_line_fails(text, says, number):
    with pytest.raises(NetlistError, match=says) as error:
        netlist.subcircuits(netlist.statements(text))
    assert error.value.number == number

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("2e-15", 2e-15), ("0.38p", 0.38e-12), ("2.38u", 2.38e-6), (".5n", 0.5e-9),
    ("-1.5f", -1.5e-15), ("4.7k", 4.7e3), ("1meg", 1e6), ("1MEG", 1e6), ("1M", 1e-3),
    ("1m", 1e-3), ("3g", 3e9), ("2t", 2e12), ("1e15", 1e15), ("144", 144.0),
])
def test_numbers_with_their_scale(text, value):
    assert netlist.number(text) == pytest.approx(value, rel=1e-12)


def test_a_unit_after_the_scale_only_when_asked():
    assert netlist.number("10pF", units=True) == pytest.approx(10e-12)
    assert netlist.number("1.6V", units=True) == pytest.approx(1.6)
    with pytest.raises(ValueError):
        netlist.number("10pF")


@pytest.mark.parametrize("text", ["2e-15x", "", "f", "nan", "inf", "1_000", "0x10", "1.2.3", " 1"])
def test_a_garbled_number_fails(text):
    with pytest.raises(ValueError):
        netlist.number(text)
    if text != "2e-15x":
        with pytest.raises(ValueError):
            netlist.number(text, units=True)
