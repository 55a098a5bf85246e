import math
from pathlib import Path
from types import SimpleNamespace

import pytest
from scipy.optimize import brentq

from jiffywire.drivers import characterise as ch
from jiffywire.drivers.corners import Corner
from jiffywire.spice import runner
from jiffywire.spice.decks import Deck

R_OHM = 1000.0
C_F = 10e-15
TAU_S = R_OHM * C_F

HEADER = SimpleNamespace(
    input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
    output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
    slew_lower_threshold_pct_rise=10.0, slew_lower_threshold_pct_fall=10.0,
    slew_upper_threshold_pct_rise=90.0, slew_upper_threshold_pct_fall=90.0,
    slew_derate_from_library=1.0)
CORNER = Corner("tt_0p70v_25c", "tt", 0.7, 25, ["build/lib/tt_0p70v_25c/*.lib"])


@pytest.fixture
def rc_cell(tmp_path):
    # a resistor from A to Y stands in for a buffer, so that the decks'
    # measures can be checked against closed forms
    netlist = tmp_path / "rc.sp"
    netlist.write_text(f".subckt RCBUF VSS VDD A Y\nr1 A Y {R_OHM!r}\n.ends\n")
    models = tmp_path / "models.pm"
    models.write_text("* no devices\n")
    kit = SimpleNamespace(models=lambda process: models)
    cell = ch.Cell("RCBUF", "R", "none", ("VSS", "VDD", "A", "Y"), ("A",), "Y", netlist, HEADER,
                   ch.Grid((20.0,), (10.0,)), 1.0, 1.0)
    return cell, kit


def ramp_response(t, ramp, vdd):
    """Output of an RC low-pass driven by a ramp of the given full-swing
    time, t from the start of the ramp."""
    if t <= ramp:
        return vdd / ramp * (t - TAU_S * (1 - math.exp(-t / TAU_S)))
    return vdd - vdd / ramp * TAU_S * (math.exp(ramp / TAU_S) - 1) * math.exp(-t / TAU_S)


def crossing(level, ramp, vdd):
    return brentq(lambda t: ramp_response(t, ramp, vdd) - level, 1e-18, ramp + 50 * TAU_S, xtol=1e-18)


def test_ramp_into_rc_against_closed_form(rc_cell, tmp_path):
    cell, kit = rc_cell
    arc = ch.Arc("A", "positive_unate", ())
    vdd = CORNER.vdd
    ramp = ch.input_ramp_s(HEADER, "rise", 20.0)
    assert ramp == pytest.approx(25e-12)

    deck = ch.transient_deck(cell, CORNER, kit, arc, "rise", 20.0, C_F * 1e15)
    values = runner.run_in_folder(deck, tmp_path / "run")
    delay_ps, transition_ps, charge_fc, _ = ch.read_transient(deck, values, CORNER, "rise", "rise")

    expected_delay = (crossing(vdd / 2, ramp, vdd) - ramp / 2) * 1e12
    expected_slew = (crossing(0.9 * vdd, ramp, vdd) - crossing(0.1 * vdd, ramp, vdd)) * 1e12
    assert delay_ps == pytest.approx(expected_delay, rel=2e-3, abs=0)
    assert transition_ps == pytest.approx(expected_slew, rel=2e-3, abs=0)
    # the charge given so far sits on the load
    assert charge_fc == pytest.approx(C_F * values["end_output"] * 1e15, rel=2e-3, abs=0)
    assert values["end_output"] > (1 - ch.SETTLE_SHARE) * vdd


def test_falling_ramp_mirrors_the_rising_one(rc_cell, tmp_path):
    cell, kit = rc_cell
    arc = ch.Arc("A", "positive_unate", ())
    rise = ch.transient_deck(cell, CORNER, kit, arc, "rise", 20.0, 10.0)
    fall = ch.transient_deck(cell, CORNER, kit, arc, "fall", 20.0, 10.0)
    up = ch.read_transient(rise, runner.run_in_folder(rise, tmp_path / "rise"), CORNER, "rise", "rise")
    down = ch.read_transient(fall, runner.run_in_folder(fall, tmp_path / "fall"), CORNER, "fall", "fall")
    assert down[0] == pytest.approx(up[0], rel=2e-3, abs=0)
    assert down[1] == pytest.approx(up[1], rel=2e-3, abs=0)
    assert down[2] == pytest.approx(-up[2], rel=2e-3, abs=0)


