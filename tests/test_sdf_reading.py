import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from jiffywire.drivers.liberty_header import PinCapacitance
from jiffywire.nets import net_models, write_files
from jiffywire.sta.reading import (SDF_SECTION, Reading, ReadingCase, StaError, check_reading,
                                   pi_total_bounds, read_log, read_sdf_annotation,
                                   reading_script, split_log, sta_path)
from jiffywire.technology import technology
from jiffywire.tree import load_tree
from jiffywire.writers.netlist import tree_netlist, write_verilog
from jiffywire.writers.sdf import arc_names, nominal_sdf, sdf_text, spread_sdf, write_sdf_pair

from test_sdf_writer import ESCAPED

CASES = Path(__file__).parent / "cases"
LOGS = CASES / "sta"
INV = "INVx1_ASAP7_75t_R"
INV_PINS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CORNER = "tt_0p70v_25c"
DATE = "2000-01-01 00:00:00 UTC"
PS = 1e-12

# the committed logs come from the bundled branch tree at 45 nm behind INVx1
# and the spread SDF of SPREAD read beside its detailed RC SPEF
BRANCH_WIRE_FF = 19.46048
INV_A = PinCapacitance(INV, "A", 6.14892e-16, 6.12938e-16, 6.14892e-16)
SPREAD = {"rise": (5 * PS, 0.5 * PS), "fall": (4 * PS, 0.25 * PS)}
ARCS = (("a", "drv/A"), ("drv/Y", "load_east_end/A"), ("drv/Y", "load_west_end/A"),
        ("load_east_end/Y", "y_east_end"), ("load_west_end/Y", "y_west_end"))


def branch_netlist():
    return tree_netlist(load_tree(CASES / "branch.json"), 45, INV, INV_PINS, INV, INV_PINS)


def branch_case():
    netlist = branch_netlist()
    low, high = pi_total_bounds(BRANCH_WIRE_FF, [INV_A, INV_A])
    return ReadingCase(
        module=netlist.module, expected=frozenset(netlist.unwired_drivers()),
        written=frozenset({"/".join(netlist.driver)}), input_pin=("drv", "A"),
        driver_pin=netlist.driver, load_pins=tuple(netlist.loads.values()),
        pi_low_ff=low, pi_high_ff=high, slew_ps=30.0, sdf_arcs=arc_names(netlist))


CASE = branch_case()


def read_case(name, case=CASE):
    return read_log((LOGS / name).read_text(), case)


def whole_text():
    return (LOGS / "sdf_whole.txt").read_text()


def variant(text, old, new, count=1):
    assert text.count(old) == count, old
    return text.replace(old, new)


def assert_problems(found, patterns):
    assert not found.whole
    assert len(found.problems) == len(patterns), found.problems
    for problem, pattern in zip(found.problems, patterns):
        assert re.search(pattern, problem), (problem, pattern)


# committed logs

def test_arcs_of_the_branch_net():
    assert CASE.sdf_arcs == ARCS


def test_whole_sdf_log_passes():
    found = read_case("sdf_whole.txt")
    assert found.whole, found.problems
    assert found.sdf_counts == {"cell": (3, 0, 3), "internal net": (2, 2, 0),
                                "primary input net": (1, 1, 0), "primary output net": (2, 2, 0)}
    assert [(source, target) for _, source, target in found.sdf_annotated] == list(ARCS)
    assert found.sdf_unannotated == [("delay", "drv/A", "drv/Y"),
                                     ("delay", "load_east_end/A", "load_east_end/Y"),
                                     ("delay", "load_west_end/A", "load_west_end/Y")]
    for load in ("load_east_end/A", "load_west_end/A"):
        assert found.wires[load] == {"rise": (3.5, 6.5), "fall": (3.25, 4.75)}


def test_sdf_log_with_an_arc_left_out_fails():
    # OpenSTA times the arc from the SPEF instead and says nothing
    found = read_case("sdf_arc_left_out.txt")
    assert found.wires["load_west_end/A"]["rise"] == (2.1981, 2.1987)
    assert_problems(found, [
        r"^report_annotated_delay: 1 internal net arcs not annotated$",
        r"^net arc drv/Y -> load_west_end/A is not annotated$",
        r"^net arc drv/Y -> load_west_end/A is not listed as annotated$"])


