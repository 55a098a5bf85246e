#!/usr/bin/env python3
"""Lone stubs on candidate reference ladders: the delay on each ladder,
on the ladder of twice the sections and steps, and the move between them as
a share of the nominal bound (7.5% of the delay, or 2 ps where that is
less), the figure that the row nominal_reference_settle holds to 0.1.
Run from the project root:
python3 doc/probes/stub_reference/settle_ladders.py --nm 45 --lengths 130 170 [--ladders 64:8000 256:16000]"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from lone_stubs import flight, lone  # noqa: E402

from jiffywire.benches.common import floor_bound  # noqa: E402
from jiffywire.spice.reference import Ladder, Reference  # noqa: E402
from jiffywire.spice.runner import run_decks  # noqa: E402
from jiffywire.technology import technology  # noqa: E402


def share(value, finer):
    move = abs(value - finer)
    return move * 1e12 / 2.0 if floor_bound(finer) else move / (0.075 * abs(finer))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nm", type=int, nargs="*", default=[22, 32, 45])
    parser.add_argument("--lengths", type=int, nargs="+", required=True)
    parser.add_argument("--ladders", nargs="*", default=["64:8000", "256:16000"])
    parser.add_argument("--build", default="/tmp/stub_reference")
    args = parser.parse_args()
    ladders = [Ladder(int(a), int(b), True) for a, b in (x.split(":") for x in args.ladders)]
    cases = [(node_nm, length) for node_nm in args.nm for length in args.lengths]
    references = [Reference(lone(length, node_nm), technology(node_nm), rung)
                  for node_nm, length in cases for ladder in ladders
                  for rung in (ladder, ladder.finer())]
    decks = [deck for reference in references for deck in reference.decks]
    values, _ = run_decks(decks, args.build)
    delays, first = [], 0
    for reference in references:
        count = len(reference.decks)
        delays.append(reference.delays(values[first:first + count])["e"])
        first += count
    print(f"{'stub':<12} {'flight ps':>9} {'front':>6}  " + "  ".join(
        f"{ladder.describe() + ': ps, finer ps, share':>44}" for ladder in ladders))
    index = 0
    for node_nm, length in cases:
        time_of_flight, height = flight(lone(length, node_nm), technology(node_nm))
        cells = []
        for _ in ladders:
            value, finer = delays[index], delays[index + 1]
            index += 2
            cells.append(f"{value * 1e12:>13.4f} {finer * 1e12:>13.4f} {share(value, finer):>16.3f}")
        print(f"{node_nm}nm/{length:<7} {time_of_flight * 1e12:>9.3f} {height:>6.3f}  "
              + "  ".join(cells))


if __name__ == "__main__":
    main()
