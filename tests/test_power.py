import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from jiffywire.drivers import characterise as ch
from jiffywire.drivers import liberty, logic
from jiffywire.drivers.corners import Corner
from jiffywire.spice import runner
from jiffywire.spice.decks import Deck

from test_characterise import DECK, values
from test_liberty import COMMENT, CORNER, GRID, HEADER, REVISION, inverter, table

SPICE_CORNER = Corner("tt_0p70v_25c", "tt", 0.7, 25, ["build/lib/tt_0p70v_25c/*.lib"])
R_OHM = 1000.0
C_F = 10e-15
LEAK_OHM = 1e9
GATE_OHM = 1e10


@pytest.fixture
def switch_cell(tmp_path):
    # two switches that never conduct together stand in for a buffer: VDD
    # charges the load through R once A passes VDD/2, and VSS discharges it
    # below that; 1 Gohm across the supply and 10 Gohm from A are the leakage
    half = SPICE_CORNER.vdd / 2
    netlist = tmp_path / "switch.sp"
    netlist.write_text(
        ".subckt SWITCHBUF VSS VDD A Y\n"
        f"bup VDD Y i=(v(VDD)-v(Y))*max(v(A)-{half!r},0)/({half!r}*{R_OHM!r})\n"
        f"bdown Y VSS i=(v(Y)-v(VSS))*max({half!r}-v(A),0)/({half!r}*{R_OHM!r})\n"
        f"rleak VDD VSS {LEAK_OHM!r}\n"
        f"rgate A VSS {GATE_OHM!r}\n"
        "cin A VSS 1e-15\n"
        ".ends\n")
    models = tmp_path / "models.pm"
    models.write_text("* no devices\n")
    kit = SimpleNamespace(models=lambda process: models)
    cell = ch.Cell("SWITCHBUF", "R", "none", ("VSS", "VDD", "A", "Y"), ("A",), "Y", netlist, HEADER,
                   ch.Grid((20.0,), (C_F * 1e15,)), 1.0, 1.0)
    return cell, kit


def switched(cell, kit, folder, edge):
    """Energy that VDD gave, the run's printed values and the internal
    energy, by the characteriser's own deck, reading and conversion."""
    arc = ch.Arc("A", "positive_unate", ())
    leakage = ch.leakage_of(cell, SPICE_CORNER, runner.run_in_folder(ch.dc_deck(cell, SPICE_CORNER, kit),
                                                                     folder / "dc"))
    result = ch.CellResult(cell, "A", [arc], leakage=leakage)
    deck = ch.transient_deck(cell, SPICE_CORNER, kit, arc, edge, 20.0, C_F * 1e15)
    values = runner.run_in_folder(deck, folder / edge)
    _, _, _, drawn = ch.read_transient(deck, values, SPICE_CORNER, edge, edge)
    before, after = ch.switch_leakage_w(result, arc, edge)
    internal = ch.internal_energy_fj(drawn, C_F * 1e15, SPICE_CORNER.vdd, edge, values["end_output"],
                                     before, after, ch.input_crossing_s(cell.header, edge, 20.0),
                                     values["end_time"])
    return drawn, values, internal


# hand calculation: VDD charging C through a switch

def test_leakage_of_the_switch_cell_is_vdd_squared_over_r(switch_cell, tmp_path):
    cell, kit = switch_cell
    values = runner.run_in_folder(ch.dc_deck(cell, SPICE_CORNER, kit), tmp_path / "dc")
    leakage = ch.leakage_of(cell, SPICE_CORNER, values)
    supply_pw = SPICE_CORNER.vdd ** 2 / LEAK_OHM / 1e-12
    gate_pw = SPICE_CORNER.vdd ** 2 / GATE_OHM / 1e-12
    # a 1 Tohm shunt at VDD alone would add 0.1%
    assert leakage == {(("A", 0),): pytest.approx(supply_pw, rel=1e-4, abs=0),
                       (("A", 1),): pytest.approx(supply_pw + gate_pw, rel=1e-4, abs=0)}


