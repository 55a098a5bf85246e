import math

from jiffywire.writers.netlist import quoted, spef_name

# SPEF units, and the factor from SI to each
T_UNIT, C_UNIT, R_UNIT, L_UNIT = "1 PS", "1 FF", "1 KOHM", "1 HENRY"
PER_SECOND, PER_FARAD, PER_OHM, PER_HENRY = 1e12, 1e15, 1e-3, 1.0
DIGITS = 9

GROUND_NOTE = ("coupling capacitance 2Cc to the two neighbours is written to ground, as the "
               "model counts it with quiet neighbours")


class SpefError(ValueError):
    pass


def _value(number, net, what):
    if not math.isfinite(number):
        raise SpefError(f"net {net}: {what} = {number} is not finite")
    if number < 0:
        raise SpefError(f"net {net}: {what} = {number:.6g} is negative")
    return f"{number:.{DIGITS}g}"


def _qstring(text, what):
    return quoted(text, what, SpefError, "a SPEF quoted string")


def header(netlist, notes, date, program, version):
    """The header, from *SPEF on; `program` (the command that wrote the
    file) and `version` (the package version and commit) go into *PROGRAM
    and *VERSION, and the notes follow the units as comment lines."""
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN {_qstring(netlist.module, "design")}',
        f'*DATE {_qstring(date, "date")}',
        '*VENDOR "jiffy-wire"',
        f'*PROGRAM {_qstring(program, "program")}',
        f'*VERSION {_qstring(version, "version")}',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        f"*T_UNIT {T_UNIT}",
        f"*C_UNIT {C_UNIT}",
        f"*R_UNIT {R_UNIT}",
        f"*L_UNIT {L_UNIT}",
        "",
    ]
    for line in notes:
        if any(c in line for c in "\r\n"):
            raise SpefError(f"note {line!r} holds a line break")
        lines.append(f"// {line}")
    if notes:
        lines.append("")
    return lines


def pin_name(instance, pin):
    return f"{spef_name(instance)}:{spef_name(pin)}"


def detailed_spef(netlist, ladder, notes, date, program, version, inductance=True):
    """*D_NET of a ladder of numbers (ohm, H, F). Ladder node 0 is the
    driver's pin and each sink's node is its load's pin. With inductance,
    each series branch is R to a node of its own and then L, as in the
    deck; without it, R alone."""
    net = netlist.net
    names = {0: pin_name(*netlist.driver)}
    for sink, pin in netlist.loads.items():
        names[ladder.tree_index[sink]] = pin_name(*pin)
    internal = iter(range(1, 10 ** 9))

    def node(index):
        if index not in names:
            names[index] = f"{spef_name(net)}:{next(internal)}"
        return names[index]

    resistors, inductors = [], []
    for index in range(1, len(ladder.parent)):
        start, end = node(int(ladder.parent[index])), node(index)
        r = float(ladder.resistance[index])
        if r <= 0 or not math.isfinite(r):
            raise SpefError(f"net {net}: branch into ladder node {index} has resistance {r}")
        if inductance:
            middle = f"{spef_name(net)}:{next(internal)}"
            resistors.append((start, middle, r))
            inductors.append((middle, end, float(ladder.inductance[index])))
        else:
            resistors.append((start, end, r))

    capacitors = [(node(index), float(c)) for index, c in enumerate(ladder.capacitance)]
    total = sum(c for _, c in capacitors)

    lines = header(netlist, list(notes) + [GROUND_NOTE], date, program, version)
    lines += [f"*D_NET {spef_name(net)} {_value(total * PER_FARAD, net, 'total capacitance')}",
              "*CONN", f"*I {names[0]} O"]
    lines += [f"*I {pin_name(*pin)} I" for pin in netlist.loads.values()]
    lines.append("*CAP")
    lines += [f"{k} {name} {_value(c * PER_FARAD, net, f'capacitance at {name}')}"
              for k, (name, c) in enumerate(capacitors, 1)]
    lines.append("*RES")
    lines += [f"{k} {a} {b} {_value(r * PER_OHM, net, f'resistance {a} {b}')}"
              for k, (a, b, r) in enumerate(resistors, 1)]
    if inductance:
        lines.append("*INDUC")
        lines += [f"{k} {a} {b} {_value(l * PER_HENRY, net, f'inductance {a} {b}')}"
                  for k, (a, b, l) in enumerate(inductors, 1)]
    lines.append("*END")
    return "\n".join(lines) + "\n"


def reduced_spef(netlist, pi, elmore, notes, date, program, version):
    """*R_NET with the pi model at the driver and *RC, the Elmore delay
    (s), at every load; a load with no value stops the writer, because
    OpenSTA gives such a load zero wire delay and says nothing."""
    net = netlist.net
    driver_instance = netlist.driver[0]
    cell = next(i.cell for i in netlist.instances if i.name == driver_instance)
    lines = header(netlist, list(notes) + [GROUND_NOTE], date, program, version)
    lines += [f"*R_NET {spef_name(net)} "
              f"{_value((pi.c2 + pi.c1) * PER_FARAD, net, 'total capacitance')}",
              f"*DRIVER {pin_name(*netlist.driver)}",
              f"*CELL {spef_name(cell)}",
              f"*C2_R1_C1 {_value(pi.c2 * PER_FARAD, net, 'c2')} "
              f"{_value(pi.rpi * PER_OHM, net, 'rpi')} {_value(pi.c1 * PER_FARAD, net, 'c1')}",
              "*LOADS"]
    for sink, pin in netlist.loads.items():
        if sink not in elmore or elmore[sink] is None:
            raise SpefError(f"net {net}: load {pin_name(*pin)} (sink {sink}) has no *RC value")
        lines.append(f"*RC {pin_name(*pin)} "
                     f"{_value(elmore[sink] * PER_SECOND, net, f'*RC of load {pin_name(*pin)}')}")
    lines.append("*END")
    return "\n".join(lines) + "\n"
