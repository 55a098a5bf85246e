import math
import re

from jiffywire.writers.spef import DIGITS, SpefError


def pi_subcircuit(name, net, pi, comment):
    """The pi model as a subcircuit with one port, the driving point;
    c2 at the port, rpi to the far node and c1 there."""
    for element in ("c2", "rpi", "c1"):
        value = getattr(pi, element)
        if not math.isfinite(value) or value < 0:
            raise SpefError(f"net {net}: pi model {element} = {value} is not a finite "
                            "non-negative value")
    lines = [f"* {line}" for line in comment]
    lines += [f".subckt {name} drive",
              f"c2 drive 0 {pi.c2!r}",
              f"rpi drive far {pi.rpi!r}",
              f"c1 far 0 {pi.c1!r}",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


# units that the Tcl form states for itself, and the factor from SI to each
TCL_UNITS = "set_cmd_units -time ps -capacitance fF -resistance kohm"
TCL_PER_SECOND, TCL_PER_FARAD, TCL_PER_OHM = 1e12, 1e15, 1e-3
_TCL_PLAIN = re.compile(r"^[A-Za-z0-9_]+$")
_TCL_REFUSED = re.compile(r"[{}\s\\]")


def tcl_name(names, error, label):
    """OpenSTA's name of a hierarchical object for a Tcl command: plain
    where every part is, else braced, with the characters that its
    pattern matching reads (brackets, * and ?) and the hierarchy divider
    escaped. A part that Tcl cannot hold raises `error`, naming `label`."""
    if all(_TCL_PLAIN.fullmatch(name) for name in names):
        return "/".join(names)
    if any(_TCL_REFUSED.search(name) for name in names):
        raise error(f"{label}: a brace, blank or backslash in a name cannot be written for Tcl")
    return "{" + "/".join(re.sub(r"([\[\]*?/])", r"\\\1", name) for name in names) + "}"


def tcl_pin_name(instance, pin):
    return tcl_name((instance, pin), SpefError, f"pin {instance}/{pin}")


def pi_tcl(netlist, pi, elmore, comment):
    """The pi model and each load's Elmore delay as OpenSTA commands:
    set_pi_model on the driver's output pin first, because a set_elmore
    before it is dropped. Both set the rising and falling edge, at min and
    max."""
    net = netlist.net
    for element in ("c2", "rpi", "c1"):
        value = getattr(pi, element)
        if not math.isfinite(value) or value < 0:
            raise SpefError(f"net {net}: pi model {element} = {value} is not a finite "
                            "non-negative value")
    driver = tcl_pin_name(*netlist.driver)
    lines = [f"# {line}" for line in comment]
    lines += [TCL_UNITS,
              f"sta::set_pi_model {driver} {pi.c2 * TCL_PER_FARAD:.{DIGITS}g} "
              f"{pi.rpi * TCL_PER_OHM:.{DIGITS}g} {pi.c1 * TCL_PER_FARAD:.{DIGITS}g}"]
    for sink, pin in netlist.loads.items():
        value = elmore.get(sink)
        if value is None or not math.isfinite(value) or value <= 0:
            raise SpefError(f"net {net}: load {'/'.join(pin)} (sink {sink}) has no positive "
                            f"Elmore value ({value})")
        lines.append(f"sta::set_elmore {driver} {tcl_pin_name(*pin)} "
                     f"{value * TCL_PER_SECOND:.{DIGITS}g}")
    return "\n".join(lines) + "\n"
