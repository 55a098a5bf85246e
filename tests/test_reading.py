import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from jiffywire.drivers import kit as kits
from jiffywire.drivers.liberty_header import PinCapacitance
from jiffywire.nets import net_models
from jiffywire.reduce import PiModel
from jiffywire.sta.reading import (CALCULATORS, KIT_WARNINGS, Reading, ReadingCase, StaError,
                                   Violation, check_reading, kit_warning, parasitics_command,
                                   pi_total_bounds, read_annotation, read_limits, read_log,
                                   reading_script, sta_path)
from jiffywire.technology import technology
from jiffywire.tree import parse_tree
from jiffywire.writers.netlist import Instance, Netlist, tree_netlist, write_verilog
from jiffywire.writers.pi import pi_tcl, tcl_pin_name
from jiffywire.writers.spef import detailed_spef, reduced_spef

LOGS = Path(__file__).parent / "cases" / "sta"
INV = "INVx1_ASAP7_75t_R"
INV_PINS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CORNER = "tt_0p70v_25c"
DATE = "2000-01-01 00:00:00 UTC"

# one arm from drv to each sink
PAIR = {
    "name": "pair", "root": "drv", "technologies": [45],
    "segments": [{"name": "arm1", "parent": "drv", "child": "s1", "length_um": 30},
                 {"name": "arm2", "parent": "drv", "child": "s2", "length_um": 50}],
    "sinks": ["s1", "s2"],
}

# the committed logs come from the pair tree as written (PAIR_WIRE_FF) and
# from its arms stretched to 120 and 200 um (LONG_WIRE_FF), which break the
# Liberty's max_capacitance and max_transition
PAIR_WIRE_FF = 16.38777
LONG_WIRE_FF = 65.55109
INV_A = PinCapacitance(INV, "A", 6.14888e-16, 6.12937e-16, 6.14888e-16)


def pair_netlist():
    return tree_netlist(parse_tree(PAIR), 45, INV, INV_PINS, INV, INV_PINS)


def log_case(wire_ff):
    netlist = pair_netlist()
    low, high = pi_total_bounds(wire_ff, [INV_A, INV_A])
    return ReadingCase(
        module=netlist.module, expected=frozenset(netlist.unwired_drivers()),
        written=frozenset({"/".join(netlist.driver)}), input_pin=("drv", "A"),
        driver_pin=netlist.driver, load_pins=tuple(netlist.loads.values()),
        pi_low_ff=low, pi_high_ff=high, slew_ps=30.0)


PAIR_CASE = log_case(PAIR_WIRE_FF)
LONG_CASE = log_case(LONG_WIRE_FF)


def read_case(name, case=PAIR_CASE):
    return read_log((LOGS / name).read_text(), case)


def variant(text, old, new, count=1):
    assert text.count(old) == count, old
    return text.replace(old, new)


def whole_text():
    return (LOGS / "whole.txt").read_text()


def assert_problems(found, patterns):
    assert not found.whole
    assert len(found.problems) == len(patterns), found.problems
    for problem, pattern in zip(found.problems, patterns):
        assert re.search(pattern, problem), (problem, pattern)


# annotation

def test_expected_set_is_the_input_port_and_each_load_output():
    # design-review finding E1
    assert pair_netlist().unwired_drivers() == {"a", "load_s1/Y", "load_s2/Y"}


def test_whole_log_passes():
    found = read_case("whole.txt")
    assert found.whole, found.problems
    assert found.unannotated == ["a", "load_s1/Y", "load_s2/Y"]
    assert found.partial == {}
    assert found.pi == {(analysis, edge): (4.8681, 0.0451, 12.7495)
                        for analysis in ("max", "min") for edge in ("rise", "fall")}
    assert found.wires == {"load_s1/A": {"rise": (0.3136, 0.3136), "fall": (0.3135, 0.3135)},
                           "load_s2/A": {"rise": (0.8125, 0.8125), "fall": (0.8123, 0.8123)}}
    assert found.violations == []
    assert found.arrivals["load_s2/A"] == {("rise", "min"): 84.0816, ("rise", "max"): 84.0816,
                                           ("fall", "min"): 72.1756, ("fall", "max"): 72.1756}


def test_partly_annotated_driver_fails_with_its_loads():
    # design-review finding R6 (no *RC line for load_s2)
    found = read_case("partial.txt")
    assert found.partial == {"drv/Y": ["load_s2/A"]}
    assert_problems(found, [r"^driver drv/Y is partly annotated, loads without a wire: "
                            r"load_s2/A$"])


@pytest.mark.parametrize("name, problems", [
    ("extra_driver.txt", [r"^unannotated driver b is outside the expected set$",
                          r"^unannotated driver extra/Y is outside the expected set$"]),
    ("missing_driver.txt", [r"^expected unannotated driver load_s2/Y is not named$"]),
    ("written_driver.txt", [r"^driver drv/Y of a written net is unannotated$"]),
    ("warning.txt", [r"^line 1: Warning: .*load_s3:A not found"]),
    ("error.txt", [r"^line 1: Error: 1670 .*syntax error$"]),
    ("unparsed.txt", [r"^line 6: not read: Annotated 1 of 1 nets\.$"]),
    ("no_partial_section.txt", [r"^no 'partially unannotated' list in the annotation report$"]),
    ("count_mismatch.txt", [r"^the annotation report counts 4 unannotated drivers and lists 3$"]),
    ("garbled_annotation.txt", [r"^line 6: not read: Found O partially unannotated drivers\.$",
                                r"^no 'partially unannotated' list in the annotation report$"]),
])
def test_bad_annotation_fails_and_says_why(name, problems):
    assert_problems(read_case(name), problems)


