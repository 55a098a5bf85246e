import math
from pathlib import Path

import pytest

from jiffywire.delay import tree_delays
from jiffywire.moments import tree_moments
from jiffywire.parasitics import per_unit_length
from jiffywire.technology import TechnologyError, technology, without_neighbours
from jiffywire.tree import load_tree

CASES = Path(__file__).parent / "cases"

# 22 nm, 1 mm segment, worked on paper from Table 1:
# W = S = 33 nm, T = 85.8 nm, H = 79.2 nm, rho = 4.20e-8 ohm m, eps_r = (2.1 + 2.5) / 2 = 2.3
# eps = 2.3 * 8.854188e-12 = 2.036463e-11 F/m
#
# R = 4.2e-8 / (33e-9 * 85.8e-9) = 4.2e-8 / 2.8314e-15 = 1.48337e7 ohm/m
#
# Cg / eps = 2 * 33 / 79.2                                   = 0.83333
#          + 4.08 * (85.8 / 444.90)^0.071 * (33 / 75.412)^1.773
#          = 4.08 * 0.88971 * 0.23103                          = 0.83865
#          = 1.67198, so Cg = 3.40490e-11 F/m
#
# Cc / eps = 1.4116 * 2.6 * exp(-132 / 667.70)                = 3.01181
#          + 2.3704 * (33 / 43.157)^0.25724 * (79.2 / 374.91)^0.7571 * exp(-66 / 508.2)
#   (79.2 / 374.91)^0.7571 = exp(0.7571 * ln 0.211249) = exp(0.7571 * -1.55472)
#                          = exp(-1.17708)                     = 0.30818
#          = 2.3704 * 0.93330 * 0.30818 * 0.87821             = 0.59875
#          = 3.61056, so Cc = 7.35277e-11 F/m
#
# C = Cg + 2 Cc = 3.40490e-11 + 1.470554e-10 = 1.81104e-10 F/m
#
# Lself = 2e-7 * (ln(2e-3 / 118.8e-9) + 0.5 + 0.2235 * 118.8e-9 / 1e-3)
#       = 2e-7 * (9.73124 + 0.5 + 0.00003)                      = 2.04625e-6 H/m
# Lmut  = 2e-7 * (ln(2e-3 / 33e-9) - 1 + 33e-9 / 1e-3)
#       = 2e-7 * (11.01219 - 1 + 0.00003)                       = 2.00244e-6 H/m
# L = Lself + 2 Lmut = 6.05113e-6 H/m
HAND = {
    "resistance": 1.48337e7,
    "ground_capacitance": 3.40490e-11,
    "coupling_capacitance": 7.35277e-11,
    "capacitance": 1.81104e-10,
    "self_inductance": 2.04625e-6,
    "mutual_inductance": 2.00244e-6,
    "inductance": 6.05113e-6,
}


@pytest.mark.parametrize("name", sorted(HAND))
def test_22nm_1mm_against_hand_calculation(name):
    wire = per_unit_length(technology(22), 1e-3)
    assert getattr(wire, name) == pytest.approx(HAND[name], rel=2e-4, abs=0)


def test_printed_reading_of_equation_10():
    # 0.25724 on H/(H + 8.961S): (79.2 / 374.91)^0.25724 = exp(0.25724 * -1.55472) = 0.67035,
    # so the fringe term is 2.3704 * 0.93330 * 0.67035 * 0.87821 = 1.30242,
    # Cc / eps = 3.01181 + 1.30242 = 4.31423, Cc = 8.78575e-11 and C = 2.09764e-10 F/m
    wire = per_unit_length(technology(22, equation_10="printed"), 1e-3)
    assert wire.coupling_capacitance == pytest.approx(8.78575e-11, rel=2e-4, abs=0)
    assert wire.capacitance == pytest.approx(2.09764e-10, rel=2e-4, abs=0)
    assert wire.ground_capacitance == pytest.approx(HAND["ground_capacitance"], rel=2e-4, abs=0)


# "A statistical RCL interconnect delay model taking account of process
# variations", Table 2: delay without mutual capacitance, change in %
TABLE_2_NO_COUPLING_PCT = {22: -80.9, 32: -79.5, 45: -78.0}


def no_coupling_drops(reading):
    """(technology nm, node, drop %) at every in-domain node of the bundled line."""
    tree = load_tree(CASES / "line.json")
    drops = []
    for node_nm in tree.technologies:
        tech = technology(node_nm, equation_10=reading)
        full = tree_delays(tree_moments(tree, tech))
        bare = tree_delays(tree_moments(tree, without_neighbours(tech, mutual=True)))
        for node in tree.nodes():
            if full[node].in_domain:
                drops.append((node_nm, node, 100 * (bare[node].delay / full[node].delay - 1)))
    return drops


def test_table_2_drop_without_coupling():
    drops = no_coupling_drops("table2")
    # n250 and n500 have b2 <= 0, so the model gives them no delay
    assert [(nm, node) for nm, node, _ in drops] == [
        (nm, node) for nm in (22, 32, 45) for node in ("n750", "n1000")]
    for node_nm, node, drop in drops:
        assert abs(drop - TABLE_2_NO_COUPLING_PCT[node_nm]) <= 0.5, (node_nm, node, drop)


def test_drop_at_the_line_end_is_the_capacitance_ratio():
    # an RC-dominated line end scales with C, so the drop is Cg / C - 1:
    # 3.40490 / 18.1104 - 1 = -81.199% and, printed, 3.40490 / 20.9764 - 1 = -83.768%
    ends = {reading: dict(((nm, node), drop) for nm, node, drop in no_coupling_drops(reading))
            for reading in ("table2", "printed")}
    assert ends["table2"][22, "n1000"] == pytest.approx(-81.199, abs=0.05)
    assert ends["printed"][22, "n1000"] == pytest.approx(-83.768, abs=0.05)


def test_printed_reading_misses_table_2():
    drops = no_coupling_drops("printed")
    assert len(drops) == 6
    for node_nm, node, drop in drops:
        assert abs(drop - TABLE_2_NO_COUPLING_PCT[node_nm]) > 2.0, (node_nm, node, drop)


def test_table_2_columns_drop_only_their_term():
    tech = technology(45)
    full = per_unit_length(tech, 1e-3)
    bare = per_unit_length(without_neighbours(tech, mutual=True), 1e-3)
    assert bare.capacitance == full.ground_capacitance
    assert bare.inductance == full.inductance
    bare = per_unit_length(without_neighbours(tech, coupling=True), 1e-3)
    assert bare.capacitance == full.capacitance
    assert bare.inductance == full.self_inductance


def test_inductance_follows_segment_length():
    short = per_unit_length(technology(22), 100e-6)
    long = per_unit_length(technology(22), 1e-3)
    # ln(10) more per metre for each of the three terms
    assert long.inductance - short.inductance == pytest.approx(3 * 2e-7 * math.log(10), rel=1e-3, abs=0)


def test_permittivity_readings():
    low, mid, high = (technology(45, p).permittivity for p in ("low", "mid", "high"))
    assert (low, mid, high) == pytest.approx((2.6, 2.75, 2.9))


def test_unknown_technology_and_reading():
    with pytest.raises(TechnologyError, match="unknown technology 90"):
        technology(90)
    with pytest.raises(TechnologyError, match="permittivity reading"):
        technology(22, "typical")
    with pytest.raises(TechnologyError, match="reading of equation \\(10\\)"):
        technology(22, equation_10="source")


def test_length_must_be_positive():
    with pytest.raises(ValueError):
        per_unit_length(technology(22), 0.0)
