import dataclasses
import functools
import os
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from jiffywire import nets, read_rule
from jiffywire.benches import report
from jiffywire.driver_nets import check_grid, load_driver_nets
from jiffywire.drivers import characterise, library
from jiffywire.drivers import corners as corner_table
from jiffywire.drivers import kit as kits
from jiffywire.drivers import liberty_header
from jiffywire.drivers.liberty_header import read_pin_capacitance
from jiffywire.pending import PendingError, read_pending
from jiffywire.spice.driver_net import MAX_STEP_S, NetDeckSetup, driver_net_deck
from jiffywire.spice.measure import spice_name
from jiffywire.spice.runner import run_decks, worker_count
from jiffywire.sta.reading import StaError, check_reading
from jiffywire.technology import technology
from jiffywire.writers.netlist import tree_netlist

COMMAND = "jiffy-wire bench driver-nets"
CONFIGURATION = "signoff/drivers-corners.toml"
NETS = "tests/cases/driver_nets.json"
RULE_NETS = "tests/cases/driver_nets_rule.json"
REPORT = "doc/reports/driver_nets.txt"
RULE_REPORT = "doc/reports/driver_nets_rule.txt"
# the six-cell sample at tt_0p70v_25c judges the side-state drivers on nets
# of their own, since a list holds the cells of one configuration
CELLS_CONFIGURATION = "signoff/drivers-cells.toml"
MISSING_LIBRARY = "run jiffy-wire characterise --configuration on its configuration first"
# the nets, full-run report and pending prefix of each configuration
BENCH_FILES = {CONFIGURATION: (NETS, REPORT, "driver_nets:miss:"),
               CELLS_CONFIGURATION: ("tests/cases/driver_nets_cells.json",
                                     "doc/reports/driver_nets_cells.txt",
                                     "driver_nets_cells:miss:")}

BOUND_PCT, FLOOR_PS = 5.0, 2.0
# the step pair must agree within this share of the bound at every sink
STEP_PAIR_SHARE = 0.1

CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima")

# the kit ships Liberty at these conditions only
KIT_CORNERS = ("tt_0p70v_25c", "ss_0p63v_100c", "ff_0p77v_0c")
_QUOTED_ERROR = re.compile(r"misses ngspice by ([+-]\d+\.\d+)%")
# a quoted error may differ from the measured one by the rounding of its
# two decimals and a little more
QUOTE_TOLERANCE_PCT = 0.02
# the misses of the bench's list, and of the rule's list, which writes no
# model but keeps its misses listed all the same
MISS_PREFIX = "driver_nets:miss:"
RULE_MISS_PREFIX = "driver_nets_rule:miss:"
_MISS_ITEM = re.compile(r"^(?P<corner>[a-z0-9_]+)/(?P<net>[A-Za-z][A-Za-z0-9_]*)/"
                        r"(?P<slew>\d+(?:\.\d+)?)ps$")


class DriverNetsBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    """One corner of the bench: its header and the driver's netlist as
    signoff gives them (or as the full run writes them), and the Liberty
    files OpenSTA reads."""
    corner: object
    header: Path
    driver_netlist: Path
    liberty: Path
    kit_liberties: tuple
    folder: Path


@dataclass
class Point:
    """One sink, input edge and slew of a net: ngspice's delay and OpenSTA's
    arrival, in s."""
    net: str
    corner: str
    slew_ps: float
    edge: str
    sink: str
    analysis: str
    liberty: str
    read: str
    spice: float
    sta: float
    spice_rc: float = None

    @property
    def error_ps(self):
        return (self.sta - self.spice) * 1e12

    @property
    def error_pct(self):
        return 100.0 * (self.sta - self.spice) / abs(self.spice)

    @property
    def bound_ps(self):
        return nets.bound_ps(self.spice, BOUND_PCT, FLOOR_PS)

    @property
    def passes(self):
        return abs(self.error_ps) <= self.bound_ps

    @property
    def inductance_share_pct(self):
        if self.spice_rc is None:
            return None
        return 100.0 * (self.spice - self.spice_rc) / abs(self.spice)


@dataclass
class NetRun:
    entry: object
    models: object
    files: object
    arc: object
    total_ff: float
    corner: str = ""
    net_class: str = ""
    wire_share: float = None
    read: tuple = None
    spice: dict = field(default_factory=dict)
    reads: dict = field(default_factory=dict)
    points: list = field(default_factory=list)
    step_pairs: list = field(default_factory=list)

    @property
    def name(self):
        """The net, and the side state of its driver where the path input
        has several."""
        return state_name(self.entry.name, self.arc)


def state_name(net, arc):
    if not arc.conditional:
        return net
    return net + "_" + "_".join(f"{pin}{'H' if level else 'L'}" for pin, level in arc.side)


def worst(values, key):
    """The item with the largest |key|; the first met wins a tie."""
    found = None
    for value in values:
        if found is None or abs(key(value)) > abs(key(found)):
            found = value
    return found


def read_label(form, calculator):
    return f"{'pi Tcl' if form == 'pi_tcl' else 'detailed RC SPEF'} under {calculator}"


