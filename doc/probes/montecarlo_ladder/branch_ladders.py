"""Run from the project root: JIFFY_JOBS=3 python3 doc/probes/montecarlo_ladder/branch_ladders.py [--build DIR] [--samples N] [TREE.json ...]
The Monte Carlo bench's draws on each tree at 45 nm on a list of ladders
(pi sections per piece, steps of the window), with the sample mean and
sigma at every node beside the model's d00 and sigma, and the nominal
bench's own ngspice delay (its finer run) and the deck's window."""
import argparse
import re

import numpy as np

from jiffywire import statistics
from jiffywire.benches import montecarlo, nominal
from jiffywire.spice.decks import step_deck
from jiffywire.spice.reference import Ladder
from jiffywire.technology import technology
from jiffywire.tree import load_tree

NODE_NM = 45
LADDERS = [(16, 1000), (16, 4000), (16, 16000), (64, 1000), (64, 4000), (128, 4000),
           (256, 4000)]


def window(tree, tech, sections, steps):
    text = step_deck(tree, tech, sections, steps).text
    return re.search(r"^tran (\S+) (\S+)", text, re.MULTILINE).groups()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trees", nargs="*", default=["tests/cases/branch.json"])
    parser.add_argument("--build", default="/tmp/montecarlo_ladder")
    parser.add_argument("--samples", type=int, default=montecarlo.SAMPLES)
    args = parser.parse_args()

    z = montecarlo.draws()[:args.samples]
    tech = technology(NODE_NM)
    for path in args.trees:
        tree = load_tree(path)
        reference, _, _ = nominal.simulate([tree], args.build, technologies={NODE_NM})
        spread, _ = statistics.tree_statistics(tree, tech, quadrature=False)
        print(f"{tree.name} at {NODE_NM} nm, {len(z)} draws")
        print(f"{'node':<10} {'nominal ps':>10} {'d00 ps':>8} {'sigma ps':>8}")
        for result, model in zip(reference, spread):
            print(f"{result.node:<10} {result.delay_spice * 1e12:>10.4f} "
                  f"{model.d[0] * 1e12:>8.4f} {statistics.sigma_of(model.d) * 1e12:>8.4f}")
        print(f"{'ladder':<11} {'tmax s':>10} {'tstop s':>10}  node: mean ps / sigma ps "
              "(error of the model in %)")
        for sections, steps in LADDERS:
            blocks, _, _ = montecarlo.simulate([tree], args.build, z,
                                               ladders={tree.name: Ladder(sections, steps)},
                                               technologies={NODE_NM})
            delays = blocks[0][2]
            cells = []
            for row, model in zip(delays, spread):
                mean, sigma = row.mean(), montecarlo.sample_sigma(row)
                cells.append(f"{model.node} {mean * 1e12:.4f} / {sigma * 1e12:.4f} "
                             f"({100 * (model.d[0] / mean - 1):+.1f}, "
                             f"{100 * (statistics.sigma_of(model.d) / sigma - 1):+.1f})")
            tmax, tstop = window(tree, tech, sections, steps)
            print(f"{sections:>4}/{steps:<6} {tmax:>10} {tstop:>10}  " + "  ".join(cells),
                  flush=True)


if __name__ == "__main__":
    main()
