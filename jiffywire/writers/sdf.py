import datetime
import math
import re
from dataclasses import dataclass
from pathlib import Path

from jiffywire import __version__
from jiffywire.writers.netlist import quoted, spef_name

EDGES = ("rise", "fall")
SIGMAS = 3.0
DECIMALS = 6
DIVIDER = "/"

# SDF allows 1, 10 or 100 of one of these units
TIMESCALE_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
_TIMESCALE = re.compile(r"(?P<number>1|10|100)(?:\.0*)?\s*(?P<unit>[munpf]?s)")

# OpenSTA's SDF lexer takes these as keywords wherever they stand alone,
# so a bare port of one of these names is written with its first letter
# escaped
KEYWORDS = frozenset("""
ABSOLUTE CELL CELLTYPE DATE DELAY DELAYFILE DESIGN DEVICE DIVIDER HOLD INCREMENT INCREMENTAL
INSTANCE INTERCONNECT IOPATH NOCHANGE PERIOD PORT PROCESS PROGRAM RECOVERY RECREM REMOVAL
RETAIN SDFVERSION SETUP SETUPHOLD SKEW TEMPERATURE TIMESCALE TIMINGCHECK VENDOR VERSION
VOLTAGE WIDTH negedge posedge CONDELSE COND
""".split())


class SdfError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    """One net arc of the netlist, each end a port (name,) or an instance
    pin (instance, pin). `sink` names the tree sink that the arc reaches;
    it is None for the zero-length arcs from an input port and to an
    output port."""
    source: tuple
    target: tuple
    sink: str = None

    @property
    def names(self):
        return "/".join(self.source), "/".join(self.target)


def net_arcs(netlist):
    """Every net arc that OpenSTA builds for the netlist: each input port
    to the pins it drives, the driver's output to each load, and each
    load's output to its port."""
    arcs = []
    for port in netlist.inputs:
        arcs += [Arc((port,), (instance.name, pin)) for instance in netlist.instances
                 for pin, net in instance.pins if net == port]
    arcs += [Arc(netlist.driver, pin, sink) for sink, pin in netlist.loads.items()]
    for port in netlist.outputs:
        arcs += [Arc((instance.name, pin), (port,)) for instance in netlist.instances
                 for pin, net in instance.pins if net == port]
    return arcs


def sdf_name(parts):
    """A hierarchical SDF identifier: every character other than a letter,
    digit or '_' escaped, as in SPEF, and so a leading digit and a bare
    keyword too, which the lexer would otherwise split or take as a
    keyword."""
    names = []
    for part in parts:
        if not part:
            raise SdfError(f"an empty name in {'/'.join(parts)!r}")
        name = spef_name(part)
        if part[0].isdigit() or (len(parts) == 1 and part in KEYWORDS):
            name = "\\" + name
        names.append(name)
    return DIVIDER.join(names)


def timescale(time_unit):
    """(TIMESCALE text, seconds per unit) of a Liberty time unit such as
    1ps."""
    found = _TIMESCALE.fullmatch(str(time_unit).strip())
    if not found:
        raise SdfError(f"time unit {time_unit!r} is not 1, 10 or 100 of "
                       + ", ".join(TIMESCALE_UNITS))
    number, unit = found["number"], found["unit"]
    return f"{number}{unit}", int(number) * TIMESCALE_UNITS[unit]


def _qstring(text, what):
    return quoted(text, what, SdfError, "an SDF quoted string")