def bench_files(configuration):
    """The nets, report and pending prefix of a configuration, named from
    the project's root or by its full path."""
    root = Path(__file__).resolve().parents[2]
    for name, files in BENCH_FILES.items():
        if Path(configuration).resolve() == (root / name).resolve():
            return files
    raise DriverNetsBenchError(f"{configuration}: no driver-net list; the bench serves "
                               + " and ".join(BENCH_FILES))


def signoff_setup(cell, kit, build, environ=None, library_set=None):
    """The corner, header and driver netlist that signoff gives a
    [[bench]] with `cell`; the driver's netlist must define it."""
    environ = os.environ if environ is None else environ
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_DIR") if not environ.get(name)]
    if missing:
        raise DriverNetsBenchError(f"{', '.join(missing)} not set: run this bench from signoff "
                                   "(signoff run or signoff sim), or give --full")
    corner = corner_table.corner(environ["SIGNOFF_CORNER"])
    netlist = Path(environ["SIGNOFF_NETLIST"])
    header = Path(environ["SIGNOFF_HEADER"])
    for path in (netlist, header):
        if not path.is_file():
            raise DriverNetsBenchError(f"{path} does not exist")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", netlist.read_text(),
                     re.IGNORECASE | re.MULTILINE):
        raise DriverNetsBenchError(f"{netlist} does not define {cell}")
    return _setup(corner, header, netlist, kit, build, Path(environ["SIGNOFF_DIR"]), library_set)


def own_setup(cell, corner, kit, build, library_set=None):
    """The same header as signoff writes for a corner, and the project's
    copy of the kit netlist, for the full run outside signoff."""
    folder = Path(build) / "driver_nets" / corner.name
    header = write_header(corner, kit, folder)
    netlist = characterise.convert(kit, cell, build).destination
    return _setup(corner, header, netlist, kit, build, folder, library_set)


def write_header(corner, kit, folder):
    """The header that signoff gives a deck at `corner`: models,
    temperature and the `vdd` parameter."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n.include {kit.models(corner.process)}\n"
                      f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    return header


def _setup(corner, header, netlist, kit, build, folder, library_set=None):
    liberty = library.library_path(build, corner, library_set)
    if not liberty.is_file():
        raise DriverNetsBenchError(f"{liberty} does not exist: {MISSING_LIBRARY}")
    return Setup(corner, header, netlist, liberty, (), Path(folder))


def kit_liberties(kit, cells, corner):
    """The kit's Liberty files that hold `cells` at its own conditions;
    none at a corner where the kit ships none."""
    if corner.name not in KIT_CORNERS:
        return ()
    paths = []
    for cell in cells:
        flavour = kits.cell_flavour(cell)
        path = kit.liberty(kit.liberty_group(cell, flavour, corner.process), flavour,
                           corner.process)
        if path not in paths:
            paths.append(path)
    return tuple(paths)


def driver_arcs(kit, cell, corner, build):
    """The arcs of a prepared driver cell, each from one input with the
    other inputs at the side state that the cell's own DC runs find."""
    values, _ = run_decks([characterise.dc_deck(cell, corner, kit)], build,
                          spiceinit=characterise.spiceinit(kit))
    return characterise.arcs_of(cell, characterise.logic_of(cell, corner, values[0]))


def case_analysis(arc):
    """The side inputs as the netlist's ports: the driver's input pins in
    lower case."""
    return tuple((pin.lower(), int(level)) for pin, level in arc.side)


def prepare_nets(entries, selected, kit, setup, arcs, command, commit, full=False):
    """Writes the files of every selected net, and finds the driver's arcs
    from the netlist's path input among `arcs`: its one arc, or where the
    input has several side states, every state in the full run and the
    fastest and slowest by the project's Liberty in CI, one run each."""
    sink_pins = nets.cell_pins(kit, entries.sink_cell)
    runs = []
    for entry in selected:
        tech = technology(entry.node_nm)
        netlist = tree_netlist(entry.tree, tech.node_nm, entry.driver,
                               nets.cell_pins(kit, entry.driver), entries.sink_cell, sink_pins)
        models = nets.net_models(entry.tree, tech, netlist, setup.liberty, setup.corner.name)
        driver = next(i for i in netlist.instances if i.name == netlist.driver[0])
        path_pin = next(pin for pin, net in driver.pins if net == netlist.path_input)
        chosen = [arc for arc in arcs if arc.pin == path_pin]
        if not chosen:
            raise DriverNetsBenchError(f"{entry.driver}: no arc from the path input {path_pin}")
        if len(chosen) > 1 and not full:
            chosen = extreme_states(setup.liberty, entry.driver, chosen)
        for arc in chosen:
            folder = setup.folder / "nets" / state_name(entry.name, arc)
            files = nets.write_files(models, folder, command, commit)
            runs.append(NetRun(entry, models, files, arc, 0.0, setup.corner.name))
    return runs


