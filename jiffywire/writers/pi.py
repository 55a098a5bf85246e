import math

from jiffywire.writers.spef import SpefError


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
