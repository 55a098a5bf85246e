import math
import re

import pytest

from jiffywire.tree import parse_tree
from jiffywire.writers.netlist import Instance, Netlist, tree_netlist
from jiffywire.writers.sdf import (Arc, SdfError, arc_names, net_arcs, nominal_sdf,
                                   nominal_triples, sdf_name, sdf_paths, sdf_text, spread_sdf,
                                   spread_triples, timescale, write_sdf_pair)

INV = "INVx1_ASAP7_75t_R"
INV_PINS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
NAND2_PINS = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
DATE = "2000-01-01 00:00:00 UTC"
PROGRAM = "test_sdf_writer"
VERSION = "0.1.0 at commit 0"
PS = 1e-12

# one arm from drv to each sink
PAIR = {
    "name": "pair", "root": "drv", "technologies": [45],
    "segments": [{"name": "arm1", "parent": "drv", "child": "s1", "length_um": 30},
                 {"name": "arm2", "parent": "drv", "child": "s2", "length_um": 50}],
    "sinks": ["s1", "s2"],
}


def pair_netlist(driver_pins=INV_PINS):
    return tree_netlist(parse_tree(PAIR), 45, "DRV", driver_pins, INV, INV_PINS)


def delays(rise=(5 * PS, 0.5 * PS), fall=(4 * PS, 0.25 * PS), sinks=("s1", "s2")):
    return {sink: {"rise": rise, "fall": fall} for sink in sinks}


def interconnects(text):
    return [line.strip() for line in text.splitlines() if line.strip().startswith("(INTERCONNECT")]


# arcs

def test_every_net_arc_is_listed_the_zero_length_ones_too():
    arcs = net_arcs(pair_netlist())
    assert arcs == [Arc(("a",), ("drv", "A")),
                    Arc(("drv", "Y"), ("load_s1", "A"), "s1"),
                    Arc(("drv", "Y"), ("load_s2", "A"), "s2"),
                    Arc(("load_s1", "Y"), ("y_s1",)),
                    Arc(("load_s2", "Y"), ("y_s2",))]
    assert arc_names(pair_netlist()) == (("a", "drv/A"), ("drv/Y", "load_s1/A"),
                                         ("drv/Y", "load_s2/A"), ("load_s1/Y", "y_s1"),
                                         ("load_s2/Y", "y_s2"))


def test_each_input_port_of_a_two_input_driver_has_its_arc():
    names = arc_names(pair_netlist(NAND2_PINS))
    assert names[:2] == (("a", "drv/A"), ("b", "drv/B"))
    assert len(names) == 6


# text

def test_nominal_text_of_a_small_net():
    text = nominal_sdf(pair_netlist(), delays(), "1ps", DATE, PROGRAM, VERSION,
                       ["first note", "second note"])
    assert text.splitlines() == [
        "// first note",
        "// second note",
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        '  (DESIGN "pair_45nm")',
        f'  (DATE "{DATE}")',
        '  (VENDOR "jiffy-wire")',
        f'  (PROGRAM "{PROGRAM}")',
        f'  (VERSION "{VERSION}")',
        "  (DIVIDER /)",
        "  (TIMESCALE 1ps)",
        "  (CELL",
        '    (CELLTYPE "pair_45nm")',
        "    (INSTANCE)",
        "    (DELAY",
        "      (ABSOLUTE",
        "        (INTERCONNECT a drv/A (0.000000:0.000000:0.000000) (0.000000:0.000000:0.000000))",
        "        (INTERCONNECT drv/Y load_s1/A (5.000000:5.000000:5.000000) "
        "(4.000000:4.000000:4.000000))",
        "        (INTERCONNECT drv/Y load_s2/A (5.000000:5.000000:5.000000) "
        "(4.000000:4.000000:4.000000))",
        "        (INTERCONNECT load_s1/Y y_s1 (0.000000:0.000000:0.000000) "
        "(0.000000:0.000000:0.000000))",
        "        (INTERCONNECT load_s2/Y y_s2 (0.000000:0.000000:0.000000) "
        "(0.000000:0.000000:0.000000))",
        "      )",
        "    )",
        "  )",
        ")",
    ]


