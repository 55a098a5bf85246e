import os
import re
import shutil
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

from jiffywire import processes
from jiffywire.writers.pi import tcl_name, tcl_pin_name

SECTIONS = ("annotation", "dcalc max", "dcalc min", "edges", "limits", "arrivals")
# only a run with an SDF has this one
SDF_SECTION = "sdf annotation"
MARK = "jiffy-wire: section "
END = "jiffy-wire: end"
EDGES = {"^": "rise", "v": "fall"}

CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima")
# report_dcalc under these prints no pi model, only a table lookup at the
# net's whole capacitance
NO_PI_MODEL = frozenset({"arnoldi", "prima"})

# warnings that kit Liberty files raise when read and that the check counts
# in Reading.accepted instead of failing: number -> (message, base names as
# Kit.liberty builds them)
KIT_WARNINGS = {
    # FAx1 and HAxp5 in every SIMPLE file time SN from their output CON,
    # an arc that OpenSTA keeps and only warns about
    1212: ("timing group from output port.", frozenset({
        "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
        "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz",
        "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz",
        "asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz",
        "asap7sc7p5t_SIMPLE_LVT_SS_nldm_211120.lib.gz",
        "asap7sc7p5t_SIMPLE_LVT_FF_nldm_211120.lib.gz",
        "asap7sc7p5t_SIMPLE_SLVT_TT_nldm_211120.lib.gz",
        "asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120.lib.gz",
        "asap7sc7p5t_SIMPLE_SLVT_FF_nldm_211120.lib.gz",
    })),
}

# decimals that report_dcalc, report_edges and report_arrival print
DIGITS = 4

_NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
_WARNING = re.compile(r"^Warning (\d+): (.+) line \d+, (.+)$")
_FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
_ENTRY = re.compile(r"^ (\S+)$")
_LOAD = re.compile(r"^  (\S+)$")
_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
_PI = re.compile(rf"^Pi model C2=({_NUMBER}) Rpi=({_NUMBER}) C1=({_NUMBER}), Ceff=({_NUMBER})$")
_LOAD_CAPACITANCE = re.compile(rf"^\|\s+total_output_net_capacitance = ({_NUMBER})$")
_DCALC_OTHER = [re.compile(pattern) for pattern in (
    r"^Library: \S+$", r"^Cell: \S+$", r"^Arc sense: \S+$", r"^Arc type: \S+$",
    rf"^P = {_NUMBER} V = {_NUMBER} T = {_NUMBER}$",
    rf"^-+ input_net_transition = {_NUMBER}$",
    rf"^\|(\s+{_NUMBER})+$", r"^v\s+-+$", rf"^{_NUMBER} \|(\s+{_NUMBER})+$",
    rf"^Table value = {_NUMBER}$", rf"^PVT scale factor = {_NUMBER}$",
    rf"^Delay = {_NUMBER}$", rf"^Slew = {_NUMBER}$", rf"^Driver waveform slew = {_NUMBER}$",
    r"^\.+$")]
_EDGE = re.compile(r"^(\S+) -> (\S+) (\S+)$")
_WIRE_DELAY = re.compile(rf"^  ([\^v]) -> ([\^v]) ({_NUMBER}):({_NUMBER})$")
_LIMIT_KIND = re.compile(r"^max (slew|capacitance)$")
_LIMIT_HEAD = re.compile(r"^Pin\s+Limit\s+(Slew|Cap)\s+Slack$")
_LIMIT_ROW = re.compile(rf"^(\S+)\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER}) \((VIOLATED|MET)\)$")
_RULE = re.compile(r"^-+$")
_ARRIVAL_PIN = re.compile(r"^pin (\S+)$")
_ARRIVAL = re.compile(rf"^ r ({_NUMBER}):({_NUMBER}) f ({_NUMBER}):({_NUMBER})$")

# report_annotated_delay
_SDF_HEAD = [re.compile(pattern) for pattern in (
    r"^\s+Not$", r"^Delay type\s+Total\s+Annotated\s+Annotated$", r"^-+$")]
