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


def resistance(tech):
    return tech.resistivity / (tech.width * tech.thickness)


def ground_capacitance(tech):
    w, t, h, s = tech.width, tech.thickness, tech.dielectric_height, tech.spacing
    shape = (2.0 * w / h
             + 4.08 * (t / (t + 4.53411 * h)) ** 0.071 * (s / (s + 0.5355 * h)) ** 1.773)
    return EPSILON_0 * tech.permittivity * shape


def coupling_capacitance(tech):
    w, t, h, s = tech.width, tech.thickness, tech.dielectric_height, tech.spacing
    sidewall = 1.4116 * (t / s) * math.exp(-4.0 * s / (s + 8.014 * h))
    fringe = (2.3704 * (w / (w + 0.3078 * s)) ** 0.25724
              * (h / (h + 8.961 * s)) ** 0.25724
              * math.exp(-2.0 * s / (s + 6.0 * h)))
    return EPSILON_0 * tech.permittivity * (sidewall + fringe)


def self_inductance(tech, length):
    w, t = tech.width, tech.thickness
    return MU0_OVER_2PI * (math.log(2.0 * length / (w + t)) + 0.5 + 0.2235 * (w + t) / length)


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
        coupling_capacitance=coupling_capacitance(tech),
        self_inductance=self_inductance(tech, length),
        mutual_inductance=mutual_inductance(tech, length),
    )