def test_spread_triple_is_three_sigma_either_side_of_the_mean():
    values = delays()
    values["s2"] = {"rise": (7 * PS, 1 * PS), "fall": (6 * PS, 0)}
    lines = interconnects(spread_sdf(pair_netlist(), values, "1ps", DATE, PROGRAM, VERSION))
    assert lines[1:3] == [
        "(INTERCONNECT drv/Y load_s1/A (3.500000:5.000000:6.500000) (3.250000:4.000000:4.750000))",
        "(INTERCONNECT drv/Y load_s2/A (4.000000:7.000000:10.000000) (6.000000:6.000000:6.000000))"]


def test_rise_and_fall_are_not_swapped():
    values = delays(rise=(9 * PS, 0), fall=(2 * PS, 0))
    line = interconnects(nominal_sdf(pair_netlist(), values, "1ps", DATE, PROGRAM, VERSION))[1]
    assert line.endswith("(9.000000:9.000000:9.000000) (2.000000:2.000000:2.000000))")


@pytest.mark.parametrize("unit, scale, written", [
    ("1ps", "1ps", "5.000000"), ("10ps", "10ps", "0.500000"), ("1ns", "1ns", "0.005000"),
    ("100fs", "100fs", "50.000000"), ("1.0ps", "1ps", "5.000000"), ("1 ps", "1ps", "5.000000")])
def test_values_are_written_in_the_timescale(unit, scale, written):
    text = nominal_sdf(pair_netlist(), delays(), unit, DATE, PROGRAM, VERSION)
    assert f"  (TIMESCALE {scale})" in text.splitlines()
    assert interconnects(text)[1].startswith(f"(INTERCONNECT drv/Y load_s1/A ({written}:")


@pytest.mark.parametrize("unit", ["2ps", "1000ps", "1 xs", "ps", "1PS", "", "1p", "0.1ns"])
def test_unknown_time_unit_fails(unit):
    with pytest.raises(SdfError, match="is not 1, 10 or 100 of"):
        timescale(unit)


def test_timescale_in_seconds():
    assert timescale("1ps") == ("1ps", 1e-12)
    assert timescale("100ns") == ("100ns", pytest.approx(1e-7, rel=1e-15, abs=0))


# escaping

ESCAPED = Netlist(
    module="odd_45nm", inputs=("DELAY",), outputs=("y.e", "y[2]", "1y"), wires=("n",),
    instances=(Instance("drv", INV, (("A", "DELAY"), ("Y", "n"))),
               Instance("load[1]", INV, (("A", "n"), ("Y", "y.e"))),
               Instance("load/2", INV, (("A", "n"), ("Y", "y[2]"))),
               Instance("9load", INV, (("A", "n"), ("Y", "1y")))),
    net="n", driver=("drv", "Y"),
    loads={"e": ("load[1]", "A"), "f": ("load/2", "A"), "g": ("9load", "A")}, path_input="DELAY")


def test_names_are_escaped_for_the_sdf_lexer():
    lines = interconnects(nominal_sdf(ESCAPED, delays(sinks="efg"), "1ps", DATE, PROGRAM,
                                      VERSION))
    assert [" ".join(line.split()[1:3]) for line in lines] == [
        r"\DELAY drv/A",
        r"drv/Y load\[1\]/A",
        r"drv/Y load\/2/A",
        r"drv/Y \9load/A",
        r"load\[1\]/Y y\.e",
        r"load\/2/Y y\[2\]",
        r"\9load/Y \1y",
    ]


@pytest.mark.parametrize("parts, name", [
    (("drv", "Y"), "drv/Y"), (("a",), "a"), (("DELAY",), r"\DELAY"), (("posedge",), r"\posedge"),
    (("drv", "CELL"), "drv/CELL"), (("delay",), "delay"), (("x1",), "x1"), (("1x",), r"\1x"),
    (("a b",), r"a\ b"), (("a-b",), r"a\-b"), (("_a",), "_a")])
def test_sdf_name(parts, name):
    assert sdf_name(parts) == name


@pytest.mark.parametrize("field, text", [("program", 'say "hi"'), ("version", "0\\1"),
                                         ("date", "2000\n01")])
def test_unquotable_header_text_fails(field, text):
    arguments = {"date": DATE, "program": PROGRAM, "version": VERSION, field: text}
    with pytest.raises(SdfError, match=f"^{field} .* which an SDF quoted string cannot hold$"):
        nominal_sdf(pair_netlist(), delays(), "1ps", **arguments)


def test_note_with_a_line_break_fails():
    with pytest.raises(SdfError, match="holds a line break"):
        nominal_sdf(pair_netlist(), delays(), "1ps", DATE, PROGRAM, VERSION, ["one\ntwo"])


