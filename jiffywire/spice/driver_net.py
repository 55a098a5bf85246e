from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

from jiffywire.drivers.characterise import (RAMP_START_S, SETTLE_SHARE, input_ramp_s,
                                           slew_thresholds)
from jiffywire.spice.decks import Deck, ladder, wire_model
from jiffywire.spice.measure import spice_name

# simulated time after the ramp that a run may take to settle
SETTLE_WINDOW_S = 20e-9
# largest time step of the reference; the pair at half of it is in
# doc/nets.rst
MAX_STEP_S = 1e-12


class DriverNetError(ValueError):
    pass


@dataclass(frozen=True)
class NetDeckSetup:
    """What a driver-net deck needs from outside the net: the corner's
    header (models, temperature, `vdd` parameter) and the driver's netlist
    as signoff gives them, the sink cell's netlist when it is another
    cell, and the port order of each subckt."""
    corner: str
    vdd: float
    header: Path
    driver_netlist: Path
    sink_netlist: Path | None
    driver_ports: tuple
    sink_ports: tuple


def _template():
    return Template(resources.files("jiffywire.spice").joinpath("templates", "driver_net.sp")
                    .read_text())


def _connect(ports, nodes, cell):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise DriverNetError(f"{cell}: no node for port {', '.join(missing)}")
    return " ".join(nodes[port] for port in ports)


def crossing_measures(node, input_edge, output_edge, input_mid, output_mid, slew_from, slew_to):
    """ngspice lines for the delay from v(in) crossing `input_mid` on its
    edge to v(node) crossing `output_mid` on the output edge, d_NODE, and
    the node's slew from `slew_from` to `slew_to` (volts, in the order the
    edge passes them), s_NODE."""
    return [f"meas tran d_{node} trig v(in) val={input_mid!r} {input_edge}=1 "
            f"targ v({node}) val={output_mid!r} {output_edge}=1",
            f"meas tran s_{node} trig v({node}) val={slew_from!r} {output_edge}=1 "
            f"targ v({node}) val={slew_to!r} {output_edge}=1"]


def deck_name(net, corner, edge, slew_ps, inductance, max_step, shift=(0.0, 0.0, 0.0)):
    form = "rlc" if inductance else "rc"
    moved = "" if not any(shift) else "_w{:+.4g}_t{:+.4g}_h{:+.4g}".format(*shift)
    return (f"drvnet_{net}_{corner}_{edge}_s{slew_ps:g}_{form}_h{max_step * 1e12:g}{moved}"
            .replace(".", "p").replace("+", "u").replace("-", "d"))


def driver_net_deck(net, cell, arc, sink_cell, sink_pins, tree, tech, sections, setup,
                    input_edge, slew_ps, inductance=True, max_step=MAX_STEP_S,
                    shift=(0.0, 0.0, 0.0)):
    """The driver cell at the transistor level drives the full tree, every
    sink the input of a `sink_cell`. `cell` is the driver's prepared Cell
    (ports, output, Liberty header), `arc` the path input and its side
    state, `sink_pins` the sink cell's (input, output). The delay to each
    sink is from the input's threshold crossing to the sink's, both at the
    Liberty's thresholds, and the slew at each sink by its slew
    thresholds. `shift` moves W, T and H by those relative changes in the
    deck's own parasitic equations."""
    header, vdd = cell.header, setup.vdd
    output_edge = arc.output_edge(input_edge)
    ramp = input_ramp_s(header, input_edge, slew_ps)
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    ramp_end = RAMP_START_S + ramp
    input_mid = vdd * getattr(header, f"input_threshold_pct_{input_edge}") / 100
    output_mid = vdd * getattr(header, f"output_threshold_pct_{output_edge}") / 100
    lower, upper = slew_thresholds(header, output_edge)
    first, second = (lower, upper) if output_edge == "rise" else (upper, lower)

    root = spice_name(tree.root)
    nodes = {"VDD": "vdd", "VSS": "vss", arc.pin: "in", cell.output: root}
    nodes.update({pin: f"side_{pin.lower()}" for pin, _ in arc.side})
    sides = "\n".join(f"vside_{pin.lower()} side_{pin.lower()} 0 {vdd * level!r}"
                      for pin, level in arc.side)
    sink_input, sink_output = sink_pins
    sinks, measures, results, settled = [], [], [], []
    for sink in tree.sinks:
        node = spice_name(sink)
        ports = {"VDD": "vdd", "VSS": "vss", sink_input: node, sink_output: f"y_{sink.lower()}"}
        sinks.append(f"xload_{sink.lower()} {_connect(setup.sink_ports, ports, sink_cell)} "
                     f"{sink_cell}")
        measures += crossing_measures(node, input_edge, output_edge, input_mid, output_mid,
                                      vdd * first, vdd * second)
        results += [f"d_{node}", f"s_{node}"]
        if output_edge == "rise":
            settled.append(f"(v({node}) > {(1 - SETTLE_SHARE) * vdd!r})")
        else:
            settled.append(f"(v({node}) < {SETTLE_SHARE * vdd!r})")
    measures.append(f"meas tran d_{root} trig v(in) val={input_mid!r} {input_edge}=1 "
                    f"targ v({root}) val={output_mid!r} {output_edge}=1")
    results.append(f"d_{root}")

    sink_netlist = f".include {setup.sink_netlist}" if setup.sink_netlist else ""
    text = _template().substitute(
        net=net, driver=cell.name, tree=tree.name, node_nm=tech.node_nm, edge=input_edge,
        slew_ps=f"{slew_ps:g}", form=("RLC" if inductance else "RC, L = 0")
        + f", {sections} pi sections per piece, max step {max_step * 1e12:g} ps",
        corner=setup.corner, header=setup.header, netlist=setup.driver_netlist,
        sink_netlist=sink_netlist, vdd=repr(vdd), sides=sides, start_v=start, end_v=end,
        ramp_start=RAMP_START_S, ramp_end=repr(ramp_end),
        driver_ports=_connect(setup.driver_ports, nodes, cell.name),
        wire_model=wire_model(tech, shift), ladder=ladder(tree, sections, inductance),
        sinks="\n".join(sinks), settle_test=" * ".join(settled), step=repr(max_step / 4),
        stop_time=repr(ramp_end + SETTLE_WINDOW_S), max_step=repr(max_step),
        measures="\n".join(measures), results=" ".join(results))
    name = deck_name(net, setup.corner, input_edge, slew_ps, inductance, max_step, shift)
    return Deck(name, text, "values", tuple(results) + ("end_time",))
