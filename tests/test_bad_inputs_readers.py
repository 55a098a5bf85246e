import json
import re
from pathlib import Path

import pytest

from jiffywire import domain_sweep
from jiffywire.cli import main
from jiffywire.driver_nets import DriverNetsError, load_driver_nets
from jiffywire.drivers import yosys_map
from jiffywire.drivers.library import configuration_cells
from jiffywire.drivers.report import ReportError, drivers_report
from jiffywire.moments import MAX_LADDER_SECTIONS, START_SECTIONS, LadderSizeError, build_ladder
from jiffywire.moments import tree_moments
from jiffywire.spef_reader import UNIT_RANGE, SpefReadError, read_detailed
from jiffywire.spice.runner import Cache
from jiffywire.technology import technology
from jiffywire.tree import TreeError, load_tree, parse_tree
from jiffywire.writers.netlist import tree_netlist
from jiffywire.writers.spef import detailed_spef

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
CONFIGURATION = ROOT / "signoff" / "drivers-corners.toml"
INV = "INVx1_ASAP7_75t_R"
CELLS = ["--driver", INV, "--load", INV]

FORK = """\
{
 "name": "fork", "root": "drv", "technologies": [22, 45],
 "segments": [
  {"name": "trunk", "parent": "drv", "child": "split", "length_um": 150,
   "taps": [{"node": "mid", "at_um": 75}]},
  {"name": "long", "parent": "split", "child": "far", "length_um": 120},
  {"name": "short", "parent": "split", "child": "near", "length_um": 40}],
 "sinks": ["far", "near"]
}
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# keys given twice

LENGTH_TWICE = FORK.replace('"length_um": 120}', '"length_um": 45, "length_um": 4500}')
NAME_TWICE = FORK.replace('{"name": "short",', '{"name": "short", "name": "short",')


@pytest.mark.parametrize("text, key, line, record", [
    (LENGTH_TWICE, "length_um", 6, "long"),
    (NAME_TWICE, "name", 7, "short"),
    (FORK.replace('"technologies"', '"root": "split", "technologies"'), "root", 2, "fork"),
    (FORK.replace('"at_um": 75}', '"at_um": 75, "at_um": 70}'), "at_um", 5, None),
], ids=["length", "segment_name", "root", "tap"])
def test_tree_key_given_twice_fails(tmp_path, text, key, line, record):
    path = write(tmp_path, "tree.json", text)
    with pytest.raises(TreeError) as caught:
        load_tree(path)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: key '{key}' given twice at line {line} column ")
    if record is None:
        assert "object named" not in message
    else:
        assert message.endswith(f" in the object named '{record}'")


def test_tree_without_repeated_keys_passes(tmp_path):
    assert load_tree(write(tmp_path, "tree.json", FORK)).segments[1].length == pytest.approx(120e-6)


@pytest.mark.parametrize("command", [["run"], ["compare"], ["write", "--technology", "45"] + CELLS])
def test_tree_key_given_twice_stops_the_command(tmp_path, refused, command):
    path = write(tmp_path, "twice.json", LENGTH_TWICE)
    args = command[:1] + [str(path)] + command[1:]
    refused(args, f"{path}: key 'length_um' given twice at line 6")


def test_tree_key_given_twice_leaves_earlier_output_alone(tmp_path, capsys):
    build = tmp_path / "build"
    earlier = build / "nets" / "fork_45nm" / "fork_45nm.detailed.spef"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("earlier output\n")
    before = sorted(build.rglob("*"))
    path = write(tmp_path, "fork.json", LENGTH_TWICE)
    assert main(["--build", str(build), "write", str(path), "--technology", "45"] + CELLS) == 2
    assert "key 'length_um' given twice" in capsys.readouterr().err
    assert sorted(build.rglob("*")) == before
    assert earlier.read_text() == "earlier output\n"


def repeated_driver(path, tmp_path):
    """The list with the first net's driver given a second time."""
    text = path.read_text()
    first = f'"driver": "{INV}"'
    assert first in text
    return write(tmp_path, path.name, text.replace(first, f'{first}, "driver": "BUFx8_ASAP7_75t_R"', 1))


@pytest.mark.parametrize("name, role, net", [("driver_nets.json", "bench", "inv_fork"),
                                             ("driver_nets_rule.json", "rule", "inv_star")])