def values(**changes):
    base = {"cell_delay": 10e-12, "transition": 20e-12, "input_charge": -7e-16,
            "supply_charge": -7e-16, "end_time": 1e-10, "end_output": 0.7}
    base.update(changes)
    return base


DECK = Deck("probe", "", "values", ch.TRANSIENT_VALUES)


def test_settle_share_just_inside_and_past():
    share = ch.SETTLE_SHARE * CORNER.vdd
    ch.read_transient(DECK, values(end_output=0.7 - 0.999 * share), CORNER, "rise", "rise")
    with pytest.raises(ch.CharacteriseError, match="deck probe: output .* never settled"):
        ch.read_transient(DECK, values(end_output=0.7 - 1.001 * share), CORNER, "rise", "rise")
    ch.read_transient(DECK, values(end_output=0.999 * share, input_charge=7e-16), CORNER, "fall", "fall")
    with pytest.raises(ch.CharacteriseError, match="never settled"):
        ch.read_transient(DECK, values(end_output=1.001 * share, input_charge=7e-16), CORNER, "fall", "fall")


def test_swapped_output_edge_fails():
    with pytest.raises(ch.CharacteriseError, match="never settled"):
        ch.read_transient(DECK, values(), CORNER, "rise", "fall")


def test_transition_and_charge_signs():
    with pytest.raises(ch.CharacteriseError, match="transition .* not positive"):
        ch.read_transient(DECK, values(transition=0.0), CORNER, "rise", "rise")
    with pytest.raises(ch.CharacteriseError, match="input charge"):
        ch.read_transient(DECK, values(input_charge=7e-16), CORNER, "rise", "rise")


def test_missing_or_garbled_ngspice_value_fails(rc_cell, tmp_path):
    cell, kit = rc_cell
    arc = ch.Arc("A", "positive_unate", ())
    deck = ch.transient_deck(cell, CORNER, kit, arc, "rise", 20.0, 10.0)
    dropped = Deck(deck.name, deck.text.replace("print cell_delay ", "print "), deck.kind, deck.nodes)
    with pytest.raises(runner.SpiceError, match="no value for cell_delay"):
        runner.run_in_folder(dropped, tmp_path / "dropped")
    garbled = Deck(deck.name, deck.text.replace("let end_time = time[length(time) - 1]",
                                                "let end_time = 1/0"), deck.kind, deck.nodes)
    with pytest.raises(runner.SpiceError):
        runner.run_in_folder(garbled, tmp_path / "garbled")


def test_output_that_never_settles_fails(rc_cell, tmp_path, monkeypatch):
    cell, kit = rc_cell
    arc = ch.Arc("A", "positive_unate", ())
    # the output passes 90% about 13 ps after the ramp and 99% about 36 ps
    # after it
    monkeypatch.setattr(ch, "SETTLE_WINDOW_S", 20e-12)
    deck = ch.transient_deck(cell, CORNER, kit, arc, "rise", 20.0, 10.0)
    with pytest.raises(ch.CharacteriseError, match="never settled"):
        ch.read_transient(deck, runner.run_in_folder(deck, tmp_path / "short"), CORNER, "rise", "rise")


def test_dc_levels_give_the_function(rc_cell, tmp_path):
    cell, kit = rc_cell
    deck = ch.dc_deck(cell, CORNER, kit)
    table = ch.logic_of(cell, CORNER, runner.run_in_folder(deck, tmp_path / "dc"))
    assert table.rows == (0, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_takes_least_and_largest_in_either_order(rc_cell, order):
    cell, _ = rc_cell
    arc = ch.Arc("A", "positive_unate", ())
    result = ch.CellResult(cell, "A", [arc])
    charges = [[0.35, 0.42][::order], [0.49, 0.28][::order]]
    result.tables[(arc, "rise")] = ch.Tables([[0.0] * 2] * 2, [[1.0] * 2] * 2, charges, [[0.1] * 2] * 2)
    low, high = result.capacitance_ff("A", "rise", 0.7)
    assert (low, high) == (pytest.approx(0.4), pytest.approx(0.7))
