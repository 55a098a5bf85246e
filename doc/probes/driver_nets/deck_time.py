"""Seconds per driver-net deck on one core: the CI decks of each driver cell
(its CI nets at the first slew, both edges, at the 1 ps step and at half of
it) run one at a time without the cache, at the corners given. Run from the
project's root once the Liberty of those corners exists, pinned to one core,
with the checkout's own package first on the path, since the editable install
may name another clone:

    PYTHONPATH=. taskset -c 7 python3 doc/probes/driver_nets/deck_time.py ss_0p63v_m40c tt_0p70v_25c ff_0p77v_125c
"""
import sys
import tempfile
import time

from jiffywire.benches import driver_nets as bench
from jiffywire.driver_nets import load_driver_nets
from jiffywire.drivers import characterise, library
from jiffywire.drivers import corners as corner_table
from jiffywire.drivers import kit as kits
from jiffywire.spice.runner import run_in_folder

BUILD = "build"


def main(corner_names):
    kit = kits.find_kit()
    cells, _ = library.configuration_cells(bench.CONFIGURATION)
    entries = load_driver_nets(bench.NETS, cells)
    init = characterise.spiceinit(kit)
    print(f"{'corner':<14} {'cell':<21} {'decks':>5} {'s at 1 ps':>9} {'s at 0.5 ps':>11} "
          f"{'total s':>7}")
    for name in corner_names:
        corner = corner_table.corner(name)
        for cell in entries.drivers():
            setup = bench.own_setup(cell, corner, kit, BUILD)
            selected = [net for net in entries.nets if net.driver == cell and net.ci]
            driver = characterise.prepare_cell(kit, cell, corner.process, BUILD)
            arcs = bench.driver_arcs(kit, driver, corner, BUILD)
            shared, sink_pins = bench.deck_setup(driver, entries, setup, kit, BUILD)
            runs = bench.prepare_nets(entries, selected, kit, setup, arcs, "deck_time.py", "-")
            times = {"rlc": [], "half": []}
            for run in runs:
                for key, deck in bench.net_decks(run, driver, entries.sink_cell, shared, sink_pins,
                                                 entries.slews_ps[:1], False, True):
                    with tempfile.TemporaryDirectory() as folder:
                        start = time.perf_counter()
                        run_in_folder(deck, folder, init)
                        times[key[2]].append(time.perf_counter() - start)
            count = sum(len(values) for values in times.values())
            total = sum(sum(values) for values in times.values())
            print(f"{name:<14} {cell:<21} {count:>5} "
                  f"{sum(times['rlc']) / len(times['rlc']):>9.3f} "
                  f"{sum(times['half']) / len(times['half']):>11.3f} {total:>7.2f}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("name one corner or more")
    main(sys.argv[1:])
