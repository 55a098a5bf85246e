import math
import re
from dataclasses import dataclass, field, fields
from importlib import resources
from pathlib import Path
from string import Template

from jiffywire.drivers import kit as kits
from jiffywire.drivers import lef, liberty_header, logic
from jiffywire.spice import runner
from jiffywire.spice.decks import Deck

# the output has settled within this share of the rail
SETTLE_SHARE = 0.01
# simulated time after the ramp that a run may take to settle
SETTLE_WINDOW_S = 20e-9
# the ramp starts after this much quiet time
RAMP_START_S = 10e-12
# largest time step as a share of the input's full swing, and its bounds
STEP_SHARE = 1 / 40
STEP_MIN_S = 0.05e-12
STEP_MAX_S = 1e-12
# points asked in one pool, so that progress is printed by count
BATCH = 256

SUPPLIES = ("VDD", "VSS")
TRANSIENT_VALUES = ("cell_delay", "transition", "input_charge", "supply_charge", "end_time",
                    "end_output")
# prefixes of the Liberty header's units
UNIT_PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_UNIT = re.compile(r"(?P<number>\d+(?:\.\d*)?)(?P<prefix>[munpf]?)(?P<symbol>[A-Za-z]+)")


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Grid:
    slews_ps: tuple
    loads_ff: tuple


@dataclass
class Cell:
    name: str
    flavour: str
    group: str
    ports: tuple
    inputs: tuple
    output: str
    netlist: Path
    header: object
    grid: Grid
    width_um: float
    height_um: float

    @property
    def area(self):
        return self.width_um * self.height_um


@dataclass(frozen=True)
class Arc:
    """An input to the output in one side state, `side` the levels of the
    other inputs. `conditional` marks a pin with more than one sensitising
    state, whose arcs carry their state as a when condition."""
    pin: str
    sense: str
    side: tuple
    conditional: bool = False

    @property
    def when(self):
        if not self.conditional:
            return None
        return " & ".join(pin if level else f"!{pin}" for pin, level in self.side)

    @property
    def sdf_cond(self):
        if not self.conditional:
            return None
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.side)

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    # a unate arc maps edges one to one, so the inverse is the same map
    input_edge = output_edge


@dataclass
class Tables:
    """One arc and input edge over the grid: delays and transitions in ps,
    input charge in fC and internal energy in fJ, indexed [slew][load]."""
    delay_ps: list
    transition_ps: list
    charge_fc: list
    energy_fj: list


@dataclass
class CellResult:
    cell: Cell
    function: str
    arcs: list
    tables: dict = field(default_factory=dict)
    # leakage power in the header's leakage_power_unit by input state, the
    # state as ((pin, level), ...) in the order of cell.inputs
    leakage: dict = field(default_factory=dict)

    def capacitance_ff(self, pin, input_edge, vdd):
        values = [abs(q) / vdd
                  for arc in self.arcs if arc.pin == pin
                  for row in self.tables[(arc, input_edge)].charge_fc for q in row]
        return min(values), max(values)


def _template(name):
    return Template(resources.files("jiffywire.drivers").joinpath("templates", name).read_text())


def spiceinit(kit):
    return f"set num_threads=1\nosdi {kit.osdi()}\n"


def kit_grid(header, cell_name):
    """The kit's delay template, its load index scaled by the cell's drive."""
    template = header.templates.get("delay_template_7x7_x1")
    if template is None:
        raise CharacteriseError(f"{header.name}: no delay_template_7x7_x1 to start {cell_name}'s grid from")
    drive = kits.drive_strength(cell_name)
    return Grid(tuple(template.index_1), tuple(round(load * drive, 6) for load in template.index_2))


def merge_grid(grid, extra_slews=(), extra_loads=()):
    return Grid(tuple(sorted(set(grid.slews_ps) | set(extra_slews))),
                tuple(sorted(set(grid.loads_ff) | set(extra_loads))))


def convert(kit, name, build):
    """The cell's kit netlist copied for ngspice to build/kit/CELL.sp."""
    destination = (Path(build) / "kit" / f"{name}.sp").resolve()
    return kits.convert_cell(kit.netlist(kits.cell_flavour(name)), name, destination)


