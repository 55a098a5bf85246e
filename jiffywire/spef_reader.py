import math
import re
from dataclasses import dataclass, field
from pathlib import Path

# IEEE 1481's unit names, each with its factor to SI
UNITS = {
    "*T_UNIT": {"NS": 1e-9, "PS": 1e-12},
    "*C_UNIT": {"PF": 1e-12, "FF": 1e-15},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
          "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER")
# the total that *D_NET states against the sum of its *CAP lines
TOTAL_TOLERANCE = 1e-6
# IEEE 1481's hierarchy characters, one of which *DELIMITER names
DELIMITERS = (".", "/", ":", "|")
# the index of an internal node NET:N, a positive integer without leading zeros
NODE_INDEX = re.compile(r"[1-9][0-9]*")


class SpefReadError(ValueError):
    pass


@dataclass
class DetailedNet:
    """Elements in SI units: (node, F), (node, node, ohm), (node, node, H)."""

    name: str
    total: float
    pins: dict = field(default_factory=dict)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    inductors: list = field(default_factory=list)


def _number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise SpefReadError(f"{path} line {number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpefReadError(f"{path} line {number}: {text!r} is not finite")
    return value


def _unit(path, number, line, words):
    """Factor to SI of a unit line: a positive multiplier and a unit name
    of IEEE 1481."""
    keyword = words[0]
    if len(words) != 3 or words[2].upper() not in UNITS[keyword]:
        raise SpefReadError(f"{path} line {number}: unit line {line.strip()!r} not read, "
                            f"{keyword} takes a positive number and one of "
                            + ", ".join(UNITS[keyword]))
    multiplier = _number(path, number, words[1])
    factor = multiplier * UNITS[keyword][words[2].upper()]
    if not 0 < factor < math.inf:
        raise SpefReadError(f"{path} line {number}: unit line {line.strip()!r} not read, "
                            f"the multiplier {words[1]} is "
                            + ("not positive" if multiplier <= 0 else "out of range"))
    return factor


def _value(path, number, text, factor, what):
    """Element value in SI units, finite and positive."""
    value = _number(path, number, text)
    # A zero element is refused like a negative one: the writer never emits
    # one, a zero resistance or inductance would join two nodes into one,
    # and a zero capacitance can only come from a damaged file.
    if value <= 0:
        raise SpefReadError(f"{path} line {number}: {what} = {text} is "
                            + ("zero" if value == 0 else "negative"))
    if not 0 < value * factor < math.inf:
        raise SpefReadError(f"{path} line {number}: {what} = {text} is out of range "
                            f"in SI units ({value * factor!r})")
    return value * factor


def _node(path, number, net, name, delimiter):
    """A node of the net: a pin of its *CONN or NET:N, N a positive integer."""
    prefix = net.name + delimiter
    if name in net.pins or (name.startswith(prefix)
                            and NODE_INDEX.fullmatch(name[len(prefix):])):
        return name
    raise SpefReadError(f"{path} line {number}: node {name} is neither a *CONN pin of net "
                        f"{net.name} nor a numbered node {prefix}N")


def read_detailed(path):
    """{net: DetailedNet} of every *D_NET. Grounded capacitors, resistors
    and inductors only; any other line, a missing or non-standard unit, a
    value that is not positive, a node outside the net, an id or pin used
    twice in a section, a coupling capacitor or an *R_NET stops the
    reader."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpefReadError(f"{path}: cannot read: {error.strerror}") from None

    scale, seen, nets, delimiter = {}, set(), {}, ":"
    net, section, first = None, None, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("//", 1)[0].split()
        if not words:
            continue
        keyword = words[0]

        # header, once and ahead of every net, so that one scale holds for all
        if keyword in UNITS or keyword in HEADER:
            if nets or net is not None:
                raise SpefReadError(f"{path} line {number}: header line {keyword} after the "
                                    "first *D_NET")
            if keyword in seen:
                raise SpefReadError(f"{path} line {number}: header line {keyword} twice")
            seen.add(keyword)
        if keyword in UNITS:
            scale[keyword] = _unit(path, number, line, words)
            continue
        if keyword == "*DELIMITER":
            if len(words) != 2 or words[1] not in DELIMITERS:
                raise SpefReadError(f"{path} line {number}: delimiter line {line.strip()!r} "
                                    f"not read, it takes one of {' '.join(DELIMITERS)}")
            delimiter = words[1]
            continue
        if keyword in HEADER:
            continue

        # nets
        if keyword == "*R_NET":
            raise SpefReadError(f"{path} line {number}: *R_NET is not played back by this reader")
        if keyword == "*D_NET":
            if net is not None:
                raise SpefReadError(f"{path} line {number}: *D_NET inside net {net.name}")
            missing = [unit for unit in UNITS if unit not in scale]
            if missing or "*SPEF" not in seen:
                raise SpefReadError(f"{path} line {number}: header lacks "
                                    + ", ".join(missing or ["*SPEF"]))
            if len(words) != 3:
                raise SpefReadError(f"{path} line {number}: {line.strip()!r} not read")
            net = DetailedNet(words[1], _number(path, number, words[2]) * scale["*C_UNIT"])
            if net.name in nets:
                raise SpefReadError(f"{path} line {number}: net {net.name} twice")
            section, first = None, {}
            continue
        if net is None:
            raise SpefReadError(f"{path} line {number}: {line.strip()!r} not read")
        if keyword == "*CONN" and section is not None:
            raise SpefReadError(f"{path} line {number}: *CONN of net {net.name} after "
                                f"{section}, it must be the net's first section")
        if keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
            section = keyword
            continue
        if keyword == "*END":
            _check_total(path, number, net)
            nets[net.name] = net
            net, section = None, None
            continue

        if section == "*CONN" and keyword in ("*I", "*P") and len(words) >= 3:
            _once(path, number, net, first, section, words[1], "pin")
            net.pins[words[1]] = words[2]
        elif section == "*CAP" and len(words) == 3:
            _once(path, number, net, first, section, keyword, "id")
            net.capacitors.append((_node(path, number, net, words[1], delimiter),
                                   _value(path, number, words[2], scale["*C_UNIT"],
                                          f"capacitance at {words[1]}")))
        elif section == "*CAP" and len(words) == 4:
            raise SpefReadError(f"{path} line {number}: coupling capacitor {words[0]} of net "
                                f"{net.name} is not played back by this reader")
        elif section in ("*RES", "*INDUC") and len(words) == 4:
            _once(path, number, net, first, section, keyword, "id")
            unit, what = (("*R_UNIT", "resistance") if section == "*RES"
                          else ("*L_UNIT", "inductance"))
            a, b = (_node(path, number, net, word, delimiter) for word in words[1:3])
            if a == b:
                raise SpefReadError(f"{path} line {number}: {what} from node {a} to itself")
            value = _value(path, number, words[3], scale[unit], f"{what} {a} {b}")
            (net.resistors if section == "*RES" else net.inductors).append((a, b, value))
        else:
            raise SpefReadError(f"{path} line {number}: {line.strip()!r} not read")

    if net is not None:
        raise SpefReadError(f"{path}: net {net.name} has no *END")
    if not nets:
        raise SpefReadError(f"{path}: no *D_NET")
    return nets


def _once(path, number, net, first, section, name, what):
    """Records the first line of a pin or an element id in its section of
    the net; an id is a number, so 01 and 1 are one id."""
    numeric = what == "id" and re.fullmatch(r"[0-9]+", name)
    key = (section, int(name) if numeric else name)
    if key in first:
        raise SpefReadError(f"{path} line {number}: {section} {what} {name} of net {net.name} "
                            f"already on line {first[key]}")
    first[key] = number


def _check_total(path, number, net):
    if not net.capacitors or not net.resistors:
        raise SpefReadError(f"{path} line {number}: net {net.name} has no "
                            + ("*CAP" if not net.capacitors else "*RES") + " line")
    total = sum(c for _, c in net.capacitors)
    if abs(total - net.total) > TOTAL_TOLERANCE * max(abs(net.total), abs(total)):
        raise SpefReadError(f"{path} line {number}: net {net.name} states {net.total:.6g} F in "
                            f"all, its *CAP lines sum to {total:.6g} F")


def spice_elements(net, nodes):
    """SPICE lines of one net. `nodes` names the deck node of each pin;
    every other SPEF node becomes a node of its own, and a node the
    elements never reach stops the reader."""
    names = dict(nodes)

    def node(name):
        if name not in names:
            names[name] = f"p{len(names)}"
        return names[name]

    lines = [f"c{k} {node(a)} 0 {c!r}" for k, (a, c) in enumerate(net.capacitors, 1)]
    lines += [f"r{k} {node(a)} {node(b)} {r!r}" for k, (a, b, r) in enumerate(net.resistors, 1)]
    lines += [f"l{k} {node(a)} {node(b)} {l!r}" for k, (a, b, l) in enumerate(net.inductors, 1)]
    unknown = sorted(set(nodes) - {a for a, _ in net.capacitors}
                     - {x for a, b, _ in net.resistors + net.inductors for x in (a, b)})
    if unknown:
        raise SpefReadError(f"net {net.name}: pins {', '.join(unknown)} meet no element")
    return lines
