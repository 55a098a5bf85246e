import math
from dataclasses import dataclass
from importlib import resources
from string import Template

import networkx as nx

from jiffywire.moments import check_ladder_size
from jiffywire.spice.measure import spice_name

# bounds used only to size the time window and the AC frequencies, so that
# the decks never depend on the model's parasitic code
_CAPACITANCE_PER_PERMITTIVITY = 14.0
_INDUCTANCE_BOUND = 1e-5


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    kind: str
    nodes: tuple


def _template(name):
    return Template(resources.files("jiffywire.spice").joinpath("templates", name).read_text())


def _variant(tech):
    """Deck-name suffix of a reading or Table 2 column other than the default."""
    parts = [] if tech.equation_10 == "table2" else [f"eq10{tech.equation_10}"]
    parts += [] if tech.coupling else ["nocc"]
    parts += [] if tech.mutual else ["nolm"]
    return "".join(f"_{part}" for part in parts)


def _shift_name(shift):
    """Deck-name suffix of a geometry moved from nominal, as _w+0.1."""
    return "".join(f"_{name}{value:+g}" for name, value in zip("wth", shift) if value)


def wire_model(tech, shift=(0.0, 0.0, 0.0)):
    """The parasitic equations in ngspice, at the geometry moved from
    nominal by `shift`, the relative changes of W, T and H."""
    dwidth, dthick, dheight = (float(x) for x in shift)
    return _template("wire_model.sp").substitute(
        node_nm=tech.node_nm,
        width=repr(tech.width),
        thickness=repr(tech.thickness),
        height=repr(tech.dielectric_height),
        spacing=repr(tech.spacing),
        resistivity=repr(tech.resistivity),
        permittivity=repr(tech.permittivity),
        equation_10=tech.equation_10,
        height_exponent=repr(tech.height_exponent),
        coupled=2 if tech.coupling else 0,
        mutual=2 if tech.mutual else 0,
        dwidth=repr(dwidth), dthick=repr(dthick), dheight=repr(dheight),
    )


def ladder(tree, sections, inductance=True):
    """Symmetric pi sections (C/2, R, L, C/2), `sections` to every piece
    between two tree nodes, with per-metre values left to ngspice; without
    inductance the sections are (C/2, R, C/2)."""
    check_ladder_size(tree, sections)
    lines = []
    index = {segment.name: i + 1 for i, segment in enumerate(tree.segments)}
    for segment in tree.segments:
        k = index[segment.name]
        width = "w" if segment.width is None else f"{segment.width!r}*w/wnom"
        lines.append(f"* segment {segment.name}, {segment.length * 1e6:g} um")
        lines.append(f".param r_{k}={{rpm({width})}} c_{k}={{cpm({width})}} "
                     f"l_{k}={{lpm({width},{segment.length!r})}}")

    count = {k: 0 for k in index.values()}
    for start, end in nx.bfs_edges(tree.graph, tree.root):
        edge = tree.graph.edges[start, end]
        k = index[edge["segment"]]
        step = repr(edge["length"] / sections)
        here = spice_name(start)
        for section in range(sections):
            count[k] += 1
            j = count[k]
            middle = f"m{k}_{j}" if inductance else None
            there = spice_name(end) if section == sections - 1 else f"x{k}_{j}"
            lines.append(f"R{k}_{j} {here} {middle or there} {{r_{k}*{step}}}")
            if inductance:
                lines.append(f"L{k}_{j} {middle} {there} {{l_{k}*{step}}}")
            lines.append(f"CA{k}_{j} {here} 0 {{c_{k}*{step}/2}}")
            lines.append(f"CB{k}_{j} {there} 0 {{c_{k}*{step}/2}}")
            here = there
    return "\n".join(lines)


def capacitance_bound(tree, tech):
    """An upper bound on the tree's total capacitance (F)."""
    total = sum(segment.length for segment in tree.segments)
    return _CAPACITANCE_PER_PERMITTIVITY * 8.854187817e-12 * tech.permittivity_range[1] * total


def time_constant_bound(tree, tech):
    """An upper bound on the largest Elmore delay of the tree (s)."""
    longest = max(nx.shortest_path_length(tree.graph, tree.root, weight="length").values())
    narrowest = min([tech.width] + [s.width for s in tree.segments if s.width])
    resistance = tech.resistivity / (narrowest * tech.thickness) * longest
    capacitance = capacitance_bound(tree, tech)
    flight = math.sqrt(_INDUCTANCE_BOUND * longest * capacitance)
    return resistance * capacitance + flight