def extreme_states(liberty, cell, arcs):
    """The fastest and the slowest of an input's side-state arcs, by the
    mean of their cell_rise and cell_fall tables in the project's Liberty;
    a tie goes to the first arc."""
    if not Path(liberty).is_file():
        raise DriverNetsBenchError(f"{liberty}: no such file")
    delays = arc_delays(liberty, cell, arcs[0].pin)
    missing = [arc.when for arc in arcs if arc.when not in delays]
    if missing:
        raise DriverNetsBenchError(f"{liberty}: {cell} has no timing group from {arcs[0].pin} "
                                   f"when {', '.join(missing)}")
    order = sorted(range(len(arcs)), key=lambda k: (delays[arcs[k].when], k))
    fastest, slowest = order[0], max(order, key=lambda k: (delays[arcs[k].when], -k))
    return [arcs[fastest]] if fastest == slowest else [arcs[fastest], arcs[slowest]]


def deck_setup(cell, entries, setup, kit, build):
    """What every deck of one driver at one corner shares, and the sink
    cell's (input, output) pins."""
    sink_conversion = characterise.convert(kit, entries.sink_cell, build)
    driver_ports = characterise.convert(kit, cell.name, build).ports
    shared = NetDeckSetup(
        setup.corner.name, setup.corner.vdd, setup.header.resolve(),
        setup.driver_netlist.resolve(),
        None if entries.sink_cell == cell.name else sink_conversion.destination,
        driver_ports, sink_conversion.ports)
    pins = nets.cell_pins(kit, entries.sink_cell)
    return shared, (next(pin for pin, d in pins.items() if d == "INPUT"),
                    next(pin for pin, d in pins.items() if d == "OUTPUT"))


def net_decks(run, cell, sink_cell, shared, sink_pins, slews, inductance_off, step_pair):
    """((slew, edge, form), deck) of one net: the reference at the 1 ps
    step, and at half of it and without inductance where asked."""
    forms = [("rlc", True, MAX_STEP_S)]
    if step_pair:
        forms.append(("half", True, MAX_STEP_S / 2))
    if inductance_off:
        forms.append(("rc", False, MAX_STEP_S))
    decks = []
    for slew in slews:
        for edge in ("rise", "fall"):
            for form, inductance, step in forms:
                deck = driver_net_deck(
                    run.name, cell, run.arc, sink_cell, sink_pins, run.models.tree,
                    run.models.tech, run.models.sections, shared, edge, slew, inductance, step)
                decks.append(((slew, edge, form), deck))
    return decks


def sta_case(run, slew, calculator, liberty_pins=None):
    case = run.models.reading_case()
    changes = {"slew_ps": slew, "calculator": calculator,
               "case_analysis": case_analysis(run.arc)}
    if liberty_pins is not None:
        low, high = nets.pi_total_bounds(run.models.wire_capacitance * 1e15,
                                         [liberty_pins[s] for s in run.models.tree.sinks])
        changes.update(pi_low_ff=low, pi_high_ff=high)
    return dataclasses.replace(case, **changes)


def chosen_read(run):
    """The parasitics form and calculator that the read rule gave the net
    at its corner."""
    if run.read is None:
        raise DriverNetsBenchError(f"net {run.name} at {run.corner}: no read chosen")
    return run.read


def choose_read(run, rule):
    # the side-state drivers are not in the rule's list yet, so read by class
    run.read = read_rule.net_read(rule, run.entry.driver, run.corner, run.wire_share,
                                  "pi_tcl" in run.files.sta_forms())


def sta_jobs(run, setup, slews, phase, full, kit_pins):
    """(key, liberties, parasitics, case) of the OpenSTA runs of a net.
    The first phase is the share's run; the second the chosen read with
    the project's Liberty and with the kit's, and in the full run every
    calculator beside. While the rule is being set no read is chosen yet,
    and the kit's Liberty is not run."""
    forms = run.files.sta_forms()
    wanted = set()
    if phase == "class":
        wanted.add(("project", "detailed_rc", "dmp_ceff_elmore"))
    else:
        if run.read is not None:
            form, calculator = run.read
            wanted.add(("project", form, calculator))
            if setup.kit_liberties:
                wanted.add(("kit", form, calculator))
        if full:
            wanted |= {("project", "detailed_rc", c) for c in CALCULATORS}
            wanted.add(("project", "pi_tcl", "dmp_ceff_elmore"))
    jobs = []
    for slew in (slews[:1] if phase == "class" else slews):
        for liberty, form, calculator in sorted(wanted):
            key = (liberty, form, calculator, slew)
            if form not in forms or key in run.reads:
                continue
            liberties = [setup.liberty] if liberty == "project" else list(setup.kit_liberties)
            pins = kit_pins if liberty == "kit" and form == "detailed_rc" else None
            case = dataclasses.replace(sta_case(run, slew, calculator, pins),
                                       driver_arcs=driver_arc_count(liberties, run))
            jobs.append((key, liberties, forms[form], case))
    return jobs


def driver_arc_count(liberties, run):
    """The timing groups from the driver's path input in whichever of the
    Liberty files holds the driver."""
    for path in liberties:
        if run.entry.driver in kits.liberty_cells(path):
            return len(arc_delays(path, run.entry.driver, run.arc.pin))
    raise DriverNetsBenchError(f"no Liberty of {', '.join(map(str, liberties))} holds "
                               f"{run.entry.driver}")


