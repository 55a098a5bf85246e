import json
import re
from pathlib import Path

import pytest

from jiffywire.cli import main
from jiffywire.driver_nets import (DriverNetsError, branches, check_grid, load_driver_nets,
                                   wire_capacitance_ff)
from jiffywire.drivers.library import configuration_cells
from jiffywire.moments import build_ladder
from jiffywire.parasitics import per_unit_length
from jiffywire.technology import technology

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NETS = CASES / "driver_nets.json"
CONFIGURATION = ROOT / "signoff" / "drivers-corners.toml"
CELLS = configuration_cells(CONFIGURATION)[0]
INV, BUF, NAND = CELLS
CORNER = "tt_0p70v_25c"
PIN_FF = 0.6


def bad(case):
    return CASES / "bad" / f"driver_nets_{case}.json"


# committed list

def test_committed_list_loads_with_the_configuration_cells():
    assert set(CELLS) == {"INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "NAND2x2_ASAP7_75t_SL"}
    nets = load_driver_nets(NETS, CELLS)
    assert nets.path == str(NETS)
    assert nets.sink_cell in CELLS
    assert isinstance(nets.slews_ps, tuple) and nets.slews_ps
    assert isinstance(nets.nets, tuple)
    assert set(nets.drivers()) == set(CELLS)
    for net in nets.nets:
        assert net.tree.name == net.name
        assert net.tree.technologies == (net.node_nm,)
        assert net.net_class in ("driver", "wire") and isinstance(net.ci, bool)
    for cell in CELLS:
        ci = [net for net in nets.nets if net.driver == cell and net.ci]
        assert sorted(net.net_class for net in ci) == ["driver", "wire"]
        assert all(branches(net.tree) for net in ci if net.net_class == "wire")


def test_entries_are_frozen():
    nets = load_driver_nets(NETS)
    with pytest.raises(AttributeError):
        nets.sink_cell = BUF
    with pytest.raises(AttributeError):
        nets.nets[0].ci = False


def test_branches():
    nets = {net.name: net for net in load_driver_nets(NETS).nets}
    assert branches(nets["inv_fork"].tree)
    assert branches(nets["buf_fanout"].tree)
    assert not branches(nets["inv_line"].tree)


# bad files, one per check

@pytest.mark.parametrize("case, message", [
    ("unknown_driver", r"net inv_fork: unknown cell INVx2_ASAP7_75t_R as driver"),
    ("unknown_sink_cell", r"key sink_cell: unknown cell BUFx2_ASAP7_75t_R as sink_cell"),
    ("unknown_sink", r"net inv_fork: sink 'far_end': unknown node"),
    ("twice_sink", r"net inv_fork: sink 'east_end': named twice"),
    ("duplicate_name", r"net inv_fork: name used twice, first by net #1"),
    ("tree_name", r"net inv_fork: tree is named 'fork', not after its net"),
    ("two_technologies", r"net inv_fork: tree must list exactly one technology, got 22 nm, 45 nm"),
    ("ci_number", r"net inv_fork: 'ci' must be true or false, got 1"),
    ("missing_key", r"net inv_fork: missing key 'class'"),
    ("unknown_key", r"net inv_fork: unknown key 'colour'"),
    ("unknown_class", r"net inv_fork: 'class' must be \"driver\" or \"wire\", got 'load'"),
    ("bad_name", r"net #1: 'name' must be letters, digits and '_', starting with a letter, "
                 r"got '2fork'"),
    ("zero_length", r"net inv_fork: segment 'east': 'length_um' must be positive, got 0"),
    ("missing_top_key", r"key slews_ps: missing"),
    ("unknown_top_key", r"key 'corner': unknown key"),
    ("top_level_list", r"the top level must be a JSON object"),
    ("bool_slew", r"slews_ps: slew #2 must be a number in ps, got True"),
    ("nan_slew", r"slews_ps: slew #1 must be finite and positive, got nan"),
    ("no_slews", r"slews_ps: must be a non-empty list"),
    ("bad_json", r"invalid JSON at line 4 column 85"),
    ("truncated", r"invalid JSON at line 4"),
    ("unbranched_ci_wire", r"cell INVx1_ASAP7_75t_R: CI wire net inv_branch has no branch"),
    ("two_ci_drivers", r"cell INVx1_ASAP7_75t_R: 2 CI nets of class driver "
                       r"\(inv_fork, inv_fork_wide\), exactly one is needed"),
    ("no_ci_wire", r"cell INVx1_ASAP7_75t_R: 0 CI nets of class wire, exactly one is needed"),
])
def test_bad_file_names_the_file_and_the_entry(case, message):
    with pytest.raises(DriverNetsError) as caught:
        load_driver_nets(bad(case), CELLS)
    text = str(caught.value)
    assert "\n" not in text
    assert text.startswith(f"{bad(case)}: ")
    assert re.search(message, text), text


@pytest.mark.parametrize("slews, good", [([0.001, 250], True), ([0, 250], False),
                                         ([30, -250], False), ([30, "250"], False),
                                         ([30, [250]], False), ("30", False)])
def test_slew_that_is_not_a_positive_number_fails(tmp_path, slews, good):
    data = json.loads(NETS.read_text())
    data["slews_ps"] = slews
    path = tmp_path / "driver_nets.json"
    path.write_text(json.dumps(data))
    if good:
        assert load_driver_nets(path, CELLS).slews_ps == (0.001, 250.0)
    else:
        with pytest.raises(DriverNetsError, match=rf"^{path}: slews_ps: "):
            load_driver_nets(path, CELLS)


def test_cells_are_checked_only_when_given():
    assert load_driver_nets(bad("unknown_sink_cell")).sink_cell == "BUFx2_ASAP7_75t_R"
    assert load_driver_nets(bad("unknown_driver")).drivers() == ["INVx2_ASAP7_75t_R"]


def test_missing_file_fails_in_one_line():
    path = CASES / "bad" / "driver_nets_no_such.json"
    with pytest.raises(DriverNetsError, match=r"driver_nets_no_such.json: cannot read: No such "
                                              r"file or directory$"):
        load_driver_nets(path, CELLS)


def test_every_committed_bad_file_fails():
    for path in sorted((CASES / "bad").glob("driver_nets_*.json")):
        with pytest.raises(DriverNetsError):
            load_driver_nets(path, CELLS)


# command line

@pytest.mark.parametrize("case, message", [
    ("unknown_driver", "net inv_fork: unknown cell INVx2_ASAP7_75t_R as driver"),
    ("unknown_sink", "net inv_fork: sink 'far_end': unknown node"),
    ("ci_number", "net inv_fork: 'ci' must be true or false, got 1"),
    ("truncated", "invalid JSON at line 4"),
    ("no_such", "cannot read: No such file or directory"),
])
def test_check_command_fails_in_one_line(case, message, capsys):
    status = main(["driver-nets", "check", str(bad(case)), "--configuration", str(CONFIGURATION)])
    captured = capsys.readouterr()
    assert status == 2
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"jiffy-wire: {bad(case)}: ")
    assert message in lines[0], captured.err


