import math
from pathlib import Path

import pytest

from jiffywire import interconnect as ic
from jiffywire.driver_nets import load_driver_nets
from jiffywire.drivers.liberty_header import LibertyHeaderError, read_arc_tables
from jiffywire.technology import technology

CASES = Path(__file__).parent / "cases"
INV = "INVx1_ASAP7_75t_R"
SLEW_S = 30e-12
LOAD_F = 5e-15

HEADER = """library (arcs) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("1, 2");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("5, 10, 20");
  }
"""


def table(name, offset, template="slew_by_load"):
    """offset + 10 i + j at index_1[i] and index_2[j] of `template`."""
    rows = 3 if template == "slew_by_load" else 2
    columns = 5 - rows
    values = ", \\\n".join('"' + ", ".join(f"{offset + 10 * i + j:g}" for j in range(columns))
                           + '"' for i in range(rows))
    return f"        {name} ({template}) {{\n          values ({values});\n        }}\n"


def timing(pin, offsets, when=None, template="slew_by_load"):
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    condition = f'        when : "{when}";\n' if when else ""
    return (f'      timing () {{\n        related_pin : "{pin}";\n{condition}'
            + "".join(table(name, offset, template) for name, offset in zip(names, offsets))
            + "      }\n")


def library(tmp_path, *timings, outputs=("Y",)):
    pins = "".join(f"    pin ({output}) {{\n      direction : output;\n"
                   + "".join(timings) + "    }\n" for output in outputs)
    path = tmp_path / "arcs.lib"
    path.write_text(HEADER + "  cell (ARCS) {\n    pin (A) {\n      direction : input;\n"
                    "      capacitance : 0.6;\n    }\n" + pins + "  }\n}\n")
    return path


# the reader

def test_tables_of_one_arc(tmp_path):
    path = library(tmp_path, timing("A", (100, 200, 300, 400)),
                   timing("A", (500, 600, 700, 800), when="B"))
    arc = read_arc_tables(path, "ARCS", "A")
    assert (arc.output, arc.when) == ("Y", None)
    rise = arc.tables["cell_rise"]
    assert rise.slews == (5, 10, 20) and rise.loads == (1, 2)
    assert rise.values == ((100, 101), (110, 111), (120, 121))
    assert arc.tables["fall_transition"].values[2][1] == 421
    assert read_arc_tables(path, "ARCS", "A", when="B").tables["cell_fall"].values[0][0] == 600


def test_tables_indexed_by_load_first_are_turned(tmp_path):
    path = library(tmp_path, timing("A", (100, 200, 300, 400), template="load_by_slew"))
    rise = read_arc_tables(path, "ARCS", "A").tables["cell_rise"]
    assert rise.slews == (5, 10, 20) and rise.loads == (1, 2)
    # the file holds 100 + 10 i + j at load i and slew j
    assert rise.values == ((100, 110), (101, 111), (102, 112))


@pytest.mark.parametrize("old, new, message", [
    ("rise_transition (slew_by_load)", "rise_power (slew_by_load)", "rise_transition missing"),
    ('"100, 101", \\\n', "", "values are not 3 by 2"),
    ('"100, 101"', '"100, x"', "'x' is not a number"),
    ("cell_fall (slew_by_load)", "cell_fall (nothing)", "names no lu_table_template 'nothing'"),
    ("variable_2 : total_output_net_capacitance",
     "variable_2 : related_out_total_output_net_capacitance",
     "not the input slew and the output load"),
    ('related_pin : "A"', 'related_pin : "C"', "no combinational timing group from A"),
])
def test_garbled_tables_fail(tmp_path, old, new, message):
    path = library(tmp_path, timing("A", (100, 200, 300, 400)))
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyHeaderError, match=message):
        read_arc_tables(path, "ARCS", "A")


def test_a_table_given_twice_fails(tmp_path):
    path = library(tmp_path, timing("A", (100, 200, 300, 400)))
    text = path.read_text()
    twice = table("cell_rise", 900) + "        cell_fall"
    path.write_text(text.replace("        cell_fall", twice))
    with pytest.raises(LibertyHeaderError, match="cell_rise given twice"):
        read_arc_tables(path, "ARCS", "A")


