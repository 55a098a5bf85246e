#!/usr/bin/env python3
"""Delay and transition of each cell at the product's time step against a
run with a fifth of it, at the corners of the grid and its centre, both
edges, TT 0.70 V 25 C. Run from the project root:
PYTHONPATH=. python3 doc/probes/drivers_step/step_pair.py"""
from dataclasses import replace

from jiffywire.drivers import characterise as ch
from jiffywire.drivers import corners, kit as kits
from jiffywire.spice import runner

CELLS = ("INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "NAND2x2_ASAP7_75t_SL")
FINER = 5


def main():
    kit = kits.find_kit()
    corner = corners.corner("tt_0p70v_25c")
    init = ch.spiceinit(kit)
    pairs = []
    for name in CELLS:
        cell = ch.prepare_cell(kit, name, corner.process, "build")
        (dc,), _ = runner.run_decks([ch.dc_deck(cell, corner, kit)], "build", spiceinit=init)
        arcs = ch.arcs_of(cell, ch.logic_of(cell, corner, dc))
        slews, loads = cell.grid.slews_ps, cell.grid.loads_ff
        points = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]),
                  (slews[-1], loads[-1]), (slews[3], loads[3])]
        for arc in arcs:
            for edge in ("rise", "fall"):
                for slew, load in points:
                    pairs.append((name, arc, edge, slew, load))

    def decks(share, largest):
        ch.STEP_SHARE, ch.STEP_MAX_S = share, largest
        made = []
        for name, arc, edge, slew, load in pairs:
            cell = ch.prepare_cell(kit, name, corner.process, "build")
            deck = ch.transient_deck(cell, corner, kit, arc, edge, slew, load)
            made.append(replace(deck, name=deck.name + f"_step{share:g}"))
        return made

    share, largest = ch.STEP_SHARE, ch.STEP_MAX_S
    product, _ = runner.run_decks(decks(share, largest), "build", spiceinit=init)
    finer, _ = runner.run_decks(decks(share / FINER, largest / FINER), "build", spiceinit=init)
    print(f"time step: the smaller of {share:g} of the input's full swing and {largest * 1e12:g} ps, "
          f"against a fifth of both")
    print(f"{'cell':<22} {'pin':<3} {'input':<5} {'slew':>5} {'load':>7} {'delay ps':>9} {'move ps':>8} "
          f"{'transition ps':>13} {'move ps':>8}")
    worst = 0.0
    for (name, arc, edge, slew, load), a, b in zip(pairs, product, finer):
        moves = (a["cell_delay"] - b["cell_delay"], a["transition"] - b["transition"])
        worst = max(worst, abs(moves[0]) / abs(b["cell_delay"]), abs(moves[1]) / b["transition"])
        print(f"{name:<22} {arc.pin:<3} {edge:<5} {slew:>5g} {load:>7g} {b['cell_delay'] * 1e12:>9.3f} "
              f"{moves[0] * 1e12:>+8.3f} {b['transition'] * 1e12:>13.3f} {moves[1] * 1e12:>+8.3f}")
    print(f"largest move: {100 * worst:.3f}% of the finer run")


if __name__ == "__main__":
    main()
