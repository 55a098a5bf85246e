import re
from pathlib import Path

import pytest

from jiffywire.moments import build_ladder
from jiffywire.spef_reader import SpefReadError, read_detailed, spice_elements
from jiffywire.technology import technology
from jiffywire.tree import parse_tree
from jiffywire.writers.netlist import tree_netlist
from jiffywire.writers.spef import detailed_spef

ROOT = Path(__file__).parents[1]
DATE = "2024-01-01 00:00:00 UTC"
PROGRAM = "jiffy-wire nets tests/cases/tiny.json --node 45"
VERSION = "0.1.0 a79ff86"
BUF = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def written(name="tiny", sections=2, inductance=True):
    """A detailed SPEF as the writer writes it, of a 100 um wire with a tap."""
    tree = parse_tree({
        "name": name, "root": "in", "technologies": [45],
        "segments": [{"name": "w", "parent": "in", "child": "e", "length_um": 100,
                      "taps": [{"node": "mid", "at_um": 40}]}],
        "sinks": ["mid", "e"]})
    netlist = tree_netlist(tree, 45, "BUFx2", BUF, "INVx1", BUF)
    ladder = build_ladder(tree, technology(45), sections)
    return detailed_spef(netlist, ladder, [], DATE, PROGRAM, VERSION, inductance=inductance)


def committed_samples():
    return sorted(path for folder in (ROOT / "doc" / "samples", ROOT / "tests")
                  for path in folder.rglob("*.spef"))


def check_elements(net):
    """spice_elements gives one line per element and names every pin as asked."""
    nodes = {pin: f"pin{k}" for k, pin in enumerate(net.pins)}
    lines = spice_elements(net, nodes)
    assert len(lines) == len(net.capacitors) + len(net.resistors) + len(net.inductors)
    used = {word for line in lines for word in line.split()[1:3]}
    assert set(nodes.values()) <= used


# samples that must pass

def test_committed_samples_pass():
    samples = committed_samples()
    detailed = [path for path in samples if ".detailed" in path.name]
    assert detailed, "no committed detailed SPEF"
    for path in detailed:
        nets = read_detailed(path)
        assert len(nets) == 1, path
        for net in nets.values():
            assert net.capacitors and net.resistors, path
            check_elements(net)
    # the reduced sample is an *R_NET, which this reader refuses for that alone
    for path in set(samples) - set(detailed):
        with pytest.raises(SpefReadError, match=r"line \d+: \*R_NET is not played back"):
            read_detailed(path)


@pytest.mark.parametrize("name", ["tiny", "output"])
@pytest.mark.parametrize("sections", [2, 4])
@pytest.mark.parametrize("inductance", [True, False])
def test_written_samples_pass(tmp_path, name, sections, inductance):
    path = tmp_path / "net.spef"
    path.write_text(written(name, sections, inductance))
    net = read_detailed(path)[name]
    assert len(net.capacitors) == 1 + 2 * sections
    assert len(net.resistors) == 2 * sections
    assert len(net.inductors) == (2 * sections if inductance else 0)
    check_elements(net)


# mutations

def lines_of(text, section):
    """Lines of a section of the first net, up to the next keyword other
    than *I and *P."""
    lines = text.splitlines()
    start = lines.index(section) + 1
    end = next(k for k in range(start, len(lines))
               if lines[k].startswith("*") and not lines[k].startswith(("*I ", "*P ")))
    return lines[start:end]


def replace(text, old, new, at=0):
    """`text` with the line `old` (its first, or `at`-th, occurrence) made
    `new`, and the number of that line."""
    lines = text.splitlines()
    k = [i for i, line in enumerate(lines) if line == old][at]
    lines[k] = new
    return "\n".join(lines) + "\n", k + 1


def insert(text, before, new):
    """`text` with `new` inserted ahead of the line `before`, and its number."""
    lines = text.splitlines()
    k = lines.index(before)
    lines.insert(k, new)
    return "\n".join(lines) + "\n", k + 1


def with_total(text):
    """The *D_NET total made the sum of the *CAP lines, whatever their sign."""
    total = sum(float(line.split()[2]) for line in lines_of(text, "*CAP"))
    old = next(line for line in text.splitlines() if line.startswith("*D_NET "))
    return replace(text, old, f"{old.split()[0]} {old.split()[1]} {total!r}")[0]