def arc_delays(path, cell, pin):
    stat = os.stat(path)
    return _arc_delays(str(path), cell, pin, stat.st_mtime_ns, stat.st_size)


# keyed by the file's time and size as well, so an edited file is read again
@functools.lru_cache(maxsize=64)
def _arc_delays(path, cell, pin, mtime_ns, size):
    try:
        return liberty_header.read_arc_delays(path, cell, pin)
    except liberty_header.LibertyHeaderError as error:
        raise DriverNetsBenchError(str(error)) from None


def run_sta(runs, setup, slews, phase, full, kit_pins):
    jobs = [(run, job) for run in runs for job in sta_jobs(run, setup, slews, phase, full, kit_pins)]

    def one(item):
        run, (key, liberties, parasitics, case) = item
        liberty, form, calculator, slew = key
        folder = run.files.folder / "sta" / f"{liberty}_{form}_{calculator}_s{slew:g}"
        return check_reading(liberties, run.files.verilog, parasitics, folder, case)

    with ThreadPoolExecutor(max_workers=worker_count(len(jobs))) as pool:
        readings = list(pool.map(one, jobs))
    for (run, (key, *_)), reading in zip(jobs, readings):
        run.reads[key] = reading


def wire_share(run, slew):
    """The largest share of a sink's arrival that lies after the driver's
    output pin, over sinks, edges, min and max, under dmp_ceff_elmore on
    the detailed RC SPEF with the project's Liberty."""
    reading = run.reads[("project", "detailed_rc", "dmp_ceff_elmore", slew)]
    if not reading.whole:
        raise DriverNetsBenchError(f"net {run.name}: the class rule's OpenSTA run failed "
                                   "the reading check: " + "; ".join(reading.problems))
    try:
        return nets.wire_share(reading, run.models.netlist, f"net {run.name}")
    except StaError as error:
        raise DriverNetsBenchError(str(error)) from None


def sink_points(run, setup, slew, key, label):
    reading = run.reads.get(key)
    if reading is None:
        return []
    points = []
    for sink, (instance, pin) in run.models.netlist.loads.items():
        name = f"{instance}/{pin}"
        if name not in reading.arrivals:
            raise DriverNetsBenchError(f"net {run.name} at {setup.corner.name}: OpenSTA "
                                       f"gave no arrival at {name} ({label})")
        for edge in ("rise", "fall"):
            values = run.spice[(slew, edge, "rlc")]
            rc = run.spice.get((slew, edge, "rc"))
            node = f"d_{spice_name(sink)}"
            output_edge = run.arc.output_edge(edge)
            for analysis in ("max", "min"):
                points.append(Point(
                    run.name, setup.corner.name, slew, edge, sink, analysis, key[0], label,
                    values[node], reading.arrivals[name][(output_edge, analysis)] * 1e-12,
                    None if rc is None else rc[node]))
    return points


def step_pairs(run, slews):
    pairs = []
    for slew in slews:
        for edge in ("rise", "fall"):
            half = run.spice.get((slew, edge, "half"))
            if half is None:
                continue
            values = run.spice[(slew, edge, "rlc")]
            for sink in run.models.tree.sinks:
                node = f"d_{spice_name(sink)}"
                bound = nets.bound_ps(values[node], BOUND_PCT, FLOOR_PS)
                pairs.append((abs(values[node] - half[node]) * 1e12 / bound,
                              f"{run.name} {edge} {slew:g} ps {sink}"))
    return pairs


def listed_misses(rows, prefix=MISS_PREFIX):
    """{(corner, net, slew in ps): row} of the rows PREFIX CORNER/NET/SLEWps."""
    found = {}
    for row in rows:
        if row.key.startswith(prefix):
            match = _MISS_ITEM.match(row.key[len(prefix):])
            if match is None:
                raise PendingError(f"pending row {row.key} (line {row.line}): item must be "
                                   "CORNER/NET/SLEWps")
            key = (match.group("corner"), match.group("net"), float(match.group("slew")))
            if key in found:
                raise PendingError(f"pending row {row.key} (line {row.line}) is listed twice")
            found[key] = row
    return found


def chosen_points(run, liberty="project"):
    """The points of the chosen read, with the project's or the kit's
    Liberty."""
    label = read_label(*chosen_read(run))
    return [p for p in run.points if p.liberty == liberty and p.read == label]


def missed_slews(run):
    """The input slews at which some point of the chosen read misses."""
    return sorted({p.slew_ps for p in chosen_points(run) if not p.passes})


def net_missed(run, listed=()):
    """A net is left out at its corner when it misses at a slew run here,
    or when a row lists a miss at a slew that only the full run has."""
    run_slews = {p.slew_ps for p in chosen_points(run)}
    return bool(missed_slews(run)) or any(
        (corner, net) == (run.corner, run.name) and slew not in run_slews
        for corner, net, slew in listed)


def inductive(point):
    """The L = 0 run moves the ngspice delay by at least half the miss."""
    return (point.inductance_share_pct is not None
            and abs(point.inductance_share_pct) / 100 * abs(point.spice) * 1e12
            >= abs(point.error_ps) / 2)