def test_check_command_prints_one_line_per_net(capsys):
    status = main(["driver-nets", "check", str(NETS), "--configuration", str(CONFIGURATION)])
    captured = capsys.readouterr()
    assert status == 0 and captured.err == ""
    nets = load_driver_nets(NETS).nets
    lines = captured.out.splitlines()
    assert len(lines) == len(nets)
    for line, net in zip(lines, nets):
        fields = line.split()
        assert fields[:4] == [net.name, net.driver, net.net_class, "ci" if net.ci else "-"]
        assert f"{net.node_nm} nm" in line and f"{len(net.tree.sinks)} sinks" in line
        assert f"{wire_capacitance_ff(net):.3f} fF wire" in line


def test_check_command_refuses_a_driver_outside_the_configuration(tmp_path, capsys):
    configuration = tmp_path / "two-cells.toml"
    configuration.write_text(f'[library]\ncells = ["{INV}", "{BUF}"]\n\n'
                             '[[corner]]\nname = "tt_0p70v_25c"\n')
    status = main(["driver-nets", "check", str(NETS), "--configuration", str(configuration)])
    captured = capsys.readouterr()
    assert status == 2 and captured.out == ""
    assert captured.err.splitlines() == [
        f"jiffy-wire: {NETS}: net nand_fork: unknown cell {NAND} as driver; the configuration "
        f"characterises {BUF}, {INV}"]


