import pytest

from jiffywire.drivers import midpoints
from jiffywire.drivers.characterise import Grid
from jiffywire.drivers.midpoints import Midpoint, added_points, misses, report


@pytest.mark.parametrize("table, spice, missed", [
    (105.01, 100.0, True), (104.99, 100.0, False), (94.99, 100.0, True), (95.01, 100.0, False),
    (22.01, 20.0, True), (21.99, 20.0, False), (17.99, 20.0, True), (18.01, 20.0, False),
    (-6.01, -4.0, True), (-5.99, -4.0, False),
])
def test_bound_is_five_percent_or_two_ps(table, spice, missed):
    assert misses(table, spice) is missed


def point(kind, slew, load, table, spice=100.0, cell="INVx1_ASAP7_75t_R", corner="tt_0p70v_25c"):
    return Midpoint(corner, cell, "A", "rise", kind, slew, load, "delay", table, spice)


def test_points_between_the_grid():
    found = midpoints.midpoint_points(Grid((5.0, 10.0, 20.0), (1.0, 2.0)))
    assert [p for p in found if p[0] == "centre"] == [("centre", 7.5, 1.5), ("centre", 15.0, 1.5)]
    assert [p for p in found if p[0] == "slew"] == [("slew", 7.5, 1.0), ("slew", 7.5, 2.0),
                                                    ("slew", 15.0, 1.0), ("slew", 15.0, 2.0)]
    assert [p for p in found if p[0] == "load"] == [("load", 5.0, 1.5), ("load", 10.0, 1.5),
                                                    ("load", 20.0, 1.5)]


def test_axis_misses_add_their_own_axis():
    found = [point("slew", 7.5, 1.0, 110.0), point("load", 5.0, 1.5, 100.0),
             point("centre", 7.5, 1.5, 111.0)]
    # the centre miss is explained by the slew axis, so no load is added
    assert added_points(found) == {"INVx1_ASAP7_75t_R": ([7.5], [])}


def test_lone_centre_miss_adds_both_coordinates():
    found = [point("slew", 7.5, 1.0, 100.0), point("load", 5.0, 1.5, 100.0),
             point("centre", 7.5, 1.5, 111.0)]
    assert added_points(found) == {"INVx1_ASAP7_75t_R": ([7.5], [1.5])}


def test_nothing_added_when_every_point_holds():
    assert added_points([point("centre", 7.5, 1.5, 104.0), point("slew", 7.5, 1.0, 96.0)]) == {}


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_worst_in_either_order(order):
    # 93 against 100 ps is 1.4 of the bound, 1.9 ps on 10 ps is 0.95
    found = [point("centre", 15.0, 1.5, 93.0), point("centre", 7.5, 1.5, 11.9, spice=10.0)][::order]
    line = next(l for l in report(found) if " centre " in l)
    assert line.split()[2:7] == ["2", "1", "1.40", "-7.00", "-7.00"]
    assert line.endswith("at 15 ps, 1.5 fF")


def test_report_lists_every_miss():
    lines = report([point("load", 5.0, 1.5, 120.0, corner="ss_0p63v_m40c")])
    assert any("ss_0p63v_m40c INVx1_ASAP7_75t_R A input rise delay at 5 ps, 1.5 fF (load)" in l
               for l in lines)
