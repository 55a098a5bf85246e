import dataclasses
import re
from pathlib import Path

import pytest

from jiffywire.drivers.liberty_header import PinCapacitance
from jiffywire.nets import net_models
from jiffywire.reduce import PiModel
from jiffywire.sta.reading import (Reading, ReadingCase, StaError, Violation, check_reading,
                                   parasitics_command, pi_total_bounds, read_annotation,
                                   read_limits, read_log)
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
    assert any(re.match(r"^line 38: report_dcalc -max: output fall given twice$", p)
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
            assert getattr(pin, name) == pytest.approx(getattr(INV_A, name), rel=1e-9), name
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
