# Equations (8) to (13) of "A statistical RCL interconnect delay model taking
# account of process variations" (Chinese Physics B, 2011). The exponent of
# H/(H + 8.961S) in equation (10) comes from the technology's reading: 0.7571
# by default, which meets the paper's own Table 2, where the printed 0.25724
# makes C 16 to 17% high.
import numpy as np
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
    sidewall = 1.4116 * (t / s) * np.exp(-4.0 * s / (s + 8.014 * h))
    fringe = (2.3704 * (w / (w + 0.3078 * s)) ** 0.25724
              * (h / (h + 8.961 * s)) ** tech.height_exponent
              * np.exp(-2.0 * s / (s + 6.0 * h)))
    return EPSILON_0 * tech.permittivity * (sidewall + fringe)


# equation (11)
def self_inductance(tech, length):
    w, t = tech.width, tech.thickness
    return MU0_OVER_2PI * (np.log(2.0 * length / (w + t)) + 0.5 + 0.2235 * (w + t) / length)


# equation (12)
def mutual_inductance(tech, length):
    # the paper's S (edge spacing), as printed, not the axis distance W + S
    s = tech.spacing
    return MU0_OVER_2PI * (np.log(2.0 * length / s) - 1.0 + s / length)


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


@dataclass(frozen=True)
class WireDerivatives:
    """Partial derivatives of R, C = Cg + 2Cc and L = Lself + 2Lmut per unit
    length in W, T and H, in that order, with S and the length held."""

    resistance: tuple
    capacitance: tuple
    inductance: tuple


def _ground_capacitance_derivatives(tech):
    w, t, h, s = tech.width, tech.thickness, tech.dielectric_height, tech.spacing
    side = 4.08 * (t / (t + 4.53411 * h)) ** 0.071 * (s / (s + 0.5355 * h)) ** 1.773
    d_side_dt = side * 0.071 * 4.53411 * h / (t * (t + 4.53411 * h))
    d_side_dh = side * (-0.071 * 4.53411 / (t + 4.53411 * h) - 1.773 * 0.5355 / (s + 0.5355 * h))
    scale = EPSILON_0 * tech.permittivity
    return (scale * 2.0 / h, scale * d_side_dt, scale * (-2.0 * w / h ** 2 + d_side_dh))


def _coupling_capacitance_derivatives(tech):
    w, t, h, s = tech.width, tech.thickness, tech.dielectric_height, tech.spacing
    sidewall = 1.4116 * (t / s) * np.exp(-4.0 * s / (s + 8.014 * h))
    fringe = (2.3704 * (w / (w + 0.3078 * s)) ** 0.25724
              * (h / (h + 8.961 * s)) ** tech.height_exponent
              * np.exp(-2.0 * s / (s + 6.0 * h)))

    # log-derivatives of each factor
    d_fringe_dw = fringe * 0.25724 * 0.3078 * s / (w * (w + 0.3078 * s))
    d_fringe_dh = fringe * (tech.height_exponent * 8.961 * s / (h * (h + 8.961 * s))
                            + 12.0 * s / (s + 6.0 * h) ** 2)
    d_sidewall_dt = sidewall / t
    d_sidewall_dh = sidewall * 4.0 * 8.014 * s / (s + 8.014 * h) ** 2
    scale = EPSILON_0 * tech.permittivity
    return (scale * d_fringe_dw, scale * d_sidewall_dt, scale * (d_sidewall_dh + d_fringe_dh))


def derivatives(tech, length):
    """Equations (8) to (13) differentiated at the technology's geometry.
    The mutual inductance of equation (12) depends on S and the length
    alone, so L moves with W and T through equation (11) only."""
    if length <= 0:
        raise ValueError(f"wire length must be positive, got {length}")
    w, t = tech.width, tech.thickness
    r = resistance(tech)
    ground = _ground_capacitance_derivatives(tech)
    coupling = _coupling_capacitance_derivatives(tech) if tech.coupling else (0.0, 0.0, 0.0)
    d_self = MU0_OVER_2PI * (-1.0 / (w + t) + 0.2235 / length)
    return WireDerivatives(
        resistance=(-r / w, -r / t, 0.0),
        capacitance=tuple(g + 2.0 * c for g, c in zip(ground, coupling)),
        inductance=(d_self, d_self, 0.0),
    )
