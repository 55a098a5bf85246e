# The driving-point pi model of P. R. O'Brien and T. L. Savarino,
# "Modeling the driving-point characteristic of resistive interconnect for
# accurate delay estimation" (ICCAD 1989): the pi network whose
# admittance matches y1, y2 and y3 of Y(s) = y1 s + y2 s^2 + y3 s^3 + ...
# Names follow OpenSTA and SPEF's *C2_R1_C1: c2 at the driver, rpi, c1 at
# the far end. The moments are those of the RC tree (L = 0), because RLC
# moments give negative elements on short inductive nets.
import math
from dataclasses import dataclass, replace

import numpy as np

from jiffywire.moments import ConvergenceError, build_ladder, ladder_moments

# relative change of y2 and y3 between section counts that ends the doubling
ADMITTANCE_TOLERANCE = 1e-4


class PiModelError(ValueError):
    pass


@dataclass(frozen=True)
class PiModel:
    """c2 and c1 in F, rpi in ohm."""

    c2: float
    rpi: float
    c1: float


@dataclass(frozen=True)
class RcAdmittance:
    y1: float
    y2: float
    y3: float
    sections: int


def pi_model(y1, y2, y3):
    c1 = y2 * y2 / y3
    rpi = -y3 * y3 / y2 ** 3
    return PiModel(c2=y1 - c1, rpi=rpi, c1=c1)


def check_pi(pi, total_resistance, net):
    """Raises unless every element is finite and non-negative and rpi is no
    larger than the net's total wire resistance."""
    for name in ("c2", "rpi", "c1"):
        value = getattr(pi, name)
        if not math.isfinite(value):
            raise PiModelError(f"net {net}: pi model {name} = {value} is not finite")
        if value < 0:
            raise PiModelError(f"net {net}: pi model {name} = {value:.6g} is negative")
    if pi.rpi > total_resistance:
        raise PiModelError(f"net {net}: pi model rpi = {pi.rpi:.6g} ohm exceeds the net's "
                           f"total resistance {total_resistance:.6g} ohm")
    return pi


def total_resistance(tree, tech):
    """Sum of every piece's series resistance (ohm)."""
    return float(np.sum(build_ladder(tree, tech, 1).resistance))


def rc_admittance(tree, tech, start_sections=8, max_sections=1 << 14,
                  tolerance=ADMITTANCE_TOLERANCE, loads=None):
    """y1, y2, y3 of the tree with its inductance left out, the sections
    per piece doubled until y2 and y3 move less than `tolerance`. `loads`
    maps tree nodes to a capacitance (F) placed there."""
    sections = start_sections
    previous = None
    while sections <= max_sections:
        ladder = build_ladder(tree, tech, sections, loads)
        _, _, _, admittance = ladder_moments(replace(ladder, inductance=np.zeros(len(ladder.parent))))
        current = RcAdmittance(*(float(y) for y in admittance), sections)
        if previous is not None and all(
                abs(getattr(current, y) - getattr(previous, y)) < tolerance * abs(getattr(current, y))
                for y in ("y2", "y3")):
            return current
        previous = current
        sections *= 2
    raise ConvergenceError(f"tree '{tree.name}' at {tech.name}: RC admittance moments still "
                           f"moving at {max_sections} sections per piece")