def kit_header(kit, name, process):
    """Flavour, Liberty group and header of the kit's Liberty that holds a
    cell at a process."""
    flavour = kits.cell_flavour(name)
    group = kit.liberty_group(name, flavour, process)
    return flavour, group, liberty_header.read_header(kit.liberty(group, flavour, process))


def prepare_cell(kit, name, process, build, extra=None, conversion=None):
    """Converted netlist, header of the cell's own flavour and group, size
    and grid of one cell. Pin directions come from the kit's LEF."""
    flavour, group, header = kit_header(kit, name, process)
    conversion = conversion or convert(kit, name, build)
    lef_path = kit.lef(flavour)
    width, height = lef.cell_size(lef_path, name)
    directions = lef.pin_directions(lef_path, name)

    signals = [port for port in conversion.ports if port not in SUPPLIES]
    missing = [port for port in SUPPLIES if port not in conversion.ports]
    if missing:
        raise CharacteriseError(f"{name}: no {', '.join(missing)} port in the kit netlist")
    inputs = tuple(port for port in signals if directions.get(port) == "INPUT")
    outputs = [port for port in signals if directions.get(port) == "OUTPUT"]
    if len(outputs) != 1 or len(inputs) + 1 != len(signals):
        raise CharacteriseError(f"{name}: ports {' '.join(signals)} with LEF directions "
                                f"{directions} are not one output and inputs")
    # one grid per cell at every process, from the TT file: the SIMPLE group's
    # FF file (asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407) names no x1 template
    grid = kit_grid(header if process == "tt" else kit_header(kit, name, "tt")[2], name)
    if extra:
        grid = merge_grid(grid, extra.get("slews_ps", ()), extra.get("loads_ff", ()))
    return Cell(name, flavour, group, tuple(conversion.ports), inputs, outputs[0], conversion.destination,
                header, grid, width, height)


def dc_deck(cell, corner, kit):
    vectors = logic.input_vectors(cell.inputs)
    sources = "\n".join(f"v{pin.lower()} {pin} 0 0" for pin in cell.inputs)
    # power into the input sources, which the gate tunnelling of a high
    # input draws from its driver
    inputs = " + ".join(f"v({pin})*i(v{pin.lower()})" for pin in cell.inputs)
    lines = []
    for index, vector in enumerate(vectors):
        for pin, level in vector.items():
            lines.append(f"alter v{pin.lower()} dc={corner.vdd * level!r}")
        lines += ["op", f"let level_{index} = v({cell.output})", f"let supply_{index} = i(vvdd)",
                  f"let inputs_{index} = {inputs}", f"print level_{index} supply_{index} inputs_{index}"]
    text = _template("dc.sp").substitute(
        cell=cell.name, corner=corner.name, models=kit.models(corner.process), netlist=cell.netlist,
        temp=corner.temp, vdd=corner.vdd, sources=sources, ports=" ".join(cell.ports),
        vectors="\n".join(lines))
    names = tuple(f"{quantity}_{index}" for index in range(len(vectors))
                  for quantity in ("level", "supply", "inputs"))
    return Deck(f"{cell.name}_{corner.name}_dc", text, "values", names)


def logic_of(cell, corner, values):
    vectors = logic.input_vectors(cell.inputs)
    levels = [logic.read_level(cell.name, vector, values[f"level_{index}"], corner.vdd)
              for index, vector in enumerate(vectors)]
    return logic.truth_table(cell.name, cell.inputs, cell.output, levels)


def unit_value(text, symbol):
    """A unit of the Liberty header, such as 1mA, in its SI unit."""
    found = _UNIT.fullmatch(str(text).strip())
    if not found or found["symbol"] != symbol:
        prefixes = ", ".join(prefix for prefix in UNIT_PREFIXES if prefix)
        raise CharacteriseError(f"unit {text!r} is not a number and {symbol}, with or without "
                                f"one of the prefixes {prefixes}")
    return float(found["number"]) * UNIT_PREFIXES[found["prefix"]]


def energy_unit_fj(header):
    """The Liberty energy unit, voltage_unit x current_unit x time_unit of
    the header, in fJ."""
    return (unit_value(header.voltage_unit, "V") * unit_value(header.current_unit, "A")
            * unit_value(header.time_unit, "s") / 1e-15)