# refusals

WRITERS = [nominal_sdf, spread_sdf]


def write(writer, values):
    return writer(pair_netlist(), values, "1ps", DATE, PROGRAM, VERSION)


@pytest.mark.parametrize("writer", WRITERS)
@pytest.mark.parametrize("edit, message", [
    (lambda v: v.pop("s2"), r"^net pair: sink s2 \(load_s2/A\) has no interconnect delay$"),
    (lambda v: v["s2"].pop("fall"), r"^net pair: sink s2 \(load_s2/A\) has no fall "
                                     r"interconnect delay$"),
    (lambda v: v["s2"].update(fall=None), r"^net pair: sink s2 \(load_s2/A\) has no fall "),
    (lambda v: v["s1"].update(rise=(None, PS)), r"^net pair: sink s1 \(load_s1/A\) rise mean "
                                                r"is missing$"),
    (lambda v: v["s1"].update(rise=(PS, None)), r"^net pair: sink s1 \(load_s1/A\) rise sigma "
                                                r"is missing$"),
    (lambda v: v["s1"].update(rise=(PS,)), r"^net pair: sink s1 \(load_s1/A\) rise: .* is not a "
                                           r"\(mean, sigma\) pair$"),
    (lambda v: v["s1"].update(rise="5ps"), r"is not a \(mean, sigma\) pair$"),
    (lambda v: v["s1"].update(rise=("5ps", PS)), r"rise mean = '5ps' is not a number$"),
    (lambda v: v.update(s3=v["s1"]), r"^net pair: interconnect delay for sinks that the netlist "
                                     r"does not load: s3$"),
    (lambda v: v["s1"].update(Rise=(PS, 0)), r"^net pair: sink s1 \(load_s1/A\): interconnect "
                                             r"delay for unknown edges Rise$"),
])
def test_missing_value_fails_and_names_the_net_and_the_sink(writer, edit, message):
    values = delays()
    edit(values)
    with pytest.raises(SdfError, match=message):
        write(writer, values)


@pytest.mark.parametrize("writer", WRITERS)
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("which", ["mean", "sigma"])
def test_non_finite_value_fails(writer, bad, which):
    values = delays()
    values["s2"]["fall"] = (bad, PS) if which == "mean" else (5 * PS, bad)
    with pytest.raises(SdfError, match=rf"^net pair: sink s2 \(load_s2/A\) fall {which} = "
                                       r".* is not finite$"):
        write(writer, values)


@pytest.mark.parametrize("writer", WRITERS)
def test_negative_mean_just_past_zero_fails(writer):
    values = delays()
    values["s1"]["rise"] = (-1e-21, 0)
    with pytest.raises(SdfError, match=r"^net pair: sink s1 \(load_s1/A\) rise mean = -1e-21 s "
                                       r"is negative$"):
        write(writer, values)


@pytest.mark.parametrize("writer", WRITERS)
def test_zero_mean_and_sigma_pass(writer):
    values = delays()
    values["s1"]["rise"] = (0.0, 0.0)
    line = interconnects(write(writer, values))[1]
    assert "(0.000000:0.000000:0.000000) (" in line


def test_negative_sigma_just_past_zero_fails():
    values = delays()
    values["s2"]["rise"] = (5 * PS, -1e-21)
    with pytest.raises(SdfError, match=r"^net pair: sink s2 \(load_s2/A\) rise sigma = -1e-21 s "
                                       r"is negative$"):
        write(spread_sdf, values)


# the mean and sigma are exact in binary, so mean - 3 sigma is exactly zero
UNIT = 2.0 ** -40


def test_spread_min_at_zero_passes():
    values = delays(rise=(3 * UNIT, UNIT))
    assert spread_triples(pair_netlist(), values)["s1"]["rise"] == (0.0, 3 * UNIT, 6 * UNIT)
    line = interconnects(write(spread_sdf, values))[1]
    assert line.startswith("(INTERCONNECT drv/Y load_s1/A (0.000000:")


def test_spread_min_just_below_zero_fails():
    values = delays(rise=(3 * UNIT * (1 - 1e-9), UNIT))
    with pytest.raises(SdfError, match=r"^net pair: sink s1 \(load_s1/A\) rise min = -\S+ s is "
                                       r"negative$"):
        write(spread_sdf, values)