def miss_row(run, slew, prefix=MISS_PREFIX):
    missed = [p for p in chosen_points(run) if not p.passes and p.slew_ps == slew]
    point = worst(missed, error_over_bound)
    return (f"{prefix}{point.corner}/{point.net}/{slew:g}ps  OpenSTA with the project's "
            f"Liberty ({point.read}) misses ngspice by {point.error_pct:+.2f}% "
            f"({point.error_ps:+.2f} ps at {point.sink}, input {point.edge}), bound 5% or 2 ps"
            + ("; an inductive net, whose inductance OpenSTA does not see" if inductive(point)
               else "")
            + ("; left out of the written models at this corner" if prefix != RULE_MISS_PREFIX
               else "; a net of the read rule's list, which writes no model"))


def suggested_rows(runs, prefix=MISS_PREFIX):
    return [miss_row(run, slew, prefix) for run in runs for slew in missed_slews(run)]


def pending_mismatches(runs, listed, corner, slews, every_net, prefix=MISS_PREFIX,
                       nets_file=NETS):
    """Every miss at a slew run here without its row, and every row at
    this corner and slew whose net passes there. A row of a net that is
    not run is a problem only when `every_net` holds (the full run)."""
    problems = []
    by_name = {run.name: run for run in runs}
    for run in runs:
        for slew in missed_slews(run):
            if (corner, run.name, slew) not in listed:
                problems.append(f"{run.name} at {corner} misses at {slew:g} ps and has no "
                                f"{prefix}{corner}/{run.name}/{slew:g}ps row")
    for (row_corner, name, slew), row in listed.items():
        if row_corner != corner or slew not in slews:
            continue
        if name not in by_name:
            if every_net:
                problems.append(f"{row.key} names no net of {nets_file}")
        elif slew not in missed_slews(by_name[name]):
            problems.append(f"{row.key} is listed but its net passes at {slew:g} ps")
        else:
            missed = [p for p in chosen_points(by_name[name])
                      if not p.passes and p.slew_ps == slew]
            measured = worst(missed, error_over_bound).error_pct
            quoted = _QUOTED_ERROR.search(row.reason)
            if quoted is None or abs(float(quoted.group(1)) - measured) > QUOTE_TOLERANCE_PCT:
                problems.append(f"{row.key} quotes {quoted.group(1) if quoted else 'no error'}%, "
                                f"measured {measured:+.2f}%")
    return problems


def error_over_bound(point):
    return abs(point.error_ps) / point.bound_ps


def figures(runs, setup, pairs, problems, listed=()):
    """The bench's figures at one corner. The driver-plus-wire figure is
    the worst error as a share of its bound, 5% or 2 ps, whichever is
    larger, over every point of the nets that are not left out."""
    kept = [run for run in runs if not net_missed(run, listed)]
    unjudged = [run.name for run in kept if not chosen_points(run)]
    if unjudged:
        raise DriverNetsBenchError(f"at {setup.corner.name}, no point of the chosen read on "
                                   + ", ".join(unjudged))
    judged = [p for run in kept for p in chosen_points(run)]
    if not judged:
        raise DriverNetsBenchError(f"no net kept at {setup.corner.name}, so nothing is judged")
    if not pairs:
        raise DriverNetsBenchError(f"no step pair at {setup.corner.name}")
    reads = [reading for run in runs for reading in run.reads.values()]
    worst_point = worst(judged, error_over_bound)
    values = {
        "error_over_bound": error_over_bound(worst_point),
        "worst_error_pct": worst_point.error_pct,
        "worst_error_ps": worst_point.error_ps,
        "points": len(judged),
        "nets": len(kept),
        "nets_left_out": len(runs) - len(kept),
        "files_read": len(reads),
        "files_failed": sum(not r.whole for r in reads),
        "step_pair_share": max(share for share, _ in pairs),
        "pending_mismatches": len(problems),
    }
    if setup.kit_liberties:
        kit = [p for run in kept for p in chosen_points(run, "kit")]
        if not kit:
            raise DriverNetsBenchError(f"no kit Liberty point at {setup.corner.name}")
        values["kit_median_pct"] = statistics.median(abs(p.error_pct) for p in kit)
    return values


def check_sizes(entries, selected, kit, corner, liberty, build):
    """{net: total load in fF} of the selected nets, after checking their
    slews and loads against the index of their drivers at the corner,
    which is the characteriser's grid, with the sink pins of the
    corner's Liberty."""
    if not Path(liberty).is_file():
        raise DriverNetsBenchError(f"{liberty} does not exist: {MISSING_LIBRARY}")
    pins = read_pin_capacitance(liberty, entries.sink_cell, sink_input_pin(kit, entries))
    grids = {}
    for cell in sorted({net.driver for net in selected}):
        grid = characterise.prepare_cell(kit, cell, corner.process, build).grid
        grids[cell] = (grid.slews_ps, grid.loads_ff)
    return check_grid(dataclasses.replace(entries, nets=tuple(selected)), grids,
                      pins.greatest * 1e15, corner.name)


