import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from jiffywire import moments
from jiffywire.delay import equivalent_elmore
from jiffywire.moments import ConvergenceError, Ladder, build_ladder, ladder_moments, tree_moments
from jiffywire.moments import MAX_LADDER_SECTIONS, LadderSizeError, ladder_shape
from jiffywire.parasitics import per_unit_length
from jiffywire.spice.decks import ladder
from jiffywire.technology import technology
from jiffywire.tree import load_tree, parse_tree

CASES = Path(__file__).parent / "cases"


def rc_line(sections, resistance=1.0, capacitance=1.0, inductance=0.0):
    """A uniform line of `sections` symmetric pi sections, open at the end."""
    r, c, l = resistance / sections, capacitance / sections, inductance / sections
    parent = [0] + list(range(sections))
    caps = [c / 2] + [c] * (sections - 1) + [c / 2]
    return Ladder(parent, [0.0] + [r] * sections, [0.0] + [l] * sections, caps, {})


def distributed_rc_step(t):
    """Open end of a distributed RC line (RC = 1) after a unit step."""
    return 1.0 - 4.0 / math.pi * sum(
        (-1) ** k / (2 * k + 1) * math.exp(-((2 * k + 1) * math.pi) ** 2 * t / 4.0)
        for k in range(60))


def test_single_rlc_node_closed_form():
    r, l, c = 250.0, 2e-9, 40e-15
    m1, m2, inductive, admittance = ladder_moments(Ladder([0, 0], [0.0, r], [0.0, l], [0.0, c], {}))
    assert m1[1] == pytest.approx(-r * c, rel=1e-12, abs=0)
    assert m2[1] == pytest.approx((r * c) ** 2 - l * c, rel=1e-12, abs=0)
    assert inductive[1] == pytest.approx(l * c, rel=1e-12, abs=0)
    assert admittance == pytest.approx((c, -r * c * c, c * ((r * c) ** 2 - l * c)), rel=1e-12, abs=0)

    # H = 1 / (1 + RC s + LC s^2): omega_n = 1/sqrt(LC), zeta = (R/2) sqrt(C/L)
    node = equivalent_elmore(m1[1], m2[1])
    assert node.omega_n == pytest.approx(1 / math.sqrt(l * c), rel=1e-12, abs=0)
    assert node.zeta == pytest.approx(r / 2 * math.sqrt(c / l), rel=1e-12, abs=0)
    expected = (1.047 * math.exp(-node.zeta / 0.85) + 1.39 * node.zeta) * math.sqrt(l * c)
    assert node.delay == pytest.approx(expected, rel=1e-12, abs=0)


def test_distributed_rc_line_open_end():
    m1, m2, _, _ = ladder_moments(rc_line(2000))
    assert m1[-1] == pytest.approx(-0.5, rel=1e-9, abs=0)
    assert m2[-1] == pytest.approx(5.0 / 24.0, rel=1e-5, abs=0)

    node = equivalent_elmore(m1[-1], m2[-1])
    assert node.b2 == pytest.approx(1.0 / 24.0, rel=1e-4, abs=0)
    assert node.zeta == pytest.approx(math.sqrt(24) / 4, rel=1e-4, abs=0)
    assert node.delay == pytest.approx(0.3981, abs=5e-5)

    exact = brentq(lambda t: distributed_rc_step(t) - 0.5, 0.1, 1.0, xtol=1e-10)
    assert exact == pytest.approx(0.3787, abs=5e-5)
    assert 100 * (node.delay / exact - 1) == pytest.approx(5.1, abs=0.05)


def test_rc_line_near_root_is_outside_the_domain():
    # b2 = (5a^2 - 1)(a^2 - 1)/24 with a = 1 - x/l: negative for x < 0.553 l
    ladder = rc_line(1000)
    m1, m2, _, _ = ladder_moments(ladder)
    for index, inside in ((250, False), (540, False), (560, True), (750, True)):
        node = equivalent_elmore(m1[index], m2[index])
        assert node.in_domain is inside
        a = 1 - index / 1000
        assert node.b2 == pytest.approx((5 * a * a - 1) * (a * a - 1) / 24, abs=2e-6)
        if not inside:
            assert node.delay is None and node.zeta is None and node.omega_n is None


