import math

import pytest

from jiffywire.spice.decks import Deck
from jiffywire.spice.measure import MeasureError, parse

STEP = Deck("step_case", "", "step", ("n1", "N2"))
MOMENTS = Deck("moments_case", "", "moments", ("n1",))


def step_output(lines):
    return "\n".join(["Circuit: case", "d_n1              =  1.0e-10 targ=  1.0e-10"] + lines)


def test_step_values():
    values = parse(STEP, step_output(["d_n1 = 1.250000000000000e-10", "d_n2 = 3.5e-11"]))
    assert values == {"delay": {"n1": 1.25e-10, "N2": 3.5e-11}}


@pytest.mark.parametrize("lines, message", [
    (["d_n1 = 1.2e-10"], "no step delay for N2"),
    (["d_n1 = 1.2e-10", "d_n2 = abc"], "d_n2 = abc is not a number"),
    (["d_n1 = 1.2e-10", "d_n2 = nan"], "not finite"),
    (["d_n1 = 1.2e-10", "d_n2 = -1e-12"], "not positive"),
    (["d_n1 = 1.2e-10", "d_n1 = 1.3e-10", "d_n2 = 1e-12"], "printed twice"),
    (["Error: measure  d_n2  trig(TARG) : out of interval", "d_n1 = 1.2e-10"], "ngspice reported"),
    ([" meas tran d_n2 trig v(in) val=0.5 rise=1 targ v(n2) val=0.5 rise=1 failed!"],
     "ngspice reported"),
])
def test_step_failures(lines, message):
    with pytest.raises(MeasureError, match=message):
        parse(STEP, step_output(lines))


def ac_output(m1, m2, m3, m4, frequencies):
    """What print writes for H = 1 + m1 s + m2 s^2 + m3 s^3 + m4 s^4 at s = j omega."""
    lines = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        real = 1 - m2 * omega ** 2 + m4 * omega ** 4
        imaginary = m1 * omega - m3 * omega ** 3
        lines += [f"frequency = {frequency!r},0.000000000000000e+00",
                  f"vr(n1) = {real:.15e}", f"vi(n1) = {imaginary:.15e}"]
    return "\n".join(lines)


def test_moments_extrapolated_to_zero_frequency():
    m1, m2, m3, m4 = -1e-10, 4e-21, -1.5e-31, 6e-42
    # omega |m1| runs from 1e-4 up; the pair near 2e-3 is taken
    frequencies = [1e-4 / 1e-10 / (2 * math.pi) * 2 ** k for k in range(10)]
    values = parse(MOMENTS, ac_output(m1, m2, m3, m4, frequencies))
    assert values["m1"]["n1"] == pytest.approx(m1, rel=1e-9)
    assert values["m2"]["n1"] == pytest.approx(m2, rel=1e-6)


def test_moments_pick_the_pair_nearest_the_target_either_way():
    m1, m2 = -1e-10, 4e-21
    base = 2e-3 / 1e-10 / (2 * math.pi)
    low = parse(MOMENTS, ac_output(m1, m2, 0, 0, [base / 64 * 2 ** k for k in range(8)]))
    high = parse(MOMENTS, ac_output(m1, m2, 0, 0, [base * 2 ** k for k in range(8)]))
    assert low["m2"]["n1"] == pytest.approx(m2, rel=1e-6)
    assert high["m2"]["n1"] == pytest.approx(m2, rel=1e-6)


@pytest.mark.parametrize("output, message", [
    ("frequency = 1000.0,0\nvr(n1) = 1\nvi(n1) = 0", "at least two AC points"),
    ("frequency = 1000.0,0\nvr(n1) = 1\nvi(n1) = 0\nfrequency = 3000.0,0\nvr(n1) = 1\nvi(n1) = 0",
     "expected each at twice"),
    ("frequency = 1000.0,0\nvr(n1) = 1\nfrequency = 2000.0,0\nvr(n1) = 1\nvi(n1) = 0",
     "no AC value for n1"),
    ("vr(n1) = 1\nfrequency = 1000.0,0", "printed before any frequency"),
    ("frequency = 1000.0,0\nvr(n1) = 1\nvr(n1) = 1", "printed twice"),
    ("", "at least two AC points"),
])
def test_moment_failures(output, message):
    with pytest.raises(MeasureError, match=message):
        parse(MOMENTS, output)


def test_unknown_deck_kind():
    with pytest.raises(MeasureError, match="no parser"):
        parse(Deck("x", "", "noise", ()), "")