def test_rising_output_draws_c_vdd_squared_and_stores_half(switch_cell, tmp_path, monkeypatch):
    cell, kit = switch_cell
    # settled within 0.1% of VDD, so that the charge on C is within 0.1% of C VDD
    monkeypatch.setattr(ch, "SETTLE_SHARE", 1e-3)
    drawn, values, internal = switched(cell, kit, tmp_path, "rise")
    cv2_fj = C_F * SPICE_CORNER.vdd ** 2 * 1e15
    stored_fj = C_F * values["end_output"] ** 2 / 2 * 1e15
    assert drawn == pytest.approx(cv2_fj, rel=5e-3, abs=0)
    assert stored_fj == pytest.approx(cv2_fj / 2, rel=5e-3, abs=0)
    assert abs(internal) < 1e-3 * cv2_fj


def test_falling_output_draws_nothing_from_vdd(switch_cell, tmp_path, monkeypatch):
    cell, kit = switch_cell
    monkeypatch.setattr(ch, "SETTLE_SHARE", 1e-3)
    drawn, values, internal = switched(cell, kit, tmp_path, "fall")
    cv2_fj = C_F * SPICE_CORNER.vdd ** 2 * 1e15
    assert values["end_output"] < 1e-3 * SPICE_CORNER.vdd
    assert abs(drawn) < 1e-3 * cv2_fj
    assert abs(internal) < 1e-3 * cv2_fj


# conversion by hand: drawn energy less the load and the leakage window

@pytest.mark.parametrize("edge, drawn_fj, end_output, expected_fj", [
    # 7 fF at 0.7 V settled at the rail: 3.43 fJ to the load; leakage
    # 2 uW for 20 ps and 1 uW for 80 ps: 0.12 fJ
    ("rise", 3.7, 0.7, 3.7 - 3.43 - 0.12),
    # stopped at 0.693 V: the load took 7 fF x 0.7 V x 0.693 V
    ("rise", 3.7, 0.693, 3.7 - 3.3957 - 0.12),
    # a falling output takes nothing from VDD for its load
    ("fall", 0.3, 0.0, 0.3 - 0.12),
    ("fall", -0.05, 0.007, -0.05 - 0.12),
])
def test_internal_energy_by_hand(edge, drawn_fj, end_output, expected_fj):
    energy = ch.internal_energy_fj(drawn_fj, 7.0, 0.7, edge, end_output, 2e-6, 1e-6, 20e-12, 100e-12)
    assert energy == pytest.approx(expected_fj, abs=1e-12)


def test_leakage_window_splits_at_the_input_crossing():
    # 50% of a 25 ps ramp from 10 ps, and a falling input crosses at the same time
    rise = ch.input_crossing_s(HEADER, "rise", 20.0)
    assert rise == pytest.approx(22.5e-12)
    assert ch.input_crossing_s(HEADER, "fall", 20.0) == pytest.approx(22.5e-12)
    late = SimpleNamespace(**{**vars(HEADER), "input_threshold_pct_rise": 60.0,
                              "input_threshold_pct_fall": 60.0})
    assert ch.input_crossing_s(late, "rise", 20.0) == pytest.approx(25e-12)
    assert ch.input_crossing_s(late, "fall", 20.0) == pytest.approx(20e-12)
    # a state after the switch that leaks more costs more
    low = ch.internal_energy_fj(1.0, 0.0, 0.7, "fall", 0.0, 1e-6, 0.0, 20e-12, 100e-12)
    high = ch.internal_energy_fj(1.0, 0.0, 0.7, "fall", 0.0, 0.0, 1e-6, 20e-12, 100e-12)
    assert (low, high) == (pytest.approx(1.0 - 0.02), pytest.approx(1.0 - 0.08))


def test_leakage_of_each_side_of_the_switch():
    cell = inverter().cell
    arc = ch.Arc("A", "negative_unate", ())
    result = ch.CellResult(cell, "!A", [arc], leakage={(("A", 0),): 35.0, (("A", 1),): 38.0})
    assert ch.switch_leakage_w(result, arc, "rise") == (pytest.approx(35e-12), pytest.approx(38e-12))
    assert ch.switch_leakage_w(result, arc, "fall") == (pytest.approx(38e-12), pytest.approx(35e-12))
    del result.leakage[(("A", 1),)]
    with pytest.raises(ch.CharacteriseError, match="no leakage for A"):
        ch.switch_leakage_w(result, arc, "rise")

    # a side input's level is part of both states
    nand = ch.Cell("NAND2", "R", "G", ("VSS", "VDD", "A", "B", "Y"), ("A", "B"), "Y", Path("n.sp"), HEADER,
                   GRID, 0.5, 0.27)
    leakage = {(("A", a), ("B", b)): 10.0 + 2 * a + b for a in (0, 1) for b in (0, 1)}
    arc = ch.Arc("B", "negative_unate", (("A", 1),))
    result = ch.CellResult(nand, "!(A & B)", [arc], leakage=leakage)
    assert ch.switch_leakage_w(result, arc, "fall") == (pytest.approx(13e-12), pytest.approx(12e-12))


