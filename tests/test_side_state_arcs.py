import re
from pathlib import Path

import pytest

from jiffywire.drivers import characterise as ch
from jiffywire import processes
from jiffywire.drivers import liberty, logic

from test_liberty import COMMENT, CORNER, GRID, HEADER, REVISION, table


def truth(inputs, function):
    rows = [function(dict(zip(inputs, bits))) for bits in
            [tuple(int(b) for b in format(m, f"0{len(inputs)}b")) for m in range(2 ** len(inputs))]]
    return logic.truth_table("cell", inputs, "Y", [int(bool(r)) for r in rows])


def cell(name, inputs):
    return ch.Cell(name, "R", "G", ("VSS", "VDD", *inputs, "Y"), tuple(inputs), "Y", Path("c.sp"),
                   HEADER, GRID, 0.5, 0.27)


AOI22 = truth(("A1", "A2", "B1", "B2"), lambda s: not ((s["A1"] and s["A2"]) or (s["B1"] and s["B2"])))
XOR2 = truth(("A", "B"), lambda s: s["A"] != s["B"])
MAJ = truth(("A", "B", "C"), lambda s: s["A"] + s["B"] + s["C"] >= 2)
NAND2 = truth(("A", "B"), lambda s: not (s["A"] and s["B"]))


def test_aoi22_has_three_states_per_input_each_with_its_condition():
    arcs = ch.arcs_of(cell("AOI22xp5_ASAP7_75t_L", AOI22.inputs), AOI22)
    assert len(arcs) == 12
    a1 = [arc for arc in arcs if arc.pin == "A1"]
    assert {arc.sense for arc in arcs} == {"negative_unate"}
    assert [arc.when for arc in a1] == ["A2 & !B1 & !B2", "A2 & !B1 & B2", "A2 & B1 & !B2"]
    assert a1[0].sdf_cond == "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"
    assert all(arc.conditional for arc in arcs)


def test_xor2_has_both_senses_and_maj_two_states():
    arcs = ch.arcs_of(cell("XOR2xp5_ASAP7_75t_R", XOR2.inputs), XOR2)
    assert [(arc.pin, arc.sense, arc.when) for arc in arcs] == [
        ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
        ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]
    arcs = ch.arcs_of(cell("MAJx2_ASAP7_75t_SL", MAJ.inputs), MAJ)
    assert [(arc.pin, arc.when) for arc in arcs if arc.pin == "A"] == [("A", "!B & C"), ("A", "B & !C")]
    assert {arc.sense for arc in arcs} == {"positive_unate"}


def test_a_pin_of_one_state_has_no_condition():
    arcs = ch.arcs_of(cell("NAND2x2_ASAP7_75t_SL", NAND2.inputs), NAND2)
    assert [(arc.pin, arc.side, arc.when, arc.sdf_cond) for arc in arcs] == [
        ("A", (("B", 1),), None, None), ("B", (("A", 1),), None, None)]


def test_an_input_that_never_changes_the_output_fails():
    stuck = truth(("A", "B"), lambda s: s["A"])
    with pytest.raises(ch.CharacteriseError, match="input B never changes the output"):
        ch.arcs_of(cell("X", stuck.inputs), stuck)


def tables(delay_offset, transition_offset):
    return ch.Tables(table(delay_offset), table(transition_offset), table(delay_offset + 0.5),
                     table(delay_offset + 0.25))


def result_of(name, truth_table, tables_by_arc):
    result = ch.CellResult(cell(name, truth_table.inputs), logic.liberty_function(truth_table),
                           ch.arcs_of(cell(name, truth_table.inputs), truth_table))
    result.leakage = {ch.state_key(result.cell, vector): 10.0 + index
                      for index, vector in enumerate(logic.input_vectors(truth_table.inputs))}
    for arc in result.arcs:
        for edge in ("rise", "fall"):
            result.tables[(arc, edge)] = tables_by_arc(arc, edge)
    return result


@pytest.mark.parametrize("order", ["first slower", "second slower"])
def test_default_arc_takes_the_slowest_state_at_every_point(order):
    # the two MAJ states of A cross: each is the slower at some points
    def by_arc(arc, edge):
        first = arc.when == "!B & C"
        slower = first if order == "first slower" else not first
        found = tables(100 if slower else 0, 500 if first else 600)
        # the faster state is slower at one point only
        if not slower:
            found.delay_ps[2][1] = 1000
        return found

    result = result_of("MAJx2_ASAP7_75t_SL", MAJ, by_arc)
    written = ch.liberty_arcs(result)
    default = [(arc, by_edge) for arc, by_edge in written if arc.pin == "A" and not arc.conditional]
    assert len(default) == 1
    arc, by_edge = default[0]
    assert arc.sense == "positive_unate" and arc.when is None
    states = {a.when: result.tables[(a, "rise")] for a in result.arcs if a.pin == "A"}
    slow_state = "!B & C" if order == "first slower" else "B & !C"
    fast_state = "B & !C" if order == "first slower" else "!B & C"
    rise = by_edge["rise"]
    for i in range(3):
        for j in range(2):
            source = fast_state if (i, j) == (2, 1) else slow_state
            assert rise.delay_ps[i][j] == states[source].delay_ps[i][j]
            assert rise.transition_ps[i][j] == states[source].transition_ps[i][j]
            assert rise.charge_fc[i][j] == states[source].charge_fc[i][j]


