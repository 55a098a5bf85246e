import re
from pathlib import Path

import pytest

from jiffywire import nets
from jiffywire.benches import driver_nets as bench
from jiffywire.driver_nets import load_driver_nets
from jiffywire.drivers import characterise
from jiffywire.drivers import corners as corner_table
from jiffywire.drivers import kit as kits
from jiffywire.moments import tree_moments
from jiffywire.spice.decks import Deck
from jiffywire.spice.driver_net import driver_net_deck
from jiffywire.spice.runner import run_in_folder
from jiffywire.technology import technology

NETS = Path(__file__).parent / "cases" / "driver_nets.json"
CELLS = ("INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "NAND2x2_ASAP7_75t_SL")
# a hundredth of the 5% or 2 ps bound
SHARE = 0.01


def review_deck(build, net, corner_name, edge, slew_ps, inductance):
    """The bench's deck of one net of the list, built without the corner's
    Liberty, which the deck does not read."""
    kit = kits.find_kit()
    entries = load_driver_nets(NETS, CELLS)
    entry = next(n for n in entries.nets if n.name == net)
    corner = corner_table.corner(corner_name)
    driver = characterise.prepare_cell(kit, entry.driver, corner.process, build)
    arc = next(a for a in bench.driver_arcs(kit, driver, corner, build) if a.pin == "A")
    header = bench.write_header(corner, kit, Path(build) / "header")
    setup = bench.Setup(corner, header, driver.netlist, None, (), Path(build))
    shared, sink_pins = bench.deck_setup(driver, entries, setup, kit, build)
    tech = technology(entry.node_nm)
    sections = tree_moments(entry.tree, tech).sections
    return entry, driver_net_deck(net, driver, arc, entries.sink_cell, sink_pins, entry.tree, tech,
                                  sections, shared, edge, slew_ps, inductance)


def without_tunnelling(deck, folder):
    """The same deck, without the shunt, on a copy of the corner's models
    whose gate-to-channel tunnelling is off: a second way to the same
    operating point."""
    header = Path(re.search(r"^\.include (\S+header\.spice)$", deck.text, re.M).group(1))
    models = Path(re.search(r"^\.include (\S+\.pm)$", header.read_text(), re.M).group(1))
    folder.mkdir(parents=True)
    copy = folder / models.name
    text, count = re.subn(r"igcmod(\s*)=(\s*)1", r"igcmod\1=\g<2>0", models.read_text())
    assert count > 0
    copy.write_text(text)
    other = folder / "header.spice"
    other.write_text(header.read_text().replace(str(models), str(copy)))
    assert " rshunt=1e12" in deck.text
    return Deck(deck.name, deck.text.replace(str(header), str(other)).replace(" rshunt=1e12", ""),
                deck.kind, deck.nodes)


# BUFx8 failed its first time point there without the shunt; INVx1 failed
# there with itl1=500, the other means tried
@pytest.mark.parametrize("net, corner, edge, slew_ps, inductance", [
    ("buf_taps", "ss_0p63v_m40c", "rise", 30.0, True),
    ("inv_rib", "ff_0p77v_0c", "fall", 45.0, False),
])
def test_review_deck_reaches_the_operating_point(tmp_path, net, corner, edge, slew_ps, inductance):
    entry, deck = review_deck(tmp_path / "build", net, corner, edge, slew_ps, inductance)
    init = characterise.spiceinit(kits.find_kit())
    values = run_in_folder(deck, tmp_path / "run", init)
    other = run_in_folder(without_tunnelling(deck, tmp_path / "models"), tmp_path / "other", init)

    pin = values["d_t_drv"]
    for sink in entry.tree.sinks:
        delay = values[f"d_t_{sink}"]
        assert delay > pin > 0
        bound = nets.bound_ps(delay * 1e12, 5.0, 2.0)
        assert abs(delay - other[f"d_t_{sink}"]) * 1e12 <= SHARE * bound
