import pytest

from jiffywire.benches import common
from jiffywire.benches.pending_rows import sensitivity_mismatches, sensitivity_rows
from jiffywire.benches.sensitivity import Coefficient, coefficient_table, figures, moves
from jiffywire.pending import Row
from jiffywire.spice.decks import Deck
from jiffywire.spice.runner import SpiceError
from jiffywire.statistics import Variation
from jiffywire.tree import parse_tree


def coefficient(name, galerkin_ps, spice_ps, variable="W", tree="line", node_nm=22,
                model_ps=None):
    """A coefficient whose ngspice difference is spice_ps, split as +/- runs."""
    galerkin = None if galerkin_ps is None else galerkin_ps * 1e-12
    model = spice_ps if model_ps is None else model_ps
    return Coefficient(tree=tree, node_nm=node_nm, node=name, variable=variable,
                       galerkin=galerkin, model_plus=(500 + model) * 1e-12,
                       model_minus=(500 - model) * 1e-12, spice_plus=(500 + spice_ps) * 1e-12,
                       spice_minus=(500 - spice_ps) * 1e-12)


def test_the_difference_is_central_and_halved():
    c = Coefficient("line", 22, "n", "W", -9e-11, 4e-10, 6e-10, 4.1e-10, 5.9e-10)
    assert c.spice == pytest.approx(-0.9e-10)
    assert c.model == pytest.approx(-1e-10)
    assert c.ratio(c.galerkin) == pytest.approx(1.0)
    assert c.ratio(c.model) == pytest.approx(1e-10 / 0.9e-10)


def test_moves_are_one_sigma_of_each_variable_in_turn():
    found = moves(Variation((0.3, 0.15, 0.6)))
    assert [z for z, _ in found] == [(1, 0, 0), (-1, 0, 0), (0, 1, 0), (0, -1, 0),
                                     (0, 0, 1), (0, 0, -1)]
    assert found[0][1] == pytest.approx((0.1, 0.0, 0.0))
    assert found[3][1] == pytest.approx((0.0, -0.05, 0.0))
    assert found[4][1] == pytest.approx((0.0, 0.0, 0.2))


def test_bound_just_past_each_limit():
    # 7.5% class: a 100 ps difference allows 7.5 ps, of either sign
    assert coefficient("a", -107.49, -100).passes
    assert not coefficient("a", -107.51, -100).passes
    assert not coefficient("a", -92.49, -100).passes
    # floor class: 7.5% of 20 ps is 1.5 ps, so 2 ps allowed
    assert coefficient("b", 21.99, 20).floor_bound and coefficient("b", 21.99, 20).passes
    assert not coefficient("b", 22.01, 20).passes
    assert not coefficient("b", -22.01, -20).passes
    # the class edge: 7.5% of 26.67 ps is 2.0 ps, for either sign
    assert coefficient("c", -26.6, -26.6).floor_bound
    assert not coefficient("c", -26.7, -26.7).floor_bound


def test_a_flipped_sign_misses_in_either_class():
    assert not coefficient("a", 92.3, -92.3).passes
    assert not coefficient("b", 1.1, -1.1).passes
    # under 1 ps the floor hides a flipped sign; the larger nodes catch it
    assert coefficient("b", 0.9, -0.9).passes


def test_figures_take_the_worst_of_each_class_in_either_order():
    small, large = coefficient("a", -103, -100), coefficient("b", -94, -100)
    floor_small, floor_large = coefficient("c", 10.5, 10), coefficient("d", 8.9, 10)
    others = [coefficient("e", 3, 3, variable="T"), coefficient("f", 0.1, 0.1, variable="H")]
    for order in ([small, large, floor_small, floor_large],
                  [floor_large, floor_small, large, small]):
        values, where = figures(order + others, set(), [])
        assert values["dW_error_pct"] == pytest.approx(6.0)
        assert where["dW_error_pct"] == "line/22nm/b"
        assert values["dW_error_ps"] == pytest.approx(1.1)
        assert where["dW_error_ps"] == "line/22nm/d"
    assert values["dW_nodes_percent_class"] == 2 and values["dW_nodes_floor_class"] == 2
    assert values["dW_within_5pct"] == 2
    assert "dT_error_pct" not in values and "dH_error_pct" not in values
    assert values["dH_nodes_percent_class"] == 0