SDF_ROWS = {"cell arcs": "cell", "internal net arcs": "internal net",
            "net arcs from primary inputs": "primary input net",
            "net arcs to primary outputs": "primary output net"}
_SDF_ROW = re.compile(r"^(" + "|".join(SDF_ROWS) + r")\s+(\d+)\s+(\d+)\s+(\d+)$")
_SDF_TOTAL = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)$")
_SDF_LIST = re.compile(r"^(Annotated|Unannotated) Arcs$")
_SDF_ARC = re.compile(r"^ (primary input net|primary output net|internal net|delay)\s+(\S+) -> "
                      r"(\S+)(?: (.+))?$")


class StaError(RuntimeError):
    pass


def sta_path():
    path = shutil.which("sta")
    if path is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    return path


@dataclass(frozen=True)
class ReadingCase:
    """What an OpenSTA run on one written net must show. Pins are
    (instance, pin); `expected` holds the drivers that carry no wire by
    design and `written` those of the nets that the files write. c2 + c1
    must lie from `pi_low_ff` to `pi_high_ff` under the dmp calculators.
    `case_analysis` holds (input port, 0 or 1) pairs set before the
    reports. `driver_arcs` counts the timing groups from the path input
    in the Liberty, one per side state and a default, each of which
    report_dcalc shows whatever the case analysis."""
    module: str
    expected: frozenset
    written: frozenset
    input_pin: tuple
    driver_pin: tuple
    load_pins: tuple
    pi_low_ff: float
    pi_high_ff: float
    slew_ps: float
    calculator: str = "dmp_ceff_elmore"
    case_analysis: tuple = ()
    driver_arcs: int = 1
    sdf_arcs: tuple = ()

    def __post_init__(self):
        if self.calculator not in CALCULATORS:
            raise StaError(f"unknown delay calculator {self.calculator!r}: known are "
                           + ", ".join(CALCULATORS))
        for entry in self.sdf_arcs:
            if (not isinstance(entry, tuple) or len(entry) != 2
                    or not all(isinstance(name, str) and name for name in entry)):
                raise StaError(f"SDF arc {entry!r} is not a (from, to) pair of pin names")
        if len(set(self.sdf_arcs)) != len(self.sdf_arcs):
            raise StaError("an SDF arc is given twice")
        for entry in self.case_analysis:
            if not isinstance(entry, (tuple, list)) or len(entry) != 2:
                raise StaError(f"case analysis {entry!r} is not a (port, value) pair")
            port, value = entry
            if not isinstance(port, str) or not port:
                raise StaError(f"case analysis {entry!r}: the port needs a name")
            if type(value) is not int or value not in (0, 1):
                raise StaError(f"case analysis on {port}: value {value!r} is neither 0 nor 1")
            tcl_port_name(port)

    def arrival_pins(self):
        return [self.driver_pin] + list(self.load_pins)


def tcl_port_name(port):
    return tcl_name((port,), StaError, f"port {port!r}")


def pi_total_bounds(wire_ff, pins, digits=DIGITS):
    """Least and greatest c2 + c1 (fF) that OpenSTA may show for a net of
    `wire_ff` loaded by `pins` (PinCapacitance): each pin counts anywhere
    from its least to its greatest Liberty value, and c2 and c1 are each
    rounded to `digits` decimals."""
    rounding = 10.0 ** -digits
    return (wire_ff + sum(p.least for p in pins) * 1e15 - rounding,
            wire_ff + sum(p.greatest for p in pins) * 1e15 + rounding)


@dataclass
class Violation:
    limit: str
    pin: str
    value: float
    bound: float
    slack: float

    def text(self):
        unit = "fF" if self.limit == "capacitance" else "ps"
        name = "max_capacitance" if self.limit == "capacitance" else "max_transition"
        return (f"{self.pin} {self.limit} {self.value:g} {unit} past its {name} of "
                f"{self.bound:g} {unit}")


