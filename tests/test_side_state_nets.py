from types import SimpleNamespace

import pytest

from jiffywire import read_rule
from jiffywire.benches import driver_nets as bench
from jiffywire.drivers import characterise as ch
from jiffywire.drivers import liberty, liberty_header

from test_liberty import COMMENT, CORNER, REVISION
from test_side_state_arcs import AOI22, result_of, tables

AOI = "AOI22xp5_ASAP7_75t_L"


def aoi_library(tmp_path, offsets):
    """AOI22xp5 with the A1 states' delay tables offset as given, in the
    order of their arcs."""
    def by_arc(arc, edge):
        states = [a for a in ch.arcs_of(result.cell, AOI22) if a.pin == arc.pin]
        return tables(offsets[states.index(arc)] if arc.pin == "A1" else 0, 100)
    result = result_of(AOI, AOI22, lambda arc, edge: tables(0, 100))
    for arc in result.arcs:
        for edge in ("rise", "fall"):
            result.tables[(arc, edge)] = by_arc(arc, edge)
    path = liberty.write_library(tmp_path / "aoi.lib", "probe", CORNER, [result], COMMENT, REVISION)
    return path, [arc for arc in result.arcs if arc.pin == "A1"]


def test_arc_delays_are_the_mean_of_both_tables_per_condition(tmp_path):
    path, arcs = aoi_library(tmp_path, [0, 30, 7])
    delays = liberty_header.read_arc_delays(path, AOI, "A1")
    # tables(offset) holds offset + 10 i + j over 3 by 2, mean offset + 10.5,
    # the same for cell_rise and cell_fall
    assert delays == {arcs[0].when: 10.5, arcs[1].when: 40.5, arcs[2].when: 17.5, None: 40.5}


@pytest.mark.parametrize("offsets, fastest, slowest", [
    ([0, 30, 7], 0, 1), ([30, 0, 7], 1, 0), ([7, 30, 0], 2, 1), ([5, 5, 9], 0, 2),
])
def test_extreme_states_pick_least_and_largest_in_any_order(tmp_path, offsets, fastest, slowest):
    path, arcs = aoi_library(tmp_path, offsets)
    assert bench.extreme_states(path, AOI, arcs) == [arcs[fastest], arcs[slowest]]


def test_states_of_one_delay_give_one_run(tmp_path):
    path, arcs = aoi_library(tmp_path, [4, 4, 4])
    assert bench.extreme_states(path, AOI, arcs) == [arcs[0]]


def test_a_state_missing_from_the_library_fails(tmp_path):
    path, arcs = aoi_library(tmp_path, [0, 1, 2])
    other = ch.Arc("A1", "negative_unate", (("A2", 0), ("B1", 1), ("B2", 1)), True)
    with pytest.raises(bench.DriverNetsBenchError, match="no timing group from A1 when !A2 & B1 & B2"):
        bench.extreme_states(path, AOI, arcs + [other])


def test_a_garbled_or_missing_library_fails(tmp_path):
    path, arcs = aoi_library(tmp_path, [0, 1, 2])
    text = path.read_text()
    path.write_text(text.replace("cell_fall", "cell_fell", 1))
    with pytest.raises(bench.DriverNetsBenchError, match="0 cell_fall tables"):
        bench.extreme_states(path, AOI, arcs)
    with pytest.raises(bench.DriverNetsBenchError, match="no such file"):
        bench.extreme_states(tmp_path / "absent.lib", AOI, arcs)
    with pytest.raises(liberty_header.LibertyHeaderError, match="no timing group from C"):
        liberty_header.read_arc_delays(path.with_name("aoi.lib"), AOI, "C")


def test_a_state_names_its_run_and_a_lone_state_keeps_the_net():
    state = ch.Arc("A1", "negative_unate", (("A2", 1), ("B1", 0), ("B2", 0)), True)
    assert bench.state_name("aoi_fork", state) == "aoi_fork_A2H_B1L_B2L"
    assert bench.state_name("nand_fork", ch.Arc("A", "negative_unate", (("B", 1),))) == "nand_fork"
    assert bench._MISS_ITEM.match("tt_0p70v_25c/aoi_fork_A2H_B1L_B2L/30ps")


def test_a_driver_outside_the_rule_is_read_by_its_class():
    rule = read_rule.Rule("generated", "rule.toml", ("INVx1_ASAP7_75t_R",), ("tt_0p70v_25c",), {})
    files = SimpleNamespace(sta_forms=lambda: {"pi_tcl": None, "detailed_rc": None})
    run = SimpleNamespace(entry=SimpleNamespace(driver=AOI), corner="tt_0p70v_25c", files=files,
                          wire_share=0.6, read=None)
    bench.choose_read(run, rule)
    assert run.read == read_rule.class_read(0.6, True)
    run.wire_share = 0.01
    bench.choose_read(run, rule)
    assert run.read == read_rule.class_read(0.01, True)


def test_each_configuration_has_its_nets_and_report():
    assert bench.bench_files("signoff/drivers-cells.toml") == (
        "tests/cases/driver_nets_cells.json", "doc/reports/driver_nets_cells.txt",
        "driver_nets_cells:miss:")
    assert bench.bench_files("signoff/drivers-corners.toml")[2] == bench.MISS_PREFIX
    with pytest.raises(bench.DriverNetsBenchError, match="nokit.toml: no driver-net list"):
        bench.bench_files("signoff/nokit.toml")


def repeated_dcalc(times, drop_pi=False):
    """The committed whole log with each dcalc section shown `times` times
    over, as report_dcalc shows every arc of a side-state driver."""
    from test_reading import whole_text
    text = whole_text()
    for analysis, after in (("max", "min"), ("min", "edges")):
        head = f"jiffy-wire: section dcalc {analysis}\n"
        tail = f"jiffy-wire: section {'dcalc ' if after == 'min' else ''}{after}\n"
        start = text.index(head) + len(head)
        end = text.index(tail)
        body = text[start:end]
        extra = body
        if drop_pi:
            extra = "".join(line for line in body.splitlines(keepends=True)
                            if not line.startswith("Pi model"))
        text = text[:start] + body + extra * (times - 1) + text[end:]
    return text


@pytest.mark.parametrize("shown, arcs, whole", [(3, 3, True), (2, 3, False), (4, 3, False),
                                                (1, 1, True), (2, 1, False)])
def test_dcalc_shows_each_arc_of_a_side_state_driver(shown, arcs, whole):
    import dataclasses
    from jiffywire.sta.reading import read_log
    from test_reading import PAIR_CASE
    found = read_log(repeated_dcalc(shown), dataclasses.replace(PAIR_CASE, driver_arcs=arcs))
    assert found.whole == whole, found.problems
    if not whole:
        assert any(f"given {shown} times, where the driver has {arcs} arc" in problem
                   for problem in found.problems), found.problems


def test_every_arc_of_a_side_state_driver_needs_its_pi_model():
    import dataclasses
    from jiffywire.sta.reading import read_log
    from test_reading import PAIR_CASE
    found = read_log(repeated_dcalc(3, drop_pi=True), dataclasses.replace(PAIR_CASE, driver_arcs=3))
    assert not found.whole
    assert sum("has no pi model" in problem for problem in found.problems) == 8, found.problems
