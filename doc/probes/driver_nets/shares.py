"""The wire's share of each net's sink arrivals, and any max_capacitance or
max_transition violation, at every corner and slew of a driver-net list,
from OpenSTA alone (no transistor run). Used to size the nets of a list
inside their drivers' limits and on both sides of the rule's thresholds.
Run from the project's root once the Liberty of every corner exists:

    PYTHONPATH=. python3 doc/probes/driver_nets/shares.py tests/cases/driver_nets_rule.json
"""
import sys

from jiffywire.benches import driver_nets as bench
from jiffywire.driver_nets import load_driver_nets
from jiffywire.drivers import characterise, library
from jiffywire.drivers import corners as corner_table
from jiffywire.drivers import kit as kits

BUILD = "build"


def main(path):
    kit = kits.find_kit()
    cells, corner_names = library.configuration_cells(bench.CONFIGURATION)
    entries = load_driver_nets(path, cells, role="rule")
    shares = {}
    for name in corner_names:
        corner = corner_table.corner(name)
        for cell in entries.drivers():
            selected = [n for n in entries.nets if n.driver == cell]
            setup = bench.own_setup(cell, corner, kit, BUILD)
            totals = bench.check_sizes(entries, selected, kit, corner, setup.liberty, BUILD)
            driver = characterise.prepare_cell(kit, cell, corner.process, BUILD)
            arcs = bench.driver_arcs(kit, driver, corner, BUILD)
            runs = bench.prepare_nets(entries, selected, kit, setup, arcs, "shares.py", "-")
            for slew in entries.slews_ps:
                bench.run_sta(runs, setup, [slew], "class", False, None)
            for run in runs:
                shares.setdefault(run.entry.name, []).append(
                    f"{bench.wire_share(run, entries.slews_ps[0]):.2f}")
                for key, reading in run.reads.items():
                    for violation in reading.violations:
                        print(f"{name} {run.entry.name} {key[3]:g} ps: {violation.text()}")
            for run in runs:
                shares[run.entry.name + " fF"] = f"{totals[run.entry.name]:.1f}"
    print(f"{'net':<14} {'load fF':>7}  " + " ".join(f"{n[:13]:>13}" for n in corner_names))
    for net in entries.nets:
        print(f"{net.name:<14} {shares[net.name + ' fF']:>7}  "
              + " ".join(f"{s:>13}" for s in shares[net.name]))


if __name__ == "__main__":
    main(sys.argv[1])
