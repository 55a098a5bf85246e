#!/usr/bin/env python3
"""Sample mean and sigma of the end of a lone 150 um stub at 45 nm over the
first 20 Monte Carlo draws, on ladders of 16 to 512 pi sections, with the
window and time step of the bundled stubs tree. Run from the project root:
python3 doc/probes/stub_ladder/lone_stub.py"""
import re

import numpy as np

from jiffywire import statistics
from jiffywire.benches import montecarlo
from jiffywire.benches.common import bundled_trees
from jiffywire.spice.decks import Deck, step_deck, time_constant_bound
from jiffywire.spice.runner import run_decks
from jiffywire.technology import technology
from jiffywire.tree import parse_tree

NODE_NM = 45
LENGTH_UM = 150
SAMPLES = 20
LADDERS = ((16, 2000), (32, 2000), (64, 1000), (64, 2000), (64, 4000), (128, 2000),
           (128, 4000), (256, 4000), (256, 8000), (512, 8000))


def main():
    stubs = next(tree for tree in bundled_trees() if tree.name == "stubs")
    tech = technology(NODE_NM)
    window = time_constant_bound(stubs, tech)
    lone = parse_tree({"name": f"stub{LENGTH_UM}", "root": "in", "technologies": [NODE_NM],
                       "segments": [{"name": "s", "parent": "in", "child": "e",
                                     "length_um": LENGTH_UM}], "sinks": ["e"]})
    changes = montecarlo.relative_changes(montecarlo.draws()[:SAMPLES], statistics.Variation())

    # the stubs tree's window, so that the time step is the bench's
    print(f"{'sections':>8} {'steps':>6} {'mean ps':>8} {'sigma ps':>9}")
    for sections, steps in LADDERS:
        decks = []
        for change in changes:
            deck = step_deck(lone, tech, sections, steps, tuple(float(x) for x in change))
            tran = f"tran {window / steps:.4g} {window:.4g} 0 {window / steps:.4g}"
            text = re.sub(r"^tran .*$", tran, deck.text, flags=re.MULTILINE)
            decks.append(Deck(deck.name + "_stubs_window", text, "step", deck.nodes))
        values, _ = run_decks(decks)
        delays = np.array([value["delay"]["e"] for value in values])
        print(f"{sections:>8} {steps:>6} {delays.mean() * 1e12:>8.4f} "
              f"{montecarlo.sample_sigma(delays) * 1e12:>9.4f}")


if __name__ == "__main__":
    main()