def step_deck(tree, tech, sections, time_steps=2000, shift=(0.0, 0.0, 0.0)):
    """The time step is held to 1/time_steps of the window at the most. The
    window is that of the nominal geometry whatever the shift, so that the
    runs of one tree share their time grid bound."""
    nodes = tuple(tree.nodes())
    tstop = time_constant_bound(tree, tech)
    tmax = tstop / time_steps
    measures = "\n".join(
        f"meas tran d_{spice_name(n)} trig v({spice_name(tree.root)}) val=0.5 rise=1 "
        f"targ v({spice_name(n)}) val=0.5 rise=1" for n in nodes)
    text = _template("step.sp").substitute(
        tree=tree.name, node_nm=tech.node_nm, sections=sections,
        wire_model=wire_model(tech, shift), ladder=ladder(tree, sections),
        root=spice_name(tree.root), tmax=f"{tmax:.4g}", tstop=f"{tstop:.4g}", measures=measures,
        results=" ".join(f"d_{spice_name(n)}" for n in nodes))
    name = f"step_{tree.name}_{tech.node_nm}nm{_variant(tech)}{_shift_name(shift)}"
    return Deck(f"{name}_{sections}_{time_steps}", text, "step", nodes)


def moment_deck(tree, tech, sections, octaves=12):
    """AC points on a ladder of octaves from omega = 3e-3 / bound upwards,
    so that every node finds a pair with omega |m1| near 2e-3."""
    nodes = tuple(tree.nodes())
    omega = 3e-3 / time_constant_bound(tree, tech)
    f1 = float(f"{omega / (2 * math.pi):.6g}")
    probes = " ".join(f"vr({spice_name(n)}) vi({spice_name(n)})" for n in nodes)
    sweeps = "\n".join(f"ac lin 1 {f1 * 2 ** k!r} {f1 * 2 ** k!r}\nprint frequency {probes}"
                       for k in range(octaves))
    text = _template("moments.sp").substitute(
        tree=tree.name, node_nm=tech.node_nm, sections=sections,
        wire_model=wire_model(tech), ladder=ladder(tree, sections), root=spice_name(tree.root),
        sweeps=sweeps)
    return Deck(f"moments_{tree.name}_{tech.node_nm}nm{_variant(tech)}_{sections}", text, "moments", nodes)


# Thevenin driver of the playback decks: a linear ramp behind a resistance
# of the order of an x1 cell's output (INVx1_ASAP7_75t_R rises about 3.7 ps
# per fF at TT, about 5.3 kohm)
PLAYBACK_RESISTANCE = 5e3
PLAYBACK_SLEW = 20e-12
PLAYBACK_STEPS = 4000


def pin_loads(loads):
    """A capacitor (F) from each named tree node to ground, as the input
    pin of the cell at a sink."""
    return "\n".join(f"cpin_{spice_name(node)} {spice_name(node)} 0 {capacitance!r}"
                     for node, capacitance in (loads or {}).items())


def playback_deck(name, what, tree, tech, network, drive, targets, slew_at=None, loads=None):
    """`network` is the net's SPICE text and `drive` its driving-point
    node, and `loads` the pin capacitances (F) at its sinks, which the
    network itself may hold instead. The delay to each target node is
    from the ramp's 50% to the node's 50%, and the slew at `slew_at` is
    its 10 to 90% time. The window comes from the tree, technology and
    loads alone, so that every playback of one net shares its time grid."""
    ramp = PLAYBACK_SLEW / 0.8
    capacitance = capacitance_bound(tree, tech) + sum((loads or {}).values())
    settle = PLAYBACK_RESISTANCE * capacitance + time_constant_bound(tree, tech)
    tstop = ramp + 4.0 * settle
    tmax = tstop / PLAYBACK_STEPS
    measures = [f"meas tran d_{node} trig v(src) val=0.5 rise=1 targ v({node}) val=0.5 rise=1"
                for node in targets]
    results = [f"d_{node}" for node in targets]
    if slew_at is not None:
        measures.append(f"meas tran s_{slew_at} trig v({slew_at}) val=0.1 rise=1 "
                        f"targ v({slew_at}) val=0.9 rise=1")
        results.append(f"s_{slew_at}")
    text = _template("playback.sp").substitute(
        what=what, slew_ps=f"{PLAYBACK_SLEW * 1e12:g}", resistance=f"{PLAYBACK_RESISTANCE:g}",
        ramp=f"{ramp:.6g}", drive=drive, network=network, tmax=f"{tmax:.4g}",
        tstop=f"{tstop:.4g}", measures="\n".join(measures), results=" ".join(results))
    return Deck(name, text, "values", tuple(results))


def tree_playback_deck(tree, tech, sections, inductance=True, loads=None):
    """The full tree behind the playback driver with `loads` (F) at its
    sinks, every sink's delay and the driving point's delay and slew."""
    root = spice_name(tree.root)
    network = "\n".join([wire_model(tech), ladder(tree, sections, inductance), pin_loads(loads)])
    form = "RLC" if inductance else "RC"
    return playback_deck(
        f"playback_tree_{tree.name}_{tech.node_nm}nm_{form.lower()}_{sections}",
        f"tree {tree.name} at {tech.node_nm} nm, {form}, {sections} pi sections per piece, "
        + ("sinks loaded by their pins" if loads else "sinks open"),
        tree, tech, network, root, [root] + [spice_name(s) for s in tree.sinks], slew_at=root,
        loads=loads)