def element(text, section, index, position, word):
    """`text` with one word of an element line changed, the total kept
    equal to the *CAP lines, and the number of that line."""
    old = lines_of(text, section)[index]
    words = old.split()
    words[position] = word
    changed, number = replace(text, old, " ".join(words))
    return with_total(changed), number


def unit(text, keyword, value):
    old = next(line for line in text.splitlines() if line.startswith(keyword + " "))
    return replace(text, old, f"{keyword} {value}")


def repeated(text, section, index, id_=None):
    """`text` with an element line of a section given again, under the same
    id or `id_`, just after the original."""
    old = lines_of(text, section)[index]
    new = old if id_ is None else " ".join([id_] + old.split()[1:])
    follower = lines_of(text, section)[index + 1]
    return insert(text, follower, new)


def conn_after_induc(text):
    """*CONN and its pins moved behind *INDUC: the first *CAP line names a pin."""
    pins = ["*CONN"] + lines_of(text, "*CONN")
    assert len(pins) == 4
    lines = [line for line in text.splitlines() if line not in pins]
    end = len(lines) - 1 - lines[::-1].index("*END")
    lines[end:end] = pins
    moved = "\n".join(lines) + "\n"
    return moved, moved.splitlines().index(lines_of(moved, "*CAP")[0]) + 1


def no_section(text, section):
    """`text` without a section and its lines, the *D_NET total made zero
    where the section is *CAP, and the number of the *END line."""
    gone = [section] + lines_of(text, section)
    lines = [line for line in text.splitlines() if line not in gone]
    if section == "*CAP":
        old = next(line for line in lines if line.startswith("*D_NET "))
        lines[lines.index(old)] = " ".join(old.split()[:2] + ["0"])
    return "\n".join(lines) + "\n", lines.index("*END") + 1