def test_driver_net_key_given_twice_fails(tmp_path, name, role, net):
    cells = configuration_cells(CONFIGURATION)[0]
    load_driver_nets(CASES / name, cells, role)
    path = repeated_driver(CASES / name, tmp_path)
    with pytest.raises(DriverNetsError, match=rf"^{re.escape(str(path))}: key 'driver' given "
                                              rf"twice at line 5 column \d+ in the object named "
                                              rf"'{net}'$"):
        load_driver_nets(path, cells, role)

    # a segment of a net's tree
    text = (CASES / name).read_text()
    segment = re.search(r'\{"name": "(\w+)", "parent": "drv", "child": "\w+", '
                        r'"length_um": [0-9.]+', text)
    path.write_text(text.replace(segment.group(0), segment.group(0) + ', "length_um": 1000', 1))
    with pytest.raises(DriverNetsError, match=rf"key 'length_um' given twice at line 7 column "
                                              rf"\d+ in the object named '{segment.group(1)}'$"):
        load_driver_nets(path, cells, role)


def test_driver_net_key_given_twice_stops_the_check(tmp_path, refused):
    path = repeated_driver(CASES / "driver_nets.json", tmp_path)
    refused(["driver-nets", "check", str(path), "--configuration", str(CONFIGURATION)],
            f"{path}: key 'driver' given twice at line 5")


def test_cached_run_with_a_key_given_twice_is_a_miss(tmp_path, capsys):
    cache = Cache(tmp_path)
    cache.put("k", {"delay": {"n1": 1e-11}})
    assert cache.get("k") == {"delay": {"n1": 1e-11}}
    path = tmp_path / "k.json"
    path.write_text(path.read_text().replace('"n1": 1e-11', '"n1": 1e-11,\n   "n1": 2e-11'))
    assert cache.get("k") is None
    assert capsys.readouterr().err == (f"jiffy-wire: cache entry {path} is damaged (key 'n1' given twice "
                                       "at line 7 column 4); its deck runs again\n")


def test_signoff_report_with_a_key_given_twice_fails(tmp_path):
    folder = tmp_path / "signoff" / "twice"
    folder.mkdir(parents=True)
    item = '{"name": "INV/tt/a", "table_ps": 10, "table_ps": 12, "ngspice_ps": [10]}'
    (folder / "report.json").write_text('{"checks": {"arcs": {"items": [\n' + item + "]}}}\n")
    with pytest.raises(ReportError, match=r"report\.json: key 'table_ps' given twice at line 2 "
                                          r"column \d+ in the object named 'INV/tt/a'$"):
        drivers_report("twice", build=tmp_path)


def test_yosys_listing_with_a_key_given_twice_fails(tmp_path, monkeypatch):
    liberty = CASES / "map_three_cells.lib"
    netlist = write(tmp_path, "mapped.v", "module top(); endmodule\n")
    listing = tmp_path / "cells.json"

    def fake_yosys(step, script, work, subject):
        listing.write_text('{"modules": {"top": {"cells": {},\n "cells": {}}}}\n')

    monkeypatch.setattr(yosys_map, "_yosys", fake_yosys)
    with pytest.raises(yosys_map.MapError, match=rf"^{re.escape(str(liberty))}: cell listing "
                                                 rf"{re.escape(str(listing))}: key 'cells' "
                                                 r"given twice at line 2 column 2$"):
        yosys_map.check_cells(netlist, liberty, tmp_path)


def test_domain_sweep_tree_with_a_key_given_twice_fails(tmp_path):
    text = (CASES / "line.json").read_text().replace('"root": "in",', '"root": "in", "root": "in",')
    path = write(tmp_path, "line.json", text)
    with pytest.raises(TreeError, match=rf"^{re.escape(str(path))}: key 'root' given twice"):
        domain_sweep.main(out=tmp_path / "report.txt", cases=tmp_path)


# sinks listed twice

def test_sink_listed_twice_fails(tmp_path):
    path = write(tmp_path, "tree.json", FORK.replace('"sinks": ["far", "near"]',
                                                     '"sinks": ["far", "near", "far"]'))
    with pytest.raises(TreeError, match=rf"^{re.escape(str(path))}: sink 'far': named twice"):
        load_tree(path)


