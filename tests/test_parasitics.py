import math

import pytest

from jiffywire.parasitics import per_unit_length
from jiffywire.technology import TechnologyError, technology

# 22 nm, 1 mm segment, worked on paper from Table 1:
# W = S = 33 nm, T = 85.8 nm, H = 79.2 nm, rho = 4.20e-8 ohm m, eps_r = (2.1 + 2.5) / 2 = 2.3
# eps = 2.3 * 8.854188e-12 = 2.036463e-11 F/m
#
# R = 4.2e-8 / (33e-9 * 85.8e-9) = 4.2e-8 / 2.8314e-15 = 1.48337e7 ohm/m
#
# Cg / eps = 2 * 33 / 79.2                                   = 0.83333
#          + 4.08 * (85.8 / 444.90)^0.071 * (33 / 75.412)^1.773
#          = 4.08 * 0.88971 * 0.23103                          = 0.83865
#          = 1.67198, so Cg = 3.40490e-11 F/m
#
# Cc / eps = 1.4116 * 2.6 * exp(-132 / 667.70)                = 3.01181
#          + 2.3704 * (33 / 43.157)^0.25724 * (79.2 / 374.91)^0.25724 * exp(-66 / 508.2)
#          = 2.3704 * 0.93330 * 0.67035 * 0.87821             = 1.30242
#          = 4.31423, so Cc = 8.78575e-11 F/m
#
# C = Cg + 2 Cc = 2.09764e-10 F/m
#
# Lself = 2e-7 * (ln(2e-3 / 118.8e-9) + 0.5 + 0.2235 * 118.8e-9 / 1e-3)
#       = 2e-7 * (9.73124 + 0.5 + 0.00003)                      = 2.04625e-6 H/m
# Lmut  = 2e-7 * (ln(2e-3 / 33e-9) - 1 + 33e-9 / 1e-3)
#       = 2e-7 * (11.01219 - 1 + 0.00003)                       = 2.00244e-6 H/m
# L = Lself + 2 Lmut = 6.05113e-6 H/m
HAND = {
    "resistance": 1.48337e7,
    "ground_capacitance": 3.40490e-11,
    "coupling_capacitance": 8.78575e-11,
    "capacitance": 2.09764e-10,
    "self_inductance": 2.04625e-6,
    "mutual_inductance": 2.00244e-6,
    "inductance": 6.05113e-6,
}


@pytest.mark.parametrize("name", sorted(HAND))
def test_22nm_1mm_against_hand_calculation(name):
    wire = per_unit_length(technology(22), 1e-3)
    assert getattr(wire, name) == pytest.approx(HAND[name], rel=2e-4, abs=0)


def test_inductance_follows_segment_length():
    short = per_unit_length(technology(22), 100e-6)
    long = per_unit_length(technology(22), 1e-3)
    # ln(10) more per metre for each of the three terms
    assert long.inductance - short.inductance == pytest.approx(3 * 2e-7 * math.log(10), rel=1e-3, abs=0)


def test_permittivity_readings():
    low, mid, high = (technology(45, p).permittivity for p in ("low", "mid", "high"))
    assert (low, mid, high) == pytest.approx((2.6, 2.75, 2.9))


def test_unknown_technology_and_reading():
    with pytest.raises(TechnologyError, match="unknown technology 90"):
        technology(90)
    with pytest.raises(TechnologyError, match="permittivity reading"):
        technology(22, "typical")


def test_length_must_be_positive():
    with pytest.raises(ValueError):
        per_unit_length(technology(22), 0.0)
