import datetime
import os
import re
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from jiffywire import __version__, folders, read_rule
from jiffywire.drivers import kit as kits
from jiffywire.drivers import lef, library
from jiffywire.drivers.liberty_header import read_pin_capacitance
from jiffywire.moments import build_ladder, tree_moments
from jiffywire.reduce import PiModelError, check_pi, pi_model, rc_admittance, total_resistance
from jiffywire.spef_reader import read_detailed, spice_elements
from jiffywire.spice.decks import pin_loads, playback_deck, tree_playback_deck
from jiffywire.spice.measure import spice_name
from jiffywire.spice.runner import run_decks, worker_count
from jiffywire.sta import ready
from jiffywire.sta.reading import ReadingCase, StaError, check_reading, pi_total_bounds
from jiffywire.writers.netlist import tree_netlist, write_verilog
from jiffywire.writers.pi import pi_subcircuit, pi_tcl
from jiffywire.writers.spef import pin_name, detailed_spef, reduced_spef

# the pi model at the driving point against the full tree: 5% or 2 ps,
# whichever is larger; the detailed SPEF against the tree: 0.1% or 0.01 ps
PI_BOUND_PCT, PI_FLOOR_PS = 5.0, 2.0
SPEF_BOUND_PCT, SPEF_FLOOR_PS = 0.1, 0.01

# OpenSTA's arrivals with the pi Tcl form against those with the detailed
# RC SPEF, which OpenSTA reduces by the same three moments
TCL_BOUND_PCT = 1.0

# input slew of every OpenSTA run unless `write --slew` gives another,
# between the kit grid's 20 and 40 ps
STA_SLEW_PS = 30.0
DEFAULT_CORNER = "tt_0p70v_25c"

# the detailed SPEF of one net in two forms: with its inductors in series
# (for ngspice), and without them, which is what OpenSTA can read, because
# OpenSTA drops *INDUC and so would open every series inductor
FORMS = {"detailed": True, "detailed_rc": False}


def bound_ps(reference, percent, floor_ps):
    return max(percent / 100.0 * abs(reference) * 1e12, floor_ps)


def passes(value, reference, percent, floor_ps):
    return abs(value - reference) * 1e12 <= bound_ps(reference, percent, floor_ps)


@dataclass
class NetModels:
    """`pins` holds each sink's PinCapacitance from the corner's Liberty;
    the pi model and the Elmore values count them, the ladder of the
    detailed SPEF does not, because OpenSTA adds them to it itself."""
    tree: object
    tech: object
    netlist: object
    sections: int
    ladder: object
    admittance: object
    total_resistance: float
    elmore: dict
    corner: str
    pins: dict
    pi: object = None
    pi_error: str = ""
    slew_ps: float = STA_SLEW_PS

    @property
    def label(self):
        return f"{self.tree.name}/{self.tech.node_nm}nm"

    @property
    def loads(self):
        """Pin capacitance (F) at each sink."""
        return {sink: pin.capacitance for sink, pin in self.pins.items()}

    @property
    def wire_capacitance(self):
        return float(sum(self.ladder.capacitance))

    def reading_case(self):
        netlist = self.netlist
        driver = next(i for i in netlist.instances if i.name == netlist.driver[0])
        input_pin = next(pin for pin, net in driver.pins if net == netlist.path_input)
        low, high = pi_total_bounds(self.wire_capacitance * 1e15, list(self.pins.values()))
        return ReadingCase(
            module=netlist.module, expected=frozenset(netlist.unwired_drivers()),
            written=frozenset({"/".join(netlist.driver)}), input_pin=(driver.name, input_pin),
            driver_pin=netlist.driver, load_pins=tuple(netlist.loads.values()),
            pi_low_ff=low, pi_high_ff=high, slew_ps=self.slew_ps)

    @property
    def driver_cell(self):
        return self.netlist.instances[0].cell


def cell_pins(kit, cell):
    return lef.pin_directions(kit.lef(kits.cell_flavour(cell)), cell)


def load_pin_capacitances(liberty, netlist):
    """{sink: PinCapacitance} of each load's input pin in the Liberty,
    each cell's pin read once however many sinks it loads."""
    cells = {i.name: i.cell for i in netlist.instances}
    pins = {(cells[instance], pin) for instance, pin in netlist.loads.values()}
    found = {key: read_pin_capacitance(liberty, *key) for key in pins}
    return {sink: found[cells[instance], pin] for sink, (instance, pin) in netlist.loads.items()}