def test_two_outputs_need_the_output_named(tmp_path):
    path = library(tmp_path, timing("A", (100, 200, 300, 400)), outputs=("Y", "Z"))
    with pytest.raises(LibertyHeaderError, match="2 timing groups from A without a condition"):
        read_arc_tables(path, "ARCS", "A")
    assert read_arc_tables(path, "ARCS", "A", output="Z").output == "Z"


def test_missing_library_or_cell_fails(tmp_path):
    with pytest.raises(LibertyHeaderError, match="no such file"):
        read_arc_tables(tmp_path / "none.lib", "ARCS", "A")
    path = library(tmp_path, timing("A", (100, 200, 300, 400)))
    with pytest.raises(LibertyHeaderError, match="no cell OTHER"):
        read_arc_tables(path, "OTHER", "A")


def test_arc_in_seconds_and_farads(tmp_path):
    path = library(tmp_path, timing("A", (100, 200, 300, 400)))
    arc = ic.driver_arc(path, "ARCS", "A", "fall")
    # off the grid in both axes, in the last interval of each
    assert arc.delay_at(15e-12, 1.5e-15) == pytest.approx(215.5e-12, rel=1e-12, abs=0)
    assert arc.slew_at(15e-12, 1.5e-15) == pytest.approx(415.5e-12, rel=1e-12, abs=0)
    assert arc.slew_shares == pytest.approx((0.1, 0.9)) and arc.threshold == 0.5
    with pytest.raises(ic.InterconnectError, match="load 2.1 fF"):
        arc.delay_at(15e-12, 2.1e-15)
    with pytest.raises(ic.InterconnectError, match="edge 'both'"):
        ic.driver_arc(path, "ARCS", "A", "both")


# the fit on the project's Liberty

@pytest.fixture(scope="module")
def arcs(project_liberty):
    return {edge: ic.driver_arc(project_liberty, INV, "A", edge) for edge in ic.EDGES}


def into_load(thevenin, arc, load):
    """Delay from the input's threshold and transition of the model into a
    lumped load."""
    tau = thevenin.resistance * load
    return (thevenin.start + ic.lumped_crossing(thevenin.ramp, tau, thevenin.threshold),
            ic.lumped_slew(thevenin.ramp, tau, arc.slew_shares))


@pytest.mark.parametrize("edge", ic.EDGES)
def test_fit_gives_the_liberty_at_its_load(arcs, edge):
    arc = arcs[edge]
    thevenin = ic.fit_thevenin(arc, SLEW_S, LOAD_F)
    delay, slew = into_load(thevenin, arc, LOAD_F)
    assert delay == pytest.approx(arc.delay_at(SLEW_S, LOAD_F), rel=1e-9, abs=0)
    assert slew == pytest.approx(arc.slew_at(SLEW_S, LOAD_F), rel=1e-9, abs=0)
    # and the transition's growth over the span around the load
    low, high = LOAD_F * (1 - ic.LOAD_SPAN), LOAD_F * (1 + ic.LOAD_SPAN)
    growth = into_load(thevenin, arc, high)[1] - into_load(thevenin, arc, low)[1]
    assert growth == pytest.approx(arc.slew_at(SLEW_S, high) - arc.slew_at(SLEW_S, low),
                                   rel=1e-7, abs=0)
    # INVx1 at TT: some 3 to 4 kohm behind a ramp of 15 to 20 ps
    assert 2500 < thevenin.resistance < 5000 and 10e-12 < thevenin.ramp < 25e-12
    assert (thevenin.edge, thevenin.load) == (edge, LOAD_F)


def test_fit_with_a_swapped_edge_or_doubled_slew_misses(arcs):
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        arc = arcs[edge]
        expected = (arc.delay_at(SLEW_S, LOAD_F), arc.slew_at(SLEW_S, LOAD_F))
        swapped = into_load(ic.fit_thevenin(arcs[other], SLEW_S, LOAD_F), arc, LOAD_F)
        slower = into_load(ic.fit_thevenin(arc, 2 * SLEW_S, LOAD_F), arc, LOAD_F)
        for found in (swapped, slower):
            assert found[0] != pytest.approx(expected[0], rel=0.01, abs=0)