def triples(rise):
    values = {sink: {"rise": (5 * PS, 5 * PS, 5 * PS), "fall": (4 * PS, 4 * PS, 4 * PS)}
              for sink in ("s1", "s2")}
    values["s2"]["rise"] = rise
    return values


def test_triple_with_min_at_its_max_passes():
    text = sdf_text(pair_netlist(), triples((5 * PS, 5 * PS, 5 * PS)), "1ps", DATE, PROGRAM,
                    VERSION)
    assert "(5.000000:5.000000:5.000000)" in interconnects(text)[2]


def test_min_just_above_its_max_fails():
    with pytest.raises(SdfError, match=r"^net pair: sink s2 \(load_s2/A\) rise: min 5e-12 s is "
                                       r"above max 4\.999999995e-12 s$"):
        sdf_text(pair_netlist(), triples((5 * PS, 5 * PS, 5 * PS * (1 - 1e-9))), "1ps", DATE,
                 PROGRAM, VERSION)


@pytest.mark.parametrize("rise", [(4 * PS, 4 * PS * (1 - 1e-9), 6 * PS),
                                  (4 * PS, 6 * PS * (1 + 1e-9), 6 * PS)])
def test_typical_just_outside_min_to_max_fails(rise):
    with pytest.raises(SdfError, match=r"^net pair: sink s2 \(load_s2/A\) rise: typ .* lies "
                                       r"outside min 4e-12 s to max 6e-12 s$"):
        sdf_text(pair_netlist(), triples(rise), "1ps", DATE, PROGRAM, VERSION)


@pytest.mark.parametrize("rise, message", [
    (None, r"rise has no triple$"),
    ((5 * PS, 5 * PS), r"rise: .* is not a \(min, typ, max\) triple$"),
    ((math.nan, 5 * PS, 5 * PS), r"rise min = nan is not finite$"),
    ((-1e-21, 0, 0), r"rise min = -1e-21 s is negative$"),
])
def test_bad_triple_fails(rise, message):
    with pytest.raises(SdfError, match=r"^net pair: sink s2 \(load_s2/A\) " + message):
        sdf_text(pair_netlist(), triples(rise), "1ps", DATE, PROGRAM, VERSION)


def test_triples_for_a_sink_outside_the_netlist_fail():
    values = triples((5 * PS, 5 * PS, 5 * PS))
    values["s9"] = values["s1"]
    with pytest.raises(SdfError, match="^net pair: triples for sinks that the netlist does not "
                                       "load: s9$"):
        sdf_text(pair_netlist(), values, "1ps", DATE, PROGRAM, VERSION)


def test_nominal_triples_carry_the_mean_alone():
    values = delays(rise=(5 * PS, 2 * PS))
    assert nominal_triples(pair_netlist(), values)["s1"]["rise"] == (5 * PS, 5 * PS, 5 * PS)


# files

def test_pair_is_written_beside_the_other_files(tmp_path):
    paths = write_sdf_pair(pair_netlist(), delays(), tmp_path, "tt_0p70v_25c", "1ps",
                           "jiffy-wire write pair.json", "abc1234")
    assert paths == sdf_paths(tmp_path, "pair_45nm", "tt_0p70v_25c")
    assert [path.name for path in paths.values()] == ["pair_45nm.tt_0p70v_25c.nominal.sdf",
                                                      "pair_45nm.tt_0p70v_25c.spread.sdf"]
    for form, path in paths.items():
        lines = path.read_text().splitlines()
        assert lines[0] == "// generated by jiffy-wire write pair.json at commit abc1234"
        assert lines[1].startswith(f"// net pair of pair_45nm at tt_0p70v_25c, {form} file: "
                                   "each triple is ")
        assert '  (PROGRAM "jiffy-wire write pair.json")' in lines
        assert '  (VERSION "0.1.0 at commit abc1234")' in lines
        date = next(line for line in lines if line.startswith("  (DATE "))
        assert re.fullmatch(r'  \(DATE "\d{4}-\d\d-\d\d \d\d:\d\d:\d\d UTC"\)', date)


def test_nothing_is_written_when_the_spread_fails(tmp_path):
    values = delays(rise=(PS, PS))
    with pytest.raises(SdfError, match="rise min = .* is negative"):
        write_sdf_pair(pair_netlist(), values, tmp_path / "out", "tt_0p70v_25c", "1ps", "x",
                       "0")
    assert not (tmp_path / "out").exists()