# wire capacitance

def test_wire_capacitance_does_not_depend_on_the_section_count():
    for net in load_driver_nets(NETS).nets:
        tech = technology(net.node_nm)
        one = wire_capacitance_ff(net)
        for sections in (2, 7, 64):
            many = sum(build_ladder(net.tree, tech, sections).capacitance) * 1e15
            assert many == pytest.approx(one, rel=1e-12, abs=0)


def test_wire_capacitance_of_a_default_width_fork():
    nets = {net.name: net for net in load_driver_nets(NETS).nets}
    per_metre = per_unit_length(technology(22), 24e-6).capacitance
    assert wire_capacitance_ff(nets["inv_fork"]) == pytest.approx(per_metre * 24e-6 * 1e15,
                                                                 rel=1e-12, abs=0)


# Liberty grid

SLEWS = (5.0, 20.0, 100.0, 300.0)
LOADS = (0.1, 1.0, 10.0, 200.0)


def grids(**changed):
    """Made-up grids that the committed list fits, with one cell's changed."""
    table = {cell: (SLEWS, LOADS) for cell in CELLS}
    for cell, grid in changed.items():
        table[{"inv": INV, "buf": BUF, "nand": NAND}[cell]] = grid
    return table


@pytest.fixture(scope="module")
def nets():
    entries = load_driver_nets(NETS, CELLS)
    assert entries.slews_ps == (30.0, 250.0)
    return entries


def test_grid_passes_and_counts_a_pin_per_sink(nets):
    totals = check_grid(nets, grids(), PIN_FF, CORNER)
    assert set(totals) == {net.name for net in nets.nets}
    for net in nets.nets:
        assert totals[net.name] == pytest.approx(
            wire_capacitance_ff(net) + PIN_FF * len(net.tree.sinks), rel=1e-12, abs=0)
    three = next(net for net in nets.nets if net.name == "buf_fanout")
    assert len(three.tree.sinks) == 3
    assert totals["buf_fanout"] - wire_capacitance_ff(three) == pytest.approx(3 * PIN_FF)


@pytest.mark.parametrize("cell", ["inv", "nand"])
def test_slew_on_an_index_point_fails(nets, cell):
    grid = ((5.0, 30.0, 100.0, 300.0), LOADS)
    with pytest.raises(DriverNetsError, match=rf"{NETS}: slews_ps: 30 ps lies on the point 30 ps "
                                              rf"of \w+'s slew index 5 to 300 ps at {CORNER}"):
        check_grid(nets, grids(**{cell: grid}), PIN_FF, CORNER)


@pytest.mark.parametrize("point, good", [
    (30.0 * (1 + 5e-10), False), (30.0 * (1 - 5e-10), False),
    (30.0 + 1e-6, True), (30.0 - 1e-6, True)])
def test_slew_just_off_an_index_point(nets, point, good):
    table = grids(buf=((5.0, point, 100.0, 300.0), LOADS))
    if good:
        check_grid(nets, table, PIN_FF, CORNER)
    else:
        with pytest.raises(DriverNetsError, match="slews_ps: 30 ps lies on the point"):
            check_grid(nets, table, PIN_FF, CORNER)