def test_fit_at_the_load_index_ends(arcs):
    arc = arcs["rise"]
    loads = arc.loads
    ic.fit_thevenin(arc, SLEW_S, loads[0])
    ic.fit_thevenin(arc, SLEW_S, loads[-1])
    for load in (loads[0] * (1 - 1e-9), loads[-1] * (1 + 1e-9)):
        with pytest.raises(ic.InterconnectError, match="load outside the Liberty's index"):
            ic.fit_thevenin(arc, SLEW_S, load)
    with pytest.raises(ic.InterconnectError, match="outside the index"):
        ic.fit_thevenin(arc, 400e-12, LOAD_F)


def test_transition_that_outgrows_a_resistance_fails(tmp_path):
    # the transition doubles with the load, faster than R C into the load
    path = library(tmp_path, timing("A", (100, 200, 300, 0)))
    text = path.read_text().replace(
        '"0, 1", \\\n"10, 11", \\\n"20, 21"', '"10, 30", \\\n"10, 30", \\\n"10, 30"')
    path.write_text(text)
    arc = ic.driver_arc(path, "ARCS", "A", "fall")
    with pytest.raises(ic.InterconnectError, match="faster than a resistance"):
        ic.fit_thevenin(arc, 10e-12, 1.5e-15)


def pi_of(name):
    net = next(net for net in load_driver_nets(CASES / "driver_nets.json").nets
               if net.name == name)
    return ic.net_wire(net.tree, technology(net.node_nm),
                       {sink: 0.6e-15 for sink in net.tree.sinks}).pi


@pytest.mark.parametrize("edge", ic.EDGES)
def test_effective_load_meets_the_pin(arcs, edge):
    arc, pi = arcs[edge], pi_of("inv_branch")
    thevenin = ic.effective_driver(arc, SLEW_S, pi, "ceff")
    total = pi.c1 + pi.c2
    assert pi.c2 < thevenin.load < total
    pin = ic.crossing(ic.pin_transfer(thevenin.resistance, pi), thevenin.ramp, thevenin.threshold)
    lumped = ic.lumped_crossing(thevenin.ramp, thevenin.resistance * thevenin.load,
                                thevenin.threshold)
    assert pin == pytest.approx(lumped, rel=1e-5, abs=0)
    # the pin then crosses where the Liberty puts the output at that load
    assert thevenin.start + pin == pytest.approx(arc.delay_at(SLEW_S, thevenin.load), rel=1e-5,
                                                 abs=0)
    whole = ic.effective_driver(arc, SLEW_S, pi)
    assert whole.load == total and whole.ramp > thevenin.ramp


def test_effective_load_iteration_limit_and_name_fail(arcs, monkeypatch):
    pi = pi_of("inv_branch")
    with pytest.raises(ic.InterconnectError, match="effective load 'lumped'"):
        ic.effective_driver(arcs["rise"], SLEW_S, pi, "lumped")
    monkeypatch.setattr(ic, "CEFF_ITERATIONS", 1)
    with pytest.raises(ic.InterconnectError, match="still moving after 1 fits"):
        ic.effective_driver(arcs["rise"], SLEW_S, pi, "ceff")


def test_rd_of_the_fit_moves_a_sink_value(arcs):
    # the fitted driver against one of twice its resistance behind the same
    # ramp, on the wire-dominated inv_branch
    net = next(net for net in load_driver_nets(CASES / "driver_nets.json").nets
               if net.name == "inv_branch")
    wire = ic.net_wire(net.tree, technology(net.node_nm), {s: 0.6e-15 for s in net.tree.sinks})
    thevenin = ic.effective_driver(arcs["rise"], SLEW_S, wire.pi)
    doubled = ic.Thevenin(2 * thevenin.resistance, thevenin.ramp)
    for sink, found in ic.interconnect_values(wire, thevenin).items():
        assert found.value > -wire.m1[sink]
        assert math.isfinite(found.value)
        assert ic.interconnect_values(wire, doubled)[sink].value != pytest.approx(
            found.value, rel=1e-3, abs=0)
