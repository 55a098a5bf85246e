import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from jiffywire import statistics
from jiffywire.benches.common import bundled_trees
from jiffywire.delay import tree_delays
from jiffywire.moments import tree_moments
from jiffywire.parasitics import derivatives, per_unit_length
from jiffywire.statistics import (DOMAIN_K, FORM_POINTS, NodeStatistics, Variation,
                                  VariationError, in_statistical_domain, parse_variation,
                                  piece_forms, tree_statistics, worst)
from jiffywire.technology import technology, without_neighbours
from jiffywire.tree import parse_tree

CASES = Path(__file__).parent / "cases"
FIELDS = ("width", "thickness", "dielectric_height")
TECHNOLOGIES = [technology(22), technology(32), technology(45),
                technology(45, "low", "printed"), without_neighbours(technology(32))]


@pytest.mark.parametrize("tech", TECHNOLOGIES, ids=lambda t: f"{t.name}-{t.equation_10}-"
                         f"{'coupled' if t.coupling else 'alone'}")
def test_derivatives_against_central_differences(tech):
    length = 300e-6
    slopes = derivatives(tech, length)
    for j, field in enumerate(FIELDS):
        step = 1e-5 * getattr(tech, field)
        up = per_unit_length(replace(tech, **{field: getattr(tech, field) + step}), length)
        down = per_unit_length(replace(tech, **{field: getattr(tech, field) - step}), length)
        for quantity in ("resistance", "capacitance", "inductance"):
            difference = (getattr(up, quantity) - getattr(down, quantity)) / (2 * step)
            assert getattr(slopes, quantity)[j] == pytest.approx(difference, rel=1e-7, abs=1e-30)


def test_derivative_forms_scale_by_sigma():
    tech = technology(22)
    forms = piece_forms(tech, 1e-3, Variation())
    slopes = derivatives(tech, 1e-3)
    wire = per_unit_length(tech, 1e-3)
    assert forms[0, 0] == wire.resistance
    # 3 sigma of 30% is sigma of 10% of nominal: dR/dW * 0.1 W = -0.1 R
    assert forms[0, 1] == pytest.approx(-0.1 * wire.resistance, rel=1e-12, abs=0)
    assert forms[2, 3] == pytest.approx(slopes.capacitance[2] * 0.1 * tech.dielectric_height,
                                        rel=1e-12)
    assert forms[1, 3] == 0 and forms[0, 3] == 0


def test_projected_forms_have_settled():
    tech = technology(45)
    finer = statistics.Rule(FORM_POINTS + 4)
    wire = per_unit_length(Variation().at(tech, finer.z.T), 1e-4)
    values = np.array([np.broadcast_to(v, finer.weights.shape)
                       for v in (wire.resistance, wire.inductance, wire.capacitance)])
    settled = finer.project(values)
    for row, expected in zip(piece_forms(tech, 1e-4, Variation(), "projection"), settled):
        assert row == pytest.approx(expected, rel=1e-9, abs=1e-9 * abs(expected[0]))


def test_projected_resistance_carries_the_curvature():
    # E[1 / (1 + s z)] = 1 + s^2 + 3 s^4 + 15 s^6 + ... for each of W and T, with s = 0.1
    tech = technology(22)
    forms = piece_forms(tech, 1e-3, Variation(), "projection")
    nominal = per_unit_length(tech, 1e-3).resistance
    assert forms[0, 0] / nominal == pytest.approx(1.010315 ** 2, abs=1e-5)


@pytest.mark.parametrize("value", [
    (0.3, 0.3), (0.3, 0.3, 0.3, 0.3), "0.3", None, (0.3, "x", 0.3), (0.3, True, 0.3),
    (0.3, math.nan, 0.3), (0.3, math.inf, 0.3), (-0.01, 0.3, 0.3), (0.3, 0.3, 1.0)])
def test_garbled_variation_is_refused(value):
    with pytest.raises(VariationError):
        Variation(value)