def run_corner(cell, setup, kit, entries, build, commit, full, log, rule):
    """Every net that `cell` drives at one corner: written files, decks,
    OpenSTA runs and comparisons, one NetRun each. Each net's class and
    read at the corner follow from its wire share and the read rule; with
    no rule (while it is set) none is chosen."""
    selected = [n for n in entries.nets if n.driver == cell and (full or n.ci)]
    if not selected:
        raise DriverNetsBenchError(f"{entries.path}: no net driven by {cell}")
    slews = entries.slews_ps if full else entries.slews_ps[:1]

    totals = check_sizes(entries, selected, kit, setup.corner, setup.liberty, build)
    driver = characterise.prepare_cell(kit, cell, setup.corner.process, build)
    arcs = driver_arcs(kit, driver, setup.corner, build)
    shared, sink_pins = deck_setup(driver, entries, setup, kit, build)

    runs = prepare_nets(entries, selected, kit, setup, arcs, COMMAND, commit, full)
    decks, keys = [], []
    for run in runs:
        run.total_ff = totals[run.entry.name]
        for key, deck in net_decks(run, driver, entries.sink_cell, shared, sink_pins, slews,
                                   full, True):
            decks.append(deck)
            keys.append((run, key))
    values, fresh = run_decks(decks, build, spiceinit=characterise.spiceinit(kit))
    for (run, key), value in zip(keys, values):
        run.spice[key] = value
    log(f"{cell} at {setup.corner.name}: {len(decks)} decks ({fresh} run)")

    kit_pins = None
    if setup.kit_liberties:
        group = [p for p in setup.kit_liberties
                 if entries.sink_cell in kits.liberty_cells(p)]
        pin = read_pin_capacitance(group[0], entries.sink_cell, sink_input_pin(kit, entries))
        kit_pins = {sink: pin for run in runs for sink in run.models.tree.sinks}

    # the share's run comes first, since it sets the read
    run_sta(runs, setup, slews, "class", full, kit_pins)
    for run in runs:
        run.wire_share = wire_share(run, slews[0])
        run.net_class = read_rule.net_class(run.wire_share)
        if rule is not None:
            choose_read(run, rule)
    run_sta(runs, setup, slews, "read", full, kit_pins)
    check_limits(runs, setup.corner.name)
    for run in runs:
        for slew in slews:
            for (liberty, form, calculator, s) in list(run.reads):
                if s == slew:
                    run.points += sink_points(run, setup, slew, (liberty, form, calculator, s),
                                              read_label(form, calculator))
        run.step_pairs = step_pairs(run, slews)
    return runs


def check_limits(runs, corner):
    """A net past its driver's max_capacitance or a sink slew past
    max_transition would be timed by extrapolating the Liberty's tables,
    so any violation that OpenSTA reports stops the bench."""
    found = [f"{run.name} ({key[0]} Liberty, {key[3]:g} ps): {violation.text()}"
             for run in runs for key, reading in run.reads.items()
             for violation in reading.violations]
    if found:
        raise DriverNetsBenchError(f"at {corner}, {len(found)} limits violated, so OpenSTA "
                                   "extrapolates: " + "; ".join(found[:3])
                                   + ("; ..." if len(found) > 3 else ""))


def sink_input_pin(kit, entries):
    return next(pin for pin, d in nets.cell_pins(kit, entries.sink_cell).items()
                if d == "INPUT")


def setup_with_kit(setup, kit, cells):
    return dataclasses.replace(setup, kit_liberties=kit_liberties(kit, cells, setup.corner))


def corner_report(cell, setup, runs, values, problems, commit, wall):
    lines = [f"generated by {COMMAND} --cell {cell} at commit {commit}",
             f"{cell} at {setup.corner.name} ({setup.corner.process}, {setup.corner.vdd:g} V, "
             f"{setup.corner.temp:g} C); wire resistivity at the paper's values, not scaled "
             "with temperature", wall, ""]
    lines += point_table(runs)
    lines += ["", "figures:"] + [f"  {k} = {v:.4g}" if isinstance(v, float) else f"  {k} = {v}"
                                 for k, v in values.items()]
    lines += ["", "OpenSTA reading problems:"]
    found = [f"  {run.name} {key}: {problem}" for run in runs
             for key, reading in run.reads.items() for problem in reading.problems]
    lines += found or ["  none"]
    lines += ["", "pending list problems:"] + [f"  {p}" for p in problems or ["none"]]
    return lines


def point_table(runs):
    """One line per corner, net, sink, input edge and slew: ngspice, the
    inductance's share, and OpenSTA's chosen read with each Liberty."""
    lines = [f"{'corner':<14} {'net':<12} {'sink':<10} {'in':<4} {'slew':>4} {'ngspice':>8} "
             f"{'L %':>6}  {'read':<16} {'project':>8} {'error %':>8} {'ps':>6}  {'kit':>8} "
             f"{'error %':>8}"]
    for run in runs:
        label = read_label(*chosen_read(run))
        kit = {(p.sink, p.edge, p.slew_ps): p for p in chosen_points(run, "kit")
               if p.analysis == "max"}
        for p in chosen_points(run):
            if p.analysis != "max":
                continue
            share = "-" if p.inductance_share_pct is None else f"{p.inductance_share_pct:+.3f}"
            other = kit.get((p.sink, p.edge, p.slew_ps))
            kit_text = (f"{other.sta * 1e12:>8.2f} {other.error_pct:>+8.2f}" if other
                        else f"{'-':>8} {'-':>8}")
            lines.append(f"{p.corner:<14} {p.net:<12} {p.sink:<10} {p.edge:<4} {p.slew_ps:>4g} "
                         f"{p.spice * 1e12:>8.2f} {share:>6}  {SHORT_READS[label]:<16} "
                         f"{p.sta * 1e12:>8.2f} {p.error_pct:>+8.2f} {p.error_ps:>+6.2f}  "
                         f"{kit_text}" + ("" if p.passes else "  miss"))
    return lines