def net_models(tree, tech, netlist, liberty, corner, slew_ps=STA_SLEW_PS):
    pins = load_pin_capacitances(liberty, netlist)
    loads = {sink: pin.capacitance for sink, pin in pins.items()}
    moments = tree_moments(tree, tech)
    loaded = tree_moments(tree, tech, loads=loads)
    admittance = rc_admittance(tree, tech, loads=loads)
    models = NetModels(
        tree=tree, tech=tech, netlist=netlist, sections=moments.sections,
        ladder=build_ladder(tree, tech, moments.sections), admittance=admittance,
        total_resistance=total_resistance(tree, tech),
        elmore={sink: -loaded.m1[sink] for sink in tree.sinks}, corner=corner, pins=pins,
        slew_ps=slew_ps)
    pi = pi_model(admittance.y1, admittance.y2, admittance.y3)
    try:
        models.pi = check_pi(pi, models.total_resistance, models.label)
    except PiModelError as error:
        models.pi_error = str(error)
    return models


@dataclass
class NetFiles:
    folder: Path
    verilog: Path
    spef: dict = field(default_factory=dict)
    reduced: Path = None
    pi: Path = None
    tcl: Path = None
    liberty: Path = None
    script: Path = None

    def remove_reduced(self):
        for path in (self.reduced, self.pi, self.tcl):
            if path is not None:
                path.unlink(missing_ok=True)
        self.reduced = self.pi = self.tcl = None

    def moved(self, folder):
        """The same files under another folder, after it was renamed."""
        def under(path):
            return None if path is None else folder / path.name
        return NetFiles(folder, under(self.verilog),
                        {form: under(path) for form, path in self.spef.items()},
                        under(self.reduced), under(self.pi), under(self.tcl),
                        under(self.liberty), under(self.script))

    def sta_forms(self):
        """The files that OpenSTA is given, by form: the detailed RC SPEF,
        and the pi Tcl form where the net has a reduced model."""
        forms = {"detailed_rc": self.spef["detailed_rc"]}
        if self.tcl is not None:
            forms["pi_tcl"] = self.tcl
        return forms


def pins_note(models):
    loads = ", ".join(sorted({f"{p.cell}/{p.pin} {p.capacitance * 1e15:.6g} fF"
                              for p in models.pins.values()}))
    return (f"each sink loaded by its pin capacitance from the Liberty of corner {models.corner} "
            f"({loads}), because OpenSTA takes a pi model as the driver's whole load")


def write_files(models, folder, command, commit):
    """Verilog, both detailed SPEF forms, and the reduced SPEF, pi
    subcircuit and pi Tcl form where the pi model passed its check, in
    `folder`."""
    netlist, tree, tech = models.netlist, models.tree, models.tech
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    cells = (f"driver {netlist.instances[0].cell}, one {netlist.instances[-1].cell} "
             "per sink")
    generated = f"generated by {command} at commit {commit}"

    files = NetFiles(folder, folder / f"{netlist.module}.v")
    files.verilog.write_text(write_verilog(netlist, [
        generated, f"tree {tree.name} at {tech.node_nm} nm: {cells}"]))
    version = f"{__version__} at commit {commit}"
    for form, inductance in FORMS.items():
        what = "RLC" if inductance else "RC, inductance left out"
        path = folder / f"{netlist.module}.{form}.spef"
        path.write_text(detailed_spef(netlist, models.ladder, [
            f"detailed SPEF ({what}) of tree {tree.name} at {tech.node_nm} nm, "
            f"{models.sections} pi sections per piece"], date, command, version, inductance))
        files.spef[form] = path
    if models.pi is not None:
        pins = pins_note(models)
        files.reduced = folder / f"{netlist.module}.reduced.spef"
        files.reduced.write_text(reduced_spef(netlist, models.pi, models.elmore, [
            f"reduced SPEF of tree {tree.name} at {tech.node_nm} nm: pi model from "
            "the RC admittance moments, *RC the Elmore delay", pins,
            "OpenSTA keeps this pi model for the rising output edge at max only; give it "
            f"{netlist.module}.{models.corner}.pi.tcl instead"], date, command, version))
        files.pi = folder / f"{netlist.module}_pi.sp"
        files.pi.write_text(pi_subcircuit(f"{netlist.module}_pi", models.label, models.pi, [
            generated, f"pi model of tree {tree.name} at {tech.node_nm} nm from the RC "
                       "admittance moments: c2 at the driving point, rpi, c1 at the far end",
            pins]))
        files.tcl = folder / f"{netlist.module}.{models.corner}.pi.tcl"
        files.tcl.write_text(pi_tcl(netlist, models.pi, models.elmore, [
            generated, f"pi model and Elmore delays of net {netlist.net} (tree {tree.name} at "
                       f"{tech.node_nm} nm) for OpenSTA under dmp_ceff_elmore, after "
                       f"link_design {netlist.module}", pins,
            "set_cmd_units below holds for the rest of the session"]))
    return files