def test_slew_on_the_last_index_point_fails(nets):
    with pytest.raises(DriverNetsError, match="slews_ps: 250 ps lies on the point 250 ps"):
        check_grid(nets, grids(inv=((5.0, 20.0, 100.0, 250.0), LOADS)), PIN_FF, CORNER)


@pytest.mark.parametrize("slew_index, message", [
    ((31.0, 100.0, 300.0), r"slews_ps: 30 ps lies outside \S+ slew index 31 to 300 ps"),
    ((30.001, 100.0, 300.0), r"slews_ps: 30 ps lies outside \S+ slew index 30.001 to 300 ps"),
    ((5.0, 100.0, 249.0), r"slews_ps: 250 ps lies outside \S+ slew index 5 to 249 ps"),
    ((5.0, 100.0, 249.999), r"slews_ps: 250 ps lies outside \S+ slew index 5 to 249.999 ps"),
])
def test_slew_outside_the_index_fails(nets, slew_index, message):
    with pytest.raises(DriverNetsError, match=message):
        check_grid(nets, grids(nand=(slew_index, LOADS)), PIN_FF, CORNER)


@pytest.mark.parametrize("slew_index", [(5.0, 20.0, 260.0, 300.0), (5.0, 20.0, 250.001, 300.0)])
def test_no_slew_in_the_last_interval_fails(nets, slew_index):
    high = slew_index[2]
    with pytest.raises(DriverNetsError,
                       match=rf"slews_ps: no slew of 30, 250 ps lies in the last interval "
                             rf"{high:g} to 300 ps of {BUF}'s slew index 5 to 300 ps at {CORNER}"):
        check_grid(nets, grids(buf=(slew_index, LOADS)), PIN_FF, CORNER)


def test_a_slew_just_inside_the_last_interval_passes(nets):
    check_grid(nets, grids(buf=((5.0, 20.0, 249.999, 300.0), LOADS)), PIN_FF, CORNER)


def inverter_totals(nets):
    totals = check_grid(nets, grids(), PIN_FF, CORNER)
    return {net.name: totals[net.name] for net in nets.nets if net.driver == INV}


def test_total_just_above_the_last_load_point_fails(nets):
    totals = inverter_totals(nets)
    heaviest = max(totals, key=totals.get)
    assert heaviest == "inv_line"
    last = totals[heaviest] - 1e-6
    assert last > max(value for name, value in totals.items() if name != heaviest)
    with pytest.raises(DriverNetsError,
                       match=rf"{NETS}: net {heaviest}: total load \S+ fF \(\S+ fF wire, 2 pins "
                             rf"of {PIN_FF:g} fF\) lies above {INV}'s load index 0.1 to "
                             rf"{last:g} fF at {CORNER}"):
        check_grid(nets, grids(inv=(SLEWS, (0.1, 1.0, last))), PIN_FF, CORNER)


def test_total_just_below_the_last_load_point_passes(nets):
    totals = inverter_totals(nets)
    last = max(totals.values()) + 1e-6
    check_grid(nets, grids(inv=(SLEWS, (0.1, 1.0, last))), PIN_FF, CORNER)


def test_pin_capacitance_pushes_a_total_past_the_last_load_point(nets):
    totals = inverter_totals(nets)
    last = max(totals.values()) + 1e-6
    with pytest.raises(DriverNetsError, match="net inv_line: total load"):
        check_grid(nets, grids(inv=(SLEWS, (0.1, 1.0, last))), PIN_FF + 1e-6, CORNER)


def test_total_below_the_first_load_point_fails(nets):
    totals = inverter_totals(nets)
    lightest = min(totals, key=totals.get)
    assert lightest == "inv_fork"
    first = totals[lightest] + 1e-6
    with pytest.raises(DriverNetsError,
                       match=rf"net {lightest}: total load \S+ fF .* lies below {INV}'s load "
                             rf"index {first:g} to 200 fF at {CORNER}, where OpenSTA would "
                             "extrapolate too"):
        check_grid(nets, grids(inv=(SLEWS, (first, 10.0, 200.0))), PIN_FF, CORNER)
    check_grid(nets, grids(inv=(SLEWS, (totals[lightest] - 1e-6, 10.0, 200.0))), PIN_FF, CORNER)