def state_key(cell, levels):
    return tuple((pin, levels[pin]) for pin in cell.inputs)


def state_when(state):
    return " & ".join(pin if level else f"!{pin}" for pin, level in state)


def leakage_of(cell, corner, values):
    """Leakage power of every input state in the header's
    leakage_power_unit: the power that the VDD source and the input
    sources give at the state's operating point."""
    unit_w = unit_value(cell.header.leakage_power_unit, "W")
    leakage = {}
    for index, vector in enumerate(logic.input_vectors(cell.inputs)):
        state = state_key(cell, vector)
        # ngspice counts a source's current into its positive node
        current = -values[f"supply_{index}"]
        if not current > 0:
            raise CharacteriseError(f"{cell.name} at {corner.name}: VDD gives {current:.4g} A with "
                                    f"{state_when(state)}, where a leakage current must flow out of it")
        power = corner.vdd * current - values[f"inputs_{index}"]
        if not power > 0:
            raise CharacteriseError(f"{cell.name} at {corner.name}: the sources give {power:.4g} W with "
                                    f"{state_when(state)}, where the leakage must draw power")
        leakage[state] = power / unit_w
    return leakage


def arcs_of(cell, table):
    """One arc per input and sensitising side state, found from the cell's
    truth table. A pin with several states gets one arc per state, each
    with its when condition."""
    arcs = []
    for pin in cell.inputs:
        states = logic.sensitising_states(table, pin)
        if not states:
            raise CharacteriseError(f"{cell.name}: input {pin} never changes the output")
        for side, sense in states:
            arcs.append(Arc(pin, sense, tuple(sorted(side.items())), len(states) > 1))
    return arcs


def liberty_arcs(result):
    """The arcs of the written library, each with its tables by input edge:
    every state's arc, and after the states of a pin that share one sense
    a default arc, read where no when holds, which carries at every point
    the tables of the state with the largest delay. A pin whose states
    differ in sense (XOR2) has no default arc."""
    written = []
    for pin in result.cell.inputs:
        states = [arc for arc in result.arcs if arc.pin == pin]
        written += [(arc, {edge: result.tables[(arc, edge)] for edge in ("rise", "fall")})
                    for arc in states]
        senses = {arc.sense for arc in states}
        if len(states) > 1 and len(senses) == 1:
            default = Arc(pin, senses.pop(), ())
            written.append((default, {edge: slowest_tables([result.tables[(arc, edge)] for arc in states])
                                      for edge in ("rise", "fall")}))
    return written


def slowest_tables(tables):
    """At every point, each table's entry from the state whose delay is the
    largest there; the first state wins a tie."""
    rows, columns = len(tables[0].delay_ps), len(tables[0].delay_ps[0])
    names = [f.name for f in fields(Tables)]
    chosen = {name: [[None] * columns for _ in range(rows)] for name in names}
    for i in range(rows):
        for j in range(columns):
            slowest = max(range(len(tables)), key=lambda k: (tables[k].delay_ps[i][j], -k))
            for name in names:
                chosen[name][i][j] = getattr(tables[slowest], name)[i][j]
    return Tables(**chosen)


def slew_thresholds(header, edge):
    upper = getattr(header, f"slew_upper_threshold_pct_{edge}") / 100
    lower = getattr(header, f"slew_lower_threshold_pct_{edge}") / 100
    return lower, upper


def input_ramp_s(header, edge, slew_ps):
    """Full-swing time of the straight ramp whose threshold crossings are
    the index slew, as the library's slew derate reads it."""
    lower, upper = slew_thresholds(header, edge)
    return slew_ps * 1e-12 * header.slew_derate_from_library / (upper - lower)


def input_crossing_s(header, edge, slew_ps):
    """Time from the deck's start at which the input ramp crosses the
    input threshold."""
    share = getattr(header, f"input_threshold_pct_{edge}") / 100
    swept = share if edge == "rise" else 1 - share
    return RAMP_START_S + swept * input_ramp_s(header, edge, slew_ps)