def test_log_cut_in_the_annotation_report_fails():
    assert_problems(read_case("cut.txt"), [
        r"^the log is cut short before its end line$",
        r"^no 'dcalc max' section in the log$",
        r"^no 'dcalc min' section in the log$",
        r"^no 'edges' section in the log$",
        r"^no 'limits' section in the log$",
        r"^no 'arrivals' section in the log$",
        r"^the annotation report counts 3 unannotated drivers and lists 2$",
        r"^no 'partially unannotated' list in the annotation report$",
        r"^expected unannotated driver load_s2/Y is not named$",
        r"^report_dcalc -max: no arc to the output rise$",
        r"^report_dcalc -max: no arc to the output fall$",
        r"^report_dcalc -min: no arc to the output rise$",
        r"^report_dcalc -min: no arc to the output fall$",
        r"^report_edges: load load_s1/A has no wire edge$",
        r"^report_edges: load load_s2/A has no wire edge$",
        r"^arrivals: no arrival at drv/Y$",
        r"^arrivals: no arrival at load_s1/A$",
        r"^arrivals: no arrival at load_s2/A$",
    ])


def test_escaped_names_in_the_annotation_report_are_read_plain():
    case = dataclasses.replace(PAIR_CASE, expected=frozenset({"a", "load[1]/Y"}))
    lines = ["Found 2 unannotated drivers.", " a", " load\\[1\\]/Y",
             "Found 1 partially unannotated drivers.", " drv/Y", "  load\\[1\\]/A"]
    found = Reading()
    read_annotation(list(enumerate(lines, 1)), case, found)
    assert found.unannotated == ["a", "load[1]/Y"]
    assert found.partial == {"drv/Y": ["load[1]/A"]}
    assert found.problems == ["driver drv/Y is partly annotated, loads without a wire: load[1]/A"]


# sections

@pytest.mark.parametrize("edit, problems", [
    (lambda text: text + "Warning: late line\n", [r"^line 137: Warning: late line$"]),
    (lambda text: text + "left over\n", [r"^line 137: not read: left over$"]),
    (lambda text: "stray\n" + text, [r"^line 1: not read: stray$"]),
    (lambda text: variant(text, "jiffy-wire: section limits\n",
                          "jiffy-wire: section limits\njiffy-wire: section timing\n"),
     [r"^line 129: unknown section 'timing'$"]),
    (lambda text: variant(text, "jiffy-wire: end\n",
                          "jiffy-wire: section limits\njiffy-wire: end\n"),
     [r"^line 136: second 'limits' section$"]),
])
def test_bad_section_layout_fails(edit, problems):
    assert_problems(read_log(edit(whole_text()), PAIR_CASE), problems)


def test_empty_log_fails():
    found = read_log("", PAIR_CASE)
    assert not found.whole
    assert found.problems[:2] == ["the log is cut short before its end line",
                                  "no 'annotation' section in the log"]


def test_missing_section_fails():
    assert_problems(read_case("no_dcalc_min.txt"), [
        r"^no 'dcalc min' section in the log$",
        r"^report_dcalc -min: no arc to the output rise$",
        r"^report_dcalc -min: no arc to the output fall$",
    ])


# dcalc

def test_reduced_spef_log_fails_at_the_pins_alone():
    found = read_case("reduced.txt")
    assert found.pi == {("max", "rise"): (4.8681, 0.0451, 12.7495)}
    assert found.loads[("max", "fall")] == 1.2296
    bounds = r"against 17\.6135 to 17\.6176 fF of wire and pins$"
    assert_problems(found, [
        r"^report_dcalc -max: output fall has no pi model; it is loaded by 1\.2296 fF, " + bounds,
        r"^report_dcalc -min: output rise has no pi model; it is loaded by 1\.2259 fF, " + bounds,
        r"^report_dcalc -min: output fall has no pi model; it is loaded by 1\.2259 fF, " + bounds,
        r"^report_edges: load load_s1/A rise wire delay is 0:0\.3136 ps \(min:max\)$",
        r"^report_edges: load load_s1/A fall wire delay is 0:0 ps \(min:max\)$",
        r"^report_edges: load load_s2/A rise wire delay is 0:0\.8125 ps \(min:max\)$",
        r"^report_edges: load load_s2/A fall wire delay is 0:0 ps \(min:max\)$",
    ])


@pytest.mark.parametrize("name, problems", [
    ("garbled_dcalc_max.txt", [r"^line 19: not read: 20\.0000 \| 47\.71\.68     86\.9937$"]),
    ("garbled_dcalc_min.txt", [
        r"^line 70: not read: Pi model C2=4\.8681 Rpi=0\.0451 C1=12\.7495 Ceff=17\.5298$",
        r"^report_dcalc -min: output fall has no pi model; it is loaded by 17\.5298 fF, "
        r"against 17\.6135 to 17\.6176 fF"]),
])
def test_garbled_dcalc_line_fails(name, problems):
    assert_problems(read_case(name), problems)


def test_pi_total_bounds_take_each_pin_from_least_to_greatest():
    narrow = PinCapacitance(INV, "A", 0.6140e-15, 0.6129e-15, 0.6149e-15)
    wide = PinCapacitance(INV, "A", 0.6150e-15, 0.6100e-15, 0.6200e-15)
    for pins in ([narrow, wide], [wide, narrow]):
        low, high = pi_total_bounds(16.3878, pins)
        assert low == pytest.approx(16.3878 + 1.2229 - 1e-4, abs=1e-9)
        assert high == pytest.approx(16.3878 + 1.2349 + 1e-4, abs=1e-9)
    low, high = pi_total_bounds(16.3878, [narrow, wide], digits=2)
    assert (low, high) == (pytest.approx(17.6007, abs=1e-9), pytest.approx(17.6327, abs=1e-9))


def bounded_case():
    narrow = PinCapacitance(INV, "A", 0.6140e-15, 0.6129e-15, 0.6149e-15)
    wide = PinCapacitance(INV, "A", 0.6150e-15, 0.6100e-15, 0.6200e-15)
    low, high = pi_total_bounds(16.3878, [narrow, wide])
    return dataclasses.replace(PAIR_CASE, pi_low_ff=low, pi_high_ff=high)


