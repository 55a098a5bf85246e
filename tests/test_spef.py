import dataclasses
import math
import re
import subprocess
from pathlib import Path

import networkx as nx
import numpy as np
import pytest

from jiffywire.moments import build_ladder, tree_moments
from jiffywire.parasitics import per_unit_length, resistance
from jiffywire.reduce import PiModel, check_pi, pi_model, rc_admittance, total_resistance
from jiffywire.spef_reader import SpefReadError, read_detailed, spice_elements
from jiffywire.spice.measure import spice_name
from jiffywire.technology import technology
from jiffywire.tree import load_tree, parse_tree
from jiffywire.writers.netlist import NetlistError, tree_netlist, write_verilog
from jiffywire.writers.pi import pi_subcircuit
from jiffywire.writers.spef import GROUND_NOTE, SpefError, detailed_spef, reduced_spef

CASES = Path(__file__).parent / "cases"
DATE = "2024-01-01 00:00:00 UTC"
PROGRAM = "jiffy-wire nets tests/cases/tiny.json --node 45"
VERSION = "0.1.0 a79ff86"

# pin directions as in the kit LEF
BUF = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
NAND2 = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def small_tree(name="tiny", length_um=100, tap_um=40):
    return parse_tree({
        "name": name, "root": "in", "technologies": [45],
        "segments": [{"name": "w", "parent": "in", "child": "e", "length_um": length_um,
                      "taps": [{"node": "mid", "at_um": tap_um}]}],
        "sinks": ["mid", "e"]})


def netlist_of(tree, driver="BUFx2", driver_pins=BUF, load="INVx1", load_pins=BUF):
    return tree_netlist(tree, 45, driver, driver_pins, load, load_pins)


def sections(text, start):
    """Body of the section opened by `start`, up to the next keyword other than *I."""
    lines = text.splitlines()
    first = lines.index(start) + 1
    rest = lines[first:]
    end = next(k for k, line in enumerate(rest) if line.startswith("*") and not
               line.startswith("*I "))
    return rest[:end]


# netlist and Verilog

def test_tree_netlist_ports_instances_and_loads():
    tree = small_tree()
    netlist = netlist_of(tree, "NAND2x1", NAND2)
    assert netlist.module == "tiny_45nm"
    assert netlist.inputs == ("a", "b") and netlist.path_input == "a"
    assert netlist.outputs == ("y_mid", "y_e")
    assert netlist.wires == ("tiny",) and netlist.net == "tiny"
    assert netlist.driver == ("drv", "Y")
    assert netlist.loads == {"mid": ("load_mid", "A"), "e": ("load_e", "A")}
    assert [(i.name, i.cell) for i in netlist.instances] == [
        ("drv", "NAND2x1"), ("load_mid", "INVx1"), ("load_e", "INVx1")]
    assert netlist.instances[0].pins == (("A", "a"), ("B", "b"), ("Y", "tiny"))
    for instance, sink in zip(netlist.instances[1:], tree.sinks):
        assert instance.pins == (("A", "tiny"), ("Y", f"y_{sink}"))
    # no supply pins
    assert not any(pin in ("VDD", "VSS") for i in netlist.instances for pin, _ in i.pins)
    assert netlist.unwired_drivers() == {"a", "b", "load_mid/Y", "load_e/Y"}


def test_write_verilog():
    netlist = netlist_of(small_tree())
    text = write_verilog(netlist, ["first line", "second line"])
    assert text.splitlines() == [
        "// first line",
        "// second line",
        "module tiny_45nm (a, y_mid, y_e);",
        "  input a;",
        "  output y_mid;",
        "  output y_e;",
        "  wire tiny;",
        "",
        "  BUFx2 drv (.A(a), .Y(tiny));",
        "  INVx1 load_mid (.A(tiny), .Y(y_mid));",
        "  INVx1 load_e (.A(tiny), .Y(y_e));",
        "endmodule",
    ]
    # one load per sink
    assert sum(line.strip().startswith("INVx1 ") for line in text.splitlines()) == 2


def test_load_with_two_inputs_fails():
    with pytest.raises(NetlistError, match="load cell NAND2x1: a load must have one input, "
                                           "NAND2x1 has 2 \\(A, B\\)"):
        netlist_of(small_tree(), load="NAND2x1", load_pins=NAND2)


