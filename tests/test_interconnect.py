import cmath
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from jiffywire import interconnect as ic
from jiffywire import statistics
from jiffywire.delay import equivalent_elmore
from jiffywire.driver_nets import load_driver_nets
from jiffywire.reduce import PiModel
from jiffywire.technology import technology

CASES = Path(__file__).parent / "cases"
PIN_F = 0.6e-15

# one resistance and one capacitance after the driver, and a driver per edge
WIRE_OHM, WIRE_F = 1000.0, 20e-15
RISE = ic.Thevenin(4000.0, 25e-12, "rise")
FALL = ic.Thevenin(3000.0, 20e-12, "fall")


def nets(name="driver_nets.json", role="bench"):
    return {net.name: net for net in load_driver_nets(CASES / name, role=role).nets}


def wire_of(net, inductance=True):
    return ic.net_wire(net.tree, technology(net.node_nm),
                       {sink: PIN_F for sink in net.tree.sinks}, inductance)


def lumped(t, ramp, tau):
    """A ramp of full time `ramp` behind R into C, tau = R C."""
    if t <= 0:
        return 0.0
    if t <= ramp:
        return (t - tau * (1.0 - math.exp(-t / tau))) / ramp
    return 1.0 - tau / ramp * (math.exp(ramp / tau) - 1.0) * math.exp(-t / tau)


def first_crossing(response, level, end):
    """The first crossing of `level` on a grid of 20000 steps to `end`."""
    grid = np.linspace(0.0, end, 20001)
    values = np.array([response(t) for t in grid])
    k = int(np.argmax(values >= level))
    assert k > 0
    return brentq(lambda t: response(t) - level, grid[k - 1], grid[k], xtol=1e-22, rtol=1e-13)


def single_rc_delays(driver):
    """Pin and sink delays from the ramp's 50%: the pin follows
    (1 + s R C) / (1 + s (Rd + R) C), a share a / b of the ramp itself plus
    the rest through one pole, and the sink is that pole alone."""
    a, b = WIRE_OHM * WIRE_F, (driver.resistance + WIRE_OHM) * WIRE_F
    ramp = driver.ramp
    sink = first_crossing(lambda t: lumped(t, ramp, b), 0.5, ramp + 20 * b)
    pin = first_crossing(lambda t: a / b * min(t / ramp, 1.0) + (1 - a / b) * lumped(t, ramp, b),
                         0.5, ramp + 20 * b)
    return pin - ramp / 2, sink - ramp / 2


def single_rc_wire():
    tau = WIRE_OHM * WIRE_F
    return ic.NetWire("single_rc", ("sink",), {"sink": -tau}, {"sink": tau * tau}, WIRE_F,
                      -tau * WIRE_F, PiModel(c2=0.0, rpi=WIRE_OHM, c1=WIRE_F), 1, False)


# a ramp behind Rd into a single RC

@pytest.mark.parametrize("driver", [RISE, FALL], ids=["rise", "fall"])
def test_single_rc_against_closed_form(driver):
    pin, sink = single_rc_delays(driver)
    found = ic.interconnect_values(single_rc_wire(), driver)["sink"]
    assert found.pin == pytest.approx(pin, rel=1e-9, abs=0)
    assert found.delay == pytest.approx(sink, rel=1e-9, abs=0)
    assert found.value == pytest.approx(sink - pin, rel=1e-9, abs=0)


def test_single_rc_swapped_edge_and_doubled_slew_fail():
    wire = single_rc_wire()
    for driver, other in ((RISE, FALL), (FALL, RISE)):
        pin, sink = single_rc_delays(driver)
        swapped = ic.interconnect_values(wire, other)["sink"]
        assert swapped.pin != pytest.approx(pin, rel=1e-3, abs=0)
        assert swapped.value != pytest.approx(sink - pin, rel=1e-3, abs=0)
        slower = ic.interconnect_values(wire, ic.Thevenin(driver.resistance, 2 * driver.ramp,
                                                          driver.edge))["sink"]
        assert slower.pin != pytest.approx(pin, rel=1e-3, abs=0)
        assert slower.delay != pytest.approx(sink, rel=1e-3, abs=0)