@pytest.mark.parametrize("command", [["run"], ["write", "--technology", "45"] + CELLS])
def test_sink_listed_twice_stops_the_command(tmp_path, refused, command):
    path = write(tmp_path, "twice.json", FORK.replace('"sinks": ["far", "near"]',
                                                      '"sinks": ["near", "far", "near"]'))
    args = command[:1] + [str(path)] + command[1:]
    refused(args, f"{path}: sink 'near': named twice")


# ladder limit

def comb(taps):
    """One 1000 um segment with `taps` taps, so taps + 1 pieces of wire."""
    return {"name": "comb", "root": "in", "technologies": [45],
            "segments": [{"name": "w", "parent": "in", "child": "e", "length_um": 1000,
                          "taps": [{"node": f"t{k}", "at_um": k * 0.2}
                                   for k in range(1, taps + 1)]}],
            "sinks": ["e"]}


def test_tree_past_the_ladder_limit_names_its_file(tmp_path):
    largest = MAX_LADDER_SECTIONS // START_SECTIONS - 1
    assert load_tree(write(tmp_path, "inside.json", json.dumps(comb(largest)))).name == "comb"
    for taps in (largest + 1, 4100):
        path = write(tmp_path, f"comb_{taps}.json", json.dumps(comb(taps)))
        with pytest.raises(TreeError, match=rf"^{re.escape(str(path))}: tree 'comb': "
                                            rf"{START_SECTIONS} sections per piece on {taps + 1} "
                                            "pieces make .* past the ladder limit"):
            load_tree(path)


def test_ladder_limit_while_doubling_names_the_file(tmp_path):
    # fits the first ladder, not the second
    taps = MAX_LADDER_SECTIONS // (2 * START_SECTIONS)
    path = write(tmp_path, "comb.json", json.dumps(comb(taps)))
    tree = load_tree(path)
    with pytest.raises(LadderSizeError, match=rf"^{re.escape(str(path))}: tree 'comb': "
                                              rf"{2 * START_SECTIONS} sections per piece"):
        tree_moments(tree, technology(45))


def test_tree_past_the_ladder_limit_stops_the_command(tmp_path, refused):
    path = write(tmp_path, "comb.json", json.dumps(comb(4100)))
    for args in (["run", str(path)], ["write", str(path), "--technology", "45"] + CELLS):
        refused(args, f"{path}: tree 'comb': 8 sections per piece on 4101 pieces")


# paths as given

def test_empty_path_is_named_as_given():
    with pytest.raises(SpefReadError, match=r"^'': cannot read: No such file or directory$"):
        read_detailed("")
    with pytest.raises(TreeError, match=r"^'': cannot read: No such file or directory$"):
        load_tree("")


def test_folder_is_named_as_given(tmp_path):
    with pytest.raises(SpefReadError, match=rf"^{re.escape(str(tmp_path))}: cannot read: Is a "
                                            "directory$"):
        read_detailed(str(tmp_path))


# damaged SPEF

BUF = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def written(inductance=True):
    """The writer's detailed SPEF of a 100 um wire with a tap, 2 sections per piece."""
    tree = parse_tree({
        "name": "tiny", "root": "in", "technologies": [45],
        "segments": [{"name": "w", "parent": "in", "child": "e", "length_um": 100,
                      "taps": [{"node": "mid", "at_um": 40}]}],
        "sinks": ["mid", "e"]})
    netlist = tree_netlist(tree, 45, "BUFx2", BUF, "INVx1", BUF)
    return detailed_spef(netlist, build_ladder(tree, technology(45), 2), [],
                         "2024-01-01 00:00:00 UTC", "jiffy-wire write tiny.json", "0.1.0",
                         inductance=inductance)


