import math

import pytest

from jiffywire.spice.decks import Deck
from jiffywire.spice.measure import MeasureError, parse

STEP = Deck("step_case", "", "step", ("n1", "N2"))
MOMENTS_DECK = Deck("moments_case", "", "moments", ("n1",))


def step_output(lines):
    return "\n".join(["Circuit: case", "d_t_n1            =  1.0e-10 targ=  1.0e-10"] + lines)


def test_step_values():
    values = parse(STEP, step_output(["d_t_n1 = 1.250000000000000e-10", "d_t_n2 = 3.5e-11"]))
    assert values == {"delay": {"n1": 1.25e-10, "N2": 3.5e-11}}


@pytest.mark.parametrize("lines, message", [
    (["d_t_n1 = 1.2e-10"], "no step delay for N2"),
    (["d_t_n1 = 1.2e-10", "d_t_n2 = abc"], "d_t_n2 = abc is not a number"),
    (["d_t_n1 = 1.2e-10", "d_t_n2 = nan"], "not finite"),
    (["d_t_n1 = 1.2e-10", "d_t_n2 = -1e-12"], "not positive"),
    (["d_t_n1 = 1.2e-10", "d_t_n1 = 1.3e-10", "d_t_n2 = 1e-12"], "printed twice"),
    (["Error: measure  d_t_n2  trig(TARG) : out of interval", "d_t_n1 = 1.2e-10"], "ngspice reported"),
    ([" meas tran d_t_n2 trig v(in) val=0.5 rise=1 targ v(n2) val=0.5 rise=1 failed!"],
     "ngspice reported"),
])
def test_step_failures(lines, message):
    with pytest.raises(MeasureError, match=message):
        parse(STEP, step_output(lines))


def ac_output(moments, frequencies, digits=15):
    """What print writes for H = 1 + sum m_k s^k at s = j omega."""
    lines = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        response = 1 + sum(m * (1j * omega) ** k for k, m in enumerate(moments, 1))
        lines += [f"frequency = {frequency!r},0.000000000000000e+00",
                  f"vr(t_n1) = {response.real:.{digits - 1}e}", f"vi(t_n1) = {response.imag:.{digits - 1}e}"]
    return "\n".join(lines)


M1 = -1e-10
MOMENTS = [M1, 0.4 * M1 ** 2, 0.15 * M1 ** 3, 0.06 * M1 ** 4, 0.0, 0.02 * M1 ** 6]


def octaves(lowest, count):
    """AC points from omega |m1| = lowest, each at twice the one before."""
    return [lowest / abs(M1) / (2 * math.pi) * 2 ** k for k in range(count)]


def test_moments_extrapolated_to_zero_frequency():
    # one pair at omega |m1| = 0.05 and 0.1: without the extrapolation both
    # moments are off by about 4e-4
    values = parse(MOMENTS_DECK, ac_output(MOMENTS[:4], octaves(0.05, 2)))
    assert values["m1"]["n1"] == pytest.approx(MOMENTS[0], rel=1e-6, abs=0)
    assert values["m2"]["n1"] == pytest.approx(MOMENTS[1], rel=1e-6, abs=0)


def test_moments_take_the_pair_nearest_the_target():
    # ten printed digits lose m2 at the lowest pairs, and the sixth moment
    # spoils the highest ones, so only a pair near the target is right
    output = ac_output(MOMENTS, octaves(1e-6, 21), digits=10)
    values = parse(MOMENTS_DECK, output)
    assert values["m2"]["n1"] == pytest.approx(MOMENTS[1], rel=1e-3, abs=0)
    for first in (0, 19):
        ends = ac_output(MOMENTS, octaves(1e-6 * 2 ** first, 2), digits=10)
        assert parse(MOMENTS_DECK, ends)["m2"]["n1"] != pytest.approx(MOMENTS[1], rel=1e-2, abs=0)


@pytest.mark.parametrize("output, message", [
    ("frequency = 1000.0,0\nvr(t_n1) = 1\nvi(t_n1) = 0", "at least two AC points"),
    ("frequency = 1000.0,0\nvr(t_n1) = 1\nvi(t_n1) = 0\nfrequency = 3000.0,0\nvr(t_n1) = 1\nvi(t_n1) = 0",
     "expected each at twice"),
    ("frequency = 1000.0,0\nvr(t_n1) = 1\nfrequency = 2000.0,0\nvr(t_n1) = 1\nvi(t_n1) = 0",
     "no AC value for n1"),
    ("vr(t_n1) = 1\nfrequency = 1000.0,0", "printed before any frequency"),
    ("frequency = 1000.0,0\nvr(t_n1) = 1\nvr(t_n1) = 1", "printed twice"),
    ("", "at least two AC points"),
])
def test_moment_failures(output, message):
    with pytest.raises(MeasureError, match=message):
        parse(MOMENTS_DECK, output)


def test_unknown_deck_kind():
    with pytest.raises(MeasureError, match="no parser"):
        parse(Deck("x", "", "noise", ()), "")


VALUES_DECK = Deck("cell", "", "values", ("cell_delay", "transition"))


def test_values_each_printed_once():
    output = "cell_delay = 1.5e-11\ntransition = 2.5e-11\nother = 3\n"
    assert parse(VALUES_DECK, output) == {"cell_delay": 1.5e-11, "transition": 2.5e-11}


@pytest.mark.parametrize("output, message", [
    ("cell_delay = 1.5e-11\n", "no value for transition"),
    ("cell_delay = 1.5e-11\ncell_delay = 1.6e-11\ntransition = 2e-11\n", "cell_delay printed twice"),
    ("cell_delay = nan\ntransition = 2e-11\n", "not finite"),
    ("cell_delay = 1.5e-1x\ntransition = 2e-11\n", "not a number"),
    ("meas tran cell_delay trig v(a) val=0.35 rise=1 failed!\ntransition = 2e-11\n", "ngspice reported"),
])
def test_missing_or_garbled_values_fail(output, message):
    with pytest.raises(MeasureError, match=message):
        parse(VALUES_DECK, output)