def two_pole_ramp(b1, b2, ramp, t):
    """Ramp response of 1 / ((1 - s / p1) (1 - s / p2)) by its two poles,
    complex where b1^2 < 4 b2, and (1 + t / tau) e^(-t / tau) for the
    double pole at b1^2 = 4 b2."""
    if b1 * b1 == 4 * b2:
        tau = b1 / 2
        step = lambda time: 1 - (1 + time / tau) * math.exp(-time / tau)
        integral = lambda time: time - 2 * tau + math.exp(-time / tau) * (2 * tau + time)
    else:
        root = cmath.sqrt(b1 * b1 - 4 * b2)
        p1, p2 = (-b1 + root) / (2 * b2), (-b1 - root) / (2 * b2)
        step = lambda time: (1 + (p2 * cmath.exp(p1 * time) - p1 * cmath.exp(p2 * time))
                             / (p1 - p2)).real
        integral = lambda time: (time - b1 + (p2 / p1 * cmath.exp(p1 * time)
                                              - p1 / p2 * cmath.exp(p2 * time)) / (p1 - p2)).real
    if ramp == 0:
        return step(t)
    return ((integral(t) if t > 0 else 0.0) - (integral(t - ramp) if t > ramp else 0.0)) / ramp


def test_two_sections_are_an_exact_two_pole_form():
    # Rd + R1 into C1, then R2 into C2 at the sink: from the source to the
    # sink exactly 1 / (1 + s (Ra C1 + Ra C2 + R2 C2) + s^2 Ra C1 R2 C2)
    r1, c1, r2, c2 = 500.0, 8e-15, 1500.0, 6e-15
    m1_first = -r1 * (c1 + c2)
    b1, b2 = r1 * c1 + r1 * c2 + r2 * c2, r1 * c1 * r2 * c2
    y1, y2 = c1 + c2, c1 * m1_first + c2 * -b1
    for driver in (RISE, FALL):
        ra = driver.resistance + r1
        m1, m2 = ic.sink_moments(-b1, b1 * b1 - b2, y1, y2, driver.resistance)
        h = ic.sink_transfer(m1, m2)
        assert h.b1 == pytest.approx(ra * c1 + ra * c2 + r2 * c2, rel=1e-12, abs=0)
        assert h.b2 == pytest.approx(ra * c1 * r2 * c2, rel=1e-9, abs=0)
        expected = first_crossing(lambda t: two_pole_ramp(h.b1, h.b2, driver.ramp, t), 0.5,
                                  driver.ramp + 20 * h.b1) - driver.ramp / 2
        assert ic.ramp_delay(h, driver.ramp) == pytest.approx(expected, rel=1e-9, abs=0)
        assert ic.ramp_delay(h, 2 * driver.ramp) != pytest.approx(expected, rel=1e-3, abs=0)


@pytest.mark.parametrize("b1, b2", [(1.0, 0.1), (1.0, 0.25), (1.0, 0.25000001), (1.0, 0.6),
                                    (1.0, 2.0), (1.0, 1e-7)])
def test_ramp_response_against_its_poles_in_every_damping(b1, b2):
    h = ic.Transfer(0.0, b1, b2)
    for ramp in (0.0, 0.3, 3.0):
        for t in (0.05, 0.4, 1.0, 2.5, 7.0):
            assert ic.ramp_response(h, ramp, t) == pytest.approx(two_pole_ramp(b1, b2, ramp, t),
                                                                 abs=1e-9)


def test_first_crossing_of_a_ringing_response():
    # zeta 0.1 overshoots to 1.73 and rings back below 0.9 before crossing
    # it again; the first crossing is the one read
    h = ic.Transfer(0.0, 0.2, 1.0)
    grid = np.linspace(0, 30, 30001)
    values = np.array([ic.step_response(h, t) for t in grid])
    ups = np.flatnonzero((values[:-1] < 0.9) & (values[1:] >= 0.9))
    assert len(ups) >= 2
    assert ic.crossing(h, 0.0, 0.9) == pytest.approx(grid[ups[0]], abs=2e-3)
    assert ic.crossing(h, 0.0, 0.9) < grid[ups[1]] - 1.0


# the bare wire's step delay as Rd and the ramp go to zero

def test_value_tends_to_the_bare_step_delay():
    wire = wire_of(nets()["inv_branch"])
    for sink in wire.sinks:
        m1, m2 = wire.m1[sink], wire.m2[sink]
        b1, b2 = -m1, m1 * m1 - m2
        step = first_crossing(lambda t: two_pole_ramp(b1, b2, 0.0, t), 0.5, 20 * b1)
        errors = []
        for scale in (1e-2, 1e-3, 1e-4, 1e-6):
            value = ic.interconnect_values(wire, ic.Thevenin(1000.0 * scale, 20e-12 * scale))
            errors.append(abs(value[sink].value / step - 1))
        assert all(later < 0.2 * earlier for earlier, later in zip(errors, errors[1:]))
        assert errors[-1] < 1e-5
        # equation (21) is a fit of this delay, 1.7 to 2.2% above it here
        assert equivalent_elmore(m1, m2).delay / step - 1 == pytest.approx(0.02, abs=0.005)