def test_sdf_log_with_a_garbled_line_fails():
    assert_problems(read_case("sdf_garbled.txt"), [
        r"^line 150: not read:  internal net       drv/Y ->$",
        r"^report_annotated_delay: 2 internal net arcs counted as annotated and a different "
        r"number listed$",
        r"^net arc drv/Y -> load_west_end/A is not listed as annotated$"])


def test_log_of_a_garbled_sdf_fails():
    found = read_case("sdf_error.txt")
    assert not found.whole
    assert found.problems[:3] == ["line 1: Error: 170 ../garbled.sdf line 16, syntax error",
                                  "the log is cut short before its end line",
                                  "no 'annotation' section in the log"]
    assert "no 'sdf annotation' section in the log" in found.problems


CELL_CLAIMED = (" primary input net  a -> drv/A \n",
                " primary input net  a -> drv/A \n delay              drv/A -> drv/Y \n")


@pytest.mark.parametrize("edits, problems", [
    ([("cell arcs                             3           0           3",
       "cell arcs                             3           1           2"),
      ("                                      8           5           3",
       "                                      8           6           2"),
      (" delay              drv/A -> drv/Y \n", ""),
      CELL_CLAIMED],
     [r"^report_annotated_delay: 1 cell arcs counted as annotated, where the SDF holds none$",
      r"^cell arc drv/A -> drv/Y is claimed annotated$"]),
    ([("internal net arcs                     2           2           0",
       "internal net arcs                     3           2           0")],
     [r"^report_annotated_delay: 'internal net arcs' counts 3, not 2 annotated and 0 not$",
      r"^report_annotated_delay: the total row \(8, 5, 3\) is not the sum of the rows$"]),
    ([("                                      8           5           3",
       "                                      8           5           4")],
     [r"^report_annotated_delay: the total row \(8, 5, 4\) is not the sum of the rows$"]),
    ([("net arcs to primary outputs           2           2           0\n", "")],
     [r"^report_annotated_delay: no 'net arcs to primary outputs' row$"]),
    ([("\nUnannotated Arcs\n", "\n")],
     [r"^report_annotated_delay: no 'Unannotated Arcs' list$",
      r"^cell arc drv/A -> drv/Y is claimed annotated$",
      r"^cell arc load_east_end/A -> load_east_end/Y is claimed annotated$",
      r"^cell arc load_west_end/A -> load_west_end/Y is claimed annotated$"]),
    ([(" internal net       drv/Y -> load_east_end/A \n",
       " internal net       drv/Y -> load_east_end/A \n internal net       drv/Y -> "
       "load_east_end/A \n")],
     [r"^line 150: internal net drv/Y load_east_end/A listed twice$",
      r"^report_annotated_delay: 2 internal net arcs counted as annotated and a different "
      r"number listed$"]),
    ([(" primary input net  a -> drv/A \n", " primary input net  a -> drv/A COND\n")],
     [r"^line 148: not read:  primary input net  a -> drv/A COND$",
      r"^report_annotated_delay: 1 primary input net arcs counted as annotated and a "
      r"different number listed$",
      r"^net arc a -> drv/A is not listed as annotated$"]),
    ([("jiffy-wire: section sdf annotation\n", "Warning: whole.sdf line 17, instance load_x "
                                               "not found.\njiffy-wire: section sdf annotation\n")],
     [r"^line 136: Warning: whole\.sdf line 17, instance load_x not found\.$"]),
    ([("Annotated Arcs\n", "Annotated Arcs\n\nAnnotated Arcs\n")],
     [r"^line 149: second 'Annotated Arcs' list$"]),
])
def test_bad_sdf_annotation_report_fails(edits, problems):
    text = whole_text()
    for old, new in edits:
        text = variant(text, old, new)
    assert_problems(read_log(text, CASE), problems)


def test_annotated_arc_outside_the_case_fails():
    case = dataclasses.replace(CASE, sdf_arcs=ARCS[:-1])
    assert_problems(read_case("sdf_whole.txt", case), [
        r"^annotated net arc load_west_end/Y -> y_west_end is not one of the written net's "
        r"arcs$"])


