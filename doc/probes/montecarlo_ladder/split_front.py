"""Run from the project root: python3 doc/probes/montecarlo_ladder/split_front.py [--folder DIR]
The wave front at node split of tests/cases/branch.json at 45 nm, on the
bench's step deck at zW = -1, 0 and +1 and on two ladders: the peak of the
front, the level of the plateau behind it, and the 50% delay that the
bench measures (the first rising crossing)."""
import argparse
import tempfile

from jiffywire.spice.decks import Deck, step_deck
from jiffywire.spice.runner import run_in_folder
from jiffywire.technology import technology
from jiffywire.tree import load_tree

LADDERS = [(16, 1000), (128, 4000)]
WIDTH_SIGMA = 0.1

# the front reaches split near 1.3 ps and the reflections near 2.2 ps
MEASURES = ["meas tran front max v(t_split) from=1.2p to=1.6p",
            "meas tran front_at when v(t_split)=0.3 rise=1",
            "meas tran plateau find v(t_split) at=1.9p"]
NAMES = ("front", "front_at", "plateau", "d_t_split")


def front_deck(tree, sections, steps, z_width):
    deck = step_deck(tree, technology(45), sections, steps, (z_width * WIDTH_SIGMA, 0.0, 0.0))
    head, tail = deck.text.split("\nprint ", 1)
    text = "\n".join([head] + MEASURES + ["print " + " ".join(NAMES)]) + "\n" + \
        tail.split("\n", 1)[1]
    return Deck(f"front_{deck.name}", text, "values", NAMES)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    folder = args.folder or tempfile.mkdtemp(prefix="split_front_")

    tree = load_tree("tests/cases/branch.json")
    print(f"{'ladder':<11} {'zW':>3} {'front V':>8} {'front at ps':>11} {'plateau V':>9} "
          f"{'delay ps':>8}")
    for sections, steps in LADDERS:
        for z_width in (-1, 0, 1):
            values = run_in_folder(front_deck(tree, sections, steps, z_width), folder)
            print(f"{sections:>4}/{steps:<6} {z_width:>+3} {values['front']:>8.4f} "
                  f"{values['front_at'] * 1e12:>11.4f} {values['plateau']:>9.4f} "
                  f"{values['d_t_split'] * 1e12:>8.4f}")


if __name__ == "__main__":
    main()