# the domain with Rd at the root

def test_mid_tap_of_inv_line_comes_inside_with_rd():
    wire = wire_of(nets()["inv_line"])
    bare = ic.interconnect_values(wire, ic.Thevenin(0.0, 20e-12), "two_pole")["mid"]
    assert not bare.in_domain and bare.b2 < 0
    for resistance in (1000.0, 5000.0):
        found = ic.interconnect_values(wire, ic.Thevenin(resistance, 20e-12))
        assert found["mid"].b2 > 0 and found["mid"].in_domain
        # the pin waveform through the bare wire gives nothing there
        other = ic.interconnect_values(wire, ic.Thevenin(resistance, 20e-12), "pin_waveform")
        assert not other["mid"].in_domain and "bare wire" in other["mid"].reason


def sinks_outside(names, resistance):
    outside = []
    for net in names.values():
        wire = wire_of(net)
        for sink in wire.sinks:
            m1, m2 = ic.sink_moments(wire.m1[sink], wire.m2[sink], wire.y1, wire.y2, resistance)
            if not m1 * m1 - m2 > 0:
                outside.append(f"{net.name}/{sink}")
    return outside


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: buf_taps/near (70 um along a 220 um line at 32 nm) has b2' = -2.96e-22 s^2 "
    "at 1 kohm and -1.07e-21 s^2 at 5 kohm; y2 - y1 m1 is negative at a tap near the root, "
    "so Rd takes it further out, and buf_taps stays out of the SDF"))
@pytest.mark.parametrize("resistance", [1000.0, 5000.0])
def test_every_sink_of_the_driver_nets_inside_with_rd(resistance):
    assert sinks_outside(nets(), resistance) == []


@pytest.mark.parametrize("resistance", [1000.0, 5000.0])
def test_the_driver_nets_outside_with_rd_are_buf_taps_near_alone(resistance):
    assert sinks_outside(nets(), resistance) == ["buf_taps/near"]


def test_b2_just_inside_and_past_the_single_pole_share():
    m1 = -10e-12
    share = ic.SINGLE_POLE_SHARE * m1 * m1
    assert ic.sink_transfer(m1, m1 * m1 + 0.999 * share).b2 == 0.0
    assert ic.sink_transfer(m1, m1 * m1 + 1.001 * share) is None
    assert ic.sink_transfer(m1, m1 * m1 - 1e-30).b2 == pytest.approx(1e-30)


def test_a_sink_outside_gets_no_value_and_says_why():
    found = ic.interconnect_values(wire_of(nets()["buf_taps"]), ic.Thevenin(1000.0, 20e-12))
    assert found["near"].value is None and found["near"].delay is None
    assert "outside the domain: b2' = " in found["near"].reason
    assert found["far"].in_domain


# the spread

@pytest.fixture(scope="module")
def branch_statistics():
    net = nets()["inv_branch"]
    return ic.interconnect_statistics(net.tree, technology(net.node_nm),
                                      {sink: PIN_F for sink in net.tree.sinks},
                                      ic.Thevenin(4000.0, 25e-12))


def test_spread_of_inv_branch(branch_statistics):
    net = nets()["inv_branch"]
    nominal = ic.interconnect_values(wire_of(net), ic.Thevenin(4000.0, 25e-12))
    for sink, found in branch_statistics.items():
        assert found.in_domain
        assert found.slope[0] == nominal[sink].value
        # the mean sits above the nominal value, as the delay is convex in z
        assert 0 < found.mean / nominal[sink].value - 1 < 0.03
        assert 0.08 < found.sigma / found.mean < 0.15
        # a wider or thicker wire is faster here
        assert found.value[1] < 0 and found.value[2] < 0
        assert statistics.sigma_of(found.slope) == pytest.approx(found.sigma, rel=0.05, abs=0)
        assert statistics.galerkin.domain_ratio(np.array(found.k)) < 1 / statistics.DOMAIN_K