BROKEN = {
    # rule 1: units positive, finite and IEEE 1481's
    "c_unit_zero": (lambda t: unit(t, "*C_UNIT", "0 FF"), "not positive"),
    "c_unit_minus_zero": (lambda t: unit(t, "*C_UNIT", "-0 FF"), "not positive"),
    "c_unit_negative": (lambda t: unit(t, "*C_UNIT", "-1 FF"), "not positive"),
    "r_unit_negative": (lambda t: unit(t, "*R_UNIT", "-1 KOHM"), "not positive"),
    "l_unit_zero": (lambda t: unit(t, "*L_UNIT", "0 HENRY"), "not positive"),
    "t_unit_negative": (lambda t: unit(t, "*T_UNIT", "-1 PS"), "not positive"),
    "c_unit_unknown": (lambda t: unit(t, "*C_UNIT", "1 XF"), "one of PF, FF"),
    "c_unit_farad": (lambda t: unit(t, "*C_UNIT", "1 F"), "one of PF, FF"),
    "t_unit_second": (lambda t: unit(t, "*T_UNIT", "1 S"), "one of NS, PS"),
    "l_unit_nh": (lambda t: unit(t, "*L_UNIT", "1 NH"), "one of HENRY, MH, UH"),
    "c_unit_underflow": (lambda t: unit(t, "*C_UNIT", "1e-310 FF"), "out of range"),
    "r_unit_overflow": (lambda t: unit(t, "*R_UNIT", "1e306 KOHM"), "out of range"),
    # rule 2: element values positive, zero refused
    "cap_just_negative": (lambda t: element(t, "*CAP", 1, 2, "-1e-30"), "negative"),
    "cap_negative": (lambda t: element(t, "*CAP", 1, 2, "-4.09694296"), "negative"),
    "cap_zero": (lambda t: element(t, "*CAP", 1, 2, "0"), "zero"),
    "cap_minus_zero": (lambda t: element(t, "*CAP", 1, 2, "-0"), "zero"),
    "cap_underflow": (lambda t: element(t, "*CAP", 1, 2, "5e-324"), "out of range"),
    "res_just_negative": (lambda t: element(t, "*RES", 0, 3, "-1e-30"), "negative"),
    "res_zero": (lambda t: element(t, "*RES", 0, 3, "0"), "zero"),
    "induc_just_negative": (lambda t: element(t, "*INDUC", 2, 3, "-1e-30"), "negative"),
    "induc_zero": (lambda t: element(t, "*INDUC", 2, 3, "0.0"), "zero"),
    # rule 3: every node a *CONN pin or NET:N
    "res_other_net": (lambda t: element(t, "*RES", 0, 2, "OTHERNET:3"), "neither"),
    "res_pin_not_in_conn": (lambda t: element(t, "*RES", 0, 1, "load_x:A"), "neither"),
    "res_node_0": (lambda t: element(t, "*RES", 1, 2, "tiny:0"), "neither"),
    "res_node_x": (lambda t: element(t, "*RES", 1, 2, "tiny:x"), "neither"),
    "res_node_01": (lambda t: element(t, "*RES", 1, 2, "tiny:01"), "neither"),
    "res_node_minus_1": (lambda t: element(t, "*RES", 1, 2, "tiny:-1"), "neither"),
    "res_node_no_index": (lambda t: element(t, "*RES", 1, 2, "tiny:"), "neither"),
    "res_node_other_delimiter": (lambda t: element(t, "*RES", 1, 2, "tiny.1"), "neither"),
    "cap_other_net": (lambda t: element(t, "*CAP", 1, 1, "other:1"), "neither"),
    "induc_longer_net_name": (lambda t: element(t, "*INDUC", 0, 1, "tiny_2:1"), "neither"),
    "conn_after_induc": (conn_after_induc, "neither"),
    "second_conn": (lambda t: insert(t, "*END", "*CONN"), "first section"),
    "bad_delimiter": (lambda t: replace(t, "*DELIMITER :", "*DELIMITER -"), "delimiter"),
    # rule 4: ids and pins once in their section of a net
    "res_repeated": (lambda t: repeated(t, "*RES", 0), "already on line"),
    "res_id_01": (lambda t: repeated(t, "*RES", 0, "01"), "already on line"),
    "cap_id_twice": (lambda t: replace(t, lines_of(t, "*CAP")[1],
                                       "1 " + " ".join(lines_of(t, "*CAP")[1].split()[1:])),
                     "already on line"),
    "induc_repeated": (lambda t: repeated(t, "*INDUC", 2), "already on line"),
    "conn_pin_twice": (lambda t: insert(t, "*CAP", "*I load_mid:A I"), "already on line"),
    "conn_pin_as_port": (lambda t: insert(t, "*CAP", "*P drv:Y O"), "already on line"),
    # one header ahead of every net, each line once
    "unit_twice": (lambda t: insert(t, "*D_NET " + t.split("*D_NET ")[1].splitlines()[0],
                                    "*C_UNIT 1 PF"), "header line *C_UNIT twice"),
    "unit_inside_net": (lambda t: insert(t, "*CAP", "*C_UNIT 1 PF"), "after the first *D_NET"),
    "unit_after_net": (lambda t: (t + "*C_UNIT 1 PF\n", len(t.splitlines()) + 1),
                       "after the first *D_NET"),
    # an element joins two nodes, and a net has both kinds
    "res_to_itself": (lambda t: element(t, "*RES", 1, 2, lines_of(t, "*RES")[1].split()[1]),
                      "to itself"),
    "induc_to_itself": (lambda t: element(t, "*INDUC", 1, 2, lines_of(t, "*INDUC")[1].split()[1]),
                        "to itself"),
    "no_cap": (lambda t: no_section(t, "*CAP"), "has no *CAP line"),
    "no_res": (lambda t: no_section(t, "*RES"), "has no *RES line"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_sample_fails(tmp_path, name):
    mutate, reason = BROKEN[name]
    good = written()
    text, number = mutate(good)
    assert text != good
    path = tmp_path / f"{name}.spef"
    path.write_text(text)
    with pytest.raises(SpefReadError) as error:
        read_detailed(path)
    message = str(error.value)
    assert "\n" not in message
    assert re.match(rf"{re.escape(str(path))} line {number}: ", message), message
    assert reason in message


def test_repeated_res_names_both_lines(tmp_path):
    # the probe's fault: the repeated *RES line moved the delay by -0.053%
    text, number = repeated(written(), "*RES", 0)
    first = text.splitlines().index(lines_of(text, "*RES")[0]) + 1
    path = tmp_path / "net.spef"
    path.write_text(text)
    with pytest.raises(SpefReadError, match=rf"line {number}: \*RES id 1 of net tiny "
                                            rf"already on line {first}$"):
        read_detailed(path)


@pytest.mark.parametrize("mutate, message", [
    (lambda t: unit(t, "*C_UNIT", "inf FF"), "'inf' is not finite"),
    (lambda t: unit(t, "*C_UNIT", "nan FF"), "'nan' is not finite"),
    (lambda t: element(t, "*RES", 0, 3, "1e309"), "'1e309' is not finite"),
])
def test_non_finite_still_fails(tmp_path, mutate, message):
    text, number = mutate(written())
    path = tmp_path / "net.spef"
    path.write_text(text)
    with pytest.raises(SpefReadError, match=f"line {number}: {message}"):
        read_detailed(path)


# mutations that must pass

def read_text(tmp_path, text):
    path = tmp_path / "net.spef"
    path.write_text(text)
    return read_detailed(path)


def test_smallest_positive_values_pass(tmp_path):
    text = written()
    text = element(text, "*CAP", 1, 2, "1e-30")[0]
    text = element(text, "*RES", 0, 3, "5e-324")[0]
    text = element(text, "*INDUC", 2, 3, "5e-324")[0]
    net = read_text(tmp_path, text)["tiny"]
    assert net.capacitors[1][1] == pytest.approx(1e-45, rel=1e-12, abs=0)
    # the smallest positive number, in kohm and in henry
    assert net.resistors[0][2] == 5e-324 * 1e3 > 0
    assert net.inductors[2][2] == 5e-324
    check_elements(net)


@pytest.mark.parametrize("keyword, value", [
    ("*C_UNIT", "0.001 PF"), ("*C_UNIT", "1 ff"), ("*R_UNIT", "1000 OHM"),
    ("*L_UNIT", "1000 MH"), ("*L_UNIT", "1e6 UH"), ("*T_UNIT", "0.001 NS"),
])
def test_other_standard_units_pass(tmp_path, keyword, value):
    good = read_text(tmp_path, written())["tiny"]
    net = read_text(tmp_path, unit(written(), keyword, value)[0])["tiny"]
    for ours, theirs in ((good.capacitors, net.capacitors), (good.resistors, net.resistors),
                         (good.inductors, net.inductors)):
        assert [e[-1] for e in theirs] == pytest.approx([e[-1] for e in ours], rel=1e-12, abs=0)


def test_numbered_node_past_the_writer_s_pass(tmp_path):
    text, _ = insert(written(), "*INDUC", "99 tiny:4 tiny:1000 0.001")
    net = read_text(tmp_path, text)["tiny"]
    assert ("tiny:4", "tiny:1000", pytest.approx(1.0, rel=1e-12, abs=0)) in net.resistors


def test_other_delimiter_names_numbered_nodes(tmp_path):
    # the pins take the new delimiter too, since ':' is then a special character
    header, body = written().split("*D_NET", 1)
    text = header.replace("*DELIMITER :", "*DELIMITER .") + "*D_NET" + body.replace(":", ".")
    net = read_text(tmp_path, text)["tiny"]
    assert any(a == "tiny.1" for a, _ in net.capacitors)
    assert set(net.pins) == {"drv.Y", "load_mid.A", "load_e.A"}
    check_elements(net)


def test_port_in_conn_is_a_node(tmp_path):
    text, _ = insert(written(), "*CAP", "*P a I")
    text, _ = insert(text, "*INDUC", "99 a drv:Y 0.001")
    net = read_text(tmp_path, text)["tiny"]
    assert net.pins["a"] == "I" and net.resistors[-1][:2] == ("a", "drv:Y")


def test_ids_repeat_across_sections_and_nets(tmp_path):
    # every section of the writer's net starts at id 1; a second net starts over
    one = written()
    two = one[one.index("*D_NET"):].replace("tiny", "other")
    nets = read_text(tmp_path, one + "\n" + two)
    assert list(nets) == ["tiny", "other"]
    assert nets["other"].resistors[0][1].startswith("other:")