def spef_nodes(netlist, tree):
    """Deck node of each pin that the SPEF names."""
    nodes = {pin_name(*netlist.driver): spice_name(tree.root)}
    for sink, pin in netlist.loads.items():
        nodes[pin_name(*pin)] = spice_name(sink)
    return nodes


def spef_playback_deck(models, path, form):
    tree, tech, netlist = models.tree, models.tech, models.netlist
    nets = read_detailed(path)
    if list(nets) != [netlist.net]:
        raise ValueError(f"{path}: holds nets {', '.join(nets)}, expected {netlist.net}")
    network = "\n".join(spice_elements(nets[netlist.net], spef_nodes(netlist, tree))
                        + [pin_loads(models.loads)])
    root = spice_name(tree.root)
    return playback_deck(f"playback_spef_{netlist.module}_{form}_{models.sections}",
                         f"{Path(path).name} read back, sinks loaded by their pins", tree, tech,
                         network, root, [root] + [spice_name(s) for s in tree.sinks],
                         slew_at=root, loads=models.loads)


def pi_playback_deck(models, path):
    tree, tech = models.tree, models.tech
    name = models.netlist.module + "_pi"
    root = spice_name(tree.root)
    network = Path(path).read_text() + f"xpi {root} {name}\n"
    return playback_deck(f"playback_pi_{models.netlist.module}", f"{Path(path).name}", tree,
                         tech, network, root, [root], slew_at=root, loads=models.loads)


@dataclass
class Comparison:
    """One figure of a written model against the full tree, in s."""

    net: str
    what: str
    where: str
    value: float
    reference: float

    @property
    def error_pct(self):
        return 100.0 * (self.value - self.reference) / abs(self.reference)


def pi_comparisons(models, tree_values, pi_values):
    root = spice_name(models.tree.root)
    return [Comparison(models.label, "pi delay", models.tree.root, pi_values[f"d_{root}"],
                       tree_values[f"d_{root}"]),
            Comparison(models.label, "pi slew", models.tree.root, pi_values[f"s_{root}"],
                       tree_values[f"s_{root}"])]


def pi_passes(comparisons):
    return all(passes(c.value, c.reference, PI_BOUND_PCT, PI_FLOOR_PS) for c in comparisons)


def spef_comparisons(models, form, tree_values, spef_values):
    return [Comparison(models.label, f"{form} delay", sink,
                       spef_values[f"d_{spice_name(sink)}"], tree_values[f"d_{spice_name(sink)}"])
            for sink in models.tree.sinks]


def read_checks(models, files, liberty):
    """OpenSTA reads each file that it is given, each in a fresh process,
    with the project's Liberty of the models' corner; {form: Reading}."""
    case = models.reading_case()
    return {form: check_reading([liberty], files.verilog, path, files.folder / "sta", case)
            for form, path in files.sta_forms().items()}