def test_two_node_tree_by_hand():
    # root -R1,L1- a -R2,L2- b with C1 at a and C2 at b
    # m1a = -R1 (C1 + C2)                         = -100 * 3e-15            = -3e-13
    # m1b = m1a - R2 C2                           = -3e-13 - 200 * 2e-15    = -7e-13
    # m2a = R1 (C1 * 3e-13 + C2 * 7e-13) - L1 (C1 + C2)
    #     = 100 * (3e-28 + 1.4e-27) - 1e-12 * 3e-15 = 1.7e-25 - 3e-27     = 1.67e-25
    # m2b = m2a + R2 C2 * 7e-13 - L2 C2 = 1.67e-25 + 2.8e-25 - 4e-27       = 4.43e-25
    ladder = Ladder([0, 0, 1], [0.0, 100.0, 200.0], [0.0, 1e-12, 2e-12], [0.0, 1e-15, 2e-15], {})
    m1, m2, _, (y1, y2, y3) = ladder_moments(ladder)
    assert m1[1:] == pytest.approx([-3e-13, -7e-13], rel=1e-12, abs=0)
    assert m2[1:] == pytest.approx([1.67e-25, 4.43e-25], rel=1e-12, abs=0)
    # y1 = C1 + C2, y2 = C1 m1a + C2 m1b = -3e-28 - 1.4e-27
    assert (y1, y2) == pytest.approx((3e-15, -1.7e-27), rel=1e-12, abs=0)
    assert y3 == pytest.approx(1e-15 * 1.67e-25 + 2e-15 * 4.43e-25, rel=1e-12, abs=0)


def test_branch_moments_see_only_the_shared_path():
    # a star of two stubs from an ideal source: each end sees its own stub only
    tree = parse_tree({
        "name": "star", "root": "in", "technologies": [22],
        "segments": [
            {"name": "a", "parent": "in", "child": "ea", "length_um": 100},
            {"name": "b", "parent": "in", "child": "eb", "length_um": 300}],
        "sinks": ["ea", "eb"]})
    alone = parse_tree({
        "name": "alone", "root": "in", "technologies": [22],
        "segments": [{"name": "a", "parent": "in", "child": "ea", "length_um": 100}],
        "sinks": ["ea"]})
    tech = technology(22)
    both, one = tree_moments(tree, tech), tree_moments(alone, tech)
    assert both.m1["ea"] == pytest.approx(one.m1["ea"], rel=1e-12, abs=0)
    assert both.m2["ea"] == pytest.approx(one.m2["ea"], rel=1e-12, abs=0)


def test_section_doubling_converges_and_count_limit_stops_it():
    tree = parse_tree({
        "name": "one", "root": "in", "technologies": [22],
        "segments": [{"name": "w", "parent": "in", "child": "e", "length_um": 1000}],
        "sinks": ["e"]})
    tech = technology(22)
    settled = tree_moments(tree, tech)
    finer = tree_moments(tree, tech, start_sections=settled.sections * 4)
    assert settled.m1["e"] == pytest.approx(finer.m1["e"], rel=1e-4, abs=0)
    assert settled.b2("e") == pytest.approx(finer.b2("e"), abs=1e-4 * settled.m1["e"] ** 2)
    with pytest.raises(ConvergenceError, match="still moving at 16 sections"):
        tree_moments(tree, tech, max_sections=16)


def test_equivalent_elmore_domain_edge():
    assert not equivalent_elmore(-1.0, 1.0).in_domain
    assert not equivalent_elmore(-1.0, 1.0 + 1e-12).in_domain
    assert equivalent_elmore(-1.0, 1.0 - 1e-9).in_domain


def test_balanced_tree_sinks_are_equal():
    tree = load_tree(Path(__file__).parent / "cases" / "balanced.json")
    moments = tree_moments(tree, technology(45))
    ends = [moments.m2[sink] for sink in tree.sinks]
    assert len(ends) == 8
    assert max(ends) == pytest.approx(min(ends), rel=1e-12, abs=0)


@pytest.mark.parametrize("reading, below, above", [("table2", 76, 78), ("printed", 70, 72)])
def test_m2_changes_sign_on_an_open_45nm_line(reading, below, above):
    # m2 at the open end of a lone line is positive (RC) on long lines and
    # negative (LC) on short ones; the lower C of the 0.7571 reading moves
    # the crossing from about 71 um to about 77 um
    tech = technology(45, equation_10=reading)

    def end_m2(length_um):
        tree = parse_tree({
            "name": "open", "root": "in", "technologies": [45],
            "segments": [{"name": "w", "parent": "in", "child": "e", "length_um": length_um}],
            "sinks": ["e"]})
        return tree_moments(tree, tech).m2["e"]

    assert end_m2(below) < 0 < end_m2(above)


