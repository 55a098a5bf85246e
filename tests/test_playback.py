import math
import re
from pathlib import Path

import pytest
from scipy.optimize import brentq

from jiffywire.drivers.kit import find_kit
from jiffywire.nets import cell_pins, net_models, spef_playback_deck, write_files
from jiffywire.spice.decks import (PLAYBACK_RESISTANCE, PLAYBACK_SLEW, playback_deck,
                                   tree_playback_deck)
from jiffywire.spice.measure import spice_name
from jiffywire.spice.runner import run_decks
from jiffywire.technology import technology
from jiffywire.tree import load_tree, parse_tree
from jiffywire.writers.netlist import tree_netlist

CASES = Path(__file__).parent / "cases"
INV = "INVx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"

# single load capacitor
CAPACITANCE = 100e-15
TAU = PLAYBACK_RESISTANCE * CAPACITANCE
RAMP = PLAYBACK_SLEW / 0.8


def ramp_rc(t, tau):
    """Capacitor voltage for a 0 to 1 V ramp of length RAMP through R."""
    if t <= RAMP:
        return (t - tau * (1.0 - math.exp(-t / tau))) / RAMP
    return 1.0 - tau / RAMP * (math.exp(RAMP / tau) - 1.0) * math.exp(-t / tau)


def crossing(level, tau=TAU):
    return brentq(lambda t: ramp_rc(t, tau) - level, 0.0, 100.0 * tau, xtol=1e-18, rtol=1e-12)


def test_single_capacitor_against_hand_calculation(tmp_path):
    # line.json at 22 nm only sets the simulation window
    tree, tech = load_tree(CASES / "line.json"), technology(22)
    deck = playback_deck("playback_one_capacitor", "one capacitor", tree, tech,
                         f"c1 n1 0 {CAPACITANCE!r}", "n1", ["n1"], slew_at="n1")
    tstop = float(re.search(r"^tran \S+ (\S+) ", deck.text, re.MULTILINE).group(1))
    assert crossing(0.9) < tstop / 4

    (values,), _ = run_decks([deck], tmp_path)
    delay = crossing(0.5) - RAMP / 2
    slew = crossing(0.9) - crossing(0.1)
    assert values["d_n1"] == pytest.approx(delay, rel=1e-3, abs=0)
    assert values["s_n1"] == pytest.approx(slew, rel=1e-3, abs=0)

    # doubled tau or 10 to 50% time must miss
    assert values["d_n1"] != pytest.approx(crossing(0.5, 2 * TAU) - RAMP / 2, rel=1e-3, abs=0)
    assert values["d_n1"] != pytest.approx(crossing(0.5) - crossing(0.1), rel=1e-3, abs=0)


def test_small_capacitor_tells_the_ramp_time(tmp_path):
    # the deck's ramp by hand: 20 ps from 10 to 90%, so 0 to 1 V in 25 ps,
    # behind 5 kohm; a 2 fF load (tau 10 ps, below the ramp's length) makes
    # the delay and slew depend on the ramp, unlike the 500 ps of the test above
    slew_ps, resistance = 20e-12, 5e3
    ramp, tau = slew_ps / 0.8, resistance * 2e-15

    def at(t, ramp):
        if t <= ramp:
            return (t - tau * (1.0 - math.exp(-t / tau))) / ramp
        return 1.0 - tau / ramp * (math.exp(ramp / tau) - 1.0) * math.exp(-t / tau)

    def crossing(level, ramp):
        return brentq(lambda t: at(t, ramp) - level, 0.0, ramp + 100.0 * tau, xtol=1e-18,
                      rtol=1e-12)

    def delay(ramp):
        return crossing(0.5, ramp) - ramp / 2

    def slew(ramp):
        return crossing(0.9, ramp) - crossing(0.1, ramp)

    # a 20 um wire at 45 nm sets the window: short enough for time steps far
    # below tau, long enough to hold the 90% crossing
    tree = parse_tree({"name": "stub", "root": "in", "technologies": [45],
                       "segments": [{"name": "w", "parent": "in", "child": "e",
                                     "length_um": 20}], "sinks": ["e"]})
    deck = playback_deck("playback_small_capacitor", "small capacitor", tree, technology(45),
                         "c1 n1 0 2e-15", "n1", ["n1"], slew_at="n1")
    tran = re.search(r"^tran (\S+) (\S+) ", deck.text, re.MULTILINE)
    tmax, tstop = float(tran.group(1)), float(tran.group(2))
    assert crossing(0.9, ramp) < tstop / 2 and tmax < tau / 100

    (values,), _ = run_decks([deck], tmp_path)
    # 8.813 ps and 29.994 ps from 25 ps; from a 31.25 ps ramp (25 ps from 10 to
    # 90%) 9.161 and 33.333 ps, and from a 20 ps one 8.414 and 27.573 ps
    assert values["d_n1"] == pytest.approx(delay(ramp), rel=1e-3, abs=0)
    assert values["s_n1"] == pytest.approx(slew(ramp), rel=1e-3, abs=0)
    for other in (25e-12 / 0.8, 20e-12):
        assert abs(delay(other) / delay(ramp) - 1) > 0.03
        assert abs(slew(other) / slew(ramp) - 1) > 0.05
        assert values["d_n1"] != pytest.approx(delay(other), rel=1e-2, abs=0)
        assert values["s_n1"] != pytest.approx(slew(other), rel=1e-2, abs=0)


def scaled_inductance(text, factor):
    head, tail = text.split("*INDUC\n")
    body, end = tail.split("*END\n")
    lines = []
    for line in body.splitlines():
        number, a, b, value = line.split()
        lines.append(f"{number} {a} {b} {float(value) * factor:.9g}")
    assert lines
    return head + "*INDUC\n" + "\n".join(lines) + "\n*END\n" + end


def test_detailed_spef_plays_back_as_the_tree(tmp_path, project_liberty):
    tree, tech = load_tree(CASES / "fork.json"), technology(45)
    pins = cell_pins(find_kit(), INV)
    netlist = tree_netlist(tree, tech.node_nm, INV, pins, INV, pins)
    models = net_models(tree, tech, netlist, project_liberty, CORNER)
    files = write_files(models, tmp_path, "test_playback", "test")
    written = files.spef["detailed"]
    assert "*INDUC" in written.read_text()
    scaled = files.folder / "inductance_x1000.spef"
    scaled.write_text(scaled_inductance(written.read_text(), 1000.0))

    # the SPEF deck loads the sinks by their pins, so the tree deck must too
    assert set(models.loads) == set(tree.sinks)
    decks = [tree_playback_deck(tree, tech, models.sections, inductance=True, loads=models.loads),
             spef_playback_deck(models, written, "detailed"),
             spef_playback_deck(models, scaled, "inductance_x1000")]
    (reference, read_back, wrong), _ = run_decks(decks, tmp_path)

    sinks = [f"d_{spice_name(sink)}" for sink in tree.sinks]
    for name in sinks:
        assert read_back[name] == pytest.approx(reference[name], rel=1e-6, abs=0), name
    errors = [abs(wrong[name] / reference[name] - 1.0) for name in sinks]
    assert max(errors) > 1e-6, errors