def tcl_comparisons(models, reads):
    """Arrival of the driver's pin and of every load, on both edges at min
    and max, with the pi Tcl form against the detailed RC SPEF; none where
    the net has no Tcl form. An arrival that either run lacks stops here,
    because the comparison cannot then be made."""
    if "pi_tcl" not in reads:
        return []
    found = []
    for pin in models.reading_case().arrival_pins():
        name = "/".join(pin)
        values, references = (reads[form].arrivals.get(name) for form in ("pi_tcl", "detailed_rc"))
        if values is None or references is None:
            raise StaError(f"net {models.label}: no arrival at {name} to compare the pi Tcl "
                           "form with the detailed RC SPEF")
        for (edge, analysis), reference in references.items():
            found.append(Comparison(models.label, "tcl arrival", f"{name} {edge} {analysis}",
                                    values[(edge, analysis)] * 1e-12, reference * 1e-12))
    return found


def tcl_passes(comparisons):
    return all(abs(c.error_pct) <= TCL_BOUND_PCT for c in comparisons)


@dataclass
class NetResult:
    models: NetModels
    files: NetFiles
    spef: list
    pi: list
    reads: dict
    tcl: list = field(default_factory=list)
    summary: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    chosen: object = None
    ready: object = None
    ready_problems: list = field(default_factory=list)

    @property
    def pi_missed(self):
        return bool(self.pi) and not pi_passes(self.pi)

    @property
    def violations(self):
        """Limit violations of the detailed RC SPEF's run, the net as it is."""
        return self.reads["detailed_rc"].violations if "detailed_rc" in self.reads else []


def output_folders(build, module, driver, corner):
    """Where the files of one net, driver and corner go: the folder of a
    set whose every check passed, and the one that holds the files of a
    failed or stopped run. Sets of other drivers and corners of the same
    module stand beside them."""
    base = Path(build) / "nets" / module / driver
    return base / corner, base / f"{corner}.failed"


def _staging_name(corner):
    return re.escape(corner) + r"\.partial\.(?P<pid>\d+)\..+"


def _check_folders(build, module, driver, corner):
    """Stops a write before any work where the set's folder can't be
    written or an earlier set can't be removed."""
    good, failed = output_folders(build, module, driver, corner)
    folders.writable(good.parent)
    for folder in (good, failed):
        folders.removable(folder)


def _clear(build, module, driver, corner):
    """Takes away an earlier run's set of the same module, driver and
    corner, good or failed, and the staging folders of runs that no longer
    exist, before anything is written, so that no file of an earlier run
    stands beside a later one."""
    good, failed = output_folders(build, module, driver, corner)
    for folder in (good, failed):
        folders.remove(folder)
    folders.remove_stale(good.parent, _staging_name(corner),
                         lambda name: f"{corner}.partial.{os.getpid()}.stale.{name}")


def _settle(files, destination, reasons):
    """Renames the staging folder to its destination; a failed net's
    reasons go beside its files in FAILED.txt."""
    files.folder.rename(destination)
    if reasons:
        (destination / "FAILED.txt").write_text(
            "these files failed their checks and are not a model to use:\n"
            + "".join(f"  {reason}\n" for reason in reasons))
    return files.moved(destination)


def process_nets(pairs, kit, driver, load, build, command, commit, corner=DEFAULT_CORNER,
                 progress=None, slew_ps=STA_SLEW_PS):
    """Writes every (tree, technology) net with the pin capacitances of the
    project's Liberty at `corner`, plays the written models back against
    the full tree in ngspice, withdraws the reduced models of a net whose
    pi misses, has OpenSTA read and time what is left, and writes the
    ready script of the read that the read rule chooses. Each set is
    written into a staging folder, build/nets/MODULE/DRIVER/CORNER.partial.*,
    and moved to build/nets/MODULE/DRIVER/CORNER only once every check has
    passed; a set that fails, or a run that stops, leaves its files in
    CORNER.failed."""
    pins = (driver, cell_pins(kit, driver), load, cell_pins(kit, load))
    netlists = [tree_netlist(tree, tech.node_nm, *pins) for tree, tech in pairs]
    modules = sorted({netlist.module for netlist in netlists})
    with folders.locks([(folders.lock_path(build, "nets", module), f"write of {module}")
                        for module in modules]):
        for module in modules:
            _check_folders(build, module, driver, corner)
        return _write_and_check(pairs, netlists, driver, load, build, command, commit, corner,
                                progress, slew_ps)


