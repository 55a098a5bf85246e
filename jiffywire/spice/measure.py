import math
import re

PARSER_VERSION = 3

_VALUE = re.compile(r"^([a-z_][\w()]*) = (\S+)$")
_FAILURE = re.compile(r"^\s*(error|.*\bfailed!|.*\bfatal\b)", re.IGNORECASE)


class MeasureError(ValueError):
    pass


def spice_name(node):
    """Deck name of a tree node. The prefix keeps tree names apart from the
    ladder's own nodes and from names that ngspice reserves, such as gnd."""
    return f"t_{node.lower()}"


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {text} is not finite")
    return value


def _printed(output):
    """(name, text) of every 'name = value' line that ngspice's print wrote,
    in order; stops at the first error or failed measure."""
    values = []
    for line in output.splitlines():
        if _FAILURE.match(line):
            raise MeasureError(f"ngspice reported: {line.strip()}")
        found = _VALUE.match(line.strip())
        if found:
            values.append(found.groups())
    return values


def parse_step(deck, output):
    delays = {}
    wanted = {f"d_{spice_name(node)}": node for node in deck.nodes}
    for name, text in _printed(output):
        if name in wanted:
            if wanted[name] in delays:
                raise MeasureError(f"{name} printed twice")
            delays[wanted[name]] = _number(name, text)
    missing = [node for node in deck.nodes if node not in delays]
    if missing:
        raise MeasureError("no step delay for " + ", ".join(missing))
    for node, delay in delays.items():
        if delay <= 0:
            raise MeasureError(f"step delay of {node} is {delay}, not positive")
    return {"delay": delays}


AC_TARGET = 2e-3


def parse_moments(deck, output):
    """m1 = Im(H)/omega and m2 = (1 - Re(H))/omega^2 from AC points on a
    ladder of octaves. Each node takes the pair (omega, 2 omega) where
    omega |m1| is nearest AC_TARGET: lower pairs lose m2 in the solver's
    rounding, higher ones in the omega^4 terms. The pair is extrapolated to
    zero frequency, which removes the omega^2 terms."""
    points = []
    for name, text in _printed(output):
        if name == "frequency":
            points.append({"frequency": _number(name, text.split(",")[0])})
        elif name[:3] in ("vr(", "vi(") and name.endswith(")"):
            if not points:
                raise MeasureError(f"{name} printed before any frequency")
            if name in points[-1]:
                raise MeasureError(f"{name} printed twice at one frequency")
            points[-1][name] = _number(name, text)
    if len(points) < 2:
        raise MeasureError(f"expected at least two AC points, found {len(points)}")
    for low, high in zip(points, points[1:]):
        if not math.isclose(high["frequency"], 2 * low["frequency"], rel_tol=1e-9):
            raise MeasureError(f"AC points at {low['frequency']} and {high['frequency']} Hz, "
                               "expected each at twice the one before")

    m1, m2 = {}, {}
    for node in deck.nodes:
        estimates = []
        for point in points:
            real, imaginary = f"vr({spice_name(node)})", f"vi({spice_name(node)})"
            if real not in point or imaginary not in point:
                raise MeasureError(f"no AC value for {node} at {point['frequency']} Hz")
            omega = 2 * math.pi * point["frequency"]
            estimates.append((omega, point[imaginary] / omega, (1.0 - point[real]) / omega ** 2))
        pairs = [((4.0 * a[1] - b[1]) / 3.0, (4.0 * a[2] - b[2]) / 3.0, a[0])
                 for a, b in zip(estimates, estimates[1:])]
        first_m1 = pairs[0][0]
        if first_m1 == 0:
            raise MeasureError(f"m1 of {node} is zero at the lowest AC point")
        chosen = min(pairs, key=lambda pair: abs(math.log(pair[2] * abs(first_m1) / AC_TARGET)))
        m1[node], m2[node] = chosen[0], chosen[1]
    return {"m1": m1, "m2": m2}


def parse_values(deck, output):
    """Each name of deck.nodes printed exactly once, as a finite number."""
    values = {}
    wanted = set(deck.nodes)
    for name, text in _printed(output):
        if name in wanted:
            if name in values:
                raise MeasureError(f"{name} printed twice")
            values[name] = _number(name, text)
    missing = [name for name in deck.nodes if name not in values]
    if missing:
        raise MeasureError("no value for " + ", ".join(missing))
    return values


def parse(deck, output):
    if deck.kind == "values":
        return parse_values(deck, output)
    if deck.kind == "step":
        return parse_step(deck, output)
    if deck.kind == "moments":
        return parse_moments(deck, output)
    raise MeasureError(f"no parser for deck kind {deck.kind!r}")