def changed(text, old, new):
    """`text` with the one line that starts with `old` made `new` (or
    dropped where `new` is None), and that line's number."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith(old)]
    assert len(found) == 1, old
    k = found[0]
    if new is None:
        del lines[k]
    else:
        lines[k] = new
    return "\n".join(lines) + "\n", k + 1


def number_of(text, line):
    return text.splitlines().index(line) + 1


def fails(tmp_path, data, number, reason):
    path = tmp_path / "net.spef"
    if isinstance(data, str):
        path.write_text(data)
    else:
        path.write_bytes(data)
    with pytest.raises(SpefReadError) as caught:
        read_detailed(path)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path} line {number}: "), message
    assert reason in message, message


def reads(tmp_path, text):
    path = tmp_path / "net.spef"
    path.write_text(text)
    return read_detailed(path)


def test_written_spef_reads_in_both_forms(tmp_path):
    for inductance in (True, False):
        net = reads(tmp_path, written(inductance))["tiny"]
        assert net.pins == {"drv:Y": "O", "load_mid:A": "I", "load_e:A": "I"}


def test_byte_not_utf8_fails(tmp_path):
    text, number = changed(written(), "*DESIGN ", '*DESIGN "br\0nch_45nm"')
    fails(tmp_path, text.encode().replace(b"\0", b"\xe9"), number, "byte 0xe9 is not UTF-8")


@pytest.mark.parametrize("dropped, next_line", [
    ("*DATE", "*VENDOR"), ("*DESIGN", "*DATE"), ("*SPEF", "*DESIGN"), ("*VENDOR", "*PROGRAM"),
    ("*PROGRAM", "*VERSION"), ("*VERSION", "*DESIGN_FLOW"), ("*DESIGN_FLOW", "*DIVIDER"),
    ("*DIVIDER", "*DELIMITER"), ("*DELIMITER", "*BUS_DELIMITER"),
    ("*BUS_DELIMITER", "*T_UNIT"), ("*T_UNIT", "*C_UNIT"),
])
def test_header_line_missing_fails(tmp_path, dropped, next_line):
    text, number = changed(written(), dropped + " ", None)
    fails(tmp_path, text, number, f"header lacks {dropped} ahead of {next_line}")


def test_last_unit_missing_fails_at_the_net(tmp_path):
    text, _ = changed(written(), "*L_UNIT ", None)
    fails(tmp_path, text, number_of(text, next(line for line in text.splitlines()
                                               if line.startswith("*D_NET "))),
          "header lacks *L_UNIT")


def test_header_out_of_order_fails(tmp_path):
    good = written()
    date = next(line for line in good.splitlines() if line.startswith("*DATE "))
    vendor = next(line for line in good.splitlines() if line.startswith("*VENDOR "))
    text = good.replace(date, "\0").replace(vendor, date).replace("\0", vendor)
    fails(tmp_path, text, number_of(text, vendor), "header lacks *DATE ahead of *VENDOR")


def test_unescaped_special_character_in_a_pin_fails(tmp_path):
    text, number = changed(written(), "*I drv:Y O", "*I drv;:Y O")
    fails(tmp_path, text, number, "name drv;:Y holds ';' unescaped")
    text, number = changed(written(), "*D_NET ", "*D_NET ti#ny 1")
    fails(tmp_path, text, number, "name ti#ny holds '#' unescaped")
    text, number = changed(written(), "*I drv:Y O", "*I drv:Y\\ O")
    fails(tmp_path, text, number, "ends in a bare backslash")


def test_escaped_and_bus_characters_in_a_pin_pass(tmp_path):
    net = reads(tmp_path, written().replace("drv:Y", "drv\\;:Y"))["tiny"]
    assert "drv\\;:Y" in net.pins
    net = reads(tmp_path, written().replace("load_e:A", "load[1]/e:A"))["tiny"]
    assert "load[1]/e:A" in net.pins


def test_divider_and_bus_delimiter_garbled_fail(tmp_path):
    text, number = changed(written(), "*DIVIDER ", "*DIVIDER -")
    fails(tmp_path, text, number, "divider line")
    text, number = changed(written(), "*BUS_DELIMITER ", "*BUS_DELIMITER x y")
    fails(tmp_path, text, number, "bus delimiter line")


def test_unit_past_its_range_fails(tmp_path):
    text, number = changed(written(), "*C_UNIT ", "*C_UNIT 1e308 FF")
    fails(tmp_path, text, number, "out of range")


# each unit just inside and just past both ends of its range, in the
# smallest and largest of its named units
UNIT_EDGES = {"*T_UNIT": ("PS", "NS"), "*C_UNIT": ("FF", "PF"), "*R_UNIT": ("OHM", "KOHM"),
              "*L_UNIT": ("UH", "HENRY")}


@pytest.mark.parametrize("keyword", UNIT_EDGES)
def test_unit_range_edges(tmp_path, keyword):
    small, large = UNIT_EDGES[keyword]
    low, high = UNIT_RANGE[keyword]
    assert (low, high) == pytest.approx((1e-3 * {"PS": 1e-12, "FF": 1e-15, "OHM": 1.0,
                                                 "UH": 1e-6}[small],
                                         1e3 * {"NS": 1e-9, "PF": 1e-12, "KOHM": 1e3,
                                                "HENRY": 1.0}[large]))
    for value in (f"0.001 {small}", f"1000 {large}"):
        reads(tmp_path, changed(written(), keyword + " ", f"{keyword} {value}")[0])
    for value in (f"0.000999 {small}", f"1001 {large}"):
        text, number = changed(written(), keyword + " ", f"{keyword} {value}")
        fails(tmp_path, text, number, "out of range")


def element_line(text, section, index):
    lines = text.splitlines()
    start = lines.index(section) + 1
    return lines[start + index]


@pytest.mark.parametrize("section", ["*CAP", "*RES", "*INDUC"])
@pytest.mark.parametrize("id_", ["x1", "0", "00", "-1", "1.5"])
def test_element_id_not_a_positive_integer_fails(tmp_path, section, id_):
    good = written()
    old = element_line(good, section, 1)
    text, number = changed(good, old, " ".join([id_] + old.split()[1:]))
    fails(tmp_path, text, number, f"{section} id {id_} is not a positive integer")


@pytest.mark.parametrize("direction", ["Q", "o", "X", "IO"])
def test_conn_direction_other_than_i_o_b_fails(tmp_path, direction):
    text, number = changed(written(), "*I load_mid:A I", f"*I load_mid:A {direction}")
    fails(tmp_path, text, number, f"direction {direction} of pin load_mid:A is not I, O or B")


def test_conn_direction_b_passes(tmp_path):
    text, _ = changed(written(), "*I load_mid:A I", "*I load_mid:A B")
    assert reads(tmp_path, text)["tiny"].pins["load_mid:A"] == "B"


@pytest.mark.parametrize("inductance", [True, False])
def test_node_cut_off_from_the_driver_fails(tmp_path, inductance):
    good = written(inductance)
    # the branch out of the tap, so the far end and its load are cut off
    old = next(line for line in good.splitlines()[good.splitlines().index("*RES"):]
               if line.split()[1:2] == ["load_mid:A"])
    text, _ = changed(good, old, None)
    fails(tmp_path, text, number_of(text, "*I load_e:A I"),
          "node load_e:A of net tiny has no path of resistors or inductors to its driver drv:Y")


def test_far_end_behind_a_dropped_inductor_fails(tmp_path):
    good = written(True)
    lines = good.splitlines()
    text, _ = changed(good, lines[lines.index("*END") - 1], None)
    fails(tmp_path, text, number_of(text, "*I load_e:A I"), "node load_e:A of net tiny has no path")


def test_numbered_node_with_a_capacitor_only_fails(tmp_path):
    # the capacitor moves to a node that no resistor reaches, so the total holds
    good = written()
    old = element_line(good, "*CAP", 1)
    id_, node, value = old.split()
    assert node.startswith("tiny:")
    text, number = changed(good, old, f"{id_} tiny:99 {value}")
    fails(tmp_path, text, number, "node tiny:99 of net tiny has no path of resistors or "
                                  "inductors to its driver drv:Y")


@pytest.mark.parametrize("new, count", [("*I drv:Y I", "0 *CONN pins of direction O"),
                                        ("*I drv:Y B", "0 *CONN pins of direction O")])
def test_net_without_a_driver_fails(tmp_path, new, count):
    text, _ = changed(written(), "*I drv:Y O", new)
    fails(tmp_path, text, number_of(text, "*END"), count)


def test_net_with_two_drivers_fails(tmp_path):
    text, _ = changed(written(), "*I load_mid:A I", "*I load_mid:A O")
    fails(tmp_path, text, number_of(text, "*END"),
          "2 *CONN pins of direction O (drv:Y, load_mid:A), exactly one driver is needed")