def _write_and_check(pairs, netlists, driver, load, build, command, commit, corner, progress,
                     slew_ps):
    rule = read_rule.load_rule()
    liberty = library.ensure_library([driver, load], corner, build, progress)
    models = [net_models(tree, tech, netlist, liberty, corner, slew_ps)
              for (tree, tech), netlist in zip(pairs, netlists)]
    for netlist in netlists:
        _clear(build, netlist.module, driver, corner)

    files = []
    try:
        for m in models:
            parent = output_folders(build, m.netlist.module, driver, corner)[0].parent
            staging = Path(tempfile.mkdtemp(prefix=f"{corner}.partial.{os.getpid()}.", dir=parent))
            files.append(NetFiles(staging, None))
            files[-1] = write_files(m, staging, command, commit)
        results, decks, fresh = _check_nets(models, files, build, liberty, rule, command, commit)
    except BaseException as error:
        reason = f"stopped before every check had run: {type(error).__name__}" + (
            f": {error}" if str(error) else "")
        for m, f in zip(models, files):
            _settle(f, output_folders(build, m.netlist.module, driver, corner)[1], [reason])
        raise

    for result in results:
        _, result.problems = write_summary(result)
        good, failed = output_folders(build, result.models.netlist.module, driver, corner)
        result.files = _settle(result.files, failed if result.problems else good,
                               result.problems)
        result.summary, _ = write_summary(result)
        summary = result.files.folder / f"{result.models.netlist.module}.summary.txt"
        summary.write_text("\n".join(result.summary) + "\n")
    return results, decks, fresh


def _check_nets(models, files, build, liberty, rule, command, commit):
    decks, where = [], []
    for index, (m, f) in enumerate(zip(models, files)):
        for form, inductance in FORMS.items():
            decks += [tree_playback_deck(m.tree, m.tech, m.sections, inductance, m.loads),
                      spef_playback_deck(m, f.spef[form], form)]
            where += [(index, form, "tree"), (index, form, "spef")]
        if f.pi is not None:
            decks.append(pi_playback_deck(m, f.pi))
            where.append((index, "pi", "pi"))
    values, fresh = run_decks(decks, build)
    found = {key: value for key, value in zip(where, values)}

    results = []
    for index, (m, f) in enumerate(zip(models, files)):
        spef = []
        for form in FORMS:
            spef += spef_comparisons(m, form, found[(index, form, "tree")],
                                     found[(index, form, "spef")])
        pi = []
        if (index, "pi", "pi") in found:
            pi = pi_comparisons(m, found[(index, "detailed", "tree")], found[(index, "pi", "pi")])
            if not pi_passes(pi):
                f.remove_reduced()
        results.append(NetResult(m, f, spef, pi, {}))

    with ThreadPoolExecutor(max_workers=worker_count(len(results))) as pool:
        reads = list(pool.map(lambda r: read_checks(r.models, r.files, liberty), results))
    for result, read in zip(results, reads):
        result.reads = read
        result.tcl = tcl_comparisons(result.models, read)
    with ThreadPoolExecutor(max_workers=worker_count(len(results))) as pool:
        list(pool.map(lambda r: ready_check(r, liberty, rule, build, command, commit), results))
    return results, len(decks), fresh


def wire_share(reading, netlist, label):
    """The largest share of a sink's arrival that lies after the driver's
    output pin, over sinks, edges, min and max, in one OpenSTA reading."""
    driver = "/".join(netlist.driver)
    if driver not in reading.arrivals:
        raise StaError(f"{label}: OpenSTA gave no arrival at {driver}")
    shares = []
    for instance, pin in netlist.loads.values():
        name = f"{instance}/{pin}"
        if name not in reading.arrivals:
            raise StaError(f"{label}: OpenSTA gave no arrival at {name}")
        for key, value in reading.arrivals[name].items():
            if value <= 0:
                raise StaError(f"{label}: arrival {value} ps at {name}")
            shares.append((value - reading.arrivals[driver][key]) / value)
    return max(shares)


