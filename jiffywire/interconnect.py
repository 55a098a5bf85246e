# The SDF's interconnect value, from the driver pin's threshold crossing to
# each sink's, with the driver as a linear ramp behind a resistance Rd at the
# tree's root. The driving point's own b2' is Rd y2 < 0, so the pin's delay
# comes from the exact response of Rd into the net's pi model.
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from jiffywire import galerkin
from jiffywire.drivers.characterise import CharacteriseError, unit_value
from jiffywire.drivers.liberty_header import FARADS, LibertyHeaderError, read_arc_tables
from jiffywire.drivers.table import TableError, bilinear
from jiffywire.moments import ladder_moments, ladder_shape, tree_moments
from jiffywire.parasitics import per_unit_length
from jiffywire.quadrature import Rule
from jiffywire.reduce import PiModel, PiModelError, check_pi, pi_model, rc_admittance, \
    total_resistance
from jiffywire.statistics import (DELAY_POINTS, Variation, in_statistical_domain, sigma_of,
                                  statistical_ladder)

EDGES = ("rise", "fall")

# limits by count of the root finders and of the effective-load iteration
ROOT_ITERATIONS = 200
BRACKET_STEPS = 4096
BRACKET_DIVISIONS = 64
CEFF_ITERATIONS = 50
CEFF_TOLERANCE = 1e-6

# b2' within this share of m1'^2 of zero is a single pole, because
# m1'^2 - m2' of a single RC cancels to rounding
SINGLE_POLE_SHARE = 1e-9

# the slew's growth with load is read over the load times (1 - SPAN) to
# (1 + SPAN), so that the fit moves smoothly across the table's grid points
LOAD_SPAN = 0.25


class InterconnectError(ValueError):
    pass


# responses of (1 + a s) / (1 + b1 s + b2 s^2) to a ramp