# checks just inside and past

def test_crossing_must_lie_inside_the_run():
    ch.internal_energy_fj(1.0, 1.0, 0.7, "rise", 0.7, 0.0, 0.0, 1e-18, 1e-10)
    ch.internal_energy_fj(1.0, 1.0, 0.7, "rise", 0.7, 0.0, 0.0, 1e-10 * (1 - 1e-9), 1e-10)
    for crossing in (0.0, 1e-10, 2e-10):
        with pytest.raises(ch.CharacteriseError, match="outside the run"):
            ch.internal_energy_fj(1.0, 1.0, 0.7, "rise", 0.7, 0.0, 0.0, crossing, 1e-10)


def test_negative_leakage_fails():
    with pytest.raises(ch.CharacteriseError, match="must not be negative"):
        ch.internal_energy_fj(1.0, 1.0, 0.7, "rise", 0.7, -1e-15, 0.0, 1e-11, 1e-10)
    with pytest.raises(ch.CharacteriseError, match="must not be negative"):
        ch.internal_energy_fj(1.0, 1.0, 0.7, "rise", 0.7, 0.0, math.nan, 1e-11, 1e-10)


def transient_values(**changes):
    return values(**{"supply_charge": -7e-15, **changes})


def test_supply_charge_sign_on_a_rising_output():
    drawn = ch.read_transient(DECK, transient_values(), SPICE_CORNER, "rise", "rise")[3]
    assert drawn == pytest.approx(0.7 * 7e-15 * 1e15)
    ch.read_transient(DECK, transient_values(supply_charge=-1e-30), SPICE_CORNER, "rise", "rise")
    for charge in (0.0, 1e-30, 7e-15):
        with pytest.raises(ch.CharacteriseError, match="deck probe: VDD gave .* while the output rose"):
            ch.read_transient(DECK, transient_values(supply_charge=charge), SPICE_CORNER, "rise", "rise")


def test_a_falling_output_may_hand_charge_back_to_vdd():
    fall = transient_values(end_output=0.0, input_charge=7e-16)
    for charge, expected in ((7e-17, -0.049), (-7e-17, 0.049)):
        drawn = ch.read_transient(DECK, {**fall, "supply_charge": charge}, SPICE_CORNER, "fall", "fall")[3]
        assert drawn == pytest.approx(expected)


def test_leakage_sign_just_inside_and_past(switch_cell):
    cell, _ = switch_cell
    values = {"level_0": 0.0, "level_1": 0.7, "supply_0": -1e-18, "inputs_0": 0.0,
              "supply_1": -7e-10, "inputs_1": -4.9e-11}
    leakage = ch.leakage_of(cell, SPICE_CORNER, values)
    assert leakage == {(("A", 0),): pytest.approx(0.7e-18 / 1e-12), (("A", 1),): pytest.approx(539.0)}
    for current in (0.0, 1e-18):
        with pytest.raises(ch.CharacteriseError, match="VDD gives .* with !A, where a leakage current"):
            ch.leakage_of(cell, SPICE_CORNER, {**values, "supply_0": current})

    # power into the input sources counts against VDD's
    ch.leakage_of(cell, SPICE_CORNER, {**values, "inputs_1": 4.9e-10 * (1 - 1e-6)})
    for power in (4.9e-10, 5e-10):
        with pytest.raises(ch.CharacteriseError, match="the sources give .* with A, where the leakage"):
            ch.leakage_of(cell, SPICE_CORNER, {**values, "inputs_1": power})


@pytest.mark.parametrize("text, symbol, value", [
    ("1pW", "W", 1e-12), ("1mA", "A", 1e-3), ("1V", "V", 1.0), ("10ps", "s", 1e-11),
    ("100nW", "W", 1e-7), ("1uA", "A", 1e-6),
])
def test_units_of_the_header(text, symbol, value):
    assert ch.unit_value(text, symbol) == pytest.approx(value)


