import math
from dataclasses import dataclass, field
from pathlib import Path

UNITS = {
    "*T_UNIT": {"S": 1.0, "NS": 1e-9, "PS": 1e-12},
    "*C_UNIT": {"F": 1.0, "PF": 1e-12, "FF": 1e-15},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
          "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER")
# the total that *D_NET states against the sum of its *CAP lines
TOTAL_TOLERANCE = 1e-6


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


def read_detailed(path):
    """{net: DetailedNet} of every *D_NET. Grounded capacitors, resistors
    and inductors only; any other line, a missing unit, a coupling
    capacitor or an *R_NET stops the reader."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpefReadError(f"{path}: cannot read: {error.strerror}") from None

    scale, seen, nets = {}, set(), {}
    net, section = None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("//", 1)[0].split()
        if not words:
            continue
        keyword = words[0]

        # header
        if net is None and keyword in UNITS:
            if len(words) != 3 or words[2].upper() not in UNITS[keyword]:
                raise SpefReadError(f"{path} line {number}: unit line {line.strip()!r} not read")
            scale[keyword] = _number(path, number, words[1]) * UNITS[keyword][words[2].upper()]
            continue
        if net is None and keyword in HEADER:
            seen.add(keyword)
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
            section = None
            continue
        if net is None:
            raise SpefReadError(f"{path} line {number}: {line.strip()!r} not read")
        if keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
            section = keyword
            continue
        if keyword == "*END":
            _check_total(path, number, net)
            nets[net.name] = net
            net, section = None, None
            continue

        if section == "*CONN" and keyword in ("*I", "*P") and len(words) >= 3:
            net.pins[words[1]] = words[2]
        elif section == "*CAP" and len(words) == 3:
            net.capacitors.append((words[1], _number(path, number, words[2]) * scale["*C_UNIT"]))
        elif section == "*CAP" and len(words) == 4:
            raise SpefReadError(f"{path} line {number}: coupling capacitor {words[0]} of net "
                                f"{net.name} is not played back by this reader")
        elif section in ("*RES", "*INDUC") and len(words) == 4:
            unit = "*R_UNIT" if section == "*RES" else "*L_UNIT"
            value = _number(path, number, words[3]) * scale[unit]
            (net.resistors if section == "*RES" else net.inductors).append(
                (words[1], words[2], value))
        else:
            raise SpefReadError(f"{path} line {number}: {line.strip()!r} not read")

    if net is not None:
        raise SpefReadError(f"{path}: net {net.name} has no *END")
    if not nets:
        raise SpefReadError(f"{path}: no *D_NET")
    return nets


def _check_total(path, number, net):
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