def test_a_tie_goes_to_the_first_state():
    first, second = tables(0, 100), tables(0, 200)
    chosen = ch.slowest_tables([first, second])
    assert chosen.transition_ps == first.transition_ps
    chosen = ch.slowest_tables([second, first])
    assert chosen.transition_ps == second.transition_ps


def test_xor2_has_no_default_arc_and_aoi22_one_per_pin():
    xor = result_of("XOR2xp5_ASAP7_75t_R", XOR2, lambda arc, edge: tables(0, 100))
    assert all(arc.conditional for arc, _ in ch.liberty_arcs(xor))
    aoi = result_of("AOI22xp5_ASAP7_75t_L", AOI22, lambda arc, edge: tables(0, 100))
    defaults = [arc.pin for arc, _ in ch.liberty_arcs(aoi) if not arc.conditional]
    assert defaults == ["A1", "A2", "B1", "B2"]


def test_liberty_writes_when_and_sdf_cond_and_the_default_last(tmp_path):
    aoi = result_of("AOI22xp5_ASAP7_75t_L", AOI22, lambda arc, edge: tables(0, 100))
    text = liberty.write_library(tmp_path / "lib.lib", "probe", CORNER, [aoi], COMMENT,
                                 REVISION).read_text()
    groups = re.findall(r"timing \(\) \{(.*?)\n      \}", text, re.S)
    assert len(groups) == 16
    a1 = [group for group in groups if 'related_pin : "A1";' in group]
    assert ['when : "A2 & !B1 & !B2";' in a1[0], "when" in a1[3]] == [True, False]
    assert 'sdf_cond : "A2 == 1\'b1 && B1 == 1\'b0 && B2 == 1\'b0";' in a1[0]


XOR_PATHS = """read_liberty {library}
read_verilog {verilog}
link_design top
create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 10 [all_inputs]
{case}
puts "edges"
report_edges -from u1/A -to u1/Y
foreach edge {{rise fall}} {{
  foreach out {{rise fall}} {{
    puts "path $edge $out"
    report_checks -${{edge}}_from a -${{out}}_to y -format end
  }}
}}
"""


def xor_paths(tmp_path, case=""):
    xor = result_of("XOR2xp5_ASAP7_75t_R", XOR2,
                    lambda arc, edge: tables(0 if arc.sense == "positive_unate" else 50, 100))
    library = liberty.write_library(tmp_path / "xor.lib", "probe", CORNER, [xor], COMMENT, REVISION)
    verilog = tmp_path / "top.v"
    verilog.write_text("module top (a, b, y);\n  input a, b;\n  output y;\n"
                       "  XOR2xp5_ASAP7_75t_R u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    script = tmp_path / "paths.tcl"
    script.write_text(XOR_PATHS.format(library=library, verilog=verilog, case=case))
    result = processes.run(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    assert result.returncode == 0 and "Warning" not in result.stdout + result.stderr, result.stdout
    sections = {}
    for block in result.stdout.split("path ")[1:]:
        head, _, body = block.partition("\n")
        sections[tuple(head.split())] = "No paths found" not in body
    return result.stdout, sections


def test_opensta_times_both_senses_through_xor2(tmp_path):
    out, paths = xor_paths(tmp_path)
    assert paths == {("rise", "rise"): True, ("rise", "fall"): True,
                     ("fall", "rise"): True, ("fall", "fall"): True}, out
    edges = out.split("edges", 1)[1].split("path ", 1)[0]
    arcs = {}
    for block in edges.split("Condition: ")[1:]:
        condition, *lines = block.splitlines()
        arcs[condition] = sorted(" ".join(line.split()[:3]) for line in lines if " -> " in line
                                 and "combinational" not in line)
    assert arcs == {"B": ["^ -> v", "v -> ^"], "!B": ["^ -> ^", "v -> v"]}, edges


def test_a_side_input_held_low_leaves_only_the_positive_sense(tmp_path):
    out, paths = xor_paths(tmp_path, "set_case_analysis 0 b")
    assert paths == {("rise", "rise"): True, ("rise", "fall"): False,
                     ("fall", "rise"): False, ("fall", "fall"): True}, out
