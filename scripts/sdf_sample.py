#!/usr/bin/env python3
"""Run from the project root: python3 scripts/sdf_sample.py [--out doc/samples]

Writes the nominal and spread SDF of the bundled branch tree at 45 nm
behind INVx1 at tt_0p70v_25c as a sample of the format. Its values are
placeholders, not model outputs: each mean is the bare wire's Elmore delay
to the sink and each sigma a tenth of it, on both edges."""
import argparse
from pathlib import Path

from jiffywire.benches.report import commit
from jiffywire.drivers.kit import find_kit
from jiffywire.drivers.liberty import TIME_UNIT
from jiffywire.moments import tree_moments
from jiffywire.nets import DEFAULT_CORNER, cell_pins
from jiffywire.technology import technology
from jiffywire.tree import load_tree
from jiffywire.writers.netlist import tree_netlist
from jiffywire.writers.sdf import write_sdf_pair

CELL = "INVx1_ASAP7_75t_R"
COMMAND = "python3 scripts/sdf_sample.py"
PLACEHOLDER = ("placeholder values, a sample of the format and not a model output: each mean is "
               "the bare wire's Elmore delay to the sink and each sigma a tenth of it")


def sample_delays(tree, tech):
    """{sink: {edge: (mean, sigma)}} in s."""
    moments = tree_moments(tree, tech)
    delays = {}
    for sink in tree.sinks:
        mean = -moments.m1[sink]
        delays[sink] = {edge: (mean, mean / 10) for edge in ("rise", "fall")}
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/samples")
    args = parser.parse_args(argv)

    tree, tech = load_tree("tests/cases/branch.json"), technology(45)
    pins = cell_pins(find_kit(), CELL)
    netlist = tree_netlist(tree, tech.node_nm, CELL, pins, CELL, pins)
    paths = write_sdf_pair(netlist, sample_delays(tree, tech), Path(args.out), DEFAULT_CORNER,
                           TIME_UNIT, COMMAND, commit(), [PLACEHOLDER])
    for path in paths.values():
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
