import re
from pathlib import Path
from types import SimpleNamespace

from jiffywire.spice.driver_net import NetDeckSetup, deck_name, driver_net_deck
from jiffywire.technology import technology

from test_driver_nets_bench import CORNER, INV, NAND, NEGATIVE, PAIR, SLEW, THRESHOLDS, VDD


def moved_deck(shift):
    cell = SimpleNamespace(name=NAND, output="Y", header=THRESHOLDS)
    setup = NetDeckSetup(CORNER, VDD, Path("/models/header.spice"), Path(f"/cells/{NAND}.sp"),
                         Path(f"/cells/{INV}.sp"), ("VSS", "VDD", "A", "B", "Y"),
                         ("VSS", "VDD", "A", "Y"))
    return driver_net_deck("pair", cell, NEGATIVE, INV, ("A", "Y"), PAIR, technology(22), 2,
                           setup, "rise", SLEW, shift=shift)


def geometry(text):
    found = re.search(r"^\.param dwidth=(\S+) dthick=(\S+) dheight=(\S+)$", text, re.M)
    return tuple(float(value) for value in found.groups())


def test_a_moved_deck_carries_its_shift_and_a_name_of_its_own():
    nominal, moved = moved_deck((0.0, 0.0, 0.0)), moved_deck((0.05, -0.1, 0.025))
    assert geometry(nominal.text) == (0.0, 0.0, 0.0)
    assert geometry(moved.text) == (0.05, -0.1, 0.025)
    assert nominal.name != moved.name
    assert moved_deck((-0.05, -0.1, 0.025)).name != moved.name
    # nothing but the geometry and the name differs
    rest = [line for line in moved.text.splitlines() if not line.startswith(".param dwidth")]
    assert rest == [line for line in nominal.text.splitlines()
                    if not line.startswith(".param dwidth")]


def test_the_nominal_name_is_unchanged():
    assert deck_name("net", "tt", "rise", 30, True, 1e-12) == "drvnet_net_tt_rise_s30_rlc_h1"
    assert deck_name("net", "tt", "rise", 30, True, 1e-12, (0.1, 0.0, -0.1)) == (
        "drvnet_net_tt_rise_s30_rlc_h1_wu0p1_tu0_hd0p1")
