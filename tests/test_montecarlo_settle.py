import numpy as np
import pytest

from jiffywire.benches import montecarlo
from jiffywire.benches.montecarlo import (MonteCarloError, NodeSamples, Settled, settle_values,
                                          settled_figures)
from jiffywire.technology import technology
from jiffywire.tree import parse_tree

DRAWS = 4


def tree(nodes=("a", "b")):
    segments, parent = [], "in"
    for index, node in enumerate(nodes):
        segments.append({"name": f"w{index}", "parent": parent, "child": node, "length_um": 50})
        parent = node
    return parse_tree({"name": "line", "root": "in", "technologies": [22],
                       "segments": segments, "sinks": [nodes[-1]]})


def result(node, delays_ps, mean_ps=100.0, sigma_ps=10.0):
    delays = np.asarray(delays_ps, float) * 1e-12
    return NodeSamples(tree="line", node_nm=22, node=node, sink=False, delays=delays,
                       d=(mean_ps * 1e-12, sigma_ps * 1e-12, 0.0, 0.0), other=None,
                       mean_interval=(0.0, 1.0), sigma_interval=(0.0, 1.0))


BENCH = [90.0, 100.0, 110.0, 100.0, 95.0, 105.0]


def finer_blocks(rows_ps):
    return [(tree(), technology(22), np.asarray(rows_ps, float) * 1e-12)]


def test_a_move_just_past_a_tenth_of_the_bound_is_unsettled():
    # the mean's bound is 7.5%: a tenth of it on 100 ps is 0.75 ps
    assert Settled("line/22nm/a", "mean", 100.75e-12, 100e-12, 7.5).settled
    assert not Settled("line/22nm/a", "mean", 100.76e-12, 100e-12, 7.5).settled
    assert not Settled("line/22nm/a", "mean", 99.24e-12, 100e-12, 7.5).settled
    # the sigma's bound is 15%: a tenth of it on 10 ps is 0.15 ps
    assert not Settled("line/22nm/a", "sigma", 10.16e-12, 10e-12, 15.0).settled
    assert Settled("line/22nm/a", "sigma", 10.14e-12, 10e-12, 15.0).settled


def test_figures_compare_the_first_draws_only():
    shifted = [x + 0.5 for x in BENCH[:DRAWS]]
    found = settled_figures([result("a", BENCH), result("b", BENCH)],
                            finer_blocks([BENCH[:DRAWS], shifted]), set())
    assert [(s.label, s.name) for s in found] == [
        ("line/22nm/a", "mean"), ("line/22nm/b", "mean"), ("line/22nm/a", "sigma"),
        ("line/22nm/b", "sigma")]
    assert found[0].bench == pytest.approx(np.mean(BENCH[:DRAWS]) * 1e-12, rel=1e-12, abs=0)
    assert found[0].share == 0.0
    assert found[1].share == pytest.approx(0.5 / (0.075 * np.mean(shifted)), rel=1e-9, abs=0)
    assert found[3].share == pytest.approx(0.0, abs=1e-9)


def test_listed_misses_are_not_settled():
    found = settled_figures([result("a", BENCH), result("b", BENCH)],
                            finer_blocks([BENCH[:DRAWS], BENCH[:DRAWS]]),
                            {("line", 22, "b", "mean")})
    assert [(s.label, s.name) for s in found] == [
        ("line/22nm/a", "mean"), ("line/22nm/a", "sigma"), ("line/22nm/b", "sigma")]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_share_wins_in_either_order(order):
    settled = [Settled("line/22nm/a", "mean", 100.2e-12, 100e-12, 7.5),
               Settled("line/22nm/b", "sigma", 10.3e-12, 10e-12, 15.0)]
    settled = [settled[i] for i in order]
    values, where = settle_values(settled)
    assert values["reference_settle_share"] == pytest.approx(0.2, rel=1e-9, abs=0)
    assert values["reference_unsettled"] == 1
    assert where["reference_settle_share"] == "sigma at line/22nm/b"


