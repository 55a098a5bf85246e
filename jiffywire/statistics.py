import math
from dataclasses import dataclass, replace
from numbers import Real

import numpy as np

from jiffywire import galerkin
from jiffywire.delay import fitted_delay
from jiffywire.moments import ConvergenceError, ladder_moments, ladder_shape, tree_moments
from jiffywire.parasitics import derivatives, per_unit_length
from jiffywire.quadrature import Rule, solve_chain, solve_moments

VARIABLES = ("W", "T", "H")
_FIELDS = ("width", "thickness", "dielectric_height")

# linear forms of R, C and L in z: derivatives at the nominal point are the
# reading of record (equation (15)); the Gauss-Hermite projection is printed
# beside it
LINEAR_FORMS = ("derivative", "projection")

# nodes per axis of the projection of R, C and L, and of the model's own
# delay; both rules settle to 1e-9 at the bundled nodes (tests/test_statistics.py)
FORM_POINTS = 10
DELAY_POINTS = 7

# sqrt(sum Kj^2) <= K0 / k bounds the statistical domain; k comes from the
# sweep in doc/reports/statistical_domain.txt
DOMAIN_K = 4.0


class VariationError(ValueError):
    pass


@dataclass(frozen=True)
class Variation:
    """3 sigma of W, T and H as fractions of their nominal values. The edge
    spacing S stays nominal, as equation (15) has no spacing term."""

    three_sigma: tuple = (0.3, 0.3, 0.3)

    def __post_init__(self):
        values = self.three_sigma
        if isinstance(values, (str, bytes)) or not hasattr(values, "__len__") or len(values) != 3:
            raise VariationError(f"variation must give 3 sigma of W, T and H, got {values!r}")
        for name, value in zip(VARIABLES, values):
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise VariationError(f"3 sigma of {name} must be a number, got {value!r}")
            if not 0.0 <= value < 1.0:
                raise VariationError(f"3 sigma of {name} must lie in [0, 1) of nominal, "
                                     f"got {value!r}")
        object.__setattr__(self, "three_sigma", tuple(float(v) for v in values))

    def sigmas(self, geometry):
        return tuple(f / 3.0 * getattr(geometry, field)
                     for f, field in zip(self.three_sigma, _FIELDS))

    def at(self, geometry, z):
        """The geometry at z = (zW, zT, zH); z may hold arrays of points."""
        sigmas = self.sigmas(geometry)
        changes = {field: getattr(geometry, field) + sigma * np.asarray(value, float)
                   for field, sigma, value in zip(_FIELDS, sigmas, z)}
        return replace(geometry, **changes)


def parse_variation(text):
    """'30,30,30' (3 sigma of W, T and H in percent of nominal)."""
    parts = text.split(",")
    try:
        values = tuple(float(p) / 100.0 for p in parts)
    except ValueError:
        raise VariationError(f"variation {text!r}: three numbers in percent, as 30,30,30, "
                             "are needed") from None
    if len(values) != 3:
        raise VariationError(f"variation {text!r}: three numbers in percent, as 30,30,30, "
                             "are needed")
    return Variation(values)


def piece_forms(geometry, length, variation, reading="derivative"):
    """Linear forms (X0, XW, XT, XH) of R, L and C per unit length, rows in
    that order, per unit of each z_j."""
    if reading == "derivative":
        wire = per_unit_length(geometry, length)
        slopes = derivatives(geometry, length)
        sigmas = np.array(variation.sigmas(geometry))
        return np.array([
            [wire.resistance, *(np.array(slopes.resistance) * sigmas)],
            [wire.inductance, *(np.array(slopes.inductance) * sigmas)],
            [wire.capacitance, *(np.array(slopes.capacitance) * sigmas)],
        ])
    if reading == "projection":
        rule = _rule(FORM_POINTS)
        wire = per_unit_length(variation.at(geometry, rule.z.T), length)
        values = [np.broadcast_to(v, rule.weights.shape)
                  for v in (wire.resistance, wire.inductance, wire.capacitance)]
        return rule.project(np.array(values))
    raise VariationError(f"unknown linear forms {reading!r}: known are " + ", ".join(LINEAR_FORMS))


_RULES = {}


def _rule(points):
    if points not in _RULES:
        _RULES[points] = Rule(points)
    return _RULES[points]


def statistical_ladder(shape, variation, reading):
    forms = np.array([piece_forms(g, length, variation, reading) for g, length in shape.pieces])
    return shape.ladder(forms[:, 0], forms[:, 1], forms[:, 2])