def transient_deck(cell, corner, kit, arc, input_edge, slew_ps, load_ff):
    header = cell.header
    vdd = corner.vdd
    output_edge = arc.output_edge(input_edge)
    ramp = input_ramp_s(header, input_edge, slew_ps)
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    lower, upper = slew_thresholds(header, output_edge)
    first, second = (lower, upper) if output_edge == "rise" else (upper, lower)
    if output_edge == "rise":
        settle = f"v({cell.output}) > {(1 - SETTLE_SHARE) * vdd!r}"
    else:
        settle = f"v({cell.output}) < {SETTLE_SHARE * vdd!r}"
    sides = "\n".join(f"v{pin.lower()} {pin} 0 {vdd * level!r}" for pin, level in arc.side)
    max_step = min(max(ramp * STEP_SHARE, STEP_MIN_S), STEP_MAX_S)
    ramp_end = RAMP_START_S + ramp
    text = _template("transient.sp").substitute(
        cell=cell.name, pin=arc.pin, output=cell.output, edge=input_edge, slew_ps=f"{slew_ps:g}",
        load_ff=f"{load_ff:g}", corner=corner.name, models=kit.models(corner.process),
        netlist=cell.netlist, temp=corner.temp, vdd=vdd, sides=sides,
        start_v=start, end_v=end, ramp_start=RAMP_START_S, ramp_end=repr(ramp_end),
        ports=" ".join(cell.ports), load=repr(load_ff * 1e-15), settle_test=settle,
        step=repr(max_step / 4), stop_time=repr(ramp_end + SETTLE_WINDOW_S), max_step=repr(max_step),
        input_mid=repr(vdd * getattr(header, f"input_threshold_pct_{input_edge}") / 100),
        output_mid=repr(vdd * getattr(header, f"output_threshold_pct_{output_edge}") / 100),
        input_edge=input_edge, output_edge=output_edge,
        slew_first=repr(vdd * first), slew_second=repr(vdd * second))
    name = (f"{cell.name}_{corner.name}_{arc.pin}_{input_edge}_"
            f"s{slew_ps:g}_c{load_ff:g}").replace(".", "p")
    return Deck(name, text, "values", TRANSIENT_VALUES)


def read_transient(deck, values, corner, input_edge, output_edge):
    """Delay and transition in ps, the charge that the input source gave in
    fC and the energy that the VDD source gave in fJ, after checking that
    the output settled at the far rail."""
    rail = corner.vdd if output_edge == "rise" else 0.0
    if abs(values["end_output"] - rail) > SETTLE_SHARE * corner.vdd * 1.0001:
        raise CharacteriseError(f"deck {deck.name}: output at {values['end_output']:.4g} V "
                                f"when the run ended at {values['end_time']:.4g} s never settled "
                                f"within {SETTLE_SHARE:.0%} of {rail} V")
    transition = values["transition"]
    if transition <= 0:
        raise CharacteriseError(f"deck {deck.name}: transition {transition} s is not positive")
    charge = -values["input_charge"]
    if (charge > 0) != (input_edge == "rise"):
        raise CharacteriseError(f"deck {deck.name}: input charge {charge:.4g} C has the wrong sign "
                                f"for an input {input_edge}")

    # a falling output can hand VDD back more than it takes (the input's
    # coupling into VDD), so only a rising output has a sign to check
    supply = -values["supply_charge"]
    if output_edge == "rise" and not supply > 0:
        raise CharacteriseError(f"deck {deck.name}: VDD gave {supply:.4g} C while the output rose, "
                                "where it must give the load's charge")
    return values["cell_delay"] * 1e12, transition * 1e12, charge * 1e15, corner.vdd * supply * 1e15


def internal_energy_fj(drawn_fj, load_ff, vdd, output_edge, end_output, before_w, after_w, crossing_s,
                       end_s):
    """The energy that VDD gave over a run, less what it gave the load where
    the output rises and less the leakage over the run: the state before
    the switch up to the input's threshold crossing, the state after it
    from there to the run's end."""
    if not 0 < crossing_s < end_s:
        raise CharacteriseError(f"input crossing at {crossing_s:.4g} s lies outside the run "
                                f"from 0 to {end_s:.4g} s")
    if not (before_w >= 0 and after_w >= 0):
        raise CharacteriseError(f"leakage of {before_w:.4g} W before and {after_w:.4g} W after the "
                                "switch must not be negative")

    # the run stops with the output within the settle share of its rail, so
    # VDD has charged the load to end_output and not to VDD. Taking C VDD^2
    # would remove up to 1% of it too much, which at the largest loads is as
    # much as the internal energy itself
    load_fj = load_ff * vdd * end_output if output_edge == "rise" else 0.0
    leakage_fj = (before_w * crossing_s + after_w * (end_s - crossing_s)) * 1e15
    return drawn_fj - load_fj - leakage_fj


