# The second computation of the Galerkin chain. Each step of jiffywire.galerkin
# is the Galerkin solution of a simple equation in z = (zW, zT, zH); here
# every such system is formed numerically by Gauss-Hermite quadrature in the
# three variables and solved, sharing no algebra with the closed forms.
import numpy as np
from numpy.polynomial.hermite_e import hermegauss

from jiffywire.delay import FIT_DECAY, FIT_EXP, FIT_ZETA

NEWTON_STEPS = 60


class SolverError(RuntimeError):
    pass


class Rule:
    """Tensor Gauss-Hermite rule for independent standard normals, with
    `points` nodes per axis; exact for polynomials of degree 2 points - 1
    in each variable."""

    def __init__(self, points, dimensions=3):
        nodes, weights = hermegauss(points)
        weights = weights / weights.sum()
        grids = np.meshgrid(*[nodes] * dimensions, indexing="ij")
        self.z = np.stack([g.ravel() for g in grids], axis=-1)
        self.weights = np.prod(np.meshgrid(*[weights] * dimensions, indexing="ij"), axis=0).ravel()
        self.basis = np.concatenate([np.ones((len(self.z), 1)), self.z], axis=1)

    def values(self, form):
        """A linear form (..., 4) at every node of the rule (..., Q)."""
        return np.asarray(form, float) @ self.basis.T

    def moments(self, values):
        """E[f Gamma_a] for a = 0..3 from values (..., Q)."""
        return (np.asarray(values, float) * self.weights) @ self.basis

    def mass(self, weight_values=None):
        """E[A Gamma_a Gamma_b] (..., 4, 4); the plain mass matrix when A = 1."""
        if weight_values is None:
            weight_values = np.ones(len(self.weights))
        scaled = np.asarray(weight_values, float)[..., None] * (self.weights[:, None] * self.basis)
        return np.einsum("...qa,qb->...ab", scaled, self.basis)

    def project(self, values):
        """The linear form X with E[(X - f) Gamma_a] = 0."""
        rhs = self.moments(values)
        return np.linalg.solve(np.broadcast_to(self.mass(), rhs.shape[:-1] + (4, 4)),
                               rhs[..., None])[..., 0]

    def solve_product(self, factor, rhs_values):
        """The linear form X with E[(A X - B) Gamma_a] = 0, for a linear form A."""
        matrix = self.mass(self.values(factor))
        rhs = self.moments(rhs_values)
        return np.linalg.solve(matrix, rhs[..., None])[..., 0]

    def solve_square(self, target, start):
        """The linear form X with E[(X X - K) Gamma_a] = 0, by Newton's method
        from `start`, within a fixed count of steps."""
        form = np.array(start, float)
        target_values = self.values(target)
        for _ in range(NEWTON_STEPS):
            values = self.values(form)
            residual = self.moments(values * values - target_values)
            step = np.linalg.solve(self.mass(2.0 * values), residual[..., None])[..., 0]
            form = form - step
            if np.all(np.abs(step) <= 1e-14 * np.abs(form[..., :1])):
                return form
        raise SolverError(f"Newton's method did not settle in {NEWTON_STEPS} steps")


def tree_sums(parent, values, path):
    """Subtree sums, or root-to-node path sums, node by node."""
    total = np.array(values, float)
    if path:
        for j in range(1, len(parent)):
            total[j] += total[parent[j]]
    else:
        for j in range(len(parent) - 1, 0, -1):
            total[parent[j]] += total[j]
    return total


def solve_moments(rule, parent, resistance, inductance, capacitance):
    """m1 and m2 forms at every ladder node, each product of two linear
    forms projected onto (1, z) by the rule as soon as it is formed, in the
    order m1 = -sum r D, m2 = sum r (sum c (-m1)) - sum l D."""
    def times(a, b):
        return rule.project(rule.values(a) * rule.values(b))

    downstream = tree_sums(parent, capacitance, path=False)
    m1 = -tree_sums(parent, times(resistance, downstream), path=True)
    weighted = tree_sums(parent, times(capacitance, -m1), path=False)
    m2 = tree_sums(parent, times(resistance, weighted) - times(inductance, downstream), path=True)
    return m1, m2


def solve_chain(rule, m1, m2, exponential_rule):
    """Every intermediate from the forms of m1 and m2 to d, each the solution
    of its Galerkin system: M2 = m1 m1, M1 M1 = K with K = M2 - m2 (the root
    met from sqrt(K0) and no variation), M1 zeta = -m1 / 2, omega_n M1 = 1,
    d2 = exp(-zeta / 0.85), d1 = 1.047 d2 + 1.39 zeta and d omega_n = d1.
    The exponential is projected with its own, finer rule."""
    m1, m2 = np.asarray(m1, float), np.asarray(m2, float)
    steps = {"m1": m1, "m2": m2}
    m1_values = rule.values(m1)
    steps["M2"] = rule.project(m1_values * m1_values)
    steps["K"] = rule.project(rule.values(steps["M2"]) - rule.values(m2))

    start = np.zeros_like(steps["K"])
    start[..., 0] = np.sqrt(steps["K"][..., 0])
    steps["M1"] = rule.solve_square(steps["K"], start)
    steps["zeta"] = rule.solve_product(steps["M1"], -0.5 * m1_values)
    steps["omega_n"] = rule.solve_product(steps["M1"], np.ones(m1_values.shape))
    steps["d2"] = exponential_rule.project(
        np.exp(-exponential_rule.values(steps["zeta"]) / FIT_DECAY))
    steps["d1"] = rule.project(FIT_EXP * rule.values(steps["d2"])
                               + FIT_ZETA * rule.values(steps["zeta"]))
    steps["d"] = rule.solve_product(steps["omega_n"], rule.values(steps["d1"]))
    return steps