@pytest.mark.parametrize("text, symbol", [
    ("1pV", "W"), ("1kW", "W"), ("pW", "W"), ("1 pW", "W"), ("1pw", "W"), ("", "W"), ("1e-12W", "W"),
])
def test_garbled_unit_fails(text, symbol):
    with pytest.raises(ch.CharacteriseError, match="is not a number and"):
        ch.unit_value(text, symbol)


def test_energy_unit_from_the_header():
    assert ch.energy_unit_fj(HEADER) == pytest.approx(1.0)
    small = SimpleNamespace(**{**vars(HEADER), "current_unit": "1uA"})
    assert ch.energy_unit_fj(small) == pytest.approx(1e-3)
    slow = SimpleNamespace(**{**vars(HEADER), "time_unit": "1ns"})
    assert ch.energy_unit_fj(slow) == pytest.approx(1e3)


# missing or garbled printed values

def test_missing_or_garbled_supply_charge_fails(switch_cell, tmp_path):
    cell, kit = switch_cell
    arc = ch.Arc("A", "positive_unate", ())
    deck = ch.transient_deck(cell, SPICE_CORNER, kit, arc, "rise", 20.0, 10.0)
    assert "meas tran supply_charge integ i(vvdd)" in deck.text
    dropped = Deck(deck.name, deck.text.replace(" supply_charge end_time", " end_time"), deck.kind,
                   deck.nodes)
    with pytest.raises(runner.SpiceError, match="no value for supply_charge"):
        runner.run_in_folder(dropped, tmp_path / "dropped")
    garbled = Deck(deck.name, deck.text.replace("integ i(vvdd)", "integ i(vnone)"), deck.kind, deck.nodes)
    with pytest.raises(runner.SpiceError):
        runner.run_in_folder(garbled, tmp_path / "garbled")


def test_missing_or_garbled_supply_current_fails(switch_cell, tmp_path):
    cell, kit = switch_cell
    deck = ch.dc_deck(cell, SPICE_CORNER, kit)
    assert "rshunt" not in deck.text
    dropped = Deck(deck.name, deck.text.replace("print level_1 supply_1", "print level_1"), deck.kind,
                   deck.nodes)
    with pytest.raises(runner.SpiceError, match="no value for supply_1"):
        runner.run_in_folder(dropped, tmp_path / "dropped")
    garbled = Deck(deck.name, deck.text.replace("let supply_0 = i(vvdd)", "let supply_0 = i(vnone)"),
                   deck.kind, deck.nodes)
    with pytest.raises(runner.SpiceError):
        runner.run_in_folder(garbled, tmp_path / "garbled")
    assert "let inputs_0 = v(A)*i(va)" in deck.text
    dropped = Deck(deck.name, deck.text.replace("supply_0 inputs_0", "supply_0"), deck.kind, deck.nodes)
    with pytest.raises(runner.SpiceError, match="no value for inputs_0"):
        runner.run_in_folder(dropped, tmp_path / "no_inputs")


# the Liberty

def groups(text, name, indent):
    """Bodies of every group `name ()` opened at `indent` spaces."""
    pad = " " * indent
    return re.findall(rf"^{pad}{name} \(\) \{{\n(.*?)^{pad}\}}$", text, re.M | re.S)


