#!/usr/bin/env python3
"""The nominal 50% delay at the end of each stub of the bundled stubs tree,
run alone on the ideal step (every stub hangs alone on the source, so a
lone stub is the same network), on ladders of 64 to 2048 pi sections with
the lone stub's own window cut into a given number of steps,, the
limit extrapolated from each pair n and 2n, and the line's time of flight
l sqrt(L C) from the project's parasitic equations.
Run from the project root:
python3 doc/probes/stub_reference/lone_stubs.py [--nm 45] [--lengths 100 ...]"""
import argparse
import math
import re
import time

from jiffywire.parasitics import per_unit_length
from jiffywire.spice.decks import step_deck
from jiffywire.spice.runner import run_decks
from jiffywire.technology import technology
from jiffywire.tree import parse_tree

SECTIONS = (64, 128, 256, 512, 1024, 2048)
STEPS = (2000, 8000, 32000)


def lone(length_um, node_nm):
    return parse_tree({"name": f"stub{length_um}", "root": "in", "technologies": [node_nm],
                       "segments": [{"name": "s", "parent": "in", "child": "e",
                                     "length_um": length_um}], "sinks": ["e"]})


def flight(tree, tech):
    """l sqrt(L C) of the lone stub, and the front's height at its open end,
    2 exp(-R l / (2 Z0)), from the project's parasitic equations."""
    length = tree.segments[0].length
    wire = per_unit_length(tech, length)
    impedance = math.sqrt(wire.inductance / wire.capacitance)
    return (length * math.sqrt(wire.inductance * wire.capacitance),
            2.0 * math.exp(-wire.resistance * length / (2.0 * impedance)))


def extrapolate(coarse, fine, order=2.0 / 3.0):
    """The limit of a sequence whose error falls as n^-order, from n and 2n."""
    gain = 2.0 ** order
    return (gain * fine - coarse) / (gain - 1.0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nm", type=int, nargs="*", default=[22, 32, 45])
    parser.add_argument("--lengths", type=int, nargs="*",
                        default=[20, 35, 50, 75, 100, 150, 200, 300])
    parser.add_argument("--sections", type=int, nargs="*", default=list(SECTIONS))
    parser.add_argument("--steps", type=int, nargs="*", default=list(STEPS))
    parser.add_argument("--build", default="/tmp/stub_reference")
    args = parser.parse_args()
    for node_nm in args.nm:
        tech = technology(node_nm)
        for length in args.lengths:
            tree = lone(length, node_nm)
            decks = [step_deck(tree, tech, n, s) for n in args.sections for s in args.steps]
            started = time.monotonic()
            values, _ = run_decks(decks, args.build)
            seconds = time.monotonic() - started
            window = re.search(r"^tran \S+ (\S+)", decks[0].text, re.MULTILINE).group(1)
            print(f"{node_nm} nm, {length} um, window {window} s, {seconds:.0f} s wall")
            print("  sections " + " ".join(f"{s:>10}" for s in args.steps))
            for i, n in enumerate(args.sections):
                row = values[i * len(args.steps):(i + 1) * len(args.steps)]
                print(f"  {n:>8} " + " ".join(f"{v['delay']['e'] * 1e12:>10.5f}" for v in row))
            print("  extrapolated from n and 2n with the order 2/3:")
            for i, n in enumerate(args.sections[:-1]):
                low = values[i * len(args.steps):(i + 1) * len(args.steps)]
                high = values[(i + 1) * len(args.steps):(i + 2) * len(args.steps)]
                print(f"  {n:>8} " + " ".join(
                    f"{extrapolate(a['delay']['e'], b['delay']['e']) * 1e12:>10.5f}"
                    for a, b in zip(low, high)))
            time_of_flight, height = flight(tree, tech)
            print(f"  time of flight {time_of_flight * 1e12:.5f} ps, front at the open end "
                  f"{height:.3f} of the step")
            print(flush=True)


if __name__ == "__main__":
    main()
