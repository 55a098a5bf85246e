#!/usr/bin/env python3
"""Step delay of every stub end at 128 pi sections per piece, with the time
step of the nominal bench's finer run (1/4000 of the window) and a tenth of
it. Run from the project root: python3 doc/probes/time_step/tenth_step.py"""
from jiffywire.benches.common import bundled_trees
from jiffywire.spice.decks import step_deck
from jiffywire.spice.runner import run_decks
from jiffywire.technology import technology

SECTIONS = 128
STEPS = (4000, 40000)


def main():
    stubs = next(tree for tree in bundled_trees() if tree.name == "stubs")
    runs = [(node_nm, steps) for node_nm in stubs.technologies for steps in STEPS]
    values, _ = run_decks([step_deck(stubs, technology(nm), SECTIONS, steps) for nm, steps in runs])
    print(f"{'node':<16} {'1/4000 ps':>10} {'1/40000 ps':>11} {'diff ps':>8} {'diff %':>7}")
    for index in range(0, len(runs), 2):
        node_nm = runs[index][0]
        coarse, fine = values[index]["delay"], values[index + 1]["delay"]
        for node in stubs.nodes():
            print(f"stubs/{node_nm}nm/{node:<6} {coarse[node] * 1e12:>10.4f} {fine[node] * 1e12:>11.4f} "
                  f"{(coarse[node] - fine[node]) * 1e12:>+8.4f} {100 * (coarse[node] / fine[node] - 1):>+7.3f}")


if __name__ == "__main__":
    main()