@dataclass
class ChosenRead:
    """The read rule's choice for one net at its corner. `threshold` is the
    share from which arnoldi reads a wire-dominated net of the driver at
    the corner: None where the rule sets none, and `in_rule` is False where
    the rule's list holds neither."""
    share: float
    form: str
    calculator: str
    threshold: float = None
    in_rule: bool = True
    reading: object = None

    def text(self, files):
        if not self.in_rule:
            where = "the read rule was not set for this driver and corner, so arnoldi is not chosen"
        elif self.threshold is None:
            where = "the read rule reads no net of this driver and corner under arnoldi"
        else:
            where = f"arnoldi from a share of {self.threshold:g} for this driver and corner"
        return (f"wire share {self.share:.3f} of a sink's arrival, {read_rule.net_class(self.share)}-"
                f"dominated from {read_rule.CLASS_SHARE:g} ({where}), so OpenSTA reads "
                f"{files.sta_forms()[self.form].name} under {self.calculator}")


def choose_read(models, reading, rule, has_pi):
    share = wire_share(reading, models.netlist, f"net {models.label}")
    driver, corner = models.driver_cell, models.corner
    form, calculator = read_rule.net_read(rule, driver, corner, share, has_pi)
    if rule.covers(driver, corner):
        return ChosenRead(share, form, calculator, rule.threshold(driver, corner))
    return ChosenRead(share, form, calculator, in_rule=False)


def ready_case(models, files, chosen):
    netlist = models.netlist
    return ready.ReadyCase(
        module=netlist.module, corner=models.corner, liberty=files.liberty.name,
        verilog=files.verilog.name, parasitics=files.sta_forms()[chosen.form].name,
        calculator=chosen.calculator, slew_ps=models.slew_ps, driver_pin=netlist.driver,
        sinks=dict(netlist.loads))


def ready_check(result, liberty, rule, build, command, commit):
    """Chooses the net's read at its corner from the detailed RC SPEF's
    reading, has OpenSTA read that form under that calculator (a run of its
    own where the reading check did not run it), and writes and runs the
    ready script: the corner's Liberty, the Verilog and the chosen
    parasitics, whose arrivals must equal the reading check's."""
    m, f = result.models, result.files
    reading = result.reads.get("detailed_rc")
    if reading is None or not reading.whole:
        result.ready_problems.append("no read chosen and no ready script written, because "
                                     "OpenSTA's reading of the detailed RC SPEF failed")
        return
    try:
        chosen = choose_read(m, reading, rule, "pi_tcl" in f.sta_forms())
    except (StaError, read_rule.RuleError) as error:
        result.ready_problems.append(f"no read chosen and no ready script written: {error}")
        return
    result.chosen = chosen
    if chosen.calculator == "dmp_ceff_elmore":
        chosen.reading = result.reads[chosen.form]
    else:
        path = f.sta_forms()[chosen.form]
        case = replace(m.reading_case(), calculator=chosen.calculator)
        chosen.reading = check_reading([liberty], f.verilog, path,
                                       f.folder / "sta" / chosen.calculator, case)
        if not chosen.reading.whole:
            result.ready_problems.append(f"OpenSTA with {path.name} under {chosen.calculator}: "
                                         + "; ".join(chosen.reading.problems))
            return

    f.liberty = f.folder / Path(liberty).name
    shutil.copyfile(liberty, f.liberty)
    f.script = f.folder / f"{m.netlist.module}.{m.corner}.sta.tcl"
    case = ready_case(m, f, chosen)
    f.script.write_text(ready.script(case, [
        f"generated by {command} at commit {commit}",
        f"net {m.netlist.net} (tree {m.tree.name} at {m.tech.node_nm} nm) behind "
        f"{m.driver_cell} at {m.corner}: " + chosen.text(f),
        f"run as: sta -no_init -exit {f.script.name}, from any folder"]))
    result.ready = ready.run_ready(f.script, case, chosen.reading.arrivals, build)