def test_driver_with_two_outputs_fails():
    pins = {"A": "INPUT", "CON": "OUTPUT", "SN": "OUTPUT", "VDD": "INOUT"}
    with pytest.raises(NetlistError, match="driver cell HAxp5: needs one output"):
        netlist_of(small_tree(), "HAxp5", pins)


def test_pin_of_unknown_direction_fails():
    with pytest.raises(NetlistError, match="driver cell ODD: pins Z have direction FEEDTHRU"):
        netlist_of(small_tree(), "ODD", {**BUF, "Z": "FEEDTHRU"})


def test_keyword_net_is_escaped_in_verilog_and_plain_in_spef():
    tree = small_tree(name="output")
    netlist = netlist_of(tree)
    text = write_verilog(netlist, [])
    assert "  wire \\output ;" in text.splitlines()
    assert "  BUFx2 drv (.A(a), .Y(\\output ));" in text.splitlines()
    assert "  INVx1 load_e (.A(\\output ), .Y(y_e));" in text.splitlines()
    assert "module output_45nm (a, y_mid, y_e);" in text.splitlines()
    # bare keyword only in the output declarations
    assert len(re.findall(r"(?<![\\\w])output(?!\w)", text)) == 2

    spef = detailed_spef(netlist, build_ladder(tree, technology(45), 2), [], DATE, PROGRAM, VERSION)
    assert re.search(r"^\*D_NET output \S+$", spef, re.M)
    assert "\\output" not in spef
    internal = {n for line in sections(spef, "*RES") for n in line.split()[1:3]
                if not n.startswith(("drv:", "load_"))}
    assert internal and all(re.fullmatch(r"output:\d+", n) for n in internal)


