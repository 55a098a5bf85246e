import math
import os
import re
from collections import deque
from dataclasses import dataclass, field

# IEEE 1481's unit names, each with its factor to SI
UNITS = {
    "*T_UNIT": {"NS": 1e-9, "PS": 1e-12},
    "*C_UNIT": {"PF": 1e-12, "FF": 1e-15},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
# the range of each unit line in SI units, its named units with a
# multiplier of 1e-3 to 1e3
UNIT_RANGE = {"*T_UNIT": (1e-15, 1e-6), "*C_UNIT": (1e-18, 1e-9), "*R_UNIT": (1e-3, 1e6),
              "*L_UNIT": (1e-9, 1e3)}
# lets a product such as 1000 NS, 1.0000000000000002e-06 s, meet its bound
UNIT_ROUNDING = 1e-12
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
          "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER")
# every header line of IEEE 1481, once each and in this order
HEADER_ORDER = HEADER + tuple(UNITS)
# the total that *D_NET states against the sum of its *CAP lines
TOTAL_TOLERANCE = 1e-6
# IEEE 1481's hierarchy characters, one of which *DIVIDER and *DELIMITER
# each name, and its bus brackets
DELIMITERS = (".", "/", ":", "|")
BUS_PREFIXES = ("[", "{", "(", "<", ":", ".")
BUS_SUFFIXES = ("]", "}", ")", ">")
DIRECTIONS = ("I", "O", "B")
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
    of IEEE 1481, inside the line's UNIT_RANGE."""
    keyword = words[0]
    if len(words) != 3 or words[2].upper() not in UNITS[keyword]:
        raise SpefReadError(f"{path} line {number}: unit line {line.strip()!r} not read, "
                            f"{keyword} takes a positive number and one of "
                            + ", ".join(UNITS[keyword]))
    multiplier = _number(path, number, words[1])
    if multiplier <= 0:
        raise SpefReadError(f"{path} line {number}: unit line {line.strip()!r} not read, "
                            f"the multiplier {words[1]} is not positive")
    factor = multiplier * UNITS[keyword][words[2].upper()]
    low, high = UNIT_RANGE[keyword]
    if not low * (1 - UNIT_ROUNDING) <= factor <= high * (1 + UNIT_ROUNDING):
        raise SpefReadError(f"{path} line {number}: unit line {line.strip()!r} not read, "
                            f"{factor:g} in SI units is out of range, {keyword} must lie "
                            f"within {low:g} to {high:g}")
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


def _node(path, number, net, name, delimiter, lines):
    """A node of the net: a pin of its *CONN or NET:N, N a positive integer.
    `lines` keeps the line on which each node first stands."""
    prefix = net.name + delimiter
    if name in net.pins or (name.startswith(prefix)
                            and NODE_INDEX.fullmatch(name[len(prefix):])):
        lines.setdefault(name, number)
        return name
    raise SpefReadError(f"{path} line {number}: node {name} is neither a *CONN pin of net "
                        f"{net.name} nor a numbered node {prefix}N")


def _name(path, number, name, structural):
    """A net, pin or port name in which every character other than a
    letter, digit, '_' or one of `structural` is escaped by a backslash."""
    index = 0
    while index < len(name):
        character = name[index]
        if character == "\\":
            if index + 1 == len(name):
                raise SpefReadError(f"{path} line {number}: name {name} ends in a bare "
                                    "backslash")
            index += 2
            continue
        if not (character.isascii() and (character.isalnum() or character == "_")
                or character in structural):
            raise SpefReadError(f"{path} line {number}: name {name} holds {character!r} "
                                "unescaped, IEEE 1481 allows a special character in a name "
                                "only after a backslash")
        index += 1
    return name


def _id(path, number, section, text):
    if not re.fullmatch(r"[0-9]+", text) or int(text) == 0:
        raise SpefReadError(f"{path} line {number}: {section} id {text} is not a positive "
                            "integer")
    return int(text)


