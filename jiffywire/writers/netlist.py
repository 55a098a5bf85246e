import re
from dataclasses import dataclass

_SIMPLE = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")
_SPEF_PLAIN = re.compile(r"[A-Za-z0-9_]")

# IEEE 1364-2005 keywords; a net or port spelled as one is written escaped
VERILOG_KEYWORDS = frozenset("""
always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config deassign
default defparam design disable edge else end endcase endconfig endfunction endgenerate
endmodule endprimitive endspecify endtable endtask event for force forever fork function
generate genvar highz0 highz1 if ifnone incdir include initial inout input instance integer
join large liblist library localparam macromodule medium module nand negedge nmos nor
noshowcancelled not notif0 notif1 or output parameter pmos posedge primitive pull0 pull1
pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real realtime reg release repeat
rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled signed small specify specparam
strong0 strong1 supply0 supply1 table task time tran tranif0 tranif1 tri tri0 tri1 triand
trior trireg unsigned use uwire vectored wait wand weak0 weak1 while wire wor xnor xor
""".split())


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple


@dataclass(frozen=True)
class Netlist:
    """One driver cell, the tree's net and one load cell per sink. Names
    are plain; each writer escapes them in its own format."""

    module: str
    inputs: tuple
    outputs: tuple
    wires: tuple
    instances: tuple
    net: str
    driver: tuple
    loads: dict
    path_input: str

    def unwired_drivers(self):
        """Drivers of the nets that carry no wire by design: every input
        port and each load cell's output."""
        loads = {name for name, _ in self.loads.values()}
        return set(self.inputs) | {f"{instance.name}/{pin}" for instance in self.instances
                                   if instance.name in loads
                                   for pin, net in instance.pins if net != self.net}


def verilog_name(name):
    if _SIMPLE.fullmatch(name) and name not in VERILOG_KEYWORDS:
        return name
    return f"\\{name} "


def unquotable(text):
    """The characters of `text` that a quoted string of Liberty or SPEF
    cannot hold as written: a double quote, the backslash escape, and
    anything unprintable such as a line break. Each writer stops on them
    rather than escaping them."""
    bad = {c for c in text if c in '"\\' or not c.isprintable()}
    return ", ".join(repr(c) for c in sorted(bad))


def quoted(text, what, error, holder):
    """`text` in double quotes, or `error` naming the characters that a
    quoted string of `holder` (as "a SPEF quoted string") cannot hold."""
    text = str(text)
    bad = unquotable(text)
    if bad:
        raise error(f"{what} {text!r} holds {bad}, which {holder} cannot hold")
    return f'"{text}"'


def spef_name(name):
    return "".join(c if _SPEF_PLAIN.match(c) else f"\\{c}" for c in name)


def _split_pins(cell, pins, role):
    inputs = sorted(pin for pin, direction in pins.items() if direction == "INPUT")
    outputs = sorted(pin for pin, direction in pins.items() if direction == "OUTPUT")
    # the kit's LEF gives the supply pins as INOUT, and the netlist leaves them out
    others = sorted(pin for pin, direction in pins.items()
                    if direction not in ("INPUT", "OUTPUT", "INOUT"))
    if others:
        raise NetlistError(f"{role} cell {cell}: pins {', '.join(others)} have direction "
                           + ", ".join(pins[pin] for pin in others))
    if len(outputs) != 1 or not inputs:
        raise NetlistError(f"{role} cell {cell}: needs one output and at least one input, "
                           f"has outputs {outputs or 'none'} and inputs {inputs or 'none'}")
    if role == "load" and len(inputs) != 1:
        raise NetlistError(f"load cell {cell}: a load must have one input, {cell} has "
                           f"{len(inputs)} ({', '.join(inputs)})")
    return inputs, outputs[0]


def tree_netlist(tree, node_nm, driver_cell, driver_pins, load_cell, load_pins):
    """The driver's inputs are ports named after its pins in lower case,
    the first in order carrying the path; the driver's output drives the
    tree's net, and each sink is the input of load_<sink>, whose output
    drives the port y_<sink>."""
    driver_inputs, driver_output = _split_pins(driver_cell, driver_pins, "driver")
    (load_input,), load_output = _split_pins(load_cell, load_pins, "load")

    net = tree.name
    ports = [pin.lower() for pin in driver_inputs]
    driver = Instance("drv", driver_cell,
                      tuple((pin, port) for pin, port in zip(driver_inputs, ports))
                      + ((driver_output, net),))
    instances, outputs, loads = [driver], [], {}
    for sink in tree.sinks:
        name, port = f"load_{sink}", f"y_{sink}"
        instances.append(Instance(name, load_cell, ((load_input, net), (load_output, port))))
        outputs.append(port)
        loads[sink] = (name, load_input)

    # nets and instances share the module's name space
    names = ports + outputs + [net] + [instance.name for instance in instances]
    doubles = sorted({n for n in names if names.count(n) > 1})
    if doubles:
        raise NetlistError(f"tree {tree.name}: names used twice in the netlist: "
                           + ", ".join(doubles))
    return Netlist(module=f"{tree.name}_{node_nm}nm", inputs=tuple(ports), outputs=tuple(outputs),
                   wires=(net,), instances=tuple(instances), net=net,
                   driver=("drv", driver_output), loads=loads, path_input=ports[0])


def write_verilog(netlist, comment):
    ports = list(netlist.inputs) + list(netlist.outputs)
    lines = [f"// {line}" for line in comment]
    lines.append(f"module {verilog_name(netlist.module)} ("
                 + ", ".join(verilog_name(p) for p in ports) + ");")
    lines += [f"  input {verilog_name(p)};" for p in netlist.inputs]
    lines += [f"  output {verilog_name(p)};" for p in netlist.outputs]
    lines += [f"  wire {verilog_name(w)};" for w in netlist.wires]
    lines.append("")
    for instance in netlist.instances:
        connections = ", ".join(f".{pin}({verilog_name(net)})" for pin, net in instance.pins)
        lines.append(f"  {instance.cell} {verilog_name(instance.name)} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