def _number(value, where):
    if value is None:
        raise SdfError(f"{where} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SdfError(f"{where} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise SdfError(f"{where} = {number} is not finite")
    if number < 0:
        raise SdfError(f"{where} = {number:.12g} s is negative")
    return number


def _per_sink(netlist, values, what):
    """values[sink][edge] for every sink and edge of the netlist, and
    nothing else."""
    net = netlist.net
    extra = sorted(set(values) - set(netlist.loads))
    if extra:
        raise SdfError(f"net {net}: {what} for sinks that the netlist does not load: "
                       + ", ".join(map(str, extra)))
    for sink, pin in netlist.loads.items():
        where = f"net {net}: sink {sink} ({'/'.join(pin)})"
        edges = values.get(sink)
        if edges is None:
            raise SdfError(f"{where} has no {what}")
        extra = sorted(set(edges) - set(EDGES))
        if extra:
            raise SdfError(f"{where}: {what} for unknown edges " + ", ".join(map(str, extra)))
        for edge in EDGES:
            if edges.get(edge) is None:
                raise SdfError(f"{where} has no {edge} {what}")
            yield sink, edge, f"{where} {edge}", edges[edge]


def _pair(value, where):
    try:
        mean, sigma = value
    except (TypeError, ValueError):
        raise SdfError(f"{where}: {value!r} is not a (mean, sigma) pair") from None
    return _number(mean, f"{where} mean"), _number(sigma, f"{where} sigma")


def nominal_triples(netlist, delays):
    """(mean, mean, mean) of each sink and edge; `delays` holds the
    (mean, sigma) of the interconnect delay in s by sink and edge."""
    triples = {}
    for sink, edge, where, value in _per_sink(netlist, delays, "interconnect delay"):
        mean, _ = _pair(value, where)
        triples.setdefault(sink, {})[edge] = (mean, mean, mean)
    return triples


def spread_triples(netlist, delays, sigmas=SIGMAS):
    """(mean - 3 sigma, mean, mean + 3 sigma) of each sink and edge."""
    triples = {}
    for sink, edge, where, value in _per_sink(netlist, delays, "interconnect delay"):
        mean, sigma = _pair(value, where)
        triples.setdefault(sink, {})[edge] = (mean - sigmas * sigma, mean, mean + sigmas * sigma)
    return triples


def _triple(triple, where, per_unit):
    try:
        low, typical, high = triple
    except (TypeError, ValueError):
        raise SdfError(f"{where}: {triple!r} is not a (min, typ, max) triple") from None
    low, typical, high = (_number(value, f"{where} {name}")
                          for value, name in ((low, "min"), (typical, "typ"), (high, "max")))
    if low > high:
        raise SdfError(f"{where}: min {low:.12g} s is above max {high:.12g} s")
    if not low <= typical <= high:
        raise SdfError(f"{where}: typ {typical:.12g} s lies outside min {low:.12g} s to "
                       f"max {high:.12g} s")
    return "(" + ":".join(f"{value / per_unit:.{DECIMALS}f}"
                          for value in (low, typical, high)) + ")"


def sdf_text(netlist, triples, time_unit, date, program, version, notes=()):
    """The SDF of one net: an INTERCONNECT with a rise and a fall triple
    (min, typ, max in s) on every net arc of the netlist. The zero-length
    arcs are written as zero, because OpenSTA leaves an arc that the file
    does not name unannotated and says nothing."""
    scale, per_unit = timescale(time_unit)
    net = netlist.net
    lines = []
    for line in notes:
        if any(c in line for c in "\r\n"):
            raise SdfError(f"note {line!r} holds a line break")
        lines.append(f"// {line}")
    lines += [
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        f"  (DESIGN {_qstring(netlist.module, 'design')})",
        f"  (DATE {_qstring(date, 'date')})",
        '  (VENDOR "jiffy-wire")',
        f"  (PROGRAM {_qstring(program, 'program')})",
        f"  (VERSION {_qstring(version, 'version')})",
        f"  (DIVIDER {DIVIDER})",
        f"  (TIMESCALE {scale})",
        "  (CELL",
        f"    (CELLTYPE {_qstring(netlist.module, 'cell type')})",
        "    (INSTANCE)",
        "    (DELAY",
        "      (ABSOLUTE",
    ]

    sinks = set()
    for arc in net_arcs(netlist):
        source, target = arc.names
        values = []
        for edge in EDGES:
            if arc.sink is None:
                values.append(_triple((0.0, 0.0, 0.0), f"arc {source} {target}", per_unit))
                continue
            sinks.add(arc.sink)
            where = f"net {net}: sink {arc.sink} ({target}) {edge}"
            triple = (triples.get(arc.sink) or {}).get(edge)
            if triple is None:
                raise SdfError(f"{where} has no triple")
            values.append(_triple(triple, where, per_unit))
        lines.append(f"        (INTERCONNECT {sdf_name(arc.source)} {sdf_name(arc.target)} "
                     + " ".join(values) + ")")
    extra = sorted(set(triples) - sinks)
    if extra:
        raise SdfError(f"net {net}: triples for sinks that the netlist does not load: "
                       + ", ".join(map(str, extra)))

    lines += ["      )", "    )", "  )", ")"]
    return "\n".join(lines) + "\n"


def nominal_sdf(netlist, delays, time_unit, date, program, version, notes=()):
    return sdf_text(netlist, nominal_triples(netlist, delays), time_unit, date, program,
                    version, notes)


def spread_sdf(netlist, delays, time_unit, date, program, version, notes=()):
    return sdf_text(netlist, spread_triples(netlist, delays), time_unit, date, program,
                    version, notes)


FORMS = {"nominal": nominal_sdf, "spread": spread_sdf}
FORM_NOTES = {
    "nominal": "each triple is mean:mean:mean of the interconnect delay",
    "spread": "each triple is mean - 3 sigma:mean:mean + 3 sigma of the interconnect delay, "
              "and OpenSTA reads its min and max, never the middle value",
}


def sdf_paths(folder, module, corner):
    return {form: Path(folder) / f"{module}.{corner}.{form}.sdf" for form in FORMS}


def write_sdf_pair(netlist, delays, folder, corner, time_unit, command, commit, notes=()):
    """Both SDF files of one net at one corner, beside its other files in
    `folder`; {form: path}. Nothing is written unless both pass."""
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    version = f"{__version__} at commit {commit}"
    texts = {}
    for form, write in FORMS.items():
        texts[form] = write(netlist, delays, time_unit, date, command, version, [
            f"generated by {command} at commit {commit}",
            f"net {netlist.net} of {netlist.module} at {corner}, {form} file: "
            + FORM_NOTES[form],
            *notes])
    paths = sdf_paths(folder, netlist.module, corner)
    Path(folder).mkdir(parents=True, exist_ok=True)
    for form, path in paths.items():
        path.write_text(texts[form])
    return paths


def arc_names(netlist):
    """The (from, to) pin names of every net arc, as a reading case holds
    them."""
    return tuple(arc.names for arc in net_arcs(netlist))