def read_detailed(path):
    """{net: DetailedNet} of every *D_NET. Grounded capacitors, resistors
    and inductors only; a header line missing, repeated or out of order,
    any other line, a unit out of range, a name with an unescaped special
    character, a value that is not positive, a node outside the net or cut
    off from its driver, an id that is not a positive integer, an id or
    pin used twice in a section, a coupling capacitor or an *R_NET stops
    the reader."""
    # messages name the path as given, the empty one as ''
    given = os.fspath(path)
    path = given or "''"
    try:
        with open(given, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise SpefReadError(f"{path}: cannot read: {error.strerror}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise SpefReadError(f"{path} line {line}: byte 0x{data[error.start]:02x} is not UTF-8 "
                            "text") from None

    scale, seen, nets = {}, [], {}
    divider, delimiter, bus = "/", ":", "[]"
    net, section, first, lines = None, None, {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("//", 1)[0].split()
        if not words:
            continue
        keyword = words[0]

        # header, once and ahead of every net, so that one scale holds for all
        if keyword in HEADER_ORDER:
            if nets or net is not None:
                raise SpefReadError(f"{path} line {number}: header line {keyword} after the "
                                    "first *D_NET")
            if keyword in seen:
                raise SpefReadError(f"{path} line {number}: header line {keyword} twice")
            due = HEADER_ORDER[len(seen)]
            if keyword != due:
                raise SpefReadError(f"{path} line {number}: header lacks {due} ahead of "
                                    f"{keyword}, IEEE 1481 asks for "
                                    + " ".join(HEADER_ORDER) + " once each in this order")
            seen.append(keyword)
        if keyword in UNITS:
            scale[keyword] = _unit(path, number, line, words)
            continue
        if keyword in ("*DIVIDER", "*DELIMITER"):
            if len(words) != 2 or words[1] not in DELIMITERS:
                raise SpefReadError(f"{path} line {number}: {keyword[1:].lower()} line "
                                    f"{line.strip()!r} not read, it takes one of "
                                    + " ".join(DELIMITERS))
            if keyword == "*DIVIDER":
                divider = words[1]
            else:
                delimiter = words[1]
            continue
        if keyword == "*BUS_DELIMITER":
            if (len(words) not in (2, 3) or words[1] not in BUS_PREFIXES
                    or len(words) == 3 and words[2] not in BUS_SUFFIXES):
                raise SpefReadError(f"{path} line {number}: bus delimiter line "
                                    f"{line.strip()!r} not read, it takes one of "
                                    f"{' '.join(BUS_PREFIXES)} and may add one of "
                                    + " ".join(BUS_SUFFIXES))
            bus = "".join(words[1:])
            continue
        if keyword in HEADER:
            continue

        # nets
        if keyword == "*R_NET":
            raise SpefReadError(f"{path} line {number}: *R_NET is not played back by this reader")
        if keyword == "*D_NET":
            if net is not None:
                raise SpefReadError(f"{path} line {number}: *D_NET inside net {net.name}")
            missing = [header for header in HEADER_ORDER if header not in seen]
            if missing:
                raise SpefReadError(f"{path} line {number}: header lacks " + ", ".join(missing))
            if len(words) != 3:
                raise SpefReadError(f"{path} line {number}: {line.strip()!r} not read")
            net = DetailedNet(_name(path, number, words[1], divider + bus),
                              _number(path, number, words[2]) * scale["*C_UNIT"])
            if net.name in nets:
                raise SpefReadError(f"{path} line {number}: net {net.name} twice")
            section, first, lines = None, {}, {}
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
            _check_connected(path, number, net, lines)
            nets[net.name] = net
            net, section = None, None
            continue

        if section == "*CONN" and keyword in ("*I", "*P") and len(words) >= 3:
            pin = _name(path, number, words[1], divider + delimiter + bus)
            if words[2] not in DIRECTIONS:
                raise SpefReadError(f"{path} line {number}: direction {words[2]} of pin {pin} "
                                    "is not I, O or B")
            _once(path, number, net, first, section, pin, "pin")
            net.pins[pin] = words[2]
            lines.setdefault(pin, number)
        elif section == "*CAP" and len(words) == 3:
            _once(path, number, net, first, section, _id(path, number, section, keyword), "id")
            net.capacitors.append((_node(path, number, net, words[1], delimiter, lines),
                                   _value(path, number, words[2], scale["*C_UNIT"],
                                          f"capacitance at {words[1]}")))
        elif section == "*CAP" and len(words) == 4:
            raise SpefReadError(f"{path} line {number}: coupling capacitor {words[0]} of net "
                                f"{net.name} is not played back by this reader")
        elif section in ("*RES", "*INDUC") and len(words) == 4:
            _once(path, number, net, first, section, _id(path, number, section, keyword), "id")
            unit, what = (("*R_UNIT", "resistance") if section == "*RES"
                          else ("*L_UNIT", "inductance"))
            a, b = (_node(path, number, net, word, delimiter, lines) for word in words[1:3])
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
    key = (section, name)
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


def _check_connected(path, number, net, lines):
    """Every node of the net reaches its driver, the one *CONN pin of
    direction O, through resistors and inductors; the first node cut off
    is named at the line where it first stands."""
    drivers = [pin for pin, direction in net.pins.items() if direction == "O"]
    if len(drivers) != 1:
        raise SpefReadError(f"{path} line {number}: net {net.name} has {len(drivers)} *CONN "
                            "pins of direction O" + (f" ({', '.join(drivers)})" if drivers else "")
                            + ", exactly one driver is needed")
    neighbours = {}
    for a, b, _ in net.resistors + net.inductors:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    reached, queue = {drivers[0]}, deque(drivers)
    while queue:
        for other in neighbours.get(queue.popleft(), []):
            if other not in reached:
                reached.add(other)
                queue.append(other)
    for node, line in lines.items():
        if node not in reached:
            raise SpefReadError(f"{path} line {line}: node {node} of net {net.name} has no path "
                                f"of resistors or inductors to its driver {drivers[0]}")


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
