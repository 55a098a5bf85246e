import pytest

from jiffywire import interconnect as ic
from jiffywire.reduce import PiModel
from jiffywire.spice.decks import Deck
from jiffywire.spice.runner import run_decks

# the pi model of inv_branch at 22 nm with its pins, and a driver per edge
PI = PiModel(c2=2.301e-15, rpi=1163.1, c1=13.492e-15)
DRIVERS = {"rise": ic.Thevenin(4000.0, 25e-12, "rise"),
           "fall": ic.Thevenin(3000.0, 20e-12, "fall")}
STEPS = 20000


def pi_deck(edge, driver):
    """An ideal ramp behind Rd into c2, rpi and c1; the delay from the
    source's 50% to the pin's on the edge."""
    start, end = (0, 1) if edge == "rise" else (1, 0)
    stop = driver.ramp + 12 * driver.resistance * (PI.c1 + PI.c2) + 12 * PI.rpi * PI.c1
    text = "\n".join([
        f"interconnect test: {edge} ramp behind {driver.resistance:g} ohm into a pi model",
        f"vsrc src 0 pwl(0 {start} {driver.ramp!r} {end})",
        f"rdrive src pin {driver.resistance!r}",
        f"c2 pin 0 {PI.c2!r}", f"r1 pin far {PI.rpi!r}", f"c1 far 0 {PI.c1!r}",
        ".options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control", "set numdgt=15",
        f"tran {stop / STEPS!r} {stop!r} 0 {stop / STEPS!r}",
        f"meas tran d_pin trig v(src) val=0.5 {edge}=1 targ v(pin) val=0.5 {edge}=1",
        "print d_pin", ".endc", ".end", ""])
    return Deck(f"interconnect_pi_{edge}", text, "values", ("d_pin",))


@pytest.fixture(scope="module")
def spice_pins(tmp_path_factory):
    build = tmp_path_factory.mktemp("interconnect_build")
    decks = [pi_deck(edge, driver) for edge, driver in DRIVERS.items()]
    values, _ = run_decks(decks, build)
    return {edge: found["d_pin"] for edge, found in zip(DRIVERS, values)}


@pytest.mark.parametrize("edge", ic.EDGES)
def test_rd_into_the_pi_model_against_ngspice(spice_pins, edge):
    assert ic.pin_delay(DRIVERS[edge], PI) == pytest.approx(spice_pins[edge], rel=1e-4, abs=0)


def test_pi_with_a_swapped_edge_or_doubled_slew_misses(spice_pins):
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        driver = DRIVERS[edge]
        slower = ic.Thevenin(driver.resistance, 2 * driver.ramp, edge)
        for wrong in (DRIVERS[other], slower):
            assert ic.pin_delay(wrong, PI) != pytest.approx(spice_pins[edge], rel=5e-3, abs=0)