@pytest.mark.parametrize("text", ["30,30", "30,30,30,30", "30,x,30", "", "30;30;30", "-1,30,30"])
def test_garbled_variation_text_is_refused(text):
    with pytest.raises(VariationError):
        parse_variation(text)


def test_variation_text_in_percent():
    assert parse_variation("30,15,0").three_sigma == pytest.approx((0.3, 0.15, 0.0))


def test_unknown_linear_forms_are_refused():
    with pytest.raises(VariationError):
        piece_forms(technology(22), 1e-3, Variation(), "secant")
    with pytest.raises(VariationError):
        tree_statistics(bundled_trees()[0], technology(22), reading="secant")


def test_no_variation_gives_the_nominal_delay():
    tree = bundled_trees()[0]
    tech = technology(22)
    delays = tree_delays(tree_moments(tree, tech))
    results, _ = tree_statistics(tree, tech, Variation((0, 0, 0)))
    for r in results:
        assert r.in_domain == delays[r.node].in_domain
        if r.in_domain:
            assert r.mean == pytest.approx(delays[r.node].delay, rel=1e-9, abs=0)
            assert r.sigma == 0 and r.quadrature[0] == pytest.approx(r.mean, rel=1e-9, abs=0)


def test_line_end_against_a_hand_calculation():
    # an RC line end scales as R C, so d0j / d00 is close to aj / a0 + bj / b0
    tech = technology(22)
    forms = piece_forms(tech, 1e-3, Variation())
    results, _ = tree_statistics(bundled_trees()[0], tech)
    end = next(r for r in results if r.node == "n1000")
    for j in (1, 2, 3):
        ratio = forms[0, j] / forms[0, 0] + forms[2, j] / forms[2, 0]
        assert end.d[j] / end.d[0] == pytest.approx(ratio, rel=0.02, abs=0)
    # the expected figures of the design review (finding D2)
    assert end.d[1] * 1e12 == pytest.approx(-96.0, rel=0.01, abs=0)
    assert end.d[2] * 1e12 == pytest.approx(-33.9, rel=0.01, abs=0)
    assert end.sigma * 1e12 == pytest.approx(101.9, rel=0.01, abs=0)


def test_domain_limit_on_each_side():
    k0 = 4e-20
    limit = k0 / DOMAIN_K
    for direction in ([1, 0, 0], [0.6, 0, 0.8], [0, -1, 0]):
        slopes = np.array(direction) * limit
        assert in_statistical_domain(1e-20, [k0, *(slopes * (1 - 1e-9))])
        assert not in_statistical_domain(1e-20, [k0, *(slopes * (1 + 1e-9))])
    assert not in_statistical_domain(1e-20, [0.0, 0.0, 0.0, 0.0])
    assert not in_statistical_domain(1e-20, [-k0, 0.0, 0.0, 0.0])
    assert not in_statistical_domain(-1e-30, [k0, 0.0, 0.0, 0.0])


def short_line_with(taps):
    data = json.loads((CASES / "short_line.json").read_text())
    data["segments"][0]["taps"] += [{"node": name, "at_um": x} for name, x in taps]
    data["segments"][0]["taps"].sort(key=lambda t: t["at_um"])
    return parse_tree(data, "short_line")


def test_node_past_the_domain_edge_gets_no_figures():
    # doc/reports/statistical_domain.txt: at 22 nm b2 changes sign near 220.19 um
    tree = short_line_with([("near", 220.9), ("far", 221.9)])
    results, _ = tree_statistics(tree, technology(22))
    by_node = {r.node: r for r in results}
    near, far = by_node["near"], by_node["far"]
    assert near.in_nominal_domain and near.k_ratio > 1 / DOMAIN_K
    assert near.d is None and near.mean is None and near.sigma is None
    assert near.quadrature is None and near.departure_pct() is None
    assert far.k_ratio < 1 / DOMAIN_K and far.in_domain
    assert by_node["n100"].d is None and not by_node["n100"].in_nominal_domain