@dataclass
class Reading:
    """What OpenSTA's reports on one written net showed, and every way in
    which the log fails the reading check. `pi` and `loads` are keyed by
    (analysis, output edge), `wires` by load pin and edge, `arrivals` by
    pin and (edge, analysis). `accepted` holds each kit warning that was
    let pass, as (line number, text). With an SDF, `sdf_counts` holds
    report_annotated_delay's (total, annotated, not annotated) by row and
    the two lists its arcs as (kind, from, to)."""
    unannotated: list = field(default_factory=list)
    partial: dict = field(default_factory=dict)
    pi: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)
    violations: list = field(default_factory=list)
    arrivals: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    accepted: list = field(default_factory=list)
    sdf_counts: dict = field(default_factory=dict)
    sdf_annotated: list = field(default_factory=list)
    sdf_unannotated: list = field(default_factory=list)

    @property
    def whole(self):
        return not self.problems


def _not_read(problems, number, line):
    problems.append(f"line {number}: " + (line if line.startswith(("Warning", "Error"))
                                          else f"not read: {line}"))


def kit_warning(line):
    """Whether the line is one of KIT_WARNINGS, its file known by base
    name whatever folder OpenSTA names."""
    found = _WARNING.match(line)
    if not found:
        return False
    number, path, message = found.groups()
    listed = KIT_WARNINGS.get(int(number))
    return listed is not None and message == listed[0] and path.rsplit("/", 1)[-1] in listed[1]