def test_figures_leave_out_listed_misses_and_count_nodes_once():
    results = [coefficient("a", -103, -100), coefficient("b", -140, -100),
               coefficient("b", -30, -30, variable="T"), coefficient("c", None, -50),
               coefficient("c", None, -5, variable="T")]
    values, _ = figures(results, {("line", 22, "b", "dW")}, ["x"])
    assert values["dW_error_pct"] == pytest.approx(3.0)
    assert values["dT_error_pct"] == pytest.approx(0.0)
    assert (values["nodes"], values["nodes_in_domain"], values["nodes_out_of_domain"]) == (3, 2, 1)
    assert values["coefficients_judged"] == 2
    assert values["coefficients_left_out"] == 1
    assert values["pending_mismatches"] == 1


def test_figures_fail_with_nothing_to_judge():
    with pytest.raises(RuntimeError, match="judged no node"):
        figures([coefficient("c", None, -50)], set(), [])
    with pytest.raises(RuntimeError, match="judged no node"):
        figures([], set(), [])


def test_a_run_without_a_node_fails_the_bench():
    tree = parse_tree({"name": "two", "root": "in", "technologies": [22],
                       "segments": [{"name": "w", "parent": "in", "child": "b",
                                     "length_um": 100, "taps": [{"node": "a", "at_um": 50}]}],
                       "sinks": ["b"]})
    deck = Deck("step_two", "", "step", ("a", "b"))
    assert common.node_delays({"delay": {"a": 1e-12, "b": 2e-12}}, deck, tree)["b"] == 2e-12
    with pytest.raises(SpiceError, match="gave no delay at b"):
        common.node_delays({"delay": {"a": 1e-12}}, deck, tree)


def test_table_marks_each_status():
    results = [coefficient("a", -103, -100), coefficient("b", -140, -100),
               coefficient("c", -140, -100), coefficient("d", None, -10)]
    lines = coefficient_table(results, {("line", 22, "c", "dW")})
    status = [line.split()[2] for line in lines[1:]]
    assert status == ["in", "miss", "left", "out"]
    assert lines[4].split()[3] == "-"


def row(key, reason):
    return Row(key, reason, 1)


def test_miss_rows_are_suggested_for_misses_only():
    lines = sensitivity_rows([coefficient("a", -103, -100), coefficient("b", -110, -100),
                              coefficient("c", None, -100)])
    assert len(lines) == 1
    assert lines[0].startswith("sensitivity:miss-dW:line/22nm/b  Galerkin dW -110.000 ps")
    assert "-10.00%" in lines[0]


def test_pending_rows_agree_with_the_bench():
    results = [coefficient("a", -103, -100), coefficient("b", -110, -100),
               coefficient("c", None, -100)]
    good = row("sensitivity:miss-dW:line/22nm/b", "Galerkin dW ... -10.00% (-10.000 ps); left out")
    problems, left = sensitivity_mismatches(results, [good])
    assert problems == [] and left == {("line", 22, "b", "dW")}


@pytest.mark.parametrize("key, reason, problem", [
    ("sensitivity:miss-dW:line/22nm/a", "-3.00%", "now passes"),
    ("sensitivity:miss-dW:line/22nm/c", "-3.00%", "outside the statistical domain"),
    ("sensitivity:miss-dW:line/22nm/zz", "-3.00%", "names no node"),
    ("sensitivity:miss-dT:line/22nm/b", "-10.00%", "names no node"),
    ("sensitivity:miss-dW:line/22nm/b", "-12.00%", "quotes error % -12.00"),
    ("sensitivity:miss-dW:line/22nm/b", "no figure", "quotes no error %"),
    ("sensitivity:miss-dQ:line/22nm/b", "-10.00%", "is no sensitivity miss row"),
])
def test_pending_rows_that_disagree(key, reason, problem):
    results = [coefficient("a", -103, -100), coefficient("b", -110, -100),
               coefficient("c", None, -100)]
    problems, _ = sensitivity_mismatches(results, [row(key, reason)])
    assert len(problems) == 1 and problem in problems[0]


def test_garbled_miss_row_fails():
    from jiffywire.pending import PendingError
    with pytest.raises(PendingError):
        sensitivity_mismatches([coefficient("a", -103, -100)],
                               [row("sensitivity:miss-dW:line/n1000", "-3.00%")])