def test_bundled_nodes_inside_both_domains_or_neither():
    for tree in bundled_trees():
        for node_nm in tree.technologies:
            for r in tree_statistics(tree, technology(node_nm), quadrature=False)[0]:
                assert r.in_domain == r.in_nominal_domain, r.label


def node(label, d, quadrature):
    tree, nm, name = label.split("/")
    return NodeStatistics(tree, int(nm[:-2]), name, 1e-20, (1e-20, 0, 0, 0), "derivative",
                          d, None, quadrature)


def test_departure_against_the_quadrature():
    r = node("t/22nm/a", (100.0, 3.0, 4.0, 0.0), (102.0, 6.0, 8.0, 0.0))
    mean, sigma = r.departure_pct()
    assert mean == pytest.approx(100 * (100 / 102 - 1))
    assert sigma == pytest.approx(-50.0)


def test_worst_picks_the_larger_in_either_order():
    small, large = ((-1.0, 9.0), "a"), ((3.0, -2.0), "b")
    assert worst([small, large], 0) == large and worst([large, small], 0) == large
    assert worst([small, large], 1) == small and worst([large, small], 1) == small
    assert worst([], 0) is None


def test_settled_forms_do_not_move_when_doubled():
    tree = bundled_trees()[2]
    tech = technology(45)
    nodes, m1, m2, sections, _ = statistics.settled_form_moments(
        tree, tech, Variation(), "derivative", tree_moments(tree, tech).sections)
    _, m1_fine, m2_fine, _ = statistics.form_moments(tree, tech, Variation(), "derivative",
                                                  2 * sections)
    scale = np.abs(m1[:, :1])
    assert np.all(np.abs(m1_fine - m1) < 1e-4 * scale)
    assert np.all(np.abs((m1_fine[:, 0] ** 2 - m2_fine[:, 0]) - (m1[:, 0] ** 2 - m2[:, 0]))
                  < 1e-4 * scale[:, 0] ** 2)


def test_model_delays_at_moved_geometry_match_the_nominal_model():
    """Each column is the nominal model at the geometry that z names, NaN
    outside the two-pole domain."""
    tree = bundled_trees()[0]
    tech = technology(22)
    sections = tree_moments(tree, tech).sections
    z = np.array([[0.0, 1.0, 0.0, -0.5], [0.0, 0.0, -1.0, 0.7], [0.0, 0.0, 0.0, 1.2]])
    found = statistics.model_delays(tree, tech, Variation(), z, sections)
    for column in range(z.shape[1]):
        zw, zt, zh = z[:, column]
        moved = replace(tech, width=tech.width * (1 + 0.1 * zw),
                        thickness=tech.thickness * (1 + 0.1 * zt),
                        dielectric_height=tech.dielectric_height * (1 + 0.1 * zh))
        delays = tree_delays(tree_moments(tree, moved))
        for row, node in enumerate(tree.nodes()):
            if delays[node].in_domain:
                assert found[row, column] == pytest.approx(delays[node].delay, rel=1e-9, abs=0)
            else:
                assert np.isnan(found[row, column])
    # 10% wider is faster at the line end, by about a tenth
    end = tree.nodes().index("n1000")
    assert 0.85 < found[end, 1] / found[end, 0] < 0.95


def test_model_delay_projection_has_settled():
    tree = bundled_trees()[0]
    tech = technology(32)
    sections = tree_moments(tree, tech).sections
    coarse = statistics.model_delay_projection(tree, tech, Variation(), sections)
    fine = statistics.model_delay_projection(tree, tech, Variation(), sections,
                                             points=statistics.DELAY_POINTS + 2)
    inside = np.isfinite(coarse[:, 0])
    assert inside.sum() == 2
    assert coarse[inside] == pytest.approx(fine[inside], rel=1e-6, abs=0)
    assert np.all(np.isnan(coarse[~inside]))
