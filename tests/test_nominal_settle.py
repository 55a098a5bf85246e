import pytest

from jiffywire.benches import nominal
from jiffywire.benches.nominal import SETTLE_SHARE, figures, ladder
from jiffywire.benches.common import NOMINAL_STUB_LADDER, bundled_trees
from jiffywire.spice.reference import Ladder
from test_bench import node


def test_a_move_just_past_a_tenth_of_the_bound_is_unsettled():
    # 7.5% class: a tenth of 7.5% of 100 ps is 0.75 ps
    assert node("a", 100, 100.74, finer_ps=100).settle_share <= SETTLE_SHARE
    assert node("a", 100, 100.76, finer_ps=100).settle_share > SETTLE_SHARE
    assert node("a", 100, 99.24, finer_ps=100).settle_share > SETTLE_SHARE
    # 2 ps class: a tenth of 2 ps is 0.2 ps, on the finer delay's class
    assert node("b", 20, 20.19, finer_ps=20).settle_share <= SETTLE_SHARE
    assert node("b", 20, 20.21, finer_ps=20).settle_share > SETTLE_SHARE
    assert node("b", 20, 19.79, finer_ps=20).settle_share > SETTLE_SHARE


def test_the_move_is_taken_from_the_finer_delay():
    moved = node("a", 100, 101, finer_ps=100)
    assert moved.reference_move_pct == pytest.approx(1.0, rel=1e-9, abs=0)
    assert moved.settle_share == pytest.approx(1.0 / 7.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_settle_of_the_judged_nodes_wins_in_either_order(order):
    judged = [node("a", 100, 100.3, finer_ps=100), node("b", 100, 100.9, finer_ps=100)]
    left = node("c", 100, 105, finer_ps=100, tree="stubs")
    results = [judged[i] for i in order] + [left]
    values, where = figures(results, {("stubs", 22, "c")}, [])
    assert values["reference_settle_share"] == pytest.approx(0.9 / 7.5, rel=1e-9, abs=0)
    assert where["reference_settle_share"] == "line/22nm/b"
    assert values["reference_unsettled"] == 1
    # every node, judged or not, gives the printed move
    assert values["reference_move_pct"] == pytest.approx(5.0, rel=1e-9, abs=0)


def test_the_stubs_take_their_own_ladder():
    trees = {tree.name: tree for tree in bundled_trees()}
    assert ladder(trees["stubs"]) == NOMINAL_STUB_LADDER == Ladder(256, 16000, True)
    assert ladder(trees["line"]) == Ladder(64, 2000)


def test_simulate_runs_each_reference_then_its_finer_ladder_then_ac(monkeypatch):
    seen = []

    def run_decks(decks, build):
        seen.extend(decks)
        return [{"delay": {n: (i + 1) * 1e-12 for n in d.nodes}, "m1": {n: -1e-12 for n in d.nodes},
                 "m2": {n: 1e-24 for n in d.nodes}} for i, d in enumerate(decks)], len(decks)

    monkeypatch.setattr(nominal, "run_decks", run_decks)
    tree = next(tree for tree in bundled_trees() if tree.name == "stubs")
    results, count, _ = nominal.simulate([tree], "unused", technologies={45})
    # 8 stubs at 256 and 512 sections, then at 512 and 1024, then one AC deck
    assert count == 33 == len(seen)
    assert seen[0].name.endswith("_256_16000") and seen[15].name.endswith("_512_16000")
    assert seen[16].name.endswith("_512_32000") and seen[31].name.endswith("_1024_32000")
    assert seen[32].kind == "moments"
    e20 = next(r for r in results if r.node == "e20")
    assert e20.delay_spice == pytest.approx((2 ** (2 / 3) * 2 - 1) / (2 ** (2 / 3) - 1) * 1e-12,
                                            rel=1e-12, abs=0)
    assert e20.delay_spice_finer == pytest.approx((2 ** (2 / 3) * 18 - 17) / (2 ** (2 / 3) - 1)
                                                  * 1e-12, rel=1e-12, abs=0)


# rows of signoff/pending for nodes whose reference does not settle

from jiffywire.benches.nominal import suggested_rows  # noqa: E402
from jiffywire.benches.pending_rows import listed_unsettled, pending_mismatches  # noqa: E402
from jiffywire.pending import PendingError, Row  # noqa: E402


def unsettled_row(label, share):
    return Row(f"nodes:unsettled:{label}", f"the ngspice step delay moves, {share} of its "
               "bound; left out", 1)


def test_an_unsettled_node_is_suggested_listed_and_left_out():
    moved = node("a", 100, 101, finer_ps=100)
    rows = suggested_rows([moved])
    assert rows == ["nodes:unsettled:line/22nm/a  the ngspice step delay moves from 101.000 ps "
                    "on the bench's ladder to 100.000 ps on the finer one, 0.133 of its bound; "
                    "the reference does not settle here, so the node is not judged and is left "
                    "out"]
    problems, left_out = pending_mismatches([moved], [unsettled_row("line/22nm/a", "0.133")],
                                            settle_limit=SETTLE_SHARE)
    assert problems == [] and left_out == {("line", 22, "a")}


def test_a_listed_node_that_settles_just_inside_the_limit_is_a_problem():
    settled = node("a", 100, 100.74, finer_ps=100)
    problems, _ = pending_mismatches([settled], [unsettled_row("line/22nm/a", "0.099")],
                                     settle_limit=SETTLE_SHARE)
    assert problems == ["nodes:unsettled:line/22nm/a is listed as unsettled but settles "
                        "(0.099 of its bound)"]


def test_a_listed_node_that_is_a_miss_or_unknown_or_misquoted_is_a_problem():
    missed = node("a", 120, 101, finer_ps=100)
    moved = node("b", 100, 101, finer_ps=100)
    rows = [Row("nodes:miss:line/22nm/a", "+18.81%; left out", 1),
            unsettled_row("line/22nm/a", "0.133"), unsettled_row("line/22nm/c", "0.133"),
            unsettled_row("line/22nm/b", "0.130")]
    problems, left_out = pending_mismatches([missed, moved], rows, settle_limit=SETTLE_SHARE)
    assert problems == [
        "nodes:unsettled:line/22nm/a names no judged figure of the bench",
        "nodes:unsettled:line/22nm/c names no judged figure of the bench",
        "nodes:unsettled:line/22nm/b quotes share 0.130, measured 0.133"]
    assert left_out == {("line", 22, "a"), ("line", 22, "b"), ("line", 22, "c")}


def test_an_unsettled_row_without_a_share_or_with_a_garbled_item_fails():
    assert listed_unsettled({("line", 22, "a"): 0.2},
                            {("line", 22, "a"): Row("nodes:unsettled:line/22nm/a", "moves", 1)},
                            SETTLE_SHARE) == ["nodes:unsettled:line/22nm/a quotes no share"]
    with pytest.raises(PendingError):
        pending_mismatches([node("a", 100, 100)], [Row("nodes:unsettled:line/a", "x", 1)],
                           settle_limit=SETTLE_SHARE)
