from pathlib import Path

from jiffywire.delay import tree_delays
from jiffywire.moments import tree_moments
from jiffywire.spice.reference import Ladder
from jiffywire.spice.runner import SpiceError
from jiffywire.technology import technology
from jiffywire.tree import load_tree

BUNDLED_TREES = ("line", "short_line", "stubs", "balanced", "unbalanced")

# ngspice ladders: n pi sections per piece for the step reference, settled
# against the ladder of 2n sections and twice the steps
SPICE_SECTIONS = 64
TIME_STEPS = 2000

# the stubs' ends switch on a wave front, or cross half the step in the
# ladder's ringing behind it: the limit of 64 and 128 sections with 8000
# steps of each stub's own window in the Monte Carlo, and of 256 and 512
# sections with 16000 steps in the nominal bench, each set on lone stubs that
# no row judges (doc/model.rst, The ngspice reference)
STUB_LADDER = Ladder(SPICE_SECTIONS, 8000, True)
NOMINAL_STUB_LADDER = Ladder(4 * SPICE_SECTIONS, 16000, True)

# class bound of the equivalent-Elmore figures (findings R1 and D2): 7.5%
# where 7.5% of the ngspice figure is at least 2 ps, and 2 ps below that
DELAY_BOUND_PCT = 7.5
DELAY_FLOOR_PS = 2.0
WITHIN_PCT = 5.0


def error_pct(value, reference):
    """Error in % of the size of the ngspice figure."""
    return 100.0 * (value - reference) / abs(reference)


def error_ps(value, reference):
    return (value - reference) * 1e12


def floor_bound(reference):
    """True where 7.5% of the ngspice figure (s) is under 2 ps, so 2 ps bounds it."""
    return DELAY_BOUND_PCT / 100.0 * abs(reference) * 1e12 < DELAY_FLOOR_PS


def within_bound(value, reference):
    """The class bound: 2 ps in the floor class, 7.5% of the ngspice figure above it."""
    if floor_bound(reference):
        return abs(error_ps(value, reference)) <= DELAY_FLOOR_PS
    return abs(error_pct(value, reference)) <= DELAY_BOUND_PCT


def bundled_paths(cases="tests/cases"):
    return [Path(cases) / f"{name}.json" for name in BUNDLED_TREES]


def bundled_trees(cases="tests/cases"):
    return [load_tree(path) for path in bundled_paths(cases)]


def model_results(trees, technologies=None):
    """(tree, technology, moments, delays) of every tree at each of its
    technology nodes, or only at those given."""
    for tree in trees:
        for node_nm in tree.technologies:
            if technologies is None or node_nm in technologies:
                tech = technology(node_nm)
                moments = tree_moments(tree, tech)
                yield tree, tech, moments, tree_delays(moments)


def node_delays(values, deck, tree):
    """Every node's delay from one step run; a node without one fails the bench."""
    missing = [node for node in tree.nodes() if node not in values["delay"]]
    if missing:
        raise SpiceError(f"deck {deck.name} gave no delay at " + ", ".join(missing))
    return values["delay"]