def test_a_node_without_finer_delays_fails():
    with pytest.raises(MonteCarloError, match="line/22nm/c: no delays on the finer ladder"):
        settled_figures([result("a", BENCH), result("c", BENCH)],
                        finer_blocks([BENCH[:DRAWS], BENCH[:DRAWS]]), set())


def test_finer_rows_that_do_not_match_the_nodes_fail():
    with pytest.raises(MonteCarloError, match="1 rows of settle delays for 2 nodes"):
        settled_figures([result("a", BENCH)], finer_blocks([BENCH[:DRAWS]]), set())


def test_more_settle_draws_than_samples_or_fewer_than_two_fail():
    with pytest.raises(MonteCarloError, match="7 settle draws against 6 samples"):
        settled_figures([result("a", BENCH), result("b", BENCH)],
                        finer_blocks([BENCH + [1.0], BENCH + [1.0]]), set())
    with pytest.raises(MonteCarloError, match="1 settle draws"):
        settled_figures([result("a", BENCH), result("b", BENCH)],
                        finer_blocks([[100.0], [100.0]]), set())


def test_no_judged_figure_fails():
    with pytest.raises(MonteCarloError, match="no judged figure was settled"):
        settle_values([])


def test_settle_runs_the_finer_ladder_on_the_first_draws(monkeypatch):
    seen = []

    def run_decks(decks, build):
        seen.extend(decks)
        return [{"delay": {n: (i + 1) * 1e-12 for n in d.nodes}} for i, d in enumerate(decks)], \
            len(decks)

    monkeypatch.setattr(montecarlo, "run_decks", run_decks)
    blocks, count, fresh = montecarlo.settle([tree()], "unused", montecarlo.draws())
    assert (count, fresh) == (montecarlo.SETTLE_DRAWS, montecarlo.SETTLE_DRAWS)
    assert blocks[0][2].shape == (2, montecarlo.SETTLE_DRAWS)
    ladder = montecarlo.settle_ladder(tree())
    assert all(d.name.endswith(f"_{ladder.sections}_{ladder.time_steps}") for d in seen)


# rows of signoff/pending for figures whose reference does not settle

from jiffywire.benches.pending_rows import named_mismatches, unsettled_rows  # noqa: E402
from jiffywire.pending import Row  # noqa: E402


def test_unsettled_rows_are_suggested_just_past_a_tenth():
    settled = [Settled("line/22nm/a", "sigma", 10.16e-12, 10e-12, 15.0, ("line", 22, "a", "sigma")),
               Settled("line/22nm/b", "sigma", 10.14e-12, 10e-12, 15.0, ("line", 22, "b", "sigma"))]
    rows = unsettled_rows(settled, montecarlo.SETTLE_SHARE)
    assert rows == ["montecarlo:unsettled-sigma:line/22nm/a  the sample sigma of the first draws "
                    "moves from 10.1600 ps on the bench's ladder to 10.0000 ps on the finer one, "
                    "0.107 of its bound; the reference does not settle here within the bench's "
                    "budget, so the figure is not judged and is left out"]


def test_unsettled_rows_are_left_to_their_own_check_and_unknown_kinds_are_problems():
    rows = [Row("montecarlo:unsettled-sigma:line/22nm/a", "0.107 of its bound", 1),
            Row("montecarlo:unknown-sigma:line/22nm/a", "x", 2)]
    problems, listed = named_mismatches([], rows, "montecarlo", ("mean", "sigma"),
                                        ("miss", "unsettled"))
    assert problems == ["montecarlo:unknown-sigma:line/22nm/a is no montecarlo miss row"]
    assert listed == set()
    problems, _ = named_mismatches([], rows[:1], "montecarlo", ("mean", "sigma"))
    assert problems == ["montecarlo:unsettled-sigma:line/22nm/a is no montecarlo miss row"]