def with_pi_total(total_ff):
    c1 = f"{total_ff - 4.8681:.4f}"
    return variant(whole_text(), "C1=12.7495,", f"C1={c1},", count=4)


@pytest.mark.parametrize("total_ff", [17.6107, 17.6227])
def test_pi_total_just_inside_the_bounds_passes(total_ff):
    found = read_log(with_pi_total(total_ff), bounded_case())
    assert found.whole, found.problems
    assert {round(c2 + c1, 4) for c2, _, c1 in found.pi.values()} == {total_ff}


@pytest.mark.parametrize("total_ff", [17.6105, 17.6229])
def test_pi_total_just_past_the_bounds_fails(total_ff):
    found = read_log(with_pi_total(total_ff), bounded_case())
    assert_problems(found, [
        rf"^report_dcalc -{analysis}: output {edge}: c2 \+ c1 = {total_ff:.4f} fF, outside "
        r"17\.6106 to 17\.6228 fF of wire and pins$"
        for analysis in ("max", "min") for edge in ("rise", "fall")])


@pytest.mark.parametrize("arc, problem", [
    ("B ^ -> Y v", r"^line 12: report_dcalc -max: arc B \^ -> Y v is not A to Y$"),
    ("A ^ -> Z v", r"^line 12: report_dcalc -max: arc A \^ -> Z v is not A to Y$"),
])
def test_arc_to_the_wrong_pin_fails(arc, problem):
    text = whole_text()
    text = text.replace("A ^ -> Y v", arc, 1)
    assert_problems(read_log(text, PAIR_CASE), [problem])


def test_output_edge_given_twice_fails():
    text = whole_text().replace("A v -> Y ^", "A v -> Y v", 1)
    found = read_log(text, PAIR_CASE)
    assert not found.whole
    assert any(re.match(r"^line 38: report_dcalc -max: output fall given 2 times, where the driver "
                        r"has 1 arc from A$", p)
               for p in found.problems), found.problems
    assert "report_dcalc -max: no arc to the output rise" in found.problems


# edges

def test_load_at_zero_wire_delay_fails():
    assert_problems(read_case("zero_wire.txt"), [
        r"^report_edges: load load_s2/A fall wire delay is 0:0 ps \(min:max\)$"])


@pytest.mark.parametrize("delays, problem", [
    ("0.0000:0.8123", r"0:0\.8123 ps"),
    ("0.8123:0.0000", r"0\.8123:0 ps"),
])
def test_zero_wire_delay_at_min_or_max_fails(delays, problem):
    text = variant(whole_text(), "  v -> v 0.8123:0.8123", f"  v -> v {delays}")
    assert_problems(read_log(text, PAIR_CASE),
                    [r"^report_edges: load load_s2/A fall wire delay is " + problem])


def test_least_wire_delay_passes():
    text = variant(whole_text(), "  v -> v 0.8123:0.8123", "  v -> v 0.0001:0.0001")
    found = read_log(text, PAIR_CASE)
    assert found.whole, found.problems


def test_empty_edges_section_fails():
    assert_problems(read_case("no_edges.txt"), [
        r"^report_edges: load load_s1/A has no wire edge$",
        r"^report_edges: load load_s2/A has no wire edge$"])


def test_garbled_edge_line_fails():
    assert_problems(read_case("garbled_edges.txt"), [
        r"^line 124: not read:   v -> v 0\.3135:$",
        r"^report_edges: load load_s1/A has no fall wire delay$"])


@pytest.mark.parametrize("old, new, problems", [
    ("Y -> load_s2/A wire", "A -> load_s2/A wire",
     [r"^line 125: report_edges: A -> load_s2/A wire is not a wire from Y$"]),
    ("Y -> load_s2/A wire", "Y -> load_s3/A wire",
     [r"^line 125: report_edges: load_s3/A is not a load of the net$",
      r"^report_edges: load load_s2/A has no wire edge$"]),
    ("Y -> load_s2/A wire", "Y -> load_s1/A wire",
     [r"^line 125: report_edges: load_s1/A given twice$",
      r"^report_edges: load load_s2/A has no wire edge$"]),
    ("  v -> v 0.8123:0.8123", "  ^ -> v 0.8123:0.8123",
     [r"^line 127: report_edges: a wire turns \^ -> v 0\.8123:0\.8123$",
      r"^report_edges: load load_s2/A has no fall wire delay$"]),
])
def test_wrong_edge_fails(old, new, problems):
    assert_problems(read_log(variant(whole_text(), old, new), PAIR_CASE), problems)


# limits

def test_violated_limits_become_violations():
    found = read_case("violations.txt", LONG_CASE)
    assert found.whole, found.problems
    assert found.violations == [
        Violation("slew", "load_s2/A", 635.49, 320.0, -315.49),
        Violation("slew", "load_s1/A", 634.92, 320.0, -314.93),
        Violation("capacitance", "drv/Y", 66.78, 46.08, -20.70)]
    assert [violation.text() for violation in found.violations[1:]] == [
        "load_s1/A slew 634.92 ps past its max_transition of 320 ps",
        "drv/Y capacitance 66.78 fF past its max_capacitance of 46.08 fF"]


def test_garbled_limit_line_fails():
    found = read_case("garbled_limits.txt", LONG_CASE)
    assert [v.pin for v in found.violations] == ["load_s2/A", "load_s1/A"]
    assert_problems(found, [r"^line 140: not read: drv/Y\s+46\.08\s+66\.78\s+-20\.70 \(VIOLATE$"])


