import math
from dataclasses import dataclass

import numpy as np

# equivalent Elmore fit of the step response, equation (21) with exp(-zeta/0.85)
FIT_EXP = 1.047
FIT_ZETA = 1.39
FIT_DECAY = 0.85


@dataclass(frozen=True)
class NodeDelay:
    """zeta, omega_n and the 50% step delay, or None outside the domain."""

    b2: float
    zeta: float | None
    omega_n: float | None
    delay: float | None

    @property
    def in_domain(self):
        return self.delay is not None


def fitted_delay(zeta, omega_n):
    """Equation (21) with exp(-zeta/0.85); numbers or arrays."""
    return (FIT_EXP * np.exp(-zeta / FIT_DECAY) + FIT_ZETA * zeta) / omega_n


def equivalent_elmore(m1, m2):
    """Two-pole match H = 1 / (1 + b1 s + b2 s^2) with b1 = -m1 and
    b2 = m1^2 - m2. A node with b2 <= 0 has no real omega_n."""
    b2 = m1 * m1 - m2
    if not b2 > 0:
        return NodeDelay(b2, None, None, None)
    root_b2 = math.sqrt(b2)
    omega_n = 1.0 / root_b2
    zeta = -m1 / (2.0 * root_b2)
    return NodeDelay(b2, zeta, omega_n, float(fitted_delay(zeta, omega_n)))


def tree_delays(moments):
    return {node: equivalent_elmore(moments.m1[node], moments.m2[node]) for node in moments.m1}