def test_grid_of_a_cell_missing_fails(nets):
    table = grids()
    del table[NAND]
    with pytest.raises(DriverNetsError, match=rf"cell {NAND}: no Liberty grid at {CORNER}"):
        check_grid(nets, table, PIN_FF, CORNER)


@pytest.mark.parametrize("grid", [((5.0, 100.0, 100.0, 300.0), LOADS), ((300.0, 5.0), LOADS),
                                  ((300.0,), LOADS), (SLEWS, (0.1, 10.0, 1.0)), (SLEWS, (200.0,))])
def test_grid_that_is_not_ascending_fails(nets, grid):
    with pytest.raises(DriverNetsError, match=rf"cell {BUF}: (slew|load) index at {CORNER} must "
                                              "hold two or more ascending points"):
        check_grid(nets, grids(buf=grid), PIN_FF, CORNER)


@pytest.mark.parametrize("pin_ff", [float("nan"), float("inf"), -0.1, True])
def test_pin_capacitance_that_is_not_a_capacitance_fails(nets, pin_ff):
    with pytest.raises(DriverNetsError, match=rf"key sink_cell: pin capacitance of {INV} at "
                                              rf"{CORNER} must be a finite number of fF"):
        check_grid(nets, grids(), pin_ff, CORNER)


@pytest.mark.parametrize("pin_ff, good", [(0.0, True), (0, True), (-1e-12, False)])
def test_pin_capacitance_just_past_zero(nets, pin_ff, good):
    if good:
        totals = check_grid(nets, grids(), pin_ff, CORNER)
        assert totals["inv_fork"] == pytest.approx(wire_capacitance_ff(nets.nets[0]))
    else:
        with pytest.raises(DriverNetsError, match="must be a finite number of fF, not negative"):
            check_grid(nets, grids(), pin_ff, CORNER)


# the read rule's list

RULE_NETS = CASES / "driver_nets_rule.json"


def test_committed_rule_list_covers_every_driver_and_node():
    entries = load_driver_nets(RULE_NETS, CELLS, "rule")
    assert len(entries.nets) >= len(load_driver_nets(NETS, CELLS).nets)
    assert {net.node_nm for net in entries.nets} == {22, 32, 45}
    assert set(entries.drivers()) == set(CELLS)
    assert all(net.net_class is None and net.ci is False for net in entries.nets)
    assert not {net.name for net in entries.nets} & {net.name for net in load_driver_nets(NETS).nets}


def test_rule_list_with_a_class_or_ci_key_fails(tmp_path):
    data = json.loads(RULE_NETS.read_text())
    data["nets"][0]["ci"] = False
    path = tmp_path / "rule.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DriverNetsError, match=r"net inv_star: unknown key 'ci'; known are name, "
                                              "driver, tree"):
        load_driver_nets(path, CELLS, "rule")


def test_bench_list_read_as_a_rule_list_fails():
    with pytest.raises(DriverNetsError, match="net inv_fork: unknown key 'ci', 'class'"):
        load_driver_nets(NETS, CELLS, "rule")


def test_unknown_role_fails():
    with pytest.raises(ValueError, match="unknown role 'judged'"):
        load_driver_nets(NETS, CELLS, "judged")


def test_check_command_reads_the_rule_list(capsys):
    assert main(["driver-nets", "check", "--rule", str(RULE_NETS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(load_driver_nets(RULE_NETS, CELLS, "rule").nets)
    assert re.match(r"^inv_star +INVx1_ASAP7_75t_R +- +- +32 nm +3 sinks", lines[0])
