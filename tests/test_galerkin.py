import numpy as np
import pytest

from jiffywire import galerkin
from jiffywire.benches.common import BUNDLED_TREES, bundled_trees
from jiffywire.quadrature import Rule, SolverError, solve_chain
from jiffywire.statistics import (CHAIN_STEPS, EXPONENTIAL_POINTS, SOLVER_POINTS, Variation,
                                  second_computation, tree_statistics)
from jiffywire.technology import technology

TREES = {tree.name: tree for tree in bundled_trees()}


def test_product_rule_by_hand():
    # (1 + 2 zW)(3 + 4 zT) = 3 + 6 zW + 4 zT + 8 zW zT, whose projection drops zW zT
    assert galerkin.product([1, 2, 0, 0], [3, 0, 4, 0]) == pytest.approx([3, 6, 4, 0])
    # (1 + 2 zW)(3 + 4 zW) = 3 + 10 zW + 8 zW^2, and E[zW^2] = 1 joins the constant
    assert galerkin.product([1, 2, 0, 0], [3, 4, 0, 0]) == pytest.approx([11, 10, 0, 0])


def test_steps_by_hand_without_variation():
    m1, m2 = np.array([-2.0, 0, 0, 0]), np.array([3.0, 0, 0, 0])
    steps = galerkin.chain(m1, m2)
    assert steps["K"][0] == pytest.approx(1.0)
    assert steps["M1"] == pytest.approx([1, 0, 0, 0])
    assert steps["zeta"] == pytest.approx([1, 0, 0, 0])
    assert steps["omega_n"] == pytest.approx([1, 0, 0, 0])
    assert steps["d"][0] == pytest.approx(1.047 * np.exp(-1 / 0.85) + 1.39)


@pytest.mark.parametrize("name", BUNDLED_TREES)
def test_closed_forms_agree_with_the_solver(name):
    tree = TREES[name]
    checked = 0
    for node_nm in tree.technologies:
        results, chain = tree_statistics(tree, technology(node_nm), quadrature=False)
        found = second_computation(tree, chain, results)
        inside = sum(r.in_domain for r in results)
        assert set(found) == set(CHAIN_STEPS)
        for step, values in found.items():
            assert len(values) == inside
            assert values.max() <= 1e-9, (step, node_nm)
        checked += inside
    assert checked > 0


@pytest.fixture(scope="module")
def line_end():
    """Every step of the chain at the 22 nm, 1 mm line end, closed form and solved."""
    tree = TREES["line"]
    results, chain = tree_statistics(tree, technology(22), quadrature=False)
    index = chain.nodes.index("n1000")
    closed = {step: values[index] for step, values in chain.steps.items()}
    solved = solve_chain(Rule(SOLVER_POINTS), closed["m1"], closed["m2"], Rule(EXPONENTIAL_POINTS))
    return closed, solved


def relative(first, second):
    return np.max(np.abs(np.asarray(first) - second) / np.abs(second))


def test_printed_m20_from_j_0_is_the_reading(line_end):
    # equation (24) sums m1j^2 from j = 0, which holds m10^2 once, as the reading does
    closed, solved = line_end
    printed = np.sum(closed["m1"] ** 2)
    assert printed == pytest.approx(solved["M2"][0], rel=1e-12, abs=0)
    twice = closed["m1"][0] ** 2 + printed
    assert abs(twice / solved["M2"][0] - 1) > 0.5


def test_printed_smaller_root_is_not_the_solver_root(line_end):
    closed, solved = line_end
    k0, kj = closed["K"][0], closed["K"][1:]
    smaller = np.sqrt(k0 - np.sqrt(k0 ** 2 - np.sum(kj ** 2))) / np.sqrt(2)
    assert smaller < 0.2 * solved["M1"][0]
    assert solved["M1"][0] == pytest.approx(np.sqrt(k0), rel=0.01, abs=0)

    # it solves M1 M1 = K too, but vanishes with the variation
    rule = Rule(SOLVER_POINTS)
    form = np.concatenate([[smaller], kj / (2 * smaller)])
    values = rule.values(form)
    assert np.max(np.abs(rule.moments(values * values - rule.values(closed["K"])))) < 1e-9 * k0
    tree = TREES["line"]
    small = tree_statistics(tree, technology(22), Variation((3e-4, 3e-4, 3e-4)),
                            quadrature=False)[1]
    k = small.steps["K"][small.nodes.index("n1000")]
    vanishing = np.sqrt(k[0] - np.sqrt(k[0] ** 2 - np.sum(k[1:] ** 2))) / np.sqrt(2)
    assert vanishing < 1e-4 * np.sqrt(k[0])


def test_printed_m11_in_omega_n0_disagrees(line_end):
    closed, solved = line_end
    big0, bigj = closed["M1"][0], closed["M1"][1:]
    printed = -bigj[0] / (np.sum(bigj ** 2) - big0 ** 2)
    assert abs(printed / solved["omega_n"][0] - 1) > 0.5
    assert relative(closed["omega_n"], solved["omega_n"]) < 1e-9


def test_printed_equation_29_disagrees(line_end):
    # the zeta_j are small at this node, so /4 moves d20 by under 1e-6, still far
    # past the 1e-9 to which the closed form meets the solver
    closed, solved = line_end
    zeta0, zetaj = closed["zeta"][0], closed["zeta"][1:]
    d20 = np.exp(-zeta0 / 0.85 + np.sum((zetaj / 0.85) ** 2) / 4)
    d2j = 0.5 * d20 * (-zetaj / 0.85)
    assert abs(d20 / solved["d2"][0] - 1) > 1e-7
    assert np.all(np.abs(d2j / solved["d2"][1:] - 1) > 0.4)
    assert relative(closed["d2"], solved["d2"]) < 1e-9


def test_printed_d0j_with_j_0_disagrees(line_end):
    # the second line of equation (32) taken at j = 0 gives a different d00
    closed, solved = line_end
    d00 = closed["d1"][0] / closed["omega_n"][0] - solved["d"][0]
    assert abs(d00 / solved["d"][0] - 1) > 0.5


def test_printed_equation_22_disagrees(line_end):
    # zeta from -m2 / (2 M1) is not dimensionless; M1 zeta = -m1 / 2 is the reading
    closed, solved = line_end
    rule = Rule(SOLVER_POINTS)
    printed = rule.solve_product(closed["M1"], -0.5 * rule.values(closed["m2"]))
    assert abs(printed[0] / solved["zeta"][0]) < 1e-6


def test_solver_refuses_a_negative_k0():
    rule = Rule(SOLVER_POINTS)
    with pytest.raises(SolverError):
        rule.solve_square(np.array([-1.0, 0.1, 0, 0]), np.array([np.nan, 0, 0, 0]))


def test_chain_past_the_root_gives_no_figures():
    # sqrt(sum Kj^2) > K0: equation (25) has no real root
    m1 = np.array([-1.0, 0.2, 0.0, 0.0])
    m2 = galerkin.square(m1) - np.array([0.01, 0.05, 0.0, 0.0])
    steps = galerkin.chain(m1, m2)
    assert np.all(np.isnan(steps["d"]))