def run(cell, build="build", pending="signoff/pending", nets_file=None,
        configuration=CONFIGURATION, out=sys.stdout, log=sys.stderr, rule_path=None):
    """One cell at the corner that signoff gives; prints its figures."""
    started = time.monotonic()
    kit = kits.find_kit()
    commit = report.commit()
    nets_file = nets_file or bench_files(configuration)[0]
    cells, _, library_set = library.configuration_set(configuration)
    entries = load_driver_nets(nets_file, cells)
    rule = read_rule.load_rule(rule_path)
    setup = setup_with_kit(signoff_setup(cell, kit, build, library_set=library_set), kit,
                           [cell, entries.sink_cell])
    runs = run_corner(cell, setup, kit, entries, build, commit, False,
                      lambda line: print(line, file=log, flush=True), rule)
    prefix = bench_files(configuration)[2]
    listed = listed_misses(read_pending(pending), prefix)
    problems = pending_mismatches(runs, listed, setup.corner.name, entries.slews_ps[:1], False,
                                  prefix)
    pairs = [pair for r in runs for pair in r.step_pairs]
    values = figures(runs, setup, pairs, problems, listed)
    lines = corner_report(cell, setup, runs, values, problems, commit,
                          report.wall_time(started))
    suggested = suggested_rows(runs, prefix)
    report.write(build, f"driver_nets_{cell}_{setup.corner.name}", lines, suggested, log)
    report.print_figures(values, out)
    return values


SHORT_READS = {read_label("detailed_rc", c): c for c in CALCULATORS}
SHORT_READS[read_label("pi_tcl", "dmp_ceff_elmore")] = "pi Tcl"


def calculator_table(runs):
    """Per net and corner, the class that the list gives (if any) and the
    one at the corner, and the worst |error| over its bound of each read
    with the project's Liberty, the chosen one marked."""
    reads = list(SHORT_READS)
    lines = [f"{'cell':<21} {'corner':<14} {'net':<12} {'listed':<6} {'class':<6} {'share':>5} "
             + " ".join(f"{SHORT_READS[r]:>17}" for r in reads)]
    for run in runs:
        chosen = read_label(*chosen_read(run))
        cells = []
        for read in reads:
            points = [p for p in run.points if p.liberty == "project" and p.read == read]
            text = f"{max(map(error_over_bound, points)):.3f}" if points else "-"
            cells.append(f"{text + ('*' if read == chosen else ' '):>17}")
        lines.append(f"{run.entry.driver:<21} {run.corner:<14} {run.name:<12} "
                     f"{run.entry.net_class or '-':<6} {run.net_class:<6} {run.wire_share:>5.2f} "
                     + " ".join(cells))
    return lines


def summary_table(runs, rule):
    """Per cell and corner, the share from which the rule reads a
    wire-dominated net under arnoldi, the driver-plus-wire figure of the
    chosen reads over the nets kept, the kit median, each calculator's
    worst over the wire-dominated nets beside it, and the nets left out."""
    beside = [read_label("detailed_rc", c) for c in ("dmp_ceff_elmore", "dmp_ceff_two_pole",
                                                      "arnoldi")]
    lines = [f"{'cell':<21} {'corner':<14} {'arnoldi':>7} {'points':>6} {'worst/bound':>11} "
             f"{'worst %':>8} {'kit median %':>12} "
             + " ".join(f"{SHORT_READS[r]:>17}" for r in beside) + "  left out"]
    groups = {}
    for run in runs:
        groups.setdefault((run.entry.driver, run.corner), []).append(run)
    for (cell, corner), group in groups.items():
        kept = [p for run in group if not net_missed(run) for p in chosen_points(run)]
        kit = [p for run in group if not net_missed(run) for p in chosen_points(run, "kit")]
        left = [f"{run.name} ({worst(chosen_points(run), error_over_bound).error_pct:+.2f}%)"
                for run in group if net_missed(run)]
        top = worst(kept, error_over_bound)
        median = f"{statistics.median(abs(p.error_pct) for p in kit):.2f}" if kit else "-"
        others = []
        for read in beside:
            points = [p for run in group if run.net_class == "wire" for p in run.points
                      if p.liberty == "project" and p.read == read]
            others.append(f"{max(map(error_over_bound, points)):>17.3f}" if points
                          else f"{'-':>17}")
        # a driver outside the rule's list is read by its class alone
        threshold = rule.threshold(cell, corner) if rule.covers(cell, corner) else None
        lines.append(f"{cell:<21} {corner:<14} "
                     + (f"{threshold:>7.4f}" if threshold is not None else
                        f"{'never' if rule.covers(cell, corner) else 'unset':>7}")
                     + f" {len(kept):>6} "
                     + (f"{error_over_bound(top):>11.3f} {top.error_pct:>+8.2f}" if top
                        else f"{'-':>11} {'-':>8}")
                     + f" {median:>12} " + " ".join(others) + f"  {', '.join(left) or 'none'}")
    return lines


