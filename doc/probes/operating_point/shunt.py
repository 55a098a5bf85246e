"""The driver-net decks with and without the 1 Tohm shunt of the template
(rshunt=1e12), every net of a list at the corners given, both slews and
edges, RLC at the 1 ps step: how far the shunt moves each sink delay as a
share of its bound, and which decks fail without it. Then the two review
decks of doc/nets.rst (operating point) under each means of reaching an
operating point. Run from the project's root once the Liberty of those
corners exists, with the checkout's own package first on the path:

    PYTHONPATH=. python3 doc/probes/operating_point/shunt.py tests/cases/driver_nets.json

and with the read rule's list as well (--rule tests/cases/driver_nets_rule.json).
"""
import re
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from jiffywire import nets
from jiffywire.benches import driver_nets as bench
from jiffywire.driver_nets import load_driver_nets
from jiffywire.drivers import characterise, library
from jiffywire.drivers import corners as corner_table
from jiffywire.drivers import kit as kits
from jiffywire.spice.runner import SpiceError, run_in_folder

BUILD = "build"
SHUNT = " rshunt=1e12"
REVIEW = [("buf_taps", "ss_0p63v_m40c", "rise", 30.0, True),
          ("inv_rib", "ff_0p77v_0c", "fall", 45.0, False)]


def decks(entries, corner_name, names=None, slews=None, edges=("rise", "fall"),
          inductance=True):
    kit = kits.find_kit()
    corner = corner_table.corner(corner_name)
    found = []
    for cell in entries.drivers():
        selected = [n for n in entries.nets if n.driver == cell and (names is None or n.name in names)]
        if not selected:
            continue
        setup = bench.own_setup(cell, corner, kit, BUILD)
        driver = characterise.prepare_cell(kit, cell, corner.process, BUILD)
        arcs = bench.driver_arcs(kit, driver, corner, BUILD)
        shared, sink_pins = bench.deck_setup(driver, entries, setup, kit, BUILD)
        for run in bench.prepare_nets(entries, selected, kit, setup, arcs, "shunt.py", "-"):
            for slew in slews or entries.slews_ps:
                for edge in edges:
                    deck = bench.driver_net_deck(
                        run.entry.name, driver, run.arc, entries.sink_cell, sink_pins,
                        run.models.tree, run.models.tech, run.models.sections, shared, edge,
                        slew, inductance)
                    found.append(((corner_name, run.entry.name, edge, slew), deck))
    return found


def run(deck, text=None):
    init = characterise.spiceinit(kits.find_kit())
    if text is not None:
        deck = bench.dataclasses.replace(deck, text=text)
    with tempfile.TemporaryDirectory() as folder:
        try:
            return run_in_folder(deck, folder, init)
        except SpiceError:
            return None


def pair(deck):
    assert SHUNT in deck.text
    return run(deck), run(deck, deck.text.replace(SHUNT, ""))


def effect(path, corner_names, role="bench"):
    cells, _ = library.configuration_cells(bench.CONFIGURATION)
    entries = load_driver_nets(path, cells, role)
    jobs = [item for name in corner_names for item in decks(entries, name)]
    worst, failed = (0.0, None), []
    with ProcessPoolExecutor() as pool:
        for (key, deck), (shunted, plain) in zip(jobs, pool.map(pair, [d for _, d in jobs])):
            if shunted is None:
                failed.append(("with the shunt",) + key)
                continue
            if plain is None:
                failed.append(("without the shunt",) + key)
                continue
            for name, value in shunted.items():
                if not name.startswith("d_"):
                    continue
                share = abs(value - plain[name]) * 1e12 / nets.bound_ps(value, 5.0, 2.0)
                if share > worst[0]:
                    worst = (share, key + (name, value * 1e12, plain[name] * 1e12))
    print(f"{len(jobs)} decks; the shunt moves a delay by at most {worst[0]:.2e} of its bound "
          f"({worst[1]})")
    for item in failed:
        print("failed", *item)


def review(path):
    cells, _ = library.configuration_cells(bench.CONFIGURATION)
    entries = load_driver_nets(path, cells)
    means = {"template (rshunt=1e12)": lambda t: t,
             "no shunt": lambda t: t.replace(SHUNT, ""),
             "no shunt, itl1=500": lambda t: t.replace(SHUNT, " itl1=500"),
             "rshunt=1e14": lambda t: t.replace(SHUNT, " rshunt=1e14"),
             "no shunt, gate tunnelling off": None}
    for net, corner_name, edge, slew, inductance in REVIEW:
        ((_, deck),) = decks(entries, corner_name, {net}, [slew], [edge], inductance)
        for label, change in means.items():
            if change is None:
                text = _without_tunnelling(deck.text.replace(SHUNT, ""))
            else:
                text = change(deck.text)
            values = run(deck, text)
            shown = ("failed" if values is None else
                     " ".join(f"{k[2:]} {v * 1e12:.4f}" for k, v in values.items()
                              if k.startswith("d_")))
            print(f"{net} {corner_name} {edge} {slew:g} ps, {label}: {shown}")


def _without_tunnelling(text):
    """The deck with a copy of its corner's model file whose igcmod is 0."""
    header = Path(re.search(r"^\.include (\S+header\.spice)$", text, re.M).group(1))
    models = Path(re.search(r"^\.include (\S+\.pm)$", header.read_text(), re.M).group(1))
    folder = Path(tempfile.mkdtemp())
    copy = folder / models.name
    copy.write_text(re.sub(r"igcmod(\s*)=(\s*)1", r"igcmod\1=\g<2>0", models.read_text()))
    new_header = folder / "header.spice"
    new_header.write_text(header.read_text().replace(str(models), str(copy)))
    return text.replace(str(header), str(new_header))


if __name__ == "__main__":
    arguments = sys.argv[1:]
    role = "rule" if arguments[:1] == ["--rule"] else "bench"
    arguments = arguments[1:] if role == "rule" else arguments
    listed = arguments[0] if arguments else bench.NETS
    effect(listed, arguments[1:] or library.configuration_cells(bench.CONFIGURATION)[1], role)
    review(bench.NETS)