def test_log_without_the_sdf_section_fails():
    text = whole_text()
    text = text[:text.index("jiffy-wire: section sdf annotation\n")] + "jiffy-wire: end\n"
    found = read_log(text, CASE)
    assert found.problems[0] == "no 'sdf annotation' section in the log"
    assert "report_annotated_delay: no total row" in found.problems
    assert len(found.problems) == 1 + 4 + 1 + 2 + len(ARCS)


def test_sdf_section_without_an_sdf_in_the_case_fails():
    found = read_case("sdf_whole.txt", dataclasses.replace(CASE, sdf_arcs=()))
    assert_problems(found, [r"^line 136: unknown section 'sdf annotation'$"])


def test_log_without_an_sdf_reads_as_before():
    # the existing pair log, with no SDF in its case, knows no SDF section
    problems = []
    sections = split_log((LOGS / "whole.txt").read_text(), problems)
    assert problems == [] and SDF_SECTION not in sections


def test_escaped_names_in_the_report_are_read_plain():
    case = dataclasses.replace(CASE, sdf_arcs=(("drv/Y", "load[1]/A"), ("load/2/Y", "y.e")))
    lines = ["cell arcs 0 0 0", "internal net arcs 1 1 0", "net arcs from primary inputs 0 0 0",
             "net arcs to primary outputs 1 1 0", "     2 2 0", "Annotated Arcs",
             " internal net       drv/Y -> load\\[1\\]/A",
             " primary output net load\\/2/Y -> y.e", "Unannotated Arcs"]
    found = Reading()
    read_sdf_annotation(list(enumerate(lines, 1)), case, found)
    assert found.problems == []
    assert found.sdf_annotated == [("internal net", "drv/Y", "load[1]/A"),
                                   ("primary output net", "load/2/Y", "y.e")]


@pytest.mark.parametrize("arcs", [(("a",),), (("a", ""),), ("a -> drv/A",), (("a", 1),),
                                  (("a", "drv/A"), ("a", "drv/A"))])
def test_bad_sdf_arcs_in_the_case_raise(arcs):
    with pytest.raises(StaError, match="SDF arc"):
        dataclasses.replace(CASE, sdf_arcs=arcs)


# script

def script(tmp_path, case, sdf=None):
    return reading_script([tmp_path / "lib.lib"], tmp_path / "branch_45nm.v",
                          tmp_path / "branch_45nm.detailed_rc.spef", case, tmp_path / "sta",
                          sdf).splitlines()


def test_script_reads_the_sdf_after_the_parasitics_and_reports_last(tmp_path):
    lines = script(tmp_path, CASE, tmp_path / "branch_45nm.tt_0p70v_25c.nominal.sdf")
    start = lines.index("read_spef {../branch_45nm.detailed_rc.spef}")
    assert lines[start + 1] == "read_sdf {../branch_45nm.tt_0p70v_25c.nominal.sdf}"
    assert lines[-3:] == ['puts "jiffy-wire: section sdf annotation"',
                          "report_annotated_delay -cell -net -from_in_ports -to_out_ports "
                          "-report_annotated -report_unannotated",
                          'puts "jiffy-wire: end"']


def test_script_without_an_sdf_has_no_sdf_line(tmp_path):
    case = dataclasses.replace(CASE, sdf_arcs=())
    lines = script(tmp_path, case)
    assert not [line for line in lines if "read_sdf" in line or "annotated_delay" in line]
    assert lines == script(tmp_path, case, None)


def test_sdf_without_arcs_in_the_case_raises(tmp_path):
    with pytest.raises(StaError, match="the case names no net arc for the SDF to annotate"):
        script(tmp_path, dataclasses.replace(CASE, sdf_arcs=()), tmp_path / "x.sdf")


def test_case_with_arcs_and_no_sdf_raises(tmp_path):
    with pytest.raises(StaError, match="the case expects an SDF and none is given"):
        script(tmp_path, CASE)


def test_file_that_is_not_an_sdf_is_refused(tmp_path):
    with pytest.raises(StaError, match="not an SDF file"):
        script(tmp_path, CASE, tmp_path / "branch_45nm.sdf.gz")


# OpenSTA runs