def form_moments(tree, tech, variation, reading, sections):
    """Linear forms of m1 and m2 (equation (20)) at every tree node, carried
    through the same two passes as the nominal moments."""
    shape = ladder_shape(tree, tech, sections)
    ladder = statistical_ladder(shape, variation, reading)
    m1, m2, _, _ = ladder_moments(ladder, product=galerkin.product)
    nodes = tree.nodes()
    index = [shape.tree_index[n] for n in nodes]
    return nodes, m1[index], m2[index], ladder


def settled_form_moments(tree, tech, variation, reading, sections, max_sections=1 << 16,
                         tolerance=1e-4):
    """Form moments at the nominal section count, doubled further until
    every coefficient of m1 moves less than `tolerance` of m10 and every
    coefficient of K = M2 - m2 less than `tolerance` of m10^2 against half
    as many sections."""
    _, m1_half, m2_half, _ = form_moments(tree, tech, variation, reading, max(1, sections // 2))
    while sections <= max_sections:
        nodes, m1, m2, ladder = form_moments(tree, tech, variation, reading, sections)
        scale = np.abs(m1[:, :1])
        k_now = galerkin.square(m1) - m2
        k_half = galerkin.square(m1_half) - m2_half
        if (np.all(np.abs(m1 - m1_half) < tolerance * scale)
                and np.all(np.abs(k_now - k_half) < tolerance * scale ** 2)):
            return nodes, m1, m2, sections, ladder
        m1_half, m2_half = m1, m2
        sections *= 2
    raise ConvergenceError(f"tree '{tree.name}' at {tech.name}: linear forms of the moments "
                           f"still moving at {max_sections} sections per piece")


def model_delays(tree, tech, variation, z, sections):
    """The equivalent-Elmore delay of every tree node at the exact geometry
    of each point z (an array of 3 rows, zW, zT and zH), as (nodes, points);
    NaN where b2 <= 0."""
    z = np.asarray(z, float)
    shape = ladder_shape(tree, tech, sections)
    wires = [per_unit_length(variation.at(g, z), length) for g, length in shape.pieces]
    size = z.shape[1:]

    def column(name):
        return np.array([np.broadcast_to(getattr(w, name), size) for w in wires])

    ladder = shape.ladder(column("resistance"), column("inductance"), column("capacitance"))
    m1, m2, _, _ = ladder_moments(ladder)
    index = [shape.tree_index[n] for n in tree.nodes()]
    m1, m2 = m1[index], m2[index]
    b2 = m1 * m1 - m2
    with np.errstate(invalid="ignore", divide="ignore"):
        root_b2 = np.sqrt(b2)
        delay = fitted_delay(-m1 / (2.0 * root_b2), 1.0 / root_b2)
    delay[~(b2 > 0)] = np.nan
    return delay


def model_delay_projection(tree, tech, variation, sections, points=DELAY_POINTS):
    """The non-intrusive projection of the model's own delay onto (1, z):
    the equivalent-Elmore delay at the exact geometry of every node of a
    Gauss-Hermite rule, projected. NaN rows where some rule node has b2 <= 0."""
    rule = _rule(points)
    delay = model_delays(tree, tech, variation, rule.z.T, sections)
    delay[~np.all(np.isfinite(delay), axis=1)] = np.nan
    return rule.project(delay)


@dataclass(frozen=True)
class NodeStatistics:
    """d = d00 + sum d0j zj of one node under the reading in use, the other
    reading of the linear forms and the non-intrusive projection of the
    model's delay beside it; no figures outside the statistical domain."""

    tree: str
    node_nm: int
    node: str
    b2: float
    k: tuple
    reading: str
    d: tuple | None
    other: tuple | None
    quadrature: tuple | None

    @property
    def label(self):
        return f"{self.tree}/{self.node_nm}nm/{self.node}"

    @property
    def k_norm(self):
        return sigma_of(self.k)

    @property
    def k_ratio(self):
        """sqrt(sum Kj^2) / K0, infinite where K0 <= 0."""
        return float(galerkin.domain_ratio(self.k))

    @property
    def in_nominal_domain(self):
        return self.b2 > 0

    @property
    def in_domain(self):
        return self.d is not None

    @property
    def mean(self):
        return None if self.d is None else self.d[0]

    @property
    def sigma(self):
        return None if self.d is None else sigma_of(self.d)

    def departure_pct(self):
        """(mean %, sigma %) of the Galerkin figures from the non-intrusive
        projection, or None where either is missing."""
        if self.d is None or self.quadrature is None:
            return None
        return (100.0 * (self.d[0] / self.quadrature[0] - 1.0),
                100.0 * (self.sigma / sigma_of(self.quadrature) - 1.0))


def sigma_of(form):
    """Root sum of squares of the coefficients in z, equation (35)."""
    return float(galerkin.mean_and_sigma(form)[1])


def in_statistical_domain(b2, k_form, k=None):
    """The nominal domain (b2 > 0) and K0 > 0 with sqrt(sum Kj^2) <= K0 / k."""
    k = DOMAIN_K if k is None else k
    k0 = k_form[0]
    return bool(b2 > 0 and k0 > 0 and sigma_of(k_form) <= k0 / k)


def _figures(d_form, keep):
    return tuple(float(x) for x in d_form) if keep and np.all(np.isfinite(d_form)) else None


@dataclass(frozen=True)
class TreeStatistics:
    nodes: list
    steps: dict
    sections: int
    ladder: object


def tree_statistics(tree, tech, variation=Variation(), reading="derivative", quadrature=True):
    """NodeStatistics of every node of a tree at one technology under the
    chosen reading of the linear forms, and the chain's intermediates."""
    if reading not in LINEAR_FORMS:
        raise VariationError(f"unknown linear forms {reading!r}: known are "
                             + ", ".join(LINEAR_FORMS))
    other = "projection" if reading == "derivative" else "derivative"
    nominal = tree_moments(tree, tech)
    nodes, m1, m2, sections, ladder = settled_form_moments(tree, tech, variation, reading,
                                                           nominal.sections)
    _, m1_other, m2_other, _ = form_moments(tree, tech, variation, other, sections)
    with np.errstate(invalid="ignore", divide="ignore", over="ignore"):
        steps = galerkin.chain(m1, m2)
        steps_other = galerkin.chain(m1_other, m2_other)
    projected = (model_delay_projection(tree, tech, variation, sections) if quadrature
                 else np.full((len(nodes), 4), np.nan))

    results = []
    for i, node in enumerate(nodes):
        b2 = nominal.b2(node)
        inside = in_statistical_domain(b2, steps["K"][i])
        results.append(NodeStatistics(
            tree=tree.name, node_nm=tech.node_nm, node=node, b2=b2,
            k=tuple(float(x) for x in steps["K"][i]), reading=reading,
            d=_figures(steps["d"][i], inside),
            other=_figures(steps_other["d"][i],
                           inside and in_statistical_domain(b2, steps_other["K"][i])),
            quadrature=_figures(projected[i], inside and quadrature)))
    return results, TreeStatistics(nodes, steps, sections, ladder)


# rules of the second computation: 3 nodes per axis make every product of
# four linear forms exact; the exponential needs more
SOLVER_POINTS = 3
EXPONENTIAL_POINTS = 12
CHAIN_STEPS = ("m1", "m2", "M2", "K", "M1", "zeta", "omega_n", "d2", "d1", "d")


def relative_disagreement(first, second):
    """Largest |a - b| / max(|a|, |b|) over the coefficients, 0 where both are 0."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    scale = np.maximum(np.abs(first), np.abs(second))
    with np.errstate(invalid="ignore", divide="ignore"):
        ratio = np.where(scale > 0, np.abs(first - second) / scale, 0.0)
    return ratio.max(axis=-1)


def second_computation(tree, statistics, results):
    """Disagreement of the closed forms with the numerical Galerkin solver,
    per step, at every node in the statistical domain: {step: array}."""
    inside = [i for i, r in enumerate(results) if r.in_domain]
    ladder = statistics.ladder
    rule = _rule(SOLVER_POINTS)
    m1, m2 = solve_moments(rule, ladder.parent, ladder.resistance, ladder.inductance,
                           ladder.capacitance)
    index = [ladder.tree_index[statistics.nodes[i]] for i in inside]
    solved = solve_chain(rule, m1[index], m2[index], _rule(EXPONENTIAL_POINTS))
    return {step: relative_disagreement(statistics.steps[step][inside], solved[step])
            for step in CHAIN_STEPS}


def worst(items, index):
    """The (figures, label) item whose figures[index] is largest in size;
    the first met wins a tie. None for no items."""
    best = None
    for item in items:
        if best is None or abs(item[0][index]) > abs(best[0][index]):
            best = item
    return best