def values_of(body, table_name):
    found = re.search(rf"{table_name} \((\S+)\) \{{\s+index_1 \(\"([^\"]*)\"\);\s+index_2 \(\"([^\"]*)\"\);"
                      r"\s+values \( \\\n(.*?)\);", body, re.S)
    rows = [[float(v) for v in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", found.group(4))]
    return found.group(1), found.group(2), found.group(3), rows


def test_internal_power_of_an_inverter(tmp_path):
    text = liberty.write_library(tmp_path / "lib.lib", "probe", CORNER, [inverter()], COMMENT,
                                 REVISION).read_text()
    found = groups(text, "internal_power", 6)
    assert len(found) == 1
    body = found[0]
    assert 'related_pin : "A";' in body and "related_pg_pin : VDD;" in body and "when" not in body
    # the output rises when the input falls: rise_power holds the fall run
    template, index_1, index_2, rise = values_of(body, "rise_power")
    assert (template, index_1, index_2) == ("power_template_3x2_1", "5, 10, 20", "0.72, 1.44")
    assert rise == table(600)
    assert values_of(body, "fall_power")[3] == table(500)
    assert re.search(r"power_lut_template \(power_template_3x2_1\) \{\s+variable_1 : input_transition_time;"
                     r"\s+variable_2 : total_output_net_capacitance;\s+index_1 \(\"5, 10, 20\"\);"
                     r"\s+index_2 \(\"0.72, 1.44\"\);", text)
    # under the output pin, after its timing group
    output = text[text.index("    pin (Y) {"):]
    assert output.index("timing ()") < output.index("internal_power ()")


def test_leakage_groups_and_their_mean(tmp_path):
    text = liberty.write_library(tmp_path / "lib.lib", "probe", CORNER, [inverter()], COMMENT,
                                 REVISION).read_text()
    assert "    cell_leakage_power : 36.5;" in text
    assert groups(text, "leakage_power", 4) == [
        '      when : "!A";\n      value : 35;\n      related_pg_pin : VDD;\n',
        '      when : "A";\n      value : 38;\n      related_pg_pin : VDD;\n']


def test_energy_in_the_header_unit(tmp_path):
    header = SimpleNamespace(**{**vars(HEADER), "current_unit": "1uA"})
    text = liberty.write_library(tmp_path / "lib.lib", "probe", CORNER, [inverter(header=header)], COMMENT,
                                 REVISION).read_text()
    rise = values_of(groups(text, "internal_power", 6)[0], "rise_power")[3]
    assert rise == [[1000 * value for value in row] for row in table(600)]


def test_header_unit_that_cannot_be_read_fails(tmp_path):
    header = SimpleNamespace(**{**vars(HEADER), "leakage_power_unit": "1pJ"})
    with pytest.raises(liberty.LibertyError, match="kit_header: unit '1pJ'"):
        liberty.write_library(tmp_path / "lib.lib", "probe", CORNER, [inverter(header=header)], COMMENT,
                              REVISION)
    assert not (tmp_path / "lib.lib").exists()


@pytest.mark.parametrize("leakage, message", [
    ({(("A", 0),): 35.0}, "no leakage power when A"),
    ({(("A", 0),): 35.0, (("A", 1),): 0.0}, "leakage power 0.0 when A is not a positive number"),
    ({(("A", 0),): 35.0, (("A", 1),): math.nan}, "leakage power nan when A"),
    ({(("A", 0),): 35.0, (("A", 1),): 38.0, (("B", 1),): 1.0}, "not a state of A"),
])
def test_missing_or_bad_leakage_fails(tmp_path, leakage, message):
    result = inverter()
    result.leakage = leakage
    with pytest.raises(liberty.LibertyError, match=re.escape(message)):
        liberty.write_library(tmp_path / "lib.lib", "probe", CORNER, [result], COMMENT, REVISION)


def test_least_positive_leakage_is_written(tmp_path):
    result = inverter()
    result.leakage[(("A", 1),)] = 1e-9
    path = liberty.write_library(tmp_path / "lib.lib", "probe", CORNER, [result], COMMENT, REVISION)
    assert "value : 1e-09;" in path.read_text()


def test_non_finite_energy_fails(tmp_path):
    result = inverter()
    result.tables[(result.arcs[0], "rise")].energy_fj[1][0] = math.inf
    with pytest.raises(liberty.LibertyError, match="INVx1_ASAP7_75t_R A->Y fall_power: value inf"):
        liberty.write_library(tmp_path / "lib.lib", "probe", CORNER, [result], COMMENT, REVISION)


def truth(inputs, function):
    rows = [int(bool(function(vector))) for vector in logic.input_vectors(inputs)]
    return logic.truth_table("cell", inputs, "Y", rows)


def side_state_cell(name, truth_table, energy_of):
    """A cell whose every state's tables are table(), the delays of the
    state given by its position and the energies by energy_of(arc, edge)."""
    inputs = truth_table.inputs
    cell = ch.Cell(name, "R", "G", ("VSS", "VDD", *inputs, "Y"), tuple(inputs), "Y", Path("c.sp"),
                   HEADER, GRID, 0.5, 0.27)
    result = ch.CellResult(cell, logic.liberty_function(truth_table), ch.arcs_of(cell, truth_table))
    result.leakage = {ch.state_key(cell, vector): 10.0 + index
                      for index, vector in enumerate(logic.input_vectors(inputs))}
    for position, arc in enumerate(result.arcs):
        for edge in ("rise", "fall"):
            result.tables[(arc, edge)] = ch.Tables(table(10 * position), table(1000), table(0),
                                                   energy_of(arc, edge))
    return result


AOI22 = truth(("A1", "A2", "B1", "B2"), lambda s: not ((s["A1"] and s["A2"]) or (s["B1"] and s["B2"])))
XOR2 = truth(("A", "B"), lambda s: s["A"] != s["B"])


def test_side_state_arcs_have_internal_power_with_when_and_a_default(tmp_path):
    def energy(arc, edge):
        return table(2000 + 100 * arc.side[-1][1] + 10 * arc.side[-2][1] + (5 if edge == "rise" else 0))

    aoi = side_state_cell("AOI22xp5_ASAP7_75t_L", AOI22, energy)
    text = liberty.write_library(tmp_path / "lib.lib", "probe", CORNER, [aoi], COMMENT, REVISION).read_text()
    found = groups(text, "internal_power", 6)
    assert len(found) == 16
    a1 = [body for body in found if 'related_pin : "A1";' in body]
    whens = [re.search(r'when : "([^"]*)";', body) for body in a1]
    assert [w.group(1) if w else None for w in whens] == ["A2 & !B1 & !B2", "A2 & !B1 & B2",
                                                          "A2 & B1 & !B2", None]
    # the default carries the slowest state's energies: A1's last state
    # (A2 & B1 & !B2) has the largest delays
    slowest = next(arc for arc in aoi.arcs if arc.pin == "A1" and arc.when == "A2 & B1 & !B2")
    assert values_of(a1[3], "rise_power")[3] == aoi.tables[(slowest, "fall")].energy_fj
    assert values_of(a1[3], "fall_power")[3] == aoi.tables[(slowest, "rise")].energy_fj
    assert values_of(a1[0], "rise_power")[3] != values_of(a1[3], "rise_power")[3]
    leakage = groups(text, "leakage_power", 4)
    assert len(leakage) == 16
    assert leakage[0].startswith('      when : "!A1 & !A2 & !B1 & !B2";\n      value : 10;')
    assert "    cell_leakage_power : 17.5;" in text


def test_xor2_internal_power_is_conditional_only(tmp_path):
    xor = side_state_cell("XOR2xp5_ASAP7_75t_R", XOR2, lambda arc, edge: table(3000))
    text = liberty.write_library(tmp_path / "lib.lib", "probe", CORNER, [xor], COMMENT, REVISION).read_text()
    found = groups(text, "internal_power", 6)
    assert len(found) == 4 and all("when :" in body for body in found)


POWER_SCRIPT = """read_liberty {library}
read_verilog {verilog}
link_design top
create_clock -name clk -period 1000
set_input_delay 0 -clock clk [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 5 [all_inputs]
set_load 0.72 [all_outputs]
set_power_activity -input -activity 1.0 -duty 0.5
report_power -instances [get_cells u1] -digits 6
"""


def test_opensta_reads_the_power_groups_without_a_word(tmp_path):
    aoi = side_state_cell("AOI22xp5_ASAP7_75t_L", AOI22, lambda arc, edge: table(2000))
    xor = side_state_cell("XOR2xp5_ASAP7_75t_R", XOR2, lambda arc, edge: table(3000))
    path = liberty.write_library(tmp_path / "lib.lib", "probe", CORNER, [inverter(), aoi, xor], COMMENT,
                                 REVISION)
    verilog = tmp_path / "top.v"
    verilog.write_text("module top (a, y);\n  input a;\n  output y;\n"
                       "  INVx1_ASAP7_75t_R u1 (.A(a), .Y(y));\nendmodule\n")
    script = tmp_path / "power.tcl"
    script.write_text(POWER_SCRIPT.format(library=path, verilog=verilog))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output

    # one transition a nanosecond at the first grid point: the mean of
    # rise_power 600 fJ and fall_power 500 fJ each nanosecond, and the mean
    # leakage of 35 and 38 pW
    row = next(line.split() for line in output.splitlines() if line.strip().endswith(" u1"))
    internal, leakage = float(row[0]), float(row[2])
    assert internal == pytest.approx((600 + 500) / 2 * 1e-15 / 1e-9, rel=1e-5, abs=0)
    assert leakage == pytest.approx(36.5e-12, rel=1e-5, abs=0)
