# Equations (8) to (13) of "A statistical RCL interconnect delay model taking
# account of process variations" (Chinese Physics B, 2011). The exponent of
# H/(H + 8.961S) in equation (10) comes from the technology's reading: 0.7571
# by default, which meets the paper's own Table 2, where the printed 0.25724
# makes C 16 to 17% high.
import math
from dataclasses import dataclass

EPSILON_0 = 8.854187817e-12
MU0_OVER_2PI = 2e-7


@dataclass(frozen=True)
class WireParasitics:
    """Per-unit-length values in ohm/m, F/m and H/m."""

    resistance: float
    ground_capacitance: float
    coupling_capacitance: float
    self_inductance: float
    mutual_inductance: float

    @property
    def capacitance(self):
        return self.ground_capacitance + 2.0 * self.coupling_capacitance

    @property
    def inductance(self):
        return self.self_inductance + 2.0 * self.mutual_inductance


# equation (8)
def resistance(tech):
    return tech.resistivity / (tech.width * tech.thickness)


# equation (9)
def ground_capacitance(tech):
    w, t, h, s = tech.width, tech.thickness, tech.dielectric_height, tech.spacing
    shape = (2.0 * w / h
             + 4.08 * (t / (t + 4.53411 * h)) ** 0.071 * (s / (s + 0.5355 * h)) ** 1.773)
    return EPSILON_0 * tech.permittivity * shape


# equation (10)
def coupling_capacitance(tech):
    w, t, h, s = tech.width, tech.thickness, tech.dielectric_height, tech.spacing
    sidewall = 1.4116 * (t / s) * math.exp(-4.0 * s / (s + 8.014 * h))
    fringe = (2.3704 * (w / (w + 0.3078 * s)) ** 0.25724
              * (h / (h + 8.961 * s)) ** tech.height_exponent
              * math.exp(-2.0 * s / (s + 6.0 * h)))
    return EPSILON_0 * tech.permittivity * (sidewall + fringe)


# equation (11)
def self_inductance(tech, length):
    w, t = tech.width, tech.thickness
    return MU0_OVER_2PI * (math.log(2.0 * length / (w + t)) + 0.5 + 0.2235 * (w + t) / length)


# equation (12)
def mutual_inductance(tech, length):
    # the paper's S (edge spacing), as printed, not the axis distance W + S
    s = tech.spacing
    return MU0_OVER_2PI * (math.log(2.0 * length / s) - 1.0 + s / length)


def per_unit_length(tech, length):
    """Equations (8) to (13) for a straight wire of the given length (m),
    which sets the partial inductances."""
    if length <= 0:
        raise ValueError(f"wire length must be positive, got {length}")
    return WireParasitics(
        resistance=resistance(tech),
        ground_capacitance=ground_capacitance(tech),
        coupling_capacitance=coupling_capacitance(tech) if tech.coupling else 0.0,
        self_inductance=self_inductance(tech, length),
        mutual_inductance=mutual_inductance(tech, length) if tech.mutual else 0.0,
    )