def test_keyword_net_verilog_compiles(tmp_path):
    cells = ("module BUFx2 (input A, output Y); assign Y = A; endmodule\n"
             "module INVx1 (input A, output Y); assign Y = ~A; endmodule\n")
    source = tmp_path / "net.v"
    source.write_text(cells + write_verilog(netlist_of(small_tree(name="output")), ["x"]))
    run = subprocess.run(["yosys", "-q", "-p",
                          f"read_verilog {source}; hierarchy -check -top output_45nm"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("name, clash", [("a", "a"), ("y_e", "y_e")])
def test_names_used_twice_fail(name, clash):
    with pytest.raises(NetlistError, match=f"tree {name}: names used twice in the netlist: "
                                           f"{clash}$"):
        netlist_of(small_tree(name=name))


@pytest.mark.parametrize("name", ["drv", "load_e"])
def test_net_named_as_an_instance_fails(name):
    # nets and instances share one name space in a Verilog module. iverilog
    # rejects the clash with "'drv' has already been declared in this scope" and
    # Yosys with "Cannot add cell `\drv' because a signal with the same name was
    # already created"
    with pytest.raises(NetlistError, match=f"names used twice in the netlist: {name}"):
        netlist_of(small_tree(name=name))


# detailed SPEF

TECH = technology(45)


@pytest.fixture(params=[2, 4])
def written(request):
    tree = small_tree()
    ladder = build_ladder(tree, TECH, request.param)
    netlist = netlist_of(tree)
    return tree, ladder, netlist


def test_detailed_spef_header_and_connections(written):
    tree, ladder, netlist = written
    text = detailed_spef(netlist, ladder, ["hello"], DATE, PROGRAM, VERSION)
    lines = text.splitlines()
    for line in ("*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 KOHM", "*L_UNIT 1 HENRY",
                 '*SPEF "IEEE 1481-1998"', '*DESIGN "tiny_45nm"', f'*DATE "{DATE}"',
                 "*DIVIDER /", "*DELIMITER :"):
        assert line in lines
    assert lines[0] == '*SPEF "IEEE 1481-1998"'
    assert "// hello" in lines
    assert f"// {GROUND_NOTE}" in lines
    assert "written to ground" in GROUND_NOTE
    assert sections(text, "*CONN") == ["*I drv:Y O", "*I load_mid:A I", "*I load_e:A I"]
    assert lines[-1] == "*END"


def header_lines(text):
    """The lines ahead of the first net."""
    lines = text.splitlines()
    return lines[:next(k for k, line in enumerate(lines) if line.startswith(("*D_NET", "*R_NET")))]


def check_header(text, notes):
    lines = header_lines(text)
    assert lines[0] == '*SPEF "IEEE 1481-1998"'
    assert [line for line in lines if line.startswith(("*PROGRAM", "*VERSION"))] == [
        f'*PROGRAM "{PROGRAM}"', f'*VERSION "{VERSION}"']
    # notes after the last unit line, and no comment ahead of it
    units = max(lines.index(f"{unit} 1 {name}") for unit, name in (
        ("*T_UNIT", "PS"), ("*C_UNIT", "FF"), ("*R_UNIT", "KOHM"), ("*L_UNIT", "HENRY")))
    comments = [k for k, line in enumerate(lines) if line.startswith("//")]
    assert comments and min(comments) > units
    assert [lines[k] for k in comments] == [f"// {note}" for note in notes + [GROUND_NOTE]]
    assert all(line.startswith("*") for line in lines[:units + 1])


@pytest.mark.parametrize("inductance", [True, False])
def test_detailed_spef_program_version_and_notes(written, inductance):
    tree, ladder, netlist = written
    notes = ["generated for a test", "detailed SPEF of tree tiny"]
    check_header(detailed_spef(netlist, ladder, notes, DATE, PROGRAM, VERSION, inductance), notes)


def test_reduced_spef_program_version_and_notes():
    notes = ["generated for a test", "reduced SPEF of tree tiny"]
    check_header(reduced_spef(netlist_of(small_tree()), PI, ELMORE, notes, DATE, PROGRAM, VERSION),
                 notes)


BROKEN_STRINGS = [
    ("program", 'jiffy-wire nets "tiny.json"', VERSION),
    ("version", PROGRAM, '0.1.0 "a79ff86"'),
    ("program", "jiffy-wire nets\ntiny.json", VERSION),
    ("version", PROGRAM, "0.1.0 a79ff86\n"),
    ("version", PROGRAM, "0.1.0 a79ff86\\"),
]


@pytest.mark.parametrize("what, program, version", BROKEN_STRINGS)
def test_detailed_spef_quote_in_program_or_version_fails(written, what, program, version):
    tree, ladder, netlist = written
    with pytest.raises(SpefError, match=f"^{what} .* a SPEF quoted string cannot hold"):
        detailed_spef(netlist, ladder, [], DATE, program, version)


@pytest.mark.parametrize("what, program, version", BROKEN_STRINGS)
def test_reduced_spef_quote_in_program_or_version_fails(what, program, version):
    with pytest.raises(SpefError, match=f"^{what} .* a SPEF quoted string cannot hold"):
        reduced_spef(netlist_of(small_tree()), PI, ELMORE, [], DATE, program, version)


def test_note_with_a_line_break_fails(written):
    tree, ladder, netlist = written
    with pytest.raises(SpefError, match="^note .*two.*lines.* holds a line break$"):
        detailed_spef(netlist, ladder, ["two\nlines"], DATE, PROGRAM, VERSION)


def test_detailed_spef_capacitance_sums(written):
    tree, ladder, netlist = written
    text = detailed_spef(netlist, ladder, [], DATE, PROGRAM, VERSION)
    total = float(re.search(r"^\*D_NET tiny (\S+)$", text, re.M).group(1))
    caps = [line.split() for line in sections(text, "*CAP")]
    assert [int(c[0]) for c in caps] == list(range(1, len(ladder.capacitance) + 1))
    assert sum(float(c[2]) for c in caps) == pytest.approx(total, rel=1e-8, abs=0)
    assert total == pytest.approx(sum(ladder.capacitance) * 1e15, rel=1e-8, abs=0)
    # C per metre times 100 um, in fF
    by_hand = per_unit_length(TECH, 100e-6).capacitance * 100e-6 * 1e15
    assert total == pytest.approx(by_hand, rel=1e-8, abs=0)
    # ladder order, driver pin first
    assert caps[0][1] == "drv:Y"
    assert caps[ladder.tree_index["mid"]][1] == "load_mid:A"
    assert caps[ladder.tree_index["e"]][1] == "load_e:A"


def element_graph(text, inductance):
    graph = nx.MultiGraph()
    for line in sections(text, "*RES"):
        _, a, b, value = line.split()
        graph.add_edge(a, b, kind="R", value=float(value))
    if inductance:
        for line in sections(text, "*INDUC"):
            _, a, b, value = line.split()
            graph.add_edge(a, b, kind="L", value=float(value))
    return graph


@pytest.mark.parametrize("inductance", [True, False])
def test_detailed_spef_resistance_along_the_path(written, inductance):
    tree, ladder, netlist = written
    text = detailed_spef(netlist, ladder, [], DATE, PROGRAM, VERSION, inductance)
    graph = element_graph(text, inductance)
    assert nx.is_tree(nx.Graph(graph))

    # rho / (W T) times length, in kohm
    per_metre = resistance(TECH)
    for load, length in (("load_mid:A", 40e-6), ("load_e:A", 100e-6)):
        path = nx.shortest_path(graph, "drv:Y", load)
        edges = [graph.get_edge_data(a, b)[0] for a, b in zip(path, path[1:])]
        r = sum(e["value"] for e in edges if e["kind"] == "R")
        assert r == pytest.approx(per_metre * length * 1e-3, rel=1e-8, abs=0)
        if inductance:
            l = sum(e["value"] for e in edges if e["kind"] == "L")
            wire = per_unit_length(TECH, 100e-6)
            assert l == pytest.approx(wire.inductance * length, rel=1e-8, abs=0)


def test_detailed_spef_induc_only_with_inductance(written):
    tree, ladder, netlist = written
    rlc = detailed_spef(netlist, ladder, [], DATE, PROGRAM, VERSION, inductance=True)
    rc = detailed_spef(netlist, ladder, [], DATE, PROGRAM, VERSION, inductance=False)
    assert "*INDUC" in rlc.splitlines()
    assert "*INDUC" not in rc
    assert len(sections(rlc, "*INDUC")) == len(ladder.parent) - 1
    # RC resistors join ladder nodes
    cap_nodes = {line.split()[1] for line in sections(rc, "*CAP")}
    assert len(sections(rc, "*RES")) == len(ladder.parent) - 1
    for line in sections(rc, "*RES"):
        _, a, b, _ = line.split()
        assert {a, b} <= cap_nodes


def test_detailed_spef_rlc_branches_are_r_then_l_in_series(written):
    tree, ladder, netlist = written
    text = detailed_spef(netlist, ladder, [], DATE, PROGRAM, VERSION, inductance=True)
    cap_nodes = {line.split()[1] for line in sections(text, "*CAP")}
    resistors = [line.split()[1:] for line in sections(text, "*RES")]
    inductors = [line.split()[1:] for line in sections(text, "*INDUC")]
    assert len(resistors) == len(inductors) == len(ladder.parent) - 1
    ends = [n for a, b, _ in resistors + inductors for n in (a, b)]
    middles = set()
    for index, ((ra, rb, r), (la, lb, l)) in enumerate(zip(resistors, inductors), 1):
        # parent, R, middle node, L, child
        assert rb == la
        assert rb not in cap_nodes and ends.count(rb) == 2
        assert ra in cap_nodes and lb in cap_nodes
        middles.add(rb)
        assert float(r) == pytest.approx(ladder.resistance[index] * 1e-3, rel=1e-8, abs=0)
        assert float(l) == pytest.approx(ladder.inductance[index], rel=1e-8, abs=0)
    assert len(middles) == len(resistors)


def damaged(ladder, field, index, value):
    values = np.array(getattr(ladder, field), dtype=float)
    values[index] = value
    return dataclasses.replace(ladder, **{field: values})


@pytest.mark.parametrize("field", ["capacitance", "resistance", "inductance"])
@pytest.mark.parametrize("value", [-1e-18, math.nan, math.inf])
def test_detailed_spef_bad_element_names_the_net(written, field, value):
    tree, ladder, netlist = written
    bad = damaged(ladder, field, 2, value)
    with pytest.raises(SpefError, match="^net tiny: "):
        detailed_spef(netlist, bad, [], DATE, PROGRAM, VERSION, inductance=True)


# reduced SPEF

PI = PiModel(c2=1.5e-15, rpi=250.0, c1=7.25e-15)
ELMORE = {"mid": 1.25e-12, "e": 3.5e-12}


def test_reduced_spef_pi_and_rc():
    netlist = netlist_of(small_tree())
    text = reduced_spef(netlist, PI, ELMORE, ["hi"], DATE, PROGRAM, VERSION)
    lines = text.splitlines()
    for line in ("*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 KOHM"):
        assert line in lines
    start = lines.index("*R_NET tiny 8.75")
    assert lines[start:] == [
        "*R_NET tiny 8.75",
        "*DRIVER drv:Y",
        "*CELL BUFx2",
        # c2 (fF), rpi (kohm), c1 (fF)
        "*C2_R1_C1 1.5 0.25 7.25",
        "*LOADS",
        "*RC load_mid:A 1.25",
        "*RC load_e:A 3.5",
        "*END",
    ]


@pytest.mark.parametrize("elmore", [
    {"mid": 1.25e-12},
    {"mid": 1.25e-12, "e": None},
    {"mid": 1.25e-12, "e": math.nan},
    {"mid": 1.25e-12, "e": -1e-15},
    {"mid": 1.25e-12, "e": math.inf},
])
def test_reduced_spef_load_without_a_value_fails(elmore):
    # design-review finding R6
    netlist = netlist_of(small_tree())
    with pytest.raises(SpefError, match=r"^net tiny: .*load_e:A"):
        reduced_spef(netlist, PI, elmore, [], DATE, PROGRAM, VERSION)


@pytest.mark.parametrize("element", ["c2", "rpi", "c1"])
def test_reduced_spef_negative_pi_element_fails(element):
    netlist = netlist_of(small_tree())
    pi = dataclasses.replace(PI, **{element: -1e-18})
    with pytest.raises(SpefError, match=f"^net tiny: {element} = "):
        reduced_spef(netlist, pi, ELMORE, [], DATE, PROGRAM, VERSION)


def test_reduced_spef_rc_is_the_elmore_value_of_the_line():
    # design-review finding R5. *RC carries the Elmore value -m1, not delay / ln 2.
    # A point a = x/l along an open RC line sees R C (a - a^2/2), which is RC/2 at
    # the open end. The ladder m1 is exact on a uniform line, so only the 1e-4
    # convergence of the moments is allowed
    tree, tech = load_tree(CASES / "line.json"), technology(22)
    moments = tree_moments(tree, tech)
    elmore = {sink: -moments.m1[sink] for sink in tree.sinks}
    rc = rc_admittance(tree, tech)
    pi = check_pi(pi_model(rc.y1, rc.y2, rc.y3), total_resistance(tree, tech), "line/22nm")
    netlist = tree_netlist(tree, 22, "BUFx2", BUF, "INVx1", BUF)
    text = reduced_spef(netlist, pi, elmore, [], DATE, PROGRAM, VERSION)
    written = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^\*RC load_(\w+):A (\S+)$", text, re.M)}
    assert set(written) == set(tree.sinks)

    wire = per_unit_length(tech, 1000e-6)
    line_rc = wire.resistance * 1000e-6 * wire.capacitance * 1000e-6
    for sink in tree.sinks:
        assert written[sink] == pytest.approx(elmore[sink] * 1e12, rel=1e-8, abs=0)
        a = int(sink[1:]) / 1000
        assert written[sink] == pytest.approx(line_rc * (a - a * a / 2) * 1e12, rel=1e-4, abs=0)
    assert written["n1000"] == pytest.approx(line_rc / 2 * 1e12, rel=1e-4, abs=0)
    # a value divided by ln 2 is 44% high and must fail
    assert written["n1000"] / math.log(2) != pytest.approx(line_rc / 2 * 1e12, rel=1e-4, abs=0)

    # line pi, near capacitor first
    numbers = re.search(r"^\*C2_R1_C1 (\S+) (\S+) (\S+)$", text, re.M).groups()
    c2, rpi, c1 = (float(x) for x in numbers)
    line_c, line_r = wire.capacitance * 1000e-6, wire.resistance * 1000e-6
    bound = 3 / (4 * rc.sections) ** 2
    assert c2 == pytest.approx(line_c / 6 * 1e15, rel=bound, abs=0)
    assert rpi == pytest.approx(12 * line_r / 25 * 1e-3, rel=bound, abs=0)
    assert c1 == pytest.approx(5 * line_c / 6 * 1e15, rel=bound, abs=0)


def test_pi_subcircuit():
    text = pi_subcircuit("net_pi", "tiny/45nm", PI, ["note"])
    assert text.splitlines() == ["* note", ".subckt net_pi drive", "c2 drive 0 1.5e-15",
                                 "rpi drive far 250.0", "c1 far 0 7.25e-15", ".ends net_pi"]
    with pytest.raises(SpefError, match="^net tiny/45nm: pi model c1 = nan"):
        pi_subcircuit("net_pi", "tiny/45nm", dataclasses.replace(PI, c1=math.nan), [])


# reading back

@pytest.mark.parametrize("inductance", [True, False])
def test_read_detailed_returns_the_ladder(written, tmp_path, inductance):
    tree, ladder, netlist = written
    path = tmp_path / "net.spef"
    path.write_text(detailed_spef(netlist, ladder, ["x"], DATE, PROGRAM, VERSION, inductance))
    nets = read_detailed(path)
    assert list(nets) == ["tiny"]
    net = nets["tiny"]
    assert net.pins == {"drv:Y": "O", "load_mid:A": "I", "load_e:A": "I"}
    assert net.total == pytest.approx(sum(ladder.capacitance), rel=1e-8, abs=0)
    assert [c for _, c in net.capacitors] == pytest.approx(list(ladder.capacitance),
                                                          rel=1e-8, abs=0)
    assert [r for _, _, r in net.resistors] == pytest.approx(list(ladder.resistance[1:]),
                                                            rel=1e-8, abs=0)
    if inductance:
        assert [l for _, _, l in net.inductors] == pytest.approx(
            list(ladder.inductance[1:]), rel=1e-8, abs=0)
    else:
        assert net.inductors == []


@pytest.fixture
def good_text(written):
    tree, ladder, netlist = written
    return detailed_spef(netlist, ladder, [], DATE, PROGRAM, VERSION, inductance=True)


def first_line(text, prefix):
    return next(line for line in text.splitlines() if line.startswith(prefix))


def drop_line(text, line):
    lines = text.splitlines()
    lines.remove(line)
    return "\n".join(lines) + "\n"


def after(text, marker, extra):
    return text.replace(f"\n{marker}\n", f"\n{marker}\n{extra}\n", 1)


def test_read_detailed_broken_files(good_text, tmp_path):
    cap = first_line(good_text, "1 drv:Y ")
    total = first_line(good_text, "*D_NET ")
    cases = {
        "no_l_unit": (drop_line(good_text, "*L_UNIT 1 HENRY"), "header lacks \\*L_UNIT"),
        "no_c_unit": (drop_line(good_text, "*C_UNIT 1 FF"), "header lacks \\*C_UNIT"),
        "garbled_res": (after(good_text, "*RES", "7 tiny:1"), "'7 tiny:1' not read"),
        "not_a_number": (good_text.replace(cap, "1 drv:Y 0.1x"), "'0.1x' is not a number"),
        "not_finite": (good_text.replace(cap, "1 drv:Y nan"), "'nan' is not finite"),
        "coupling": (after(good_text, "*CAP", "99 tiny:1 other:1 0.5"),
                     "coupling capacitor 99 of net tiny"),
        "r_net": (good_text + "*R_NET other 1.0\n*END\n", "\\*R_NET is not played back"),
        "no_end": (good_text.rstrip("\n").removesuffix("*END"), "net tiny has no \\*END"),
        "total": (good_text.replace(total, "*D_NET tiny 99.5"),
                  "net tiny states 9.95e-14 F in all, its \\*CAP lines sum to"),
        "bad_unit": (good_text.replace("*C_UNIT 1 FF", "*C_UNIT 1 AF"), "unit line"),
    }
    for name, (text, message) in cases.items():
        assert text != good_text, name
        path = tmp_path / f"{name}.spef"
        path.write_text(text)
        with pytest.raises(SpefReadError, match=message):
            read_detailed(path)


def test_read_detailed_missing_file(tmp_path):
    with pytest.raises(SpefReadError, match="nothing.spef: cannot read"):
        read_detailed(tmp_path / "nothing.spef")


HAND_WRITTEN = """\
*SPEF "IEEE 1481-1998"
*DESIGN "hand"
*DATE "2024-01-01 00:00:00 UTC"
*VENDOR "hand"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 UH

*D_NET w 0.005
*CONN
*I drv:Y O
*I ld:A I
*CAP
1 drv:Y 0.002 // near end
2 ld:A 0.003
*RES
1 drv:Y w:1 150
*INDUC
1 w:1 ld:A 0.5
*END
"""


def test_read_detailed_scales_units_to_si(tmp_path):
    path = tmp_path / "hand.spef"
    path.write_text(HAND_WRITTEN)
    net = read_detailed(path)["w"]
    assert net.total == pytest.approx(5e-15, rel=1e-12, abs=0)
    assert net.capacitors == [("drv:Y", pytest.approx(2e-15, rel=1e-12, abs=0)),
                              ("ld:A", pytest.approx(3e-15, rel=1e-12, abs=0))]
    assert net.resistors == [("drv:Y", "w:1", pytest.approx(150.0, rel=1e-12, abs=0))]
    assert net.inductors == [("w:1", "ld:A", pytest.approx(5e-7, rel=1e-12, abs=0))]
    assert net.pins == {"drv:Y": "O", "ld:A": "I"}

    # 10 FF unit
    path.write_text(HAND_WRITTEN.replace("*C_UNIT 1 PF", "*C_UNIT 10 FF"))
    assert read_detailed(path)["w"].total == pytest.approx(5e-17, rel=1e-12, abs=0)


# SPICE elements

def test_spice_elements_names_pins_and_internal_nodes(written, tmp_path):
    tree, ladder, netlist = written
    path = tmp_path / "net.spef"
    path.write_text(detailed_spef(netlist, ladder, [], DATE, PROGRAM, VERSION, inductance=True))
    net = read_detailed(path)["tiny"]
    nodes = {"drv:Y": spice_name("in"), "load_mid:A": spice_name("mid"),
             "load_e:A": spice_name("e")}
    lines = spice_elements(net, nodes)
    assert len(lines) == len(net.capacitors) + len(net.resistors) + len(net.inductors)
    names = [line.split()[0] for line in lines]
    assert len(set(names)) == len(names)

    # SPEF to deck node map
    elements = ([("c", a, None, c) for a, c in net.capacitors]
                + [("r", a, b, r) for a, b, r in net.resistors]
                + [("l", a, b, l) for a, b, l in net.inductors])
    mapping = {}
    for (kind, a, b, value), line in zip(elements, lines):
        name, deck_a, deck_b, number = line.split()
        assert name[0] == kind and float(number) == value
        assert mapping.setdefault(a, deck_a) == deck_a
        if b is None:
            assert deck_b == "0"
        else:
            assert mapping.setdefault(b, deck_b) == deck_b
    # pins mapped, other nodes distinct and not ground
    assert {pin: mapping[pin] for pin in nodes} == nodes
    internal = [deck for spef, deck in mapping.items() if spef not in nodes]
    assert len(internal) == len(mapping) - len(nodes) > 0
    assert len(set(mapping.values())) == len(mapping)
    assert not set(internal) & (set(nodes.values()) | {"0", "gnd"})


def test_spice_elements_pin_that_meets_no_element_fails(written, tmp_path):
    tree, ladder, netlist = written
    path = tmp_path / "net.spef"
    path.write_text(detailed_spef(netlist, ladder, [], DATE, PROGRAM, VERSION, inductance=False))
    net = read_detailed(path)["tiny"]
    nodes = {"drv:Y": "t_in", "load_e:A": "t_e", "load_gone:A": "t_gone"}
    with pytest.raises(SpefReadError, match="^net tiny: pins load_gone:A meet no element$"):
        spice_elements(net, nodes)