@dataclass(frozen=True)
class Transfer:
    """H(s) = (1 + a s) / (1 + b1 s + b2 s^2), a, b1 in s and b2 in s^2,
    with b1 >= a >= 0 and b2 >= 0."""
    a: float
    b1: float
    b2: float

    def __post_init__(self):
        for name in ("a", "b1", "b2"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise InterconnectError(f"transfer {name} = {value!r} must be finite and not "
                                        "negative")
        if self.b2 > 0 and not self.b1 > 0:
            raise InterconnectError(f"transfer b2 = {self.b2!r} s^2 with b1 = {self.b1!r} s")
        if self.a > self.b1:
            raise InterconnectError(f"transfer zero a = {self.a!r} s lies past b1 = {self.b1!r} s")

    def respond(self, ramp, t):
        return ramp_response(self, ramp, t)


def _decays(t, b1, b2):
    """e^(-alpha t) cosh(beta t) and e^(-alpha t) sinh(beta t) / beta with
    alpha = b1 / (2 b2) and beta^2 = alpha^2 - 1 / b2, at t >= 0."""
    alpha = b1 / (2.0 * b2)
    square = alpha * alpha - 1.0 / b2
    if abs(square) * t * t < 1e-6:
        damping = math.exp(-alpha * t)
        return (damping * (1.0 + 0.5 * square * t * t),
                damping * t * (1.0 + square * t * t / 6.0))
    if square < 0:
        omega = math.sqrt(-square)
        damping = math.exp(-alpha * t)
        return damping * math.cos(omega * t), damping * math.sin(omega * t) / omega
    beta = math.sqrt(square)
    if beta * t <= 20.0:
        damping = math.exp(-alpha * t)
        return damping * math.cosh(beta * t), damping * math.sinh(beta * t) / beta
    # two real poles far apart: the slow one is taken as 1 / (b2 (alpha + beta))
    # to avoid the cancellation in alpha - beta
    slow = math.exp(-t / (b2 * (alpha + beta)))
    fast = math.exp(-(alpha + beta) * t)
    return 0.5 * (slow + fast), 0.5 * (slow - fast) / beta


def _integral(h, t):
    """G(t) with step response y = 1 + G'(t); the ramp's integral of y from
    0 to t is t - G(0) + G(t)."""
    settled = h.b1 - h.a
    if h.b2 == 0.0:
        return settled * math.exp(-t / h.b1) if h.b1 > 0 else 0.0
    cosh, sinh = _decays(t, h.b1, h.b2)
    alpha = h.b1 / (2.0 * h.b2)
    return settled * cosh + (alpha * settled - 1.0) * sinh


def step_response(h, t):
    if t <= 0:
        return 0.0
    if h.b2 == 0.0:
        return 1.0 - (1.0 - h.a / h.b1) * math.exp(-t / h.b1) if h.b1 > 0 else 1.0
    cosh, sinh = _decays(t, h.b1, h.b2)
    return 1.0 - cosh + (h.a / h.b2 - h.b1 / (2.0 * h.b2)) * sinh


def ramp_response(h, ramp, t):
    """The output at t (s) for an input that rises linearly from 0 at
    t = 0 to 1 at t = ramp (s), in closed form."""
    if ramp == 0.0:
        return step_response(h, t)
    if t <= 0:
        return 0.0
    start = _integral(h, 0.0)
    if t <= ramp:
        return (t - start + _integral(h, t)) / ramp
    return 1.0 + (_integral(h, t) - _integral(h, t - ramp)) / ramp


def _root(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-30, rtol=4e-15, maxiter=ROOT_ITERATIONS)
    except RuntimeError as error:
        raise InterconnectError(f"{what}: root finder did not settle in {ROOT_ITERATIONS} "
                                f"iterations ({error})") from None


def crossing(h, ramp, level):
    """First time (s) after the ramp's start at which the output of `h` (a
    Transfer or a Cascade) reaches `level`, a share of the swing strictly
    between 0 and 1."""
    if not 0.0 < level < 1.0:
        raise InterconnectError(f"level {level!r} must lie strictly between 0 and 1")
    if not (math.isfinite(ramp) and ramp >= 0):
        raise InterconnectError(f"ramp {ramp!r} s must be finite and not negative")
    if h.b1 == 0.0:
        return level * ramp
    step = (ramp + h.b1) / BRACKET_DIVISIONS
    before = 0.0
    for count in range(1, BRACKET_STEPS + 1):
        after = count * step
        if h.respond(ramp, after) >= level:
            return _root(lambda t: h.respond(ramp, t) - level, before, after,
                         f"crossing of {level:g}")
        before = after
    raise InterconnectError(f"output never reaches {level:g} within {BRACKET_STEPS} steps of "
                            f"{step:.4g} s")


def ramp_delay(h, ramp, level=0.5):
    """From the ramp's crossing of `level` to the output's (s)."""
    return crossing(h, ramp, level) - level * ramp


# a ramp behind a resistance into one capacitance

def lumped_crossing(ramp, tau, level):
    """Crossing of `level` by a ramp behind R into C, tau = R C; closed form
    once the ramp has ended."""
    if tau == 0.0:
        return level * ramp
    if ramp == 0.0:
        return -tau * math.log1p(-level)
    held = tau * -math.expm1(-ramp / tau) / ramp
    if level >= 1.0 - held:
        return ramp + tau * math.log(held / (1.0 - level))
    return _root(lambda t: (t + tau * math.expm1(-t / tau)) / ramp - level, 0.0, ramp,
                 f"crossing of {level:g} within the ramp")


# the driver

@dataclass(frozen=True)
class Thevenin:
    """A linear ramp of `ramp` s from 0 to 100% of the swing, starting
    `start` s after the driver's input crosses its threshold, behind
    `resistance` ohm, on the output `edge`. `threshold` is the swept share
    of the swing at which delays are read, and `load` (F) the effective
    load of the fit, None where it was set by hand."""
    resistance: float
    ramp: float
    edge: str = "rise"
    start: float = 0.0
    threshold: float = 0.5
    load: float = None

    def __post_init__(self):
        if self.edge not in EDGES:
            raise InterconnectError(f"edge {self.edge!r}: rise or fall")
        for name in ("resistance", "ramp"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not (
                    math.isfinite(value) and value >= 0):
                raise InterconnectError(f"driver {name} {value!r} must be a finite number, not "
                                        "negative")
        if not 0.0 < self.threshold < 1.0:
            raise InterconnectError(f"threshold {self.threshold!r} must lie strictly between "
                                    "0 and 1")


@dataclass(frozen=True)
class DriverArc:
    """One arc and output edge of a driver cell in the project's Liberty,
    in s and F. `transition` holds the threshold-crossing time (the table's
    value times slew_derate_from_library). Shares are of the swing swept
    by the edge."""
    cell: str
    pin: str
    when: str
    edge: str
    delay: tuple
    transition: tuple
    threshold: float
    slew_shares: tuple
    liberty: str

    def _read(self, table, input_slew, load):
        slews, loads, values = table
        try:
            return bilinear(slews, loads, values, input_slew, load)
        except TableError as error:
            raise InterconnectError(f"{self.liberty}: {self.cell} from {self.pin} {self.edge}: "
                                    f"{error} (input slew {input_slew * 1e12:.6g} ps, load "
                                    f"{load * 1e15:.6g} fF)") from None

    def delay_at(self, input_slew, load):
        return self._read(self.delay, input_slew, load)

    def slew_at(self, input_slew, load):
        return self._read(self.transition, input_slew, load)

    @property
    def loads(self):
        return self.transition[1]


def _swept(share, edge):
    return share if edge == "rise" else 1.0 - share


def driver_arc(liberty, cell, pin, edge, when=None, output=None):
    """The delay and transition tables of `cell` from input `pin` (under
    `when`) for the output `edge`, read from a Liberty file."""
    if edge not in EDGES:
        raise InterconnectError(f"edge {edge!r}: rise or fall")
    try:
        arc = read_arc_tables(liberty, cell, pin, when, output)
    except LibertyHeaderError as error:
        raise InterconnectError(str(error)) from None
    header = arc.header
    try:
        second = unit_value(header.time_unit, "s")
    except CharacteriseError as error:
        raise InterconnectError(f"{liberty}: time_unit: {error}") from None
    scale, unit = header.capacitive_load_unit
    if unit.lower() not in FARADS:
        raise InterconnectError(f"{liberty}: capacitive_load_unit {unit} is not ff or pf")
    farad = scale * FARADS[unit.lower()]

    def table(name, factor):
        found = arc.tables[name]
        return (tuple(s * second for s in found.slews), tuple(c * farad for c in found.loads),
                tuple(tuple(v * factor for v in row) for row in found.values))

    lower = getattr(header, f"slew_lower_threshold_pct_{edge}") / 100.0
    upper = getattr(header, f"slew_upper_threshold_pct_{edge}") / 100.0
    if not 0.0 < lower < upper < 1.0:
        raise InterconnectError(f"{liberty}: slew thresholds {lower:g} to {upper:g} of {edge}")
    threshold = getattr(header, f"output_threshold_pct_{edge}") / 100.0
    if not 0.0 < threshold < 1.0:
        raise InterconnectError(f"{liberty}: output threshold {threshold:g} of {edge}")
    shares = tuple(sorted((_swept(lower, edge), _swept(upper, edge))))
    return DriverArc(cell, pin, when, edge, table(f"cell_{edge}", second),
                     table(f"{edge}_transition", second * header.slew_derate_from_library),
                     _swept(threshold, edge), shares, str(liberty))


def lumped_slew(ramp, tau, shares):
    lower, upper = shares
    return lumped_crossing(ramp, tau, upper) - lumped_crossing(ramp, tau, lower)


def fit_thevenin(arc, input_slew, load):
    """The Thevenin model of `arc` at `input_slew` (s) and `load` (F). The
    resistance and the ramp are set so that, into the lumped load, the
    model gives the Liberty's transition at the load and the same growth of
    the transition from (1 - LOAD_SPAN) to (1 + LOAD_SPAN) times the load,
    held inside the table's index. The ramp's start then puts the model's
    delay on the Liberty's at the load."""
    loads = arc.loads
    where = (f"{arc.cell} from {arc.pin} {arc.edge} at {input_slew * 1e12:.6g} ps and "
             f"{load * 1e15:.6g} fF")
    if not loads[0] <= load <= loads[-1]:
        raise InterconnectError(f"{where}: load outside the Liberty's index "
                                f"{loads[0] * 1e15:g} to {loads[-1] * 1e15:g} fF")
    slew = arc.slew_at(input_slew, load)
    delay = arc.delay_at(input_slew, load)
    low = max(load * (1.0 - LOAD_SPAN), loads[0])
    high = min(load * (1.0 + LOAD_SPAN), loads[-1])
    growth = arc.slew_at(input_slew, high) - arc.slew_at(input_slew, low)
    if not slew > 0 or not growth > 0:
        raise InterconnectError(f"{where}: transition {slew * 1e12:.6g} ps growing by "
                                f"{growth * 1e12:.6g} ps from {low * 1e15:.6g} to "
                                f"{high * 1e15:.6g} fF; no Thevenin model has that")
    shares = arc.slew_shares

    def ramp_for(resistance):
        tau = resistance * load
        if lumped_slew(0.0, tau, shares) >= slew:
            return 0.0
        longest = 2.0 * slew / (shares[1] - shares[0])
        return _root(lambda ramp: lumped_slew(ramp, tau, shares) - slew, 0.0, longest,
                     f"{where}: ramp")

    def growth_error(resistance):
        ramp = ramp_for(resistance)
        return (lumped_slew(ramp, resistance * high, shares)
                - lumped_slew(ramp, resistance * low, shares) - growth)

    largest = slew / (load * math.log((1.0 - shares[0]) / (1.0 - shares[1])))
    if growth_error(largest) < 0:
        raise InterconnectError(f"{where}: the transition grows by {growth * 1e12:.6g} ps from "
                                f"{low * 1e15:.6g} to {high * 1e15:.6g} fF, faster than a "
                                "resistance into the load alone would make it")
    resistance = _root(growth_error, largest * 1e-9, largest, f"{where}: resistance")
    ramp = ramp_for(resistance)
    start = delay - lumped_crossing(ramp, resistance * load, arc.threshold)
    return Thevenin(resistance, ramp, arc.edge, start, arc.threshold, load)


def pin_transfer(resistance, pi):
    """Rd into the pi model (c2 at the pin, rpi, c1): from the source to
    the pin, (1 + s rpi c1) / (1 + s (Rd (c1 + c2) + rpi c1) + s^2 Rd c2 rpi c1)."""
    zero = pi.rpi * pi.c1
    return Transfer(zero, resistance * (pi.c1 + pi.c2) + zero, resistance * pi.c2 * zero)


def pin_delay(thevenin, pi):
    """From the ramp's threshold crossing to the pin's (s)."""
    return ramp_delay(pin_transfer(thevenin.resistance, pi), thevenin.ramp, thevenin.threshold)


def effective_driver(arc, input_slew, pi, effective="total"):
    """The Thevenin model at the net's effective load. With "total" that is
    c1 + c2 of the pi model, the wire and its pins. With "ceff" it is the
    capacitance into which the fitted model crosses its threshold when the
    pin does with the pi model behind it, fitted again at each new load
    until the load moves less than CEFF_TOLERANCE of the total. The total
    is the default because it held the pin-to-sink time of transistor-level
    runs closer on the read rule's nets."""
    total = pi.c1 + pi.c2
    if effective == "total":
        return fit_thevenin(arc, input_slew, total)
    if effective != "ceff":
        raise InterconnectError(f"effective load {effective!r}: ceff or total")
    load = total
    for _ in range(CEFF_ITERATIONS):
        thevenin = fit_thevenin(arc, input_slew, load)
        pin = crossing(pin_transfer(thevenin.resistance, pi), thevenin.ramp, thevenin.threshold)
        lumped = lambda tau: lumped_crossing(thevenin.ramp, tau, thevenin.threshold) - pin
        tau_total = thevenin.resistance * total
        if lumped(tau_total) <= 0:
            after = total
        else:
            after = _root(lumped, 0.0, tau_total, "effective load") / thevenin.resistance
        if abs(after - load) <= CEFF_TOLERANCE * total:
            return fit_thevenin(arc, input_slew, after)
        load = after
    raise InterconnectError(f"{arc.cell} from {arc.pin} {arc.edge}: effective load still moving "
                            f"after {CEFF_ITERATIONS} fits")


# sinks

def sink_moments(m1, m2, y1, y2, resistance):
    """m1' and m2' of a sink from the source behind `resistance`; m1 in s,
    m2 in s^2, y1 in F and y2 in F s."""
    return (m1 - resistance * y1,
            m2 - resistance * y1 * m1 + resistance * resistance * y1 * y1 - resistance * y2)


def sink_transfer(m1, m2):
    """The two-pole form 1 / (1 + b1 s + b2 s^2) of m1 and m2, or None
    where b2 = m1^2 - m2 is negative."""
    b1, b2 = -m1, m1 * m1 - m2
    if b2 < 0 and b2 >= -SINGLE_POLE_SHARE * m1 * m1:
        b2 = 0.0
    if not (b1 > 0 and b2 >= 0):
        return None
    return Transfer(0.0, b1, b2)


@dataclass(frozen=True)
class NetWire:
    """A net's moments at its sinks from the driving point, with each
    sink's pin capacitance at its node: m1 (s), m2 (s^2, with the
    inductance where `inductance` is set), y1 (F) and y2 (F s) of the
    driving-point admittance, and the pi model from the RC moments."""
    name: str
    sinks: tuple
    m1: dict
    m2: dict
    y1: float
    y2: float
    pi: PiModel
    sections: int
    inductance: bool


def net_wire(tree, tech, loads, inductance=True):
    """`loads` maps every sink to its pin capacitance (F)."""
    missing = [sink for sink in tree.sinks if sink not in (loads or {})]
    if missing:
        raise InterconnectError(f"tree '{tree.name}': no pin capacitance at sink "
                                + ", ".join(missing))
    for node, capacitance in loads.items():
        if not (math.isfinite(capacitance) and capacitance >= 0):
            raise InterconnectError(f"tree '{tree.name}': pin capacitance {capacitance!r} at "
                                    f"{node}")
    moments = tree_moments(tree, tech, loads=loads)
    admittance = rc_admittance(tree, tech, loads=loads)
    label = f"{tree.name}/{tech.node_nm}nm"
    try:
        pi = check_pi(pi_model(admittance.y1, admittance.y2, admittance.y3),
                      total_resistance(tree, tech), label)
    except PiModelError as error:
        raise InterconnectError(str(error)) from None
    m2 = {sink: moments.m2[sink] + (0.0 if inductance else moments.inductive[sink])
          for sink in tree.sinks}
    return NetWire(label, tuple(tree.sinks), {s: moments.m1[s] for s in tree.sinks}, m2,
                   moments.admittance[0], moments.admittance[1], pi,
                   max(moments.sections, admittance.sections), inductance)


@dataclass(frozen=True)
class SinkValue:
    """Delays in s from the ramp's threshold crossing; `value` is the sink's
    less the pin's. `b2` is the b2 (s^2) that sets the reading's domain:
    b2' with Rd at the root for "two_pole", the bare wire's for
    "pin_waveform". Outside it neither the sink's delay nor the value is
    given, and `reason` says why."""
    sink: str
    b2: float
    delay: float | None
    pin: float
    value: float | None
    reason: str = ""

    @property
    def in_domain(self):
        return self.value is not None


# the two-pole form of the sink's moments with Rd at the root, and the pin's
# waveform through the bare wire's two-pole form
READINGS = ("two_pole", "pin_waveform")


def _sink_delay(reading, m1, m2, y1, y2, pin_h, thevenin):
    """(b2, delay or None) of one sink under a reading."""
    if reading == "two_pole":
        m1, m2 = sink_moments(m1, m2, y1, y2, thevenin.resistance)
    transfer = sink_transfer(m1, m2)
    if transfer is None:
        return m1 * m1 - m2, None
    if reading == "pin_waveform":
        transfer = Cascade(pin_h, transfer)
    return m1 * m1 - m2, ramp_delay(transfer, thevenin.ramp, thevenin.threshold)


def interconnect_values(wire, thevenin, reading="two_pole"):
    """{sink: SinkValue} of a NetWire driven by a Thevenin model."""
    if reading not in READINGS:
        raise InterconnectError(f"reading {reading!r}: " + " or ".join(READINGS))
    pin_h = pin_transfer(thevenin.resistance, wire.pi)
    pin = ramp_delay(pin_h, thevenin.ramp, thevenin.threshold)
    values = {}
    for sink in wire.sinks:
        b2, delay = _sink_delay(reading, wire.m1[sink], wire.m2[sink], wire.y1, wire.y2, pin_h,
                                thevenin)
        if delay is None:
            name = "b2'" if reading == "two_pole" else "the bare wire's b2"
            values[sink] = SinkValue(sink, b2, None, pin, None,
                                     f"outside the domain: {name} = {b2:.4g} s^2 with "
                                     f"{thevenin.resistance:g} ohm at the root")
        else:
            values[sink] = SinkValue(sink, b2, delay, pin, delay - pin)
    return values


# the pin's waveform through the bare wire

class Cascade:
    """The pin's transfer followed by a sink's two-pole form without Rd,
    (1 + a s) / ((1 + b1 s + b2 s^2) (1 + c1 s + c2 s^2)), whose ramp
    response is taken by partial fractions over its distinct poles."""

    def __init__(self, pin, sink):
        numerator = np.array([1.0, pin.a])
        denominator = np.polynomial.polynomial.polymul([1.0, pin.b1, pin.b2],
                                                       [1.0, sink.b1, sink.b2])
        denominator = np.trim_zeros(denominator, "b")
        poles = np.roots(denominator[::-1])
        apart = np.where(np.eye(len(poles), dtype=bool), np.inf,
                         np.abs(poles[:, None] - poles[None, :]))
        if len(poles) > 1 and apart.min() < 1e-6 * np.abs(poles).max():
            raise InterconnectError("the pin's and the sink's poles coincide, so the cascade "
                                    "has no partial fractions")
        slope = np.polynomial.polynomial.polyder(denominator)
        residues = (np.polynomial.polynomial.polyval(poles, numerator)
                    / (poles * np.polynomial.polynomial.polyval(poles, slope)))
        self.poles, self.residues = poles, residues
        self.b1 = pin.b1 + sink.b1

    def _integral(self, t):
        if t <= 0:
            return 0.0
        return float(np.real(t + np.sum(self.residues / self.poles
                                        * np.expm1(self.poles * t))))

    def respond(self, ramp, t):
        if ramp == 0.0:
            if t <= 0:
                return 0.0
            return float(np.real(1.0 + np.sum(self.residues * np.exp(self.poles * t))))
        return (self._integral(t) - self._integral(t - ramp)) / ramp


# the spread

@dataclass(frozen=True)
class SinkStatistics:
    """The interconnect value of one sink as a linear form (v0, vW, vT, vH)
    in s per unit z: `value` by the quadrature projection of the model's
    own value (the reading of record), `slope` from central differences
    at z = -1 and +1 on each axis beside it. `k` is the Galerkin form of
    K' = M2' - m2' with Rd at the root, which sets the statistical
    domain. Neither figure is given outside it."""
    sink: str
    b2: float
    k: tuple
    value: tuple | None
    slope: tuple | None
    reason: str = ""

    @property
    def in_domain(self):
        return self.value is not None

    @property
    def mean(self):
        return None if self.value is None else self.value[0]

    @property
    def sigma(self):
        return None if self.value is None else sigma_of(self.value)


def _pin_or_none(thevenin, y1, y2, y3, resistance_total):
    pi = pi_model(y1, y2, y3)
    if not all(math.isfinite(v) and v >= 0 for v in (pi.c2, pi.rpi, pi.c1)):
        return None
    if pi.rpi > resistance_total:
        return None
    return pin_transfer(thevenin.resistance, pi)


def _values_at(tree, tech, loads, thevenin, reading, variation, z, sections, inductance):
    """The interconnect value of every sink at each point z (3 rows: zW, zT
    and zH) at the exact geometry there, (sinks, points); NaN where b2' < 0
    or the pi model fails its check."""
    z = np.asarray(z, float)
    shape = ladder_shape(tree, tech, sections)
    wires = [per_unit_length(variation.at(g, z), length) for g, length in shape.pieces]
    size = z.shape[1:]

    def column(name):
        return np.array([np.broadcast_to(getattr(w, name), size) for w in wires])

    ladder = shape.ladder(column("resistance"), column("inductance"), column("capacitance"))
    for node, capacitance in loads.items():
        ladder.capacitance[shape.tree_index[node]] += capacitance
    resistance_total = ladder.resistance.sum(axis=0)
    rc = replace(ladder, inductance=np.zeros_like(ladder.inductance))
    m1, m2, _, (y1, y2, _) = ladder_moments(ladder if inductance else rc)
    _, _, _, (_, _, y3) = ladder_moments(rc)
    index = [shape.tree_index[s] for s in tree.sinks]

    values = np.full((len(index), z.shape[1]), np.nan)
    for point in range(z.shape[1]):
        pin_h = _pin_or_none(thevenin, y1[point], y2[point], y3[point], resistance_total[point])
        if pin_h is None:
            continue
        pin = ramp_delay(pin_h, thevenin.ramp, thevenin.threshold)
        for row, node in enumerate(index):
            _, delay = _sink_delay(reading, m1[node, point], m2[node, point], y1[point],
                                   y2[point], pin_h, thevenin)
            if delay is not None:
                values[row, point] = delay - pin
    return values


def _k_forms(tree, tech, loads, resistance, variation, sections, inductance):
    """Galerkin forms of K' = M2' - m2' at every sink with Rd at the root,
    from the derivative linear forms of R, L and C."""
    shape = ladder_shape(tree, tech, sections)
    ladder = statistical_ladder(shape, variation, "derivative")
    for node, capacitance in loads.items():
        ladder.capacitance[shape.tree_index[node], 0] += capacitance
    if not inductance:
        ladder = replace(ladder, inductance=np.zeros_like(ladder.inductance))
    m1, m2, _, (y1, y2, _) = ladder_moments(ladder, product=galerkin.product)
    index = [shape.tree_index[s] for s in tree.sinks]
    m1, m2 = m1[index], m2[index]
    first = m1 - resistance * y1
    second = (m2 - resistance * galerkin.product(np.broadcast_to(y1, m1.shape), m1)
              + resistance ** 2 * galerkin.square(np.broadcast_to(y1, m1.shape))
              - resistance * y2)
    return galerkin.square(first) - second


def interconnect_statistics(tree, tech, loads, thevenin, variation=Variation(),
                            reading="two_pole", points=DELAY_POINTS, inductance=True):
    """SinkStatistics of every sink. The Thevenin model is held at its
    nominal fit over the variation, because the interconnect value carries
    the wire's spread and not the driver's. The statistical domain is that
    of the reading's own b2: with Rd at the root for "two_pole", the bare
    wire's for "pin_waveform"."""
    wire = net_wire(tree, tech, loads, inductance)
    nominal = interconnect_values(wire, thevenin, reading)
    rule = Rule(points)
    resistance = thevenin.resistance if reading == "two_pole" else 0.0
    with np.errstate(invalid="ignore", divide="ignore", over="ignore"):
        projected = rule.project(_values_at(tree, tech, loads, thevenin, reading, variation,
                                            rule.z.T, wire.sections, inductance))
        steps = np.array([[sign if axis == j else 0.0 for j in range(3)]
                          for axis in range(3) for sign in (-1.0, 1.0)]).T
        stepped = _values_at(tree, tech, loads, thevenin, reading, variation, steps,
                             wire.sections, inductance)
        k_forms = _k_forms(tree, tech, loads, resistance, variation, wire.sections, inductance)

    found = {}
    for row, sink in enumerate(wire.sinks):
        b2 = nominal[sink].b2
        k = tuple(float(x) for x in k_forms[row])
        value = projected[row]
        slope = (stepped[row, 1::2] - stepped[row, 0::2]) / 2.0
        reason = ""
        if not nominal[sink].in_domain:
            reason = nominal[sink].reason
        elif not in_statistical_domain(b2, k_forms[row]):
            reason = (f"outside the statistical domain with {resistance:g} ohm at the root: "
                      f"K' = {k[0]:.4g} s^2 with sqrt(sum Kj^2) = "
                      f"{sigma_of(k_forms[row]):.4g} s^2")
        elif not (np.all(np.isfinite(value)) and np.all(np.isfinite(slope))):
            reason = "b2' < 0 or the pi model fails at some point of the quadrature rule"
        if reason:
            found[sink] = SinkStatistics(sink, b2, k, None, None, reason)
        else:
            found[sink] = SinkStatistics(
                sink, b2, k, tuple(float(x) for x in value),
                (nominal[sink].value,) + tuple(float(x) for x in slope))
    return found