def write_summary(result):
    """Lines that say what was written and how each file was checked, and
    whether anything was withheld or failed; (lines, problems), where
    problems names each check that failed."""
    m, f = result.models, result.files
    problems = []
    lines = [f"jiffy-wire write: tree {m.tree.name} at {m.tech.node_nm} nm, driver "
             f"{m.driver_cell}, loads {m.netlist.instances[-1].cell}, corner {m.corner}, into "
             f"{f.folder}", f"  {f.verilog.name}"]
    for form in FORMS:
        comparisons = [c for c in result.spef if c.what == f"{form} delay"]
        worst = max(comparisons, key=lambda c: abs(c.error_pct))
        missed = [c for c in comparisons
                  if not passes(c.value, c.reference, SPEF_BOUND_PCT, SPEF_FLOOR_PS)]
        text = (f"  {f.spef[form].name}: {m.sections} pi sections per piece, played back "
                f"against the full tree, worst {worst.error_pct:+.4f}% at {worst.where}"
                + (f", {len(missed)} sinks past 0.1% or 0.01 ps" if missed else ""))
        lines.append(text)
        if missed:
            problems.append(text.strip())
    if m.pi_error:
        lines.append(f"  no reduced SPEF or pi model: {m.pi_error}")
        problems.append(lines[-1].strip())
    elif result.pi_missed:
        delay, slew = result.pi
        lines.append(f"  no reduced SPEF or pi model: at the driving point the pi model is "
                     f"{delay.error_pct:+.3f}% in delay and {slew.error_pct:+.3f}% in slew "
                     "against the full tree, bound 5% or 2 ps")
        problems.append(lines[-1].strip())
    else:
        delay, slew = result.pi
        lines.append(f"  {f.reduced.name}, {f.pi.name} and {f.tcl.name}: c2 {m.pi.c2 * 1e15:.4g} fF, "
                     f"rpi {m.pi.rpi:.5g} ohm, c1 {m.pi.c1 * 1e15:.4g} fF with the sinks' pins at "
                     f"{m.corner}; at the driving point {delay.error_pct:+.3f}% in delay and "
                     f"{slew.error_pct:+.3f}% in slew against the full tree")
    forms = f.sta_forms()
    for form, reading in result.reads.items():
        if reading.whole:
            lines.append(f"  OpenSTA used {forms[form].name} whole: a pi model of the wire and "
                         "pins on both output edges at min and max, and a wire delay at every "
                         "load on both edges")
        else:
            lines.append(f"  OpenSTA with {forms[form].name}: " + "; ".join(reading.problems))
            problems.append(lines[-1].strip())
    if result.tcl:
        worst = max(result.tcl, key=lambda c: abs(c.error_pct))
        missed = not tcl_passes(result.tcl)
        lines.append(f"  {f.tcl.name} against {f.spef['detailed_rc'].name} in OpenSTA "
                     f"(dmp_ceff_elmore, {m.slew_ps:g} ps input slew): worst arrival "
                     f"{worst.error_pct:+.4f}% at {worst.where}, "
                     + ("past" if missed else "within") + f" {TCL_BOUND_PCT:g}%")
        if missed:
            problems.append(lines[-1].strip())
    if result.violations:
        lines.append(f"  limits at {m.corner}: {len(result.violations)} violated, so OpenSTA "
                     "times this net by extrapolating the Liberty's tables:")
        lines += [f"    {violation.text()}" for violation in result.violations]
    elif "detailed_rc" in result.reads:
        lines.append(f"  limits at {m.corner}: no max_capacitance or max_transition violated")
    lines += ready_lines(result, problems)
    return lines, problems


def ready_lines(result, problems):
    """The read rule's choice and the ready script's run, with each of
    their failures added to `problems`."""
    m, f, chosen = result.models, result.files, result.chosen
    lines = [f"  {problem}" for problem in result.ready_problems]
    problems += result.ready_problems
    if chosen is not None:
        lines.insert(0, f"  read rule at {m.corner}: " + chosen.text(f))
        if chosen.calculator != "dmp_ceff_elmore" and chosen.reading.whole:
            lines.append(f"  OpenSTA used {f.sta_forms()[chosen.form].name} whole under "
                         f"{chosen.calculator}: a wire delay at every load on both edges, at "
                         "min and max")
    if result.ready is not None:
        if result.ready.problems:
            lines.append(f"  {f.script.name} in OpenSTA: " + "; ".join(result.ready.problems))
            problems.append(lines[-1].strip())
        else:
            lines.append(f"  {f.script.name}: reads {f.liberty.name}, {f.verilog.name} and "
                         f"{f.sta_forms()[chosen.form].name} under {chosen.calculator} at "
                         f"{m.slew_ps:g} ps input slew; run in OpenSTA from the build folder with no "
                         "warning, every arrival equal to the reading check's within "
                         f"{ready.ROUNDING_PS:g} ps")
    return lines
