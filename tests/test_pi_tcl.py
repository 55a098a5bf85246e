import dataclasses
import math

import pytest

from jiffywire.reduce import PiModel
from jiffywire.tree import parse_tree
from jiffywire.writers.netlist import tree_netlist
from jiffywire.writers.pi import TCL_UNITS, pi_tcl, tcl_pin_name
from jiffywire.writers.spef import SpefError

BUF = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}

# c2 and c1 unequal so that a swap shows
PI = PiModel(c2=1.5e-15, rpi=250.0, c1=7.25e-15)
ELMORE = {"mid": 1.25e-12, "e": 3.5e-12}


def netlist():
    tree = parse_tree({
        "name": "tiny", "root": "in", "technologies": [45],
        "segments": [{"name": "w", "parent": "in", "child": "e", "length_um": 100,
                      "taps": [{"node": "mid", "at_um": 40}]}],
        "sinks": ["mid", "e"]})
    return tree_netlist(tree, 45, "BUFx2", BUF, "INVx1", BUF)


def commands(text):
    return [line for line in text.splitlines() if not line.startswith("#")]


def test_pi_tcl_text():
    text = pi_tcl(netlist(), PI, ELMORE, ["first note", "second note"])
    assert text.splitlines() == [
        "# first note",
        "# second note",
        "set_cmd_units -time ps -capacitance fF -resistance kohm",
        # c2 fF, rpi kohm, c1 fF
        "sta::set_pi_model drv/Y 1.5 0.25 7.25",
        # Elmore ps
        "sta::set_elmore drv/Y load_mid/A 1.25",
        "sta::set_elmore drv/Y load_e/A 3.5",
    ]
    assert text.endswith("\n")


def test_pi_tcl_units_come_first_and_the_pi_model_before_every_elmore():
    lines = commands(pi_tcl(netlist(), PI, ELMORE, ["note"]))
    assert lines[0] == TCL_UNITS
    assert lines[1].startswith("sta::set_pi_model ")
    assert len(lines) == 4 and all(line.startswith("sta::set_elmore ") for line in lines[2:])


def test_pi_tcl_values_by_hand():
    # values far from 1 in SI, so that a factor of 1000 or a swap cannot match
    pi = PiModel(c2=3.2e-15, rpi=1875.0, c1=41.6e-15)
    elmore = {"mid": 8.4e-12, "e": 27.5e-12}
    lines = commands(pi_tcl(netlist(), pi, elmore, []))
    _, _, c2, rpi, c1 = lines[1].split()
    assert (float(c2), float(rpi), float(c1)) == pytest.approx((3.2, 1.875, 41.6), rel=1e-9, abs=0)
    values = {line.split()[2]: float(line.split()[3]) for line in lines[2:]}
    assert values == pytest.approx({"load_mid/A": 8.4, "load_e/A": 27.5}, rel=1e-9, abs=0)


def test_pi_tcl_keeps_nine_digits():
    pi = PiModel(c2=1.23456789012e-15, rpi=123.456789012, c1=9.87654321098e-15)
    lines = commands(pi_tcl(netlist(), pi, {"mid": 1.11111111111e-12, "e": 2e-12}, []))
    assert lines[1] == "sta::set_pi_model drv/Y 1.23456789 0.123456789 9.87654321"
    assert lines[2] == "sta::set_elmore drv/Y load_mid/A 1.11111111"


@pytest.mark.parametrize("elmore", [
    {"mid": 1.25e-12},
    {"mid": 1.25e-12, "e": None},
    {"mid": 1.25e-12, "e": 0.0},
    {"mid": 1.25e-12, "e": -1e-15},
    {"mid": 1.25e-12, "e": math.nan},
    {"mid": 1.25e-12, "e": math.inf},
], ids=["missing", "none", "zero", "negative", "nan", "inf"])
def test_pi_tcl_load_without_a_positive_elmore_value_fails(elmore):
    with pytest.raises(SpefError, match=r"^net tiny: load load_e/A \(sink e\) has no positive "
                                        "Elmore value"):
        pi_tcl(netlist(), PI, elmore, [])


def test_pi_tcl_least_positive_elmore_value_is_written():
    least = math.nextafter(0.0, 1.0)
    text = pi_tcl(netlist(), PI, {"mid": 1.25e-12, "e": least}, [])
    assert "sta::set_elmore drv/Y load_e/A " in text


@pytest.mark.parametrize("element", ["c2", "rpi", "c1"])
@pytest.mark.parametrize("value", [-1e-18, math.nan, math.inf])
def test_pi_tcl_bad_element_fails(element, value):
    pi = dataclasses.replace(PI, **{element: value})
    with pytest.raises(SpefError, match=f"^net tiny: pi model {element} = "):
        pi_tcl(netlist(), pi, ELMORE, [])


@pytest.mark.parametrize("element", ["c2", "rpi", "c1"])
def test_pi_tcl_zero_element_is_written(element):
    pi = dataclasses.replace(PI, **{element: 0.0})
    assert "sta::set_pi_model drv/Y " in pi_tcl(netlist(), pi, ELMORE, [])


# pin names

def test_tcl_pin_name_plain():
    assert tcl_pin_name("drv", "Y") == "drv/Y"
    assert tcl_pin_name("load_n1000", "A") == "load_n1000/A"


@pytest.mark.parametrize("instance, pin, name", [
    ("load[3]", "A", r"{load\[3\]/A}"),
    ("top/load", "A", r"{top\/load/A}"),
    ("load*", "A", r"{load\*/A}"),
    ("load?", "A", r"{load\?/A}"),
    ("load.e", "A", "{load.e/A}"),
    ("drv", "Y[0]", r"{drv/Y\[0\]}"),
])
def test_tcl_pin_name_escaped(instance, pin, name):
    assert tcl_pin_name(instance, pin) == name


@pytest.mark.parametrize("instance, pin", [
    ("load{", "A"), ("load}", "A"), ("drv", "{Y}"),
    ("load e", "A"), ("load\te", "A"), ("drv", "Y "), ("load_e\n", "A"), ("drv", "Y\n"),
    ("load\\e", "A"),
], ids=["open_brace", "close_brace", "braced_pin", "space", "tab", "trailing_space",
        "trailing_newline", "pin_trailing_newline", "backslash"])
def test_tcl_pin_name_refuses_a_brace_or_blank(instance, pin):
    with pytest.raises(SpefError, match="a brace, blank or backslash"):
        tcl_pin_name(instance, pin)