@dataclasses.dataclass
class BranchFiles:
    folder: Path
    models: object
    files: object
    liberty: Path
    case: ReadingCase

    def sdf(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def check(self, sdf, form="detailed_rc", case=None, folder="sta"):
        parasitics = self.files.sta_forms()[form]
        return check_reading([self.liberty], self.files.verilog, parasitics,
                             self.folder / folder, case or self.case, sdf)


@pytest.fixture(scope="module")
def branch(tmp_path_factory, project_liberty):
    folder = tmp_path_factory.mktemp("branch")
    netlist = branch_netlist()
    models = net_models(load_tree(CASES / "branch.json"), technology(45), netlist,
                        project_liberty, CORNER)
    files = write_files(models, folder, "test_sdf_reading", "0")
    case = dataclasses.replace(models.reading_case(), sdf_arcs=arc_names(netlist))
    return BranchFiles(folder, models, files, project_liberty, case)


def nominal(branch, name, rise_ps, fall_ps):
    values = {sink: {"rise": (rise_ps * PS, 0), "fall": (fall_ps * PS, 0)}
              for sink in branch.models.tree.sinks}
    return branch.sdf(name, nominal_sdf(branch.models.netlist, values, "1ps", DATE,
                                        "test_sdf_reading", "0"))


def sections(text, name):
    problems = []
    found = split_log(text, problems, names=("annotation", "dcalc max", "dcalc min", "edges",
                                             "limits", "arrivals", SDF_SECTION))
    assert problems == []
    return found[name]


def test_committed_sdf_logs_match_the_live_net(branch):
    models = branch.models
    assert models.wire_capacitance * 1e15 == pytest.approx(BRANCH_WIRE_FF, rel=0, abs=1e-5)
    for pin in models.pins.values():
        assert (pin.cell, pin.pin) == (INV_A.cell, INV_A.pin)
        for name in ("capacitance", "least", "greatest"):
            assert getattr(pin, name) * 1e15 == pytest.approx(getattr(INV_A, name) * 1e15,
                                                              rel=0, abs=1e-6), name
    assert branch.case == dataclasses.replace(CASE, pi_low_ff=branch.case.pi_low_ff,
                                              pi_high_ff=branch.case.pi_high_ff)
    assert branch.case.pi_low_ff == pytest.approx(CASE.pi_low_ff, rel=0, abs=1e-5)

    values = {sink: SPREAD for sink in models.tree.sinks}
    path = branch.sdf("whole.sdf", spread_sdf(models.netlist, values, "1ps", DATE,
                                              "test_sdf_reading", "0"))
    found = branch.check(path)
    assert found.whole, found.problems
    live = (branch.folder / "sta" / "branch_45nm.detailed_rc.spef.whole.sdf.log").read_text()
    for name in (SDF_SECTION, "edges", "annotation"):
        assert sections(live, name) == sections(whole_text(), name), name


@pytest.mark.parametrize("form, calculator", [("detailed_rc", "dmp_ceff_elmore"),
                                              ("pi_tcl", "dmp_ceff_elmore"),
                                              ("detailed_rc", "arnoldi")])
def test_opensta_reads_both_written_files_whole(branch, form, calculator):
    models = branch.models
    values = {sink: SPREAD for sink in models.tree.sinks}
    paths = write_sdf_pair(models.netlist, values, branch.folder / "pair", CORNER, "1ps",
                           "test_sdf_reading", "0")
    case = dataclasses.replace(branch.case, calculator=calculator)
    expected = {"nominal": {"rise": (5.0, 5.0), "fall": (4.0, 4.0)},
                "spread": {"rise": (3.5, 6.5), "fall": (3.25, 4.75)}}
    for kind, path in paths.items():
        found = branch.check(path, form, case, f"sta_{form}_{calculator}")
        assert found.whole, (kind, found.problems)
        assert {(s, t) for _, s, t in found.sdf_annotated} == set(ARCS)
        for load in ("load_east_end/A", "load_west_end/A"):
            assert found.wires[load] == expected[kind], (kind, load)


def test_sink_arrivals_move_by_the_sdf_values(branch):
    zero = branch.check(nominal(branch, "zero.sdf", 0, 0))
    five = branch.check(nominal(branch, "five.sdf", 5, 5))
    # a zero wire delay still fails the edges check, and nothing else
    assert_problems(zero, [rf"^report_edges: load {load} {edge} wire delay is 0:0 ps"
                           for load in ("load_east_end/A", "load_west_end/A")
                           for edge in ("rise", "fall")])
    assert five.whole, five.problems

    driver = "drv/Y"
    assert five.arrivals[driver] == zero.arrivals[driver]
    for load in ("load_east_end/A", "load_west_end/A"):
        for key, value in five.arrivals[load].items():
            assert value - zero.arrivals[load][key] == pytest.approx(5.0, rel=0, abs=1.0001e-4)
            assert zero.arrivals[load][key] == pytest.approx(zero.arrivals[driver][key], rel=0,
                                                             abs=1e-9)


def test_opensta_reads_min_and_max_and_never_the_middle_value(branch):
    # design-review finding D3
    netlist = branch.models.netlist

    def triples(middle_ps):
        return {sink: {"rise": (3.5 * PS, middle_ps * PS, 6.5 * PS),
                       "fall": (3.25 * PS, 4 * PS, 4.75 * PS)} for sink in netlist.loads}

    logs, reads = {}, {}
    for name, middle in (("middle_a.sdf", 5.0), ("middle_b.sdf", 6.4)):
        path = branch.sdf(name, sdf_text(netlist, triples(middle), "1ps", DATE,
                                         "test_sdf_reading", "0"))
        reads[name] = branch.check(path, folder="sta_middle")
        assert reads[name].whole, reads[name].problems
        logs[name] = (branch.folder / "sta_middle"
                      / f"branch_45nm.detailed_rc.spef.{name}.log").read_text()
    assert logs["middle_a.sdf"] == logs["middle_b.sdf"]

    found = reads["middle_a.sdf"]
    driver = found.arrivals["drv/Y"]
    wire = {("rise", "min"): 3.5, ("rise", "max"): 6.5, ("fall", "min"): 3.25,
            ("fall", "max"): 4.75}
    for load in ("load_east_end/A", "load_west_end/A"):
        arrivals = found.arrivals[load]
        for key, value in wire.items():
            assert arrivals[key] - driver[key] == pytest.approx(value, rel=0, abs=1.0001e-4)
        for edge, spread in (("rise", 3.0), ("fall", 1.5)):
            sink = arrivals[(edge, "max")] - arrivals[(edge, "min")]
            pin = driver[(edge, "max")] - driver[(edge, "min")]
            assert sink - pin == pytest.approx(spread, rel=0, abs=2.0001e-4)




def test_opensta_finds_every_escaped_name(tmp_path, project_liberty):
    (tmp_path / "odd.v").write_text(write_verilog(ESCAPED, ["test_sdf_reading"]))
    values = {sink: SPREAD for sink in ESCAPED.loads}
    (tmp_path / "odd.sdf").write_text(spread_sdf(ESCAPED, values, "1ps", DATE,
                                                 "test_sdf_reading", "0"))
    (tmp_path / "odd.tcl").write_text(
        f"read_liberty {{{project_liberty}}}\nread_verilog odd.v\nlink_design odd_45nm\n"
        "read_sdf odd.sdf\nreport_annotated_delay -cell -net -from_in_ports -to_out_ports "
        "-report_annotated -report_unannotated\n")
    run = subprocess.run([sta_path(), "-no_init", "-no_splash", "-exit", "odd.tcl"],
                         cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0 and not run.stderr, run.stdout + run.stderr
    lines = [(number, line.rstrip()) for number, line in enumerate(run.stdout.splitlines(), 1)
             if line.strip()]
    found = Reading()
    case = dataclasses.replace(CASE, sdf_arcs=arc_names(ESCAPED))
    read_sdf_annotation(lines, case, found)
    assert found.problems == []
    assert len(found.sdf_annotated) == 7


SAMPLES = Path(__file__).parent.parent / "doc" / "samples"


@pytest.mark.parametrize("form", ["nominal", "spread"])
def test_committed_samples_are_read_whole(tmp_path, project_liberty, form):
    found = check_reading([project_liberty], SAMPLES / "branch_45nm.v",
                          SAMPLES / "branch_45nm.detailed_rc.spef", tmp_path, CASE,
                          SAMPLES / f"branch_45nm.{CORNER}.{form}.sdf")
    assert found.whole, found.problems
    text = (SAMPLES / f"branch_45nm.{CORNER}.{form}.sdf").read_text()
    assert text.startswith("// generated by python3 scripts/sdf_sample.py at commit ")
    assert "// placeholder values, a sample of the format and not a model output" in text