def test_spread_domain_just_inside_and_past(monkeypatch):
    net = nets()["inv_branch"]
    args = (net.tree, technology(net.node_nm), {s: PIN_F for s in net.tree.sinks},
            ic.Thevenin(4000.0, 25e-12))
    ratios = {sink: statistics.galerkin.domain_ratio(np.array(found.k))
              for sink, found in ic.interconnect_statistics(*args).items()}
    largest = max(ratios.values())
    monkeypatch.setattr(statistics, "DOMAIN_K", 0.999 / largest)
    assert all(found.in_domain for found in ic.interconnect_statistics(*args).values())
    monkeypatch.setattr(statistics, "DOMAIN_K", 1.001 / largest)
    found = ic.interconnect_statistics(*args)
    worst = max(ratios, key=ratios.get)
    assert not found[worst].in_domain and found[worst].sigma is None
    assert "outside the statistical domain" in found[worst].reason


def test_spread_of_a_sink_outside_the_nominal_domain():
    net = nets()["inv_line"]
    found = ic.interconnect_statistics(net.tree, technology(net.node_nm),
                                       {s: PIN_F for s in net.tree.sinks},
                                       ic.Thevenin(300.0, 25e-12))
    assert not found["mid"].in_domain and found["mid"].value is None
    assert "outside the domain" in found["mid"].reason
    assert found["far"].in_domain


def test_spread_of_the_pin_waveform_reading():
    net = nets()["inv_branch"]
    found = ic.interconnect_statistics(net.tree, technology(net.node_nm),
                                       {s: PIN_F for s in net.tree.sinks},
                                       ic.Thevenin(4000.0, 25e-12), reading="pin_waveform")
    two_pole = ic.interconnect_statistics(net.tree, technology(net.node_nm),
                                          {s: PIN_F for s in net.tree.sinks},
                                          ic.Thevenin(4000.0, 25e-12))
    for sink in found:
        assert found[sink].mean == pytest.approx(two_pole[sink].mean, rel=0.03, abs=0)
        assert found[sink].sigma == pytest.approx(two_pole[sink].sigma, rel=0.05, abs=0)


# limits and bad inputs

def test_bracket_and_root_limits_fail(monkeypatch):
    h = ic.Transfer(0.0, 10e-12, 20e-24)
    ic.crossing(h, 20e-12, 0.5)
    monkeypatch.setattr(ic, "BRACKET_STEPS", 3)
    with pytest.raises(ic.InterconnectError, match="never reaches 0.5 within 3 steps"):
        ic.crossing(h, 20e-12, 0.5)
    monkeypatch.setattr(ic, "BRACKET_STEPS", 4096)
    monkeypatch.setattr(ic, "ROOT_ITERATIONS", 2)
    with pytest.raises(ic.InterconnectError, match="did not settle in 2 iterations"):
        ic.crossing(h, 20e-12, 0.5)


@pytest.mark.parametrize("args, message", [
    ((-1.0, 20e-12), "resistance -1.0"), ((1000.0, float("nan")), "ramp nan"),
    ((1000.0, "20"), "ramp '20'"), ((1000.0, 20e-12, "up"), "edge 'up'"),
    ((1000.0, 20e-12, "rise", 0.0, 1.0), "threshold 1.0"),
])
def test_garbled_driver_fails(args, message):
    with pytest.raises(ic.InterconnectError, match=message):
        ic.Thevenin(*args)


@pytest.mark.parametrize("args, message", [
    ((0.0, -1e-12, 0.0), "b1 = -1e-12"), ((2e-12, 1e-12, 0.0), "lies past b1"),
    ((0.0, 0.0, 1e-24), "with b1 = 0.0"), ((0.0, float("inf"), 0.0), "b1 = inf"),
])
def test_garbled_transfer_fails(args, message):
    with pytest.raises(ic.InterconnectError, match=message):
        ic.Transfer(*args)


def test_missing_or_garbled_pin_loads_fail():
    net = nets()["inv_fork"]
    tech = technology(net.node_nm)
    with pytest.raises(ic.InterconnectError, match="no pin capacitance at sink west_end"):
        ic.net_wire(net.tree, tech, {"east_end": PIN_F})
    with pytest.raises(ic.InterconnectError, match="pin capacitance nan at east_end"):
        ic.net_wire(net.tree, tech, {"east_end": float("nan"), "west_end": PIN_F})


def test_unknown_reading_and_level_fail():
    wire = single_rc_wire()
    with pytest.raises(ic.InterconnectError, match="reading 'both'"):
        ic.interconnect_values(wire, RISE, "both")
    with pytest.raises(ic.InterconnectError, match="level 1.0"):
        ic.crossing(ic.Transfer(0.0, 1e-12, 0.0), 0.0, 1.0)
    with pytest.raises(ic.InterconnectError, match="ramp -1e-12"):
        ic.crossing(ic.Transfer(0.0, 1e-12, 0.0), -1e-12, 0.5)