# pin loads at tree nodes

def one_line(length_um):
    return parse_tree({
        "name": "loaded", "root": "in", "technologies": [45],
        "segments": [{"name": "w", "parent": "in", "child": "e", "length_um": length_um}],
        "sinks": ["e"]})


def test_load_at_the_end_of_a_line_by_hand():
    # m1 at the end of a uniform RC line is -(R C / 2 + R CL), and exact on
    # pi sections; CL is of the order of the line's C so that neither term hides
    tree, tech = one_line(200), technology(45)
    wire = per_unit_length(tech, 200e-6)
    r, c = wire.resistance * 200e-6, wire.capacitance * 200e-6
    load = 7.5e-15
    loaded = tree_moments(tree, tech, loads={"e": load})
    assert loaded.m1["e"] == pytest.approx(-(r * c / 2 + r * load), rel=1e-9, abs=0)
    assert loaded.admittance[0] == pytest.approx(c + load, rel=1e-12, abs=0)
    # the load counted twice, or at the driving end, must miss
    assert loaded.m1["e"] != pytest.approx(-(r * c / 2 + 2 * r * load), rel=1e-3, abs=0)
    assert loaded.m1["e"] != pytest.approx(-r * c / 2, rel=1e-3, abs=0)


def test_load_moves_the_ladder_node_of_its_tree_node_only():
    tree, tech = one_line(200), technology(45)
    bare = build_ladder(tree, tech, 8)
    loaded = build_ladder(tree, tech, 8, {"e": 2e-15})
    added = np.asarray(loaded.capacitance) - np.asarray(bare.capacitance)
    assert added[bare.tree_index["e"]] == pytest.approx(2e-15, rel=1e-12, abs=0)
    assert np.count_nonzero(added) == 1
    assert list(loaded.resistance) == list(bare.resistance)


def test_load_at_an_unknown_node_fails():
    with pytest.raises(KeyError, match="nowhere"):
        build_ladder(one_line(200), technology(45), 8, {"nowhere": 1e-15})


def test_load_at_a_branch_node_moves_only_its_path():
    # in -trunk- split, then split -a- ea and split -b- eb. CL at ea adds
    # -R_shared CL to m1, R_shared being the resistance that a node shares
    # with the path from in to ea
    tree = parse_tree({
        "name": "branches", "root": "in", "technologies": [22],
        "segments": [
            {"name": "trunk", "parent": "in", "child": "split", "length_um": 100},
            {"name": "a", "parent": "split", "child": "ea", "length_um": 300},
            {"name": "b", "parent": "split", "child": "eb", "length_um": 50}],
        "sinks": ["ea", "eb"]})
    tech = technology(22)
    per_metre = per_unit_length(tech, 100e-6).resistance
    load = 3e-15
    bare = tree_moments(tree, tech)
    loaded = tree_moments(tree, tech, loads={"ea": load})
    shared = {"split": 100e-6, "eb": 100e-6, "ea": 400e-6}
    assert set(loaded.m1) == set(shared)
    for node, length in shared.items():
        moved = loaded.m1[node] - bare.m1[node]
        assert moved == pytest.approx(-per_metre * length * load, rel=1e-9, abs=0), node
    assert loaded.m1["eb"] - bare.m1["eb"] != pytest.approx(
        loaded.m1["ea"] - bare.m1["ea"], rel=1e-3)


def test_ladder_limit_by_count_before_any_ladder_or_deck():
    tree = load_tree(CASES / "line.json")
    pieces = tree.graph.number_of_edges()
    inside, past = MAX_LADDER_SECTIONS // pieces, MAX_LADDER_SECTIONS // pieces + 1
    assert inside * pieces <= MAX_LADDER_SECTIONS < past * pieces
    assert len(ladder_shape(tree, technology(45), inside).parent) == 1 + inside * pieces
    for build in (lambda: ladder_shape(tree, technology(45), past), lambda: ladder(tree, past)):
        with pytest.raises(LadderSizeError, match=f"{past} sections per piece on {pieces} pieces "
                                                  f"make {past * pieces}, past the ladder limit"):
            build()


def test_moments_stop_at_the_ladder_limit(monkeypatch):
    monkeypatch.setattr(moments, "MAX_LADDER_SECTIONS", 4 * 16)
    tree = load_tree(CASES / "line.json")
    with pytest.raises(LadderSizeError, match="32 sections per piece on 4 pieces"):
        moments.tree_moments(tree, technology(45))