def split_log(text, problems, accepted=None, names=SECTIONS):
    """{section: [(line number, text)]} of a log; a line outside every
    section, a section outside `names`, given twice or missing, and a
    missing end fail. A kit warning ahead of the first section, where
    read_liberty prints, goes to `accepted` instead."""
    sections, current, ended = {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if line == END:
            ended = True
            current = None
            continue
        if line.startswith(MARK):
            name = line[len(MARK):]
            if name not in names:
                problems.append(f"line {number}: unknown section '{name}'")
            elif name in sections:
                problems.append(f"line {number}: second '{name}' section")
            current = name
            sections.setdefault(name, [])
            continue
        if not line:
            continue
        if not sections and accepted is not None and kit_warning(line):
            accepted.append((number, line))
            continue
        if current is None or ended:
            _not_read(problems, number, line)
            continue
        sections[current].append((number, line))
    if not ended:
        problems.append("the log is cut short before its end line")
    for name in names:
        if name not in sections:
            problems.append(f"no '{name}' section in the log")
    return sections


def plain_name(name):
    """The annotation report escapes brackets within a name (load\\[1\\]/Y),
    where report_edges and the netlist's own names do not."""
    return re.sub(r"\\(.)", r"\1", name)


def read_annotation(lines, case, reading):
    counts, current = {}, None
    for number, line in lines:
        found = _FOUND.match(line)
        if found:
            current = found.group(2)
            if current in counts:
                reading.problems.append(f"line {number}: second '{current}' list")
            counts[current] = int(found.group(1))
            continue
        entry, load = _ENTRY.match(line), _LOAD.match(line)
        if current == "unannotated" and entry:
            reading.unannotated.append(plain_name(entry.group(1)))
        elif current == "partially unannotated" and entry:
            reading.partial[plain_name(entry.group(1))] = []
        elif current == "partially unannotated" and load and reading.partial:
            reading.partial[list(reading.partial)[-1]].append(plain_name(load.group(1)))
        else:
            _not_read(reading.problems, number, line)

    for kind, listed in (("unannotated", reading.unannotated),
                         ("partially unannotated", list(reading.partial))):
        if kind not in counts:
            reading.problems.append(f"no '{kind}' list in the annotation report")
        elif counts[kind] != len(listed):
            reading.problems.append(f"the annotation report counts {counts[kind]} {kind} drivers "
                                    f"and lists {len(listed)}")
    for driver, loads in reading.partial.items():
        reading.problems.append(f"driver {driver} is partly annotated, loads without a wire: "
                                + (", ".join(loads) or "none listed"))
    named = set(reading.unannotated)
    for driver in sorted(named & case.written):
        reading.problems.append(f"driver {driver} of a written net is unannotated")
    for driver in sorted(named - case.expected - case.written):
        reading.problems.append(f"unannotated driver {driver} is outside the expected set")
    for driver in sorted(case.expected - named):
        reading.problems.append(f"expected unannotated driver {driver} is not named")
    if len(named) != len(reading.unannotated):
        reading.problems.append("a driver is named twice")


def read_dcalc(lines, analysis, case, reading):
    """Both arcs from the path input to the driver's output must be shown.
    Under the dmp calculators each carries a pi model whose c2 + c1 is the
    wire and the sinks' pins; under arnoldi and prima none may, because a
    pi model there means that another calculator ran."""
    where = f"report_dcalc -{analysis}"
    pi_expected = case.calculator not in NO_PI_MODEL
    arc = None
    blocks = {}
    for number, line in lines:
        head = _ARC.match(line)
        if head:
            if (head.group(1), head.group(3)) != (case.input_pin[1], case.driver_pin[1]):
                reading.problems.append(f"line {number}: {where}: arc {line} is not "
                                        f"{case.input_pin[1]} to {case.driver_pin[1]}")
            arc = (analysis, EDGES[head.group(4)])
            blocks.setdefault(arc, []).append([None, None])
            if len(blocks[arc]) > case.driver_arcs:
                reading.problems.append(f"line {number}: {where}: output {arc[1]} given "
                                        f"{len(blocks[arc])} times, where the driver has "
                                        f"{case.driver_arcs} arc{'s' if case.driver_arcs > 1 else ''}"
                                        f" from {case.input_pin[1]}")
            continue
        pi, load = _PI.match(line), _LOAD_CAPACITANCE.match(line)
        if (pi or load) and arc is None:
            reading.problems.append(f"line {number}: {where}: {line} comes before any arc")
        elif pi and not pi_expected:
            reading.problems.append(f"line {number}: {where}: {line} under {case.calculator}, "
                                    "which shows no pi model")
        elif pi:
            blocks[arc][-1][0] = tuple(float(pi.group(k)) for k in (1, 2, 3))
        elif load:
            blocks[arc][-1][1] = float(load.group(1))
        elif not any(pattern.match(line) for pattern in _DCALC_OTHER):
            _not_read(reading.problems, number, line)

    for edge in EDGES.values():
        key = (analysis, edge)
        shown = blocks.get(key, [])
        if not shown:
            reading.problems.append(f"{where}: no arc to the output {edge}")
            continue
        if len(shown) < case.driver_arcs:
            reading.problems.append(f"{where}: output {edge} given {len(shown)} times, where the "
                                    f"driver has {case.driver_arcs} arcs from {case.input_pin[1]}")
        reading.loads[key] = shown[0][1]
        if not pi_expected:
            continue
        for pi, load in shown:
            if pi is None:
                reading.problems.append(
                    f"{where}: output {edge} has no pi model; it is loaded by "
                    + (f"{load:g} fF" if load is not None else "nothing shown")
                    + f", against {case.pi_low_ff:.4f} to {case.pi_high_ff:.4f} fF of wire and "
                    "pins")
                continue
            reading.pi[key] = pi
            c2, _, c1 = pi
            if not case.pi_low_ff <= c2 + c1 <= case.pi_high_ff:
                reading.problems.append(
                    f"{where}: output {edge}: c2 + c1 = {c2 + c1:.4f} fF, outside "
                    f"{case.pi_low_ff:.4f} to {case.pi_high_ff:.4f} fF of wire and pins")


def read_edges(lines, case, reading):
    """Every load must have a wire delay above zero on both edges, at min
    and at max, and no other edge may leave the driver."""
    loads = {"/".join(pin) for pin in case.load_pins}
    target = None
    for number, line in lines:
        head, delay = _EDGE.match(line), _WIRE_DELAY.match(line)
        if head:
            target = head.group(2)
            if head.group(1) != case.driver_pin[1] or head.group(3) != "wire":
                reading.problems.append(f"line {number}: report_edges: {line} is not a wire "
                                        f"from {case.driver_pin[1]}")
            if target not in loads:
                reading.problems.append(f"line {number}: report_edges: {target} is not a load "
                                        "of the net")
            if target in reading.wires:
                reading.problems.append(f"line {number}: report_edges: {target} given twice")
            reading.wires[target] = {}
        elif delay and target is not None:
            if delay.group(1) != delay.group(2):
                reading.problems.append(f"line {number}: report_edges: a wire turns {line.strip()}")
                continue
            values = (float(delay.group(3)), float(delay.group(4)))
            reading.wires[target][EDGES[delay.group(1)]] = values
        else:
            _not_read(reading.problems, number, line)

    for load in sorted(loads):
        found = reading.wires.get(load)
        if found is None:
            reading.problems.append(f"report_edges: load {load} has no wire edge")
            continue
        for edge in EDGES.values():
            if edge not in found:
                reading.problems.append(f"report_edges: load {load} has no {edge} wire delay")
            elif min(found[edge]) <= 0:
                reading.problems.append(f"report_edges: load {load} {edge} wire delay is "
                                        f"{found[edge][0]:g}:{found[edge][1]:g} ps (min:max)")


def read_limits(lines, reading):
    kind = None
    for number, line in lines:
        head, row = _LIMIT_KIND.match(line), _LIMIT_ROW.match(line)
        if head:
            kind = head.group(1)
        elif kind and (_LIMIT_HEAD.match(line) or _RULE.match(line)):
            continue
        elif kind and row:
            if row.group(5) == "VIOLATED":
                reading.violations.append(Violation(kind, row.group(1), float(row.group(3)),
                                                    float(row.group(2)), float(row.group(4))))
        else:
            _not_read(reading.problems, number, line)


def arrival_line(line):
    """The match of one report_arrival line ( r min:max f min:max), or None."""
    return _ARRIVAL.match(line)


def arrival_values(found):
    """{(edge, analysis): ps} of a matched report_arrival line."""
    rise_min, rise_max, fall_min, fall_max = (float(x) for x in found.groups())
    return {("rise", "min"): rise_min, ("rise", "max"): rise_max,
            ("fall", "min"): fall_min, ("fall", "max"): fall_max}


def read_arrivals(lines, case, reading):
    wanted = ["/".join(pin) for pin in case.arrival_pins()]
    pin = None
    for number, line in lines:
        head, found = _ARRIVAL_PIN.match(line), _ARRIVAL.match(line)
        if head:
            pin = head.group(1)
            if pin not in wanted or pin in reading.arrivals:
                reading.problems.append(f"line {number}: arrivals: {pin} is not asked for once")
        elif found and pin is not None and pin not in reading.arrivals:
            reading.arrivals[pin] = arrival_values(found)
        else:
            _not_read(reading.problems, number, line)
    for name in wanted:
        if name not in reading.arrivals:
            reading.problems.append(f"arrivals: no arrival at {name}")


def read_sdf_annotation(lines, case, reading):
    """report_annotated_delay after read_sdf: every net arc of the case
    annotated, each listed once, no other net arc, and no cell arc claimed.
    The counts must agree with the lists."""
    totals, current, seen = None, None, set()
    for number, line in lines:
        row, total = _SDF_ROW.match(line), _SDF_TOTAL.match(line)
        heading, arc = _SDF_LIST.match(line), _SDF_ARC.match(line)
        if row:
            kind = SDF_ROWS[row.group(1)]
            if kind in reading.sdf_counts:
                reading.problems.append(f"line {number}: second '{row.group(1)}' row")
            reading.sdf_counts[kind] = tuple(int(row.group(k)) for k in (2, 3, 4))
        elif total and current is None:
            if totals is not None:
                reading.problems.append(f"line {number}: second total row")
            totals = tuple(int(total.group(k)) for k in (1, 2, 3))
        elif heading:
            current = heading.group(1)
            if current in seen:
                reading.problems.append(f"line {number}: second '{line}' list")
            seen.add(current)
        elif arc and current is not None and (arc.group(1) == "delay" or not arc.group(4)):
            entry = (arc.group(1), plain_name(arc.group(2)), plain_name(arc.group(3)))
            listed = reading.sdf_annotated if current == "Annotated" else reading.sdf_unannotated
            if entry in listed:
                reading.problems.append(f"line {number}: {' '.join(entry)} listed twice")
            listed.append(entry)
        elif current is None and any(pattern.match(line) for pattern in _SDF_HEAD):
            continue
        else:
            _not_read(reading.problems, number, line)

    for title, kind in SDF_ROWS.items():
        counts = reading.sdf_counts.get(kind)
        if counts is None:
            reading.problems.append(f"report_annotated_delay: no '{title}' row")
        elif counts[0] != counts[1] + counts[2]:
            reading.problems.append(f"report_annotated_delay: '{title}' counts {counts[0]}, "
                                    f"not {counts[1]} annotated and {counts[2]} not")
    if totals is None:
        reading.problems.append("report_annotated_delay: no total row")
    elif len(reading.sdf_counts) == len(SDF_ROWS) and totals != tuple(
            sum(counts[k] for counts in reading.sdf_counts.values()) for k in range(3)):
        reading.problems.append(f"report_annotated_delay: the total row {totals} is not the sum "
                                "of the rows")
    for title in ("Annotated", "Unannotated"):
        if title not in seen:
            reading.problems.append(f"report_annotated_delay: no '{title} Arcs' list")

    cell = reading.sdf_counts.get("cell")
    if cell is not None and cell[1]:
        reading.problems.append(f"report_annotated_delay: {cell[1]} cell arcs counted as "
                                "annotated, where the SDF holds none")
    for kind, counts in reading.sdf_counts.items():
        if kind != "cell" and counts[2]:
            reading.problems.append(f"report_annotated_delay: {counts[2]} {kind} arcs not "
                                    "annotated")
        if kind != "cell" and "Annotated" in seen and counts[1] != sum(
                entry[0] == kind for entry in reading.sdf_annotated):
            reading.problems.append(f"report_annotated_delay: {counts[1]} {kind} arcs counted "
                                    "as annotated and a different number listed")
    if cell is not None and "Unannotated" in seen and cell[2] != sum(
            entry[0] == "delay" for entry in reading.sdf_unannotated):
        reading.problems.append(f"report_annotated_delay: {cell[2]} cell arcs counted as not "
                                "annotated and a different number listed")

    for kind, source, target in reading.sdf_annotated:
        if kind == "delay":
            reading.problems.append(f"cell arc {source} -> {target} is claimed annotated")
        elif (source, target) not in case.sdf_arcs:
            reading.problems.append(f"annotated net arc {source} -> {target} is not one of the "
                                    "written net's arcs")
    for kind, source, target in reading.sdf_unannotated:
        if kind != "delay":
            reading.problems.append(f"net arc {source} -> {target} is not annotated")
    annotated = {(source, target) for kind, source, target in reading.sdf_annotated
                 if kind != "delay"}
    for source, target in case.sdf_arcs:
        if (source, target) not in annotated:
            reading.problems.append(f"net arc {source} -> {target} is not listed as annotated")


def read_log(text, case):
    reading = Reading()
    names = SECTIONS + ((SDF_SECTION,) if case.sdf_arcs else ())
    sections = split_log(text, reading.problems, reading.accepted, names)
    read_annotation(sections.get("annotation", []), case, reading)
    for analysis in ("max", "min"):
        read_dcalc(sections.get(f"dcalc {analysis}", []), analysis, case, reading)
    read_edges(sections.get("edges", []), case, reading)
    read_limits(sections.get("limits", []), reading)
    read_arrivals(sections.get("arrivals", []), case, reading)
    if case.sdf_arcs:
        read_sdf_annotation(sections.get(SDF_SECTION, []), case, reading)
    return reading


def run_path(path, folder=None):
    """`path` as a script run in `folder` names it: relative where it lies
    below the folder's parent, so that a kept script still runs after the
    staging folder is renamed, else absolute."""
    path = Path(path).resolve()
    if folder is not None:
        folder = Path(folder).resolve()
        if path.is_relative_to(folder.parent):
            return os.path.relpath(path, folder)
    return str(path)


def parasitics_command(path, folder=None):
    """A SPEF is read, a Tcl form of the pi model is sourced."""
    path = Path(path)
    if path.suffix == ".spef":
        return f"read_spef {{{run_path(path, folder)}}}"
    if path.suffix == ".tcl":
        return f"source {{{run_path(path, folder)}}}"
    raise StaError(f"{path.resolve()}: neither a SPEF nor a Tcl file")


def sdf_command(path, folder=None):
    path = Path(path)
    if path.suffix != ".sdf":
        raise StaError(f"{path.resolve()}: not an SDF file")
    return f"read_sdf {{{run_path(path, folder)}}}"


def _sdf_lines(sdf, case, folder):
    """The read_sdf line after the parasitics and the annotation section
    after the arrivals; both empty without an SDF, so that the script
    stays as it was. A case that expects an SDF must be given one, and the
    other way round."""
    if sdf is None and not case.sdf_arcs:
        return "", ""
    if sdf is None:
        raise StaError("the case expects an SDF and none is given")
    if not case.sdf_arcs:
        raise StaError(f"{Path(sdf).name}: the case names no net arc for the SDF to annotate")
    return ("\n" + sdf_command(sdf, folder),
            f'\nputs "{MARK}{SDF_SECTION}"\nreport_annotated_delay -cell -net -from_in_ports '
            "-to_out_ports -report_annotated -report_unannotated")


def reading_script(liberties, verilog, parasitics, case, folder=None, sdf=None):
    template = Template(resources.files("jiffywire.sta").joinpath("reading.tcl").read_text())
    sdf_read, sdf_report = _sdf_lines(sdf, case, folder)
    arrivals = "\n".join(f'puts {{pin {"/".join(pin)}}}\nreport_arrival {tcl_pin_name(*pin)} '
                         f"-digits {DIGITS}" for pin in case.arrival_pins())
    case_analysis = "\n".join(f"set_case_analysis {value} {tcl_port_name(port)}"
                               for port, value in case.case_analysis)
    return template.substitute(
        liberties="\n".join(f"read_liberty {{{Path(path).resolve()}}}" for path in liberties),
        verilog=run_path(verilog, folder), module=case.module, calculator=case.calculator,
        parasitics=parasitics_command(parasitics, folder), case_analysis=case_analysis,
        slew_ps=f"{case.slew_ps:g}", input_pin=tcl_pin_name(*case.input_pin),
        driver_pin=tcl_pin_name(*case.driver_pin), digits=DIGITS, arrivals=arrivals,
        sdf_read=sdf_read, sdf_report=sdf_report)


def check_reading(liberties, verilog, parasitics, folder, case, sdf=None):
    """One fresh OpenSTA process on one written file in `folder`, and the
    SDF beside it where one is given; the folder keeps the script and log.
    A non-zero exit is a problem too."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = Path(parasitics).name + ("" if sdf is None else f".{Path(sdf).name}")
    script = folder / f"{stem}.sta.tcl"
    script.write_text(reading_script(liberties, verilog, parasitics, case, folder, sdf))
    run = processes.run([sta_path(), "-no_init", "-no_splash", "-exit", script.name], cwd=folder)
    log = run.stdout + run.stderr
    (folder / f"{stem}.log").write_text(log)
    reading = read_log(log, case)
    if run.returncode != 0:
        reading.problems.append(f"OpenSTA exited with status {run.returncode}")
    return reading