MET = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
load_s2/A                             320.00  168.06  151.94 (MET)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
drv/Y                                  46.08   17.62   28.46 (MET)
"""


def limit_lines(text):
    return [(number, line) for number, line in enumerate(text.splitlines(), 1) if line]


def read_limit_text(text):
    found = Reading()
    read_limits(limit_lines(text), found)
    return found


def test_met_limits_are_not_violations():
    found = read_limit_text(MET)
    assert found.whole, found.problems
    assert found.violations == []


@pytest.mark.parametrize("old, new, problem", [
    ("max capacitance", "max fanout", r"^line 7: not read: max fanout$"),
    ("28.46 (MET)", "28.46 (WAIVED)", r"^line 11: not read: drv/Y .* \(WAIVED\)$"),
    ("Limit     Cap   Slack", "Limit     Fanout   Slack",
     r"^line 9: not read: Pin\s+Limit\s+Fanout\s+Slack$"),
    ("max slew\n", "", r"^line 2: not read: Pin\s+Limit\s+Slew\s+Slack$"),
])
def test_unknown_limit_line_fails(old, new, problem):
    found = read_limit_text(variant(MET, old, new))
    assert not found.whole
    assert re.search(problem, found.problems[0]), found.problems


# arrivals

def test_garbled_arrival_line_fails():
    assert_problems(read_case("garbled_arrivals.txt"), [
        r"^line 133: not read:  r 83\.5827:83\.5827 f 71\.6768$",
        r"^arrivals: no arrival at load_s1/A$"])


def test_missing_arrival_pin_fails():
    text = variant(whole_text(), "pin load_s2/A\n r 84.0816:84.0816 f 72.1756:72.1756\n", "")
    assert_problems(read_log(text, PAIR_CASE), [r"^arrivals: no arrival at load_s2/A$"])


def test_arrival_pin_given_twice_fails():
    block = "pin load_s1/A\n r 83.5827:83.5827 f 71.6768:71.6768\n"
    text = variant(whole_text(), block, block + block)
    assert_problems(read_log(text, PAIR_CASE), [
        r"^line 134: arrivals: load_s1/A is not asked for once$",
        r"^line 135: not read:  r 83\.5827:83\.5827 f 71\.6768:71\.6768$"])


def test_arrival_at_another_pin_fails():
    text = variant(whole_text(), "pin load_s2/A\n", "pin load_s3/A\n")
    assert_problems(read_log(text, PAIR_CASE), [
        r"^line 134: arrivals: load_s3/A is not asked for once$",
        r"^arrivals: no arrival at load_s2/A$"])


def test_parasitics_of_another_kind_are_refused(tmp_path):
    with pytest.raises(StaError, match="neither a SPEF nor a Tcl file"):
        parasitics_command(tmp_path / "pair_45nm.dspf")


# delay calculators

ARNOLDI_CASE = dataclasses.replace(PAIR_CASE, calculator="arnoldi")
PRIMA_CASE = dataclasses.replace(PAIR_CASE, calculator="prima")
PI_LINE = "Pi model C2=4.8681 Rpi=0.0451 C1=12.7495, Ceff=17.5298"


@pytest.mark.parametrize("name, case", [("arnoldi.txt", ARNOLDI_CASE),
                                        ("prima.txt", PRIMA_CASE)])
def test_log_without_a_pi_model_passes_under_arnoldi_and_prima(name, case):
    found = read_case(name, case)
    assert found.whole, found.problems
    assert found.pi == {}
    assert set(found.loads) == {(a, e) for a in ("max", "min") for e in ("rise", "fall")}
    assert all(case.pi_low_ff <= load <= case.pi_high_ff for load in found.loads.values())


@pytest.mark.parametrize("name, case", [("arnoldi.txt", ARNOLDI_CASE),
                                        ("prima.txt", PRIMA_CASE)])
def test_pi_model_under_arnoldi_or_prima_fails(name, case):
    text = (LOGS / name).read_text()
    assert text.count("A ^ -> Y v\n") == 2
    text = text.replace("A ^ -> Y v\n", f"A ^ -> Y v\n{PI_LINE}\n", 1)
    found = read_log(text, case)
    assert found.pi == {}
    assert_problems(found, [rf"^line 13: report_dcalc -max: {re.escape(PI_LINE)} under "
                            rf"{case.calculator}, which shows no pi model$"])


def test_prima_log_missing_one_output_edge_fails():
    found = read_case("prima_one_edge.txt", PRIMA_CASE)
    assert set(found.loads) == {("max", "fall"), ("min", "rise"), ("min", "fall")}
    assert_problems(found, [r"^report_dcalc -max: no arc to the output rise$"])


@pytest.mark.parametrize("case", [PAIR_CASE,
                                  dataclasses.replace(PAIR_CASE, calculator="dmp_ceff_two_pole")])
def test_log_without_a_pi_model_fails_under_the_dmp_calculators(case):
    bounds = r" fF, against 17\.6135 to 17\.6176 fF of wire and pins$"
    assert_problems(read_case("arnoldi.txt", case), [
        r"^report_dcalc -max: output rise has no pi model; it is loaded by 17\.6175" + bounds,
        r"^report_dcalc -max: output fall has no pi model; it is loaded by 17\.6174" + bounds,
        r"^report_dcalc -min: output rise has no pi model; it is loaded by 17\.6136" + bounds,
        r"^report_dcalc -min: output fall has no pi model; it is loaded by 17\.6137" + bounds,
    ])


def test_whole_log_passes_under_dmp_ceff_two_pole():
    found = read_case("whole.txt", dataclasses.replace(PAIR_CASE, calculator="dmp_ceff_two_pole"))
    assert found.whole, found.problems


@pytest.mark.parametrize("calculator", ["lumped_cap", "ccs_ceff", "Arnoldi", "prima ", ""])
def test_unknown_calculator_raises(calculator):
    with pytest.raises(StaError, match="unknown delay calculator"):
        dataclasses.replace(PAIR_CASE, calculator=calculator)


def script_lines(tmp_path, case, parasitics="pair_45nm.pi_tcl.tcl"):
    return reading_script([tmp_path / "lib.lib"], tmp_path / "pair_45nm.v",
                          tmp_path / parasitics, case, tmp_path / "sta").splitlines()


@pytest.mark.parametrize("calculator", CALCULATORS)
def test_script_sets_the_calculator_of_the_case(tmp_path, calculator):
    lines = script_lines(tmp_path, dataclasses.replace(PAIR_CASE, calculator=calculator))
    assert [line for line in lines if line.startswith("set_delay_calculator ")] == [
        f"set_delay_calculator {calculator}"]


# case analysis

def test_case_analysis_is_set_after_the_parasitics_and_before_the_reports(tmp_path):
    case = dataclasses.replace(PAIR_CASE, case_analysis=(("b", 1), ("c", 0), ("d[0]", 1)))
    lines = script_lines(tmp_path, case)
    start = lines.index("source {../pair_45nm.pi_tcl.tcl}")
    assert lines[start + 1:start + 4] == ["set_case_analysis 1 b", "set_case_analysis 0 c",
                                          "set_case_analysis 1 {d\\[0\\]}"]
    assert start + 4 < lines.index('puts "jiffy-wire: section annotation"')
    assert sum(line.startswith("set_case_analysis") for line in lines) == 3


def test_no_case_analysis_by_default(tmp_path):
    assert not [line for line in script_lines(tmp_path, PAIR_CASE) if "set_case_analysis" in line]


@pytest.mark.parametrize("entry, message", [
    (("b", 2), "neither 0 nor 1"),
    (("b", -1), "neither 0 nor 1"),
    (("b", True), "neither 0 nor 1"),
    (("b", 1.0), "neither 0 nor 1"),
    (("b", "1"), "neither 0 nor 1"),
    (("b", None), "neither 0 nor 1"),
    (("", 1), "the port needs a name"),
    ((None, 1), "the port needs a name"),
    (("b",), "not a \\(port, value\\) pair"),
    (("b", 1, 0), "not a \\(port, value\\) pair"),
    ("b1", "not a \\(port, value\\) pair"),
    (("b c", 1), "cannot be written for Tcl"),
    (("{b}", 0), "cannot be written for Tcl"),
])
def test_bad_case_analysis_raises(entry, message):
    with pytest.raises(StaError, match=message):
        dataclasses.replace(PAIR_CASE, case_analysis=(("a", 0), entry))


# kit warnings

KIT_FOLDER = "/opt/orfs/flow/platforms/asap7/lib/NLDM/"
KIT_FILE = "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"
PROJECT_LIBERTY = "/work/main/build/lib/tt_0p70v_25c/jiffywire_asap7_tt_0p70v_25c.lib"


def kit_text():
    return (LOGS / "kit_warnings.txt").read_text()


def test_kit_warnings_are_accepted_and_counted():
    found = read_case("kit_warnings.txt")
    assert found.whole, found.problems
    assert [number for number, _ in found.accepted] == list(range(1, 11))
    for _, line in found.accepted:
        assert re.fullmatch(rf"Warning 1212: {re.escape(KIT_FOLDER + KIT_FILE)} line \d+, "
                            r"timing group from output port\.", line), line
    assert set(found.pi) == {(a, e) for a in ("max", "min") for e in ("rise", "fall")}


def test_kit_warning_by_base_name_alone_is_accepted():
    found = read_log(variant(kit_text(), KIT_FOLDER, "", count=10), PAIR_CASE)
    assert found.whole, found.problems
    assert len(found.accepted) == 10


@pytest.mark.parametrize("old, new", [
    (KIT_FOLDER + KIT_FILE, PROJECT_LIBERTY),
    (KIT_FILE, "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz"),
    (KIT_FILE, "asap7sc7p5t_SIMPLE_SRAM_TT_nldm_211120.lib.gz"),
    (KIT_FILE, "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"),
    (KIT_FILE, "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib"),
    (KIT_FILE, "old_" + KIT_FILE),
    (KIT_FILE, KIT_FILE + "/FAx1.lib"),
    ("Warning 1212:", "Warning 1213:"),
    ("Warning 1212:", "Warning 1211:"),
    ("Warning 1212:", "Error 1212:"),
    ("from output port.", "from output port"),
])
def test_other_warning_or_file_fails(old, new):
    lines = kit_text().splitlines(keepends=True)
    assert old in lines[3]
    lines[3] = lines[3].replace(old, new)
    found = read_log("".join(lines), PAIR_CASE)
    assert [number for number, _ in found.accepted] == [1, 2, 3, 5, 6, 7, 8, 9, 10]
    assert_problems(found, [rf"^line 4: .*{re.escape(new)}"])


@pytest.mark.parametrize("marker, problem", [
    ("jiffy-wire: section limits\n", r"^line 139: Warning 1212: "),
    ("jiffy-wire: end\n", r"^line 147: Warning 1212: "),
])
def test_kit_warning_after_the_first_section_fails(marker, problem):
    line = kit_text().splitlines(keepends=True)[0]
    found = read_log(variant(kit_text(), marker, marker + line), PAIR_CASE)
    assert len(found.accepted) == 10
    assert_problems(found, [problem])


def test_kit_warning_files_are_the_simple_liberties_that_the_kit_gives():
    kit = kits.find_kit()
    assert KIT_WARNINGS[1212][1] == {kit.liberty("SIMPLE", flavour, process).name
                                     for flavour in kits.FLAVOURS for process in kits.PROCESSES}


@pytest.mark.parametrize("group, count", [("SIMPLE", 10), ("INVBUF", 0)])
def test_opensta_warns_only_as_listed_on_each_kit_liberty(tmp_path, group, count):
    kit = kits.find_kit()
    for flavour in kits.FLAVOURS:
        for process in kits.PROCESSES:
            path = kit.liberty(group, flavour, process)
            script = tmp_path / f"{path.name}.tcl"
            script.write_text(f"read_liberty {{{path}}}\n")
            run = subprocess.run([sta_path(), "-no_init", "-no_splash", "-exit", script.name],
                                 cwd=tmp_path, capture_output=True, text=True,
                                 stdin=subprocess.DEVNULL)
            lines = (run.stdout + run.stderr).splitlines()
            assert run.returncode == 0, lines
            assert len(lines) == count, (path.name, lines)
            assert all(kit_warning(line) for line in lines), (path.name, lines)
            assert all(f"/{path.name} line " in line for line in lines), (path.name, lines)


# run paths

@pytest.mark.parametrize("place, named", [
    ("nets/pair_45nm.v", "../pair_45nm.v"),
    ("nets/sta/pair_45nm.v", "pair_45nm.v"),
    ("nets/inputs/pair_45nm.v", "../inputs/pair_45nm.v"),
    ("pair_45nm.v", None),
    ("nets2/pair_45nm.v", None),
])
def test_script_names_files_below_the_folder_parent_relatively(tmp_path, place, named):
    verilog = tmp_path / place
    script = reading_script([Path("lib.lib")], verilog, verilog.with_suffix(".spef"), PAIR_CASE,
                            tmp_path / "nets" / "sta").splitlines()
    named = named or str(verilog.resolve())
    assert f"read_verilog {{{named}}}" in script
    assert f"read_spef {{{named.removesuffix('.v')}.spef}}" in script
    assert f"read_liberty {{{Path('lib.lib').resolve()}}}" in script


# OpenSTA runs

@dataclasses.dataclass
class PairFiles:
    folder: Path
    models: object
    liberties: list
    verilog: Path
    case: ReadingCase
    detailed_rc: Path
    detailed_rlc: Path
    reduced: Path
    pi_tcl: Path

    def check(self, parasitics, case=None, verilog=None, folder="sta"):
        return check_reading(self.liberties, verilog or self.verilog, parasitics,
                             self.folder / folder, case or self.case)


@pytest.fixture(scope="module")
def pair(tmp_path_factory, project_liberty):
    folder = tmp_path_factory.mktemp("pair")
    netlist = pair_netlist()
    models = net_models(parse_tree(PAIR), technology(45), netlist, project_liberty, CORNER)
    verilog = folder / f"{netlist.module}.v"
    verilog.write_text(write_verilog(netlist, ["test_reading"]))

    paths = {}
    for name, suffix, text in (
            ("detailed_rc", "spef", detailed_spef(netlist, models.ladder, ["RC"], DATE,
                                                  "test_reading", "0", inductance=False)),
            ("detailed_rlc", "spef", detailed_spef(netlist, models.ladder, ["RLC"], DATE,
                                                   "test_reading", "0", inductance=True)),
            ("reduced", "spef", reduced_spef(netlist, models.pi, models.elmore, ["reduced"],
                                             DATE, "test_reading", "0")),
            ("pi_tcl", "tcl", pi_tcl(netlist, models.pi, models.elmore, ["pi"]))):
        paths[name] = folder / f"{netlist.module}.{name}.{suffix}"
        paths[name].write_text(text)
    return PairFiles(folder, models, [project_liberty], verilog, models.reading_case(),
                     **paths)


def edited(pair, name, source, keep):
    path = pair.folder / name
    lines = source.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if keep(line)))
    assert len(path.read_text().splitlines()) == len(lines) - 1
    return path


def test_committed_logs_match_the_live_net(pair):
    assert pair.models.wire_capacitance * 1e15 == pytest.approx(PAIR_WIRE_FF, abs=1e-5)
    for pin in pair.models.pins.values():
        assert (pin.cell, pin.pin) == (INV_A.cell, INV_A.pin)
        for name in ("capacitance", "least", "greatest"):
            # in fF to the bounds' own 1e-5 fF, a tenth of the logs' last printed digit
            assert getattr(pin, name) * 1e15 == pytest.approx(getattr(INV_A, name) * 1e15,
                                                              abs=1e-5), name
    assert pair.case == dataclasses.replace(PAIR_CASE, pi_low_ff=pair.case.pi_low_ff,
                                            pi_high_ff=pair.case.pi_high_ff)
    assert pair.case.pi_low_ff == pytest.approx(PAIR_CASE.pi_low_ff, abs=1e-5)
    assert pair.case.pi_high_ff == pytest.approx(PAIR_CASE.pi_high_ff, abs=1e-5)


@pytest.mark.parametrize("form", ["detailed_rc", "pi_tcl"])
def test_opensta_reads_the_written_form_whole(pair, form):
    path = getattr(pair, form)
    found = pair.check(path)
    assert found.whole, found.problems
    assert sorted(found.unannotated) == ["a", "load_s1/Y", "load_s2/Y"]
    assert found.partial == {}
    assert set(found.pi) == {(a, e) for a in ("max", "min") for e in ("rise", "fall")}

    keys = {(edge, analysis) for edge in ("rise", "fall") for analysis in ("min", "max")}
    assert set(found.arrivals) == {"drv/Y", "load_s1/A", "load_s2/A"}
    for pin in ("load_s1/A", "load_s2/A"):
        assert set(found.arrivals[pin]) == keys
        for key in keys:
            assert found.arrivals[pin][key] > found.arrivals["drv/Y"][key] > 0, (pin, key)

    # script and log kept
    assert (pair.folder / "sta" / f"{path.name}.sta.tcl").is_file()
    assert "jiffy-wire: end" in (pair.folder / "sta" / f"{path.name}.log").read_text()


def test_opensta_reads_the_reduced_spef_at_rise_max_only(pair):
    found = pair.check(pair.reduced)
    revisit = ("if this fails, a later OpenSTA may read both edges of *R_NET, and the choice "
               "of the pi Tcl form over the reduced SPEF should be revisited; "
               f"problems: {found.problems}")
    assert not found.whole, revisit
    assert ("max", "rise") in found.pi, revisit
    assert any(re.match(r"^report_dcalc -max: output fall has no pi model; it is loaded by "
                        r"1\.2\d+ fF", problem) for problem in found.problems), revisit


def test_detailed_spef_without_l_unit_fails(pair):
    spef = edited(pair, "no_l_unit.spef", pair.detailed_rc,
                  lambda line: not line.startswith("*L_UNIT"))
    found = pair.check(spef)
    assert not found.whole
    assert "the log is cut short before its end line" in found.problems
    assert any(re.search(r"Error: 1670 .*no_l_unit\.spef line \d+, syntax error", p)
               for p in found.problems), found.problems
    assert any(re.match(r"OpenSTA exited with status [1-9]", p) for p in found.problems)
    log = (pair.folder / "sta" / "no_l_unit.spef.log").read_text()
    assert re.search(r"Error: 1670 .*no_l_unit\.spef line \d+, syntax error", log)


def test_reduced_spef_without_one_rc_line_fails(pair):
    spef = edited(pair, "no_rc_s2.spef", pair.reduced,
                  lambda line: not line.startswith("*RC load_s2:A "))
    found = pair.check(spef)
    assert not found.whole
    # OpenSTA names the driver of a reduced net but none of its loads
    assert found.partial == {"drv/Y": []}
    assert "driver drv/Y is partly annotated, loads without a wire: none listed" in found.problems
    assert "report_edges: load load_s2/A rise wire delay is 0:0 ps (min:max)" in found.problems


def test_extra_driver_in_the_netlist_fails(pair):
    # add input b through instance extra to output y_b
    netlist = pair.models.netlist
    extended = dataclasses.replace(
        netlist, inputs=netlist.inputs + ("b",), outputs=netlist.outputs + ("y_b",),
        instances=netlist.instances + (Instance("extra", INV, (("A", "b"), ("Y", "y_b"))),))
    verilog = pair.folder / "extra.v"
    verilog.write_text(write_verilog(extended, ["test_reading: one more driver-free path"]))
    found = pair.check(pair.pi_tcl, verilog=verilog, folder="sta_extra")
    assert set(found.unannotated) == {"a", "b", "extra/Y", "load_s1/Y", "load_s2/Y"}
    assert found.problems == ["unannotated driver b is outside the expected set",
                              "unannotated driver extra/Y is outside the expected set"]


def test_expected_set_without_a_load_output_fails(pair):
    case = dataclasses.replace(pair.case, expected=pair.case.expected - {"load_s2/Y"})
    found = pair.check(pair.detailed_rc, case=case, folder="sta_short_expected")
    assert found.problems == ["unannotated driver load_s2/Y is outside the expected set"]


def test_elmore_before_the_pi_model_fails(pair):
    # OpenSTA drops a set_elmore that comes before its set_pi_model
    lines = pair.pi_tcl.read_text().splitlines(keepends=True)
    elmore = [line for line in lines if line.startswith("sta::set_elmore ")]
    others = [line for line in lines if not line.startswith("sta::set_elmore ")]
    first = next(k for k, line in enumerate(others) if line.startswith("sta::set_pi_model "))
    path = pair.folder / "elmore_first.tcl"
    path.write_text("".join(others[:first] + elmore + others[first:]))
    assert len(elmore) == 2

    found = pair.check(path)
    assert found.partial == {"drv/Y": []}
    assert "driver drv/Y is partly annotated, loads without a wire: none listed" in found.problems
    for load in ("load_s1/A", "load_s2/A"):
        assert found.wires[load] == {"rise": (0.0, 0.0), "fall": (0.0, 0.0)}
        assert f"report_edges: load {load} fall wire delay is 0:0 ps (min:max)" in found.problems


def test_tcl_form_without_one_elmore_line_fails(pair):
    path = edited(pair, "no_elmore_s2.tcl", pair.pi_tcl,
                  lambda line: not (line.startswith("sta::set_elmore ") and "load_s2/A" in line))
    found = pair.check(path)
    assert found.partial == {"drv/Y": []}
    assert "driver drv/Y is partly annotated, loads without a wire: none listed" in found.problems
    assert "report_edges: load load_s2/A rise wire delay is 0:0 ps (min:max)" in found.problems
    assert not [p for p in found.problems if "load_s1/A" in p]


def test_detailed_rlc_spef_leaves_loads_on_an_open_branch(pair):
    # OpenSTA ignores *INDUC and leaves every series inductor open, which is
    # why it is given the RC form
    found = pair.check(pair.detailed_rlc)
    assert not found.whole
    assert found.partial == {"drv/Y": ["load_s1/A", "load_s2/A"]}
    assert ("driver drv/Y is partly annotated, loads without a wire: load_s1/A, load_s2/A"
            in found.problems)


def test_missing_sta_raises(pair, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(StaError, match="OpenSTA \\(sta\\) is not on PATH"):
        pair.check(pair.pi_tcl, folder="sta_missing")


@pytest.mark.parametrize("form", ["reduced", "pi_tcl"])
def test_opensta_reads_the_near_capacitor_first(pair, form):
    # 40 fF at the driver loads it at once, 40 fF behind 5 kohm hardly at all
    netlist = pair.models.netlist
    elmore = {sink: 1e-12 for sink in netlist.loads}
    delays = {}
    for name, pi in (("near", PiModel(c2=40e-15, rpi=5e3, c1=1e-15)),
                     ("far", PiModel(c2=1e-15, rpi=5e3, c1=40e-15))):
        if form == "reduced":
            path = pair.folder / f"pi_{name}.spef"
            path.write_text(reduced_spef(netlist, pi, elmore, [name], DATE, "test_reading",
                                         "0"))
        else:
            path = pair.folder / f"pi_{name}.tcl"
            path.write_text(pi_tcl(netlist, pi, elmore, [name]))
        found = pair.check(path, folder=f"sta_{name}")
        delays[name] = found.arrivals["drv/Y"][("rise", "max")]
    assert delays["near"] > 3 * delays["far"], delays


# escaped instance names

@pytest.fixture(scope="module")
def escaped(tmp_path_factory, project_liberty):
    folder = tmp_path_factory.mktemp("escaped")
    netlist = Netlist(
        module="escaped", inputs=("a",), outputs=("y_s1", "y_s2"), wires=("pair",),
        instances=(Instance("drv", INV, (("A", "a"), ("Y", "pair"))),
                   Instance("load[1]", INV, (("A", "pair"), ("Y", "y_s1"))),
                   Instance("load_s2", INV, (("A", "pair"), ("Y", "y_s2")))),
        net="pair", driver=("drv", "Y"), loads={"s1": ("load[1]", "A"), "s2": ("load_s2", "A")},
        path_input="a")
    models = net_models(parse_tree(PAIR), technology(45), netlist, project_liberty, CORNER)
    verilog = folder / "escaped.v"
    verilog.write_text(write_verilog(netlist, ["test_reading: a load name with brackets"]))
    tcl = folder / "escaped.pi.tcl"
    tcl.write_text(pi_tcl(netlist, models.pi, models.elmore, ["pi"]))
    found = check_reading([project_liberty], verilog, tcl, folder / "sta",
                          models.reading_case())
    return verilog, tcl, found


def test_escaped_load_gets_its_elmore_delay(escaped):
    verilog, tcl, found = escaped
    assert "  INVx1_ASAP7_75t_R \\load[1]  (.A(pair), .Y(y_s1));" in verilog.read_text()
    assert tcl_pin_name("load[1]", "A") == "{load\\[1\\]/A}"
    assert "sta::set_elmore drv/Y {load\\[1\\]/A} " in tcl.read_text()
    assert set(found.wires) == {"load[1]/A", "load_s2/A"}
    for edge in ("rise", "fall"):
        assert min(found.wires["load[1]/A"][edge]) > 0, found.wires
    assert set(found.arrivals) == {"drv/Y", "load[1]/A", "load_s2/A"}


def test_escaped_load_is_read_whole(escaped):
    _, _, found = escaped
    assert found.whole, found.problems


# calculators, kit Liberty and run paths

@pytest.mark.parametrize("calculator", CALCULATORS)
def test_opensta_reads_the_detailed_rc_spef_whole_under_each_calculator(pair, calculator):
    case = dataclasses.replace(pair.case, calculator=calculator)
    found = pair.check(pair.detailed_rc, case=case, folder=f"sta_{calculator}")
    assert found.whole, found.problems
    assert bool(found.pi) == (calculator not in ("arnoldi", "prima"))
    assert len(found.loads) == 4
    script = pair.folder / f"sta_{calculator}" / f"{pair.detailed_rc.name}.sta.tcl"
    assert f"set_delay_calculator {calculator}" in script.read_text().splitlines()


def test_arnoldi_and_prima_against_dmp_ceff_elmore(pair):
    found = {calculator: pair.check(pair.detailed_rc, folder=f"sta_against_{calculator}",
                                    case=dataclasses.replace(pair.case, calculator=calculator))
             for calculator in ("dmp_ceff_elmore", "arnoldi", "prima")}
    assert found["arnoldi"].wires != found["dmp_ceff_elmore"].wires
    assert found["arnoldi"].arrivals != found["dmp_ceff_elmore"].arrivals
    # prima needs output waveforms in the Liberty and falls back to
    # dmp_ceff_elmore on an NLDM one, so its timing is that of dmp here
    assert found["prima"].wires == found["dmp_ceff_elmore"].wires
    assert found["prima"].arrivals == found["dmp_ceff_elmore"].arrivals


def test_pi_tcl_form_under_arnoldi_fails(pair):
    case = dataclasses.replace(pair.case, calculator="arnoldi")
    found = pair.check(pair.pi_tcl, case=case, folder="sta_arnoldi_tcl")
    assert "driver drv/Y of a written net is unannotated" in found.problems
    for load in ("load_s1/A", "load_s2/A"):
        assert found.wires[load] == {"rise": (0.0, 0.0), "fall": (0.0, 0.0)}


def test_opensta_with_a_kit_liberty_accepts_its_warnings(pair):
    kit = kits.find_kit().liberty("SIMPLE", "R", "tt")
    found = check_reading([kit] + pair.liberties, pair.verilog, pair.detailed_rc,
                          pair.folder / "sta_kit", pair.case)
    assert found.whole, found.problems
    assert [number for number, _ in found.accepted] == list(range(1, 11))
    assert all(kit_warning(line) and str(kit) in line for _, line in found.accepted)


def test_kept_script_runs_again_after_its_folder_is_renamed(pair, tmp_path):
    staging = tmp_path / "pair_45nm.partial.x1y2"
    staging.mkdir()
    for path in (pair.verilog, pair.detailed_rc):
        (staging / path.name).write_text(path.read_text())
    found = check_reading(pair.liberties, staging / pair.verilog.name,
                          staging / pair.detailed_rc.name, staging / "sta", pair.case)
    assert found.whole, found.problems
    script = f"{pair.detailed_rc.name}.sta.tcl"
    lines = (staging / "sta" / script).read_text().splitlines()
    assert f"read_verilog {{../{pair.verilog.name}}}" in lines
    assert f"read_spef {{../{pair.detailed_rc.name}}}" in lines

    final = staging.rename(tmp_path / "pair_45nm")
    run = subprocess.run([sta_path(), "-no_init", "-no_splash", "-exit", script],
                         cwd=final / "sta", capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    again = read_log(run.stdout + run.stderr, pair.case)
    assert run.returncode == 0
    assert again.whole, again.problems
    assert again.arrivals == found.arrivals