def measured(runs):
    """What the rule is set on: each net's share at its corner and the
    worst error over the bound of the detailed RC SPEF under
    dmp_ceff_elmore and under arnoldi."""
    found = []
    for run in runs:
        errors = []
        for calculator in ("dmp_ceff_elmore", "arnoldi"):
            label = read_label("detailed_rc", calculator)
            points = [p for p in run.points if p.liberty == "project" and p.read == label]
            if not points:
                raise DriverNetsBenchError(f"net {run.name} at {run.corner}: no point "
                                           f"of the {label} to set the rule on")
            errors.append(max(map(error_over_bound, points)))
        found.append(read_rule.Measured(run.entry.driver, run.corner, run.name,
                                        run.wire_share, *errors))
    return found


def run_full(build="build", pending="signoff/pending", nets_file=None,
             configuration=CONFIGURATION, out=sys.stdout, log=sys.stderr, destination=None,
             cells=None, corners=None, set_rule=False, rule_path=None):
    """Every net, slew and edge of every cell at every corner of the
    configuration, with L = 0 runs and every calculator beside the chosen
    read, outside signoff; writes the committed report. With `set_rule`,
    the rule's own list is run instead and the read rule is set on it and
    written before the reads are chosen."""
    started = time.monotonic()
    nets_file = nets_file or (RULE_NETS if set_rule else bench_files(configuration)[0])
    destination = destination or (RULE_REPORT if set_rule else bench_files(configuration)[1])
    rule_path = rule_path or read_rule.default_path()
    kit = kits.find_kit()
    commit = report.commit()
    listed_cells, listed_corners, library_set = library.configuration_set(configuration)
    entries = load_driver_nets(nets_file, listed_cells, "rule" if set_rule else "bench")
    rule = None if set_rule else read_rule.load_rule(rule_path)
    table = corner_table.load_corners()
    runs = []
    for corner_name in corners or listed_corners:
        corner = corner_table.corner(corner_name, table)
        for cell in cells or sorted({n.driver for n in entries.nets}):
            setup = setup_with_kit(own_setup(cell, corner, kit, build, library_set), kit,
                                   [cell, entries.sink_cell])
            runs += run_corner(cell, setup, kit, entries, build, commit, True,
                               lambda line: print(line, file=log, flush=True), rule)
    command = f"{COMMAND} --full" + (" --set-rule" if set_rule else "")
    if set_rule:
        Path(rule_path).write_text(read_rule.rule_text(
            read_rule.set_rule(measured(runs)), nets_file,
            f"generated by {command} at commit {commit}"))
        rule = read_rule.load_rule(rule_path)
        for run in runs:
            choose_read(run, rule)
    lines = [f"generated by {command} at commit {commit}",
             f"every net of {nets_file} at every corner of {configuration}, both slews and "
             "edges, an L = 0 run of each, and OpenSTA with each calculator; wire resistivity at "
             "the paper's values at every temperature",
             report.wall_time(started), ""]
    lines += ["driver plus wire per cell and corner: the chosen read of each net with the "
              "project's Liberty against ngspice (worst |error| over the bound, 5% or 2 ps, "
              "whichever is larger), the kit's Liberty at its own corners (median |error|), and "
              "each calculator on the detailed RC SPEF of the wire-dominated nets (worst |error| "
              "over the bound)", ""]
    lines += summary_table(runs, rule)
    lines += ["", "worst |error| over the bound per net and corner with each calculator "
                  f"(listed: the class that {nets_file} gives, if any; class: the class at the "
                  f"corner, wire-dominated from a share of {read_rule.CLASS_SHARE}; * the read that "
                  f"the rule of {rule.source} chooses; prima falls back to dmp_ceff_elmore on an "
                  "NLDM Liberty)", ""]
    lines += calculator_table(runs)
    lines += ["", "every point (max analysis; L %: share of the ngspice delay that the "
                  "inductance accounts for, from the L = 0 run)", ""] + point_table(runs)
    prefix = RULE_MISS_PREFIX if set_rule else bench_files(configuration)[2]
    suggested = suggested_rows(runs, prefix)
    lines += ["", "rows for signoff/pending:"] + [f"  {row}" for row in suggested or ["none"]]
    listed = listed_misses(read_pending(pending), prefix)
    problems = [problem for corner in sorted({run.corner for run in runs})
                for problem in pending_mismatches([r for r in runs if r.corner == corner],
                                                  listed, corner, entries.slews_ps, True,
                                                  prefix, nets_file)]
    lines += ["", "pending list problems:"] + [f"  {p}" for p in problems or ["none"]]
    Path(destination).parent.mkdir(parents=True, exist_ok=True)
    Path(destination).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[:4]), file=out)
    return runs
