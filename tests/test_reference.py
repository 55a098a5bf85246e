import re

import pytest

from jiffywire.benches.common import bundled_trees
from jiffywire.spice.reference import Ladder, Reference, LadderError, extrapolate
from jiffywire.spice.runner import SpiceError
from jiffywire.technology import technology
from jiffywire.tree import parse_tree, root_branches


def stubs():
    return next(tree for tree in bundled_trees() if tree.name == "stubs")


def forked():
    """Two pieces leave the root; the second forks below a tap."""
    return parse_tree({"name": "forked", "root": "in", "technologies": [45],
                       "segments": [
                           {"name": "a", "parent": "in", "child": "a_end", "length_um": 40},
                           {"name": "b", "parent": "in", "child": "b_end", "length_um": 100,
                            "taps": [{"node": "b_tap", "at_um": 30}]},
                           {"name": "c", "parent": "b_tap", "child": "c_end", "length_um": 60}],
                       "sinks": ["a_end", "c_end"]})


def window_step(deck):
    return float(re.search(r"^tran (\S+)", deck.text, re.MULTILINE).group(1))


# extrapolation

def test_extrapolation_recovers_the_limit_of_an_n_to_the_minus_two_thirds_sequence():
    limit, scale = 2.951e-12, 0.4e-12
    at = {n: limit + scale * n ** (-2.0 / 3.0) for n in (64, 128)}
    assert extrapolate(at[64], at[128]) == pytest.approx(limit, rel=1e-12, abs=0)


def test_extrapolation_of_a_second_order_sequence_moves_by_less_than_twice_the_pair():
    limit, scale = 14.6794e-12, 3e-12
    coarse, fine = (limit + scale / n ** 2 for n in (64, 128))
    moved = extrapolate(coarse, fine) - fine
    assert moved < 0 < fine - limit
    assert abs(moved) < 2.0 * (coarse - fine)


def test_extrapolation_takes_the_coarse_value_first():
    # swapped, a sequence falling towards 3 ps would be read as rising away from it
    assert extrapolate(3.1e-12, 3.05e-12) < 3.05e-12
    assert extrapolate(3.05e-12, 3.1e-12) > 3.1e-12


def test_finer_ladder_doubles_sections_and_steps():
    assert Ladder(64, 8000, True).finer() == Ladder(128, 16000, True)
    assert Ladder(16, 1000).finer() == Ladder(32, 2000, False)
    assert Ladder(64, 8000, True).describe() == "64 and 128 sections extrapolated, 8000 steps"
    assert Ladder(16, 1000).describe() == "16 sections and 1000 steps"


# branches of the root

def test_stubs_split_into_one_branch_per_stub():
    tree = stubs()
    branches = root_branches(tree)
    assert [b.name for b in branches] == [f"stubs_{sink}" for sink in tree.sinks]
    for branch, sink in zip(branches, tree.sinks):
        assert branch.nodes() == [sink]
        assert branch.sinks == (sink,)
        assert len(branch.segments) == 1 and branch.segments[0].child == sink


def test_a_tree_with_one_piece_at_the_root_is_its_own_branch():
    tree = next(tree for tree in bundled_trees() if tree.name == "balanced")
    assert root_branches(tree) == [tree]


def test_branches_keep_every_node_once_with_the_pieces_below_it():
    tree = forked()
    branches = root_branches(tree)
    assert [b.nodes() for b in branches] == [["a_end"], ["b_tap", "b_end", "c_end"]]
    assert [s.name for s in branches[1].segments] == ["b", "c"]
    assert branches[1].sinks == ("c_end",)
    assert branches[1].graph.edges["in", "b_tap"]["length"] == pytest.approx(30e-6, rel=1e-12,
                                                                             abs=0)


# decks and delays

def test_each_branch_runs_in_its_own_window_at_both_ladders():
    reference = Reference(stubs(), technology(45), Ladder(64, 8000, True))
    decks = reference.decks
    assert len(decks) == 16 and len({d.name for d in decks}) == 16
    assert decks[0].name.endswith("_64_8000") and decks[1].name.endswith("_128_8000")
    assert decks[0].nodes == ("e20",) and decks[-1].nodes == ("e300",)
    # the 20 um stub's step is far under the 300 um stub's
    assert window_step(decks[0]) < window_step(decks[-1]) / 20


def test_a_single_ladder_runs_one_deck_per_branch():
    reference = Reference(forked(), technology(45), Ladder(16, 1000))
    assert [d.name for d in reference.decks] == ["step_forked_a_end_45nm_16_1000",
                                                 "step_forked_b_tap_45nm_16_1000"]


def runs(reference, scale=1.0, drop=None):
    """(deck index + 1) ps at every node but `drop`."""
    return [{"delay": {n: scale * (i + 1) * 1e-12 for n in deck.nodes if n != drop}}
            for i, deck in enumerate(reference.decks)]


def test_delays_extrapolate_each_branch_from_its_pair():
    reference = Reference(forked(), technology(45), Ladder(16, 1000, True))
    delays = reference.delays(runs(reference))
    assert list(delays) == ["a_end", "b_tap", "b_end", "c_end"]
    assert delays["a_end"] == pytest.approx(extrapolate(1e-12, 2e-12), rel=1e-12, abs=0)
    assert delays["c_end"] == pytest.approx(extrapolate(3e-12, 4e-12), rel=1e-12, abs=0)


def test_delays_of_a_single_ladder_are_the_runs():
    reference = Reference(forked(), technology(45), Ladder(16, 1000))
    delays = reference.delays(runs(reference))
    assert delays == {"a_end": 1e-12, "b_tap": 2e-12, "b_end": 2e-12, "c_end": 2e-12}


def test_a_node_missing_from_either_run_of_a_pair_fails():
    reference = Reference(forked(), technology(45), Ladder(16, 1000, True))
    values = runs(reference)
    del values[3]["delay"]["b_end"]
    with pytest.raises(LadderError, match="gave no delay at b_end"):
        reference.delays(values)
    with pytest.raises(SpiceError, match="gave no delay at a_end"):
        reference.delays(runs(reference, drop="a_end"))


def test_a_wrong_count_of_runs_or_a_garbled_run_fails():
    reference = Reference(forked(), technology(45), Ladder(16, 1000, True))
    with pytest.raises(LadderError, match="3 runs for 4 decks"):
        reference.delays(runs(reference)[:3])
    garbled = runs(reference)
    garbled[0] = {"values": {}}
    with pytest.raises(LadderError, match="gave no delay at a_end"):
        reference.delays(garbled)