def switch_leakage_w(result, arc, input_edge):
    """Leakage power in W of the input state before and after an arc's
    input edge."""
    cell = result.cell
    unit_w = unit_value(cell.header.leakage_power_unit, "W")
    start = 0 if input_edge == "rise" else 1
    states = [state_key(cell, {**dict(arc.side), arc.pin: level}) for level in (start, 1 - start)]
    missing = [state_when(state) for state in states if state not in result.leakage]
    if missing:
        raise CharacteriseError(f"{cell.name}: no leakage for {', '.join(missing)}")
    return tuple(result.leakage[state] * unit_w for state in states)


def _grid_points(cell):
    return [(i, j, slew, load) for i, slew in enumerate(cell.grid.slews_ps)
            for j, load in enumerate(cell.grid.loads_ff)]


def run_batched(decks, build, init, progress, label):
    results = []
    for first in range(0, len(decks), BATCH):
        values, _ = runner.run_decks(decks[first:first + BATCH], build, spiceinit=init)
        results += values
        if progress:
            progress(f"{label}: {len(results)} of {len(decks)} points")
    return results


def characterise(kit, cell_names, corners, build="build", progress=print, extra_points=None):
    """Every arc, edge and grid point of every cell at every corner. Returns
    {corner name: [CellResult]}. Any failed run or measure stops it."""
    extra_points = extra_points or {}
    build = Path(build)
    init = spiceinit(kit)
    conversions = {name: convert(kit, name, build) for name in cell_names}
    prepared = [(corner, prepare_cell(kit, name, corner.process, build, extra_points.get(name),
                                      conversions[name]))
                for corner in corners for name in cell_names]

    # logic from dc runs over every input vector
    dc_values, _ = runner.run_decks([dc_deck(cell, corner, kit) for corner, cell in prepared], build,
                                    spiceinit=init)
    results = {corner.name: [] for corner in corners}
    for (corner, cell), values in zip(prepared, dc_values):
        table = logic_of(cell, corner, values)
        results[corner.name].append(CellResult(cell, logic.liberty_function(table), arcs_of(cell, table),
                                               leakage=leakage_of(cell, corner, values)))

    # transients, every corner in one pool
    jobs = []
    for corner in corners:
        for result in results[corner.name]:
            for arc in result.arcs:
                for edge in ("rise", "fall"):
                    for i, j, slew, load in _grid_points(result.cell):
                        deck = transient_deck(result.cell, corner, kit, arc, edge, slew, load)
                        jobs.append((corner, result, arc, edge, i, j, deck))
    values = run_batched([job[-1] for job in jobs], build, init, progress, "characterised")
    for (corner, result, arc, edge, i, j, deck), value in zip(jobs, values):
        key = (arc, edge)
        grid = result.cell.grid
        if key not in result.tables:
            rows, columns = len(grid.slews_ps), len(grid.loads_ff)
            result.tables[key] = Tables(*[[[math.nan] * columns for _ in range(rows)]
                                          for _ in fields(Tables)])
        output_edge = arc.output_edge(edge)
        delay, transition, charge, drawn = read_transient(deck, value, corner, edge, output_edge)
        before, after = switch_leakage_w(result, arc, edge)
        crossing = input_crossing_s(result.cell.header, edge, grid.slews_ps[i])
        try:
            energy = internal_energy_fj(drawn, grid.loads_ff[j], corner.vdd, output_edge, value["end_output"],
                                        before, after, crossing, value["end_time"])
        except CharacteriseError as error:
            raise CharacteriseError(f"deck {deck.name}: {error}") from None
        tables = result.tables[key]
        tables.delay_ps[i][j] = delay
        tables.transition_ps[i][j] = transition
        tables.charge_fc[i][j] = charge
        tables.energy_fj[i][j] = energy
    return results
