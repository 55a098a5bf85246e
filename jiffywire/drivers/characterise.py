import math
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
TRANSIENT_VALUES = ("cell_delay", "transition", "input_charge", "end_time", "end_output")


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
    input charge in fC, indexed [slew][load]."""
    delay_ps: list
    transition_ps: list
    charge_fc: list


@dataclass
class CellResult:
    cell: Cell
    function: str
    arcs: list
    tables: dict = field(default_factory=dict)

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
    grid = kit_grid(header, name)
    if extra:
        grid = merge_grid(grid, extra.get("slews_ps", ()), extra.get("loads_ff", ()))
    return Cell(name, flavour, group, tuple(conversion.ports), inputs, outputs[0], conversion.destination,
                header, grid, width, height)


def dc_deck(cell, corner, kit):
    vectors = logic.input_vectors(cell.inputs)
    sources = "\n".join(f"v{pin.lower()} {pin} 0 0" for pin in cell.inputs)
    lines = []
    for index, vector in enumerate(vectors):
        for pin, level in vector.items():
            lines.append(f"alter v{pin.lower()} dc={corner.vdd * level!r}")
        lines += ["op", f"let level_{index} = v({cell.output})", f"print level_{index}"]
    text = _template("dc.sp").substitute(
        cell=cell.name, corner=corner.name, models=kit.models(corner.process), netlist=cell.netlist,
        temp=corner.temp, vdd=corner.vdd, sources=sources, ports=" ".join(cell.ports),
        vectors="\n".join(lines))
    names = tuple(f"level_{index}" for index in range(len(vectors)))
    return Deck(f"{cell.name}_{corner.name}_dc", text, "values", names)


def logic_of(cell, corner, values):
    vectors = logic.input_vectors(cell.inputs)
    levels = [logic.read_level(cell.name, vector, values[f"level_{index}"], corner.vdd)
              for index, vector in enumerate(vectors)]
    return logic.truth_table(cell.name, cell.inputs, cell.output, levels)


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
    """Delay and transition in ps and the charge that the input source gave
    in fC, after checking that the output settled at the far rail."""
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
    return values["cell_delay"] * 1e12, transition * 1e12, charge * 1e15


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
        results[corner.name].append(CellResult(cell, logic.liberty_function(table), arcs_of(cell, table)))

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
        if key not in result.tables:
            rows, columns = len(result.cell.grid.slews_ps), len(result.cell.grid.loads_ff)
            result.tables[key] = Tables(*[[[math.nan] * columns for _ in range(rows)] for _ in range(3)])
        delay, transition, charge = read_transient(deck, value, corner, edge, arc.output_edge(edge))
        tables = result.tables[key]
        tables.delay_ps[i][j] = delay
        tables.transition_ps[i][j] = transition
        tables.charge_fc[i][j] = charge
    return results
