import re
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

from jiffywire import processes
from jiffywire.sta.reading import DIGITS, StaError, arrival_line, arrival_values, sta_path
from jiffywire.writers.pi import tcl_pin_name

END = "end of arrivals"
# report_arrival prints DIGITS decimals, so two runs of one timing agree
# within a unit of the last one
ROUNDING_PS = 10.0 ** -DIGITS

_HEAD = re.compile(r"^(driver|sink \S+) (\S+)$")
_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class ReadyCase:
    """What a ready script reads and reports: file names in its own
    folder, the driver's output pin and each sink's load pin, (instance,
    pin)."""
    module: str
    corner: str
    liberty: str
    verilog: str
    parasitics: str
    calculator: str
    slew_ps: float
    driver_pin: tuple
    sinks: dict

    def title(self):
        return (f"arrivals in ps at {self.corner}, {self.calculator} on {self.parasitics}, "
                f"{self.slew_ps:g} ps input slew: rise (r) and fall (f), each min:max")


@dataclass
class ReadyRun:
    arrivals: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)


def _parasitics(name):
    if name.endswith(".spef"):
        return f"read_spef [file join $here {{{name}}}]"
    if name.endswith(".tcl"):
        return f"source [file join $here {{{name}}}]"
    raise StaError(f"{name}: neither a SPEF nor a Tcl file")


def script(case, comment):
    """The Tcl text of a ready script; every file is found beside it,
    wherever OpenSTA is started."""
    for name in (case.liberty, case.verilog, case.parasitics):
        if Path(name).name != name or "{" in name or "}" in name:
            raise StaError(f"{name!r}: a ready script reads plain file names from its own folder")
    for sink in case.sinks:
        if not _NAME.fullmatch(sink):
            raise StaError(f"sink {sink!r}: not a plain name")
    blocks = [f"puts {{driver {'/'.join(case.driver_pin)}}}\n"
              f"report_arrival {tcl_pin_name(*case.driver_pin)} -digits {DIGITS}"]
    blocks += [f"puts {{sink {sink} {'/'.join(pin)}}}\n"
               f"report_arrival {tcl_pin_name(*pin)} -digits {DIGITS}"
               for sink, pin in case.sinks.items()]
    template = Template(resources.files("jiffywire.sta").joinpath("ready.tcl").read_text())
    return template.substitute(
        comment="\n".join(f"# {line}" for line in comment), liberty=case.liberty,
        verilog=case.verilog, module=case.module, calculator=case.calculator,
        parasitics=_parasitics(case.parasitics), slew_ps=f"{case.slew_ps:g}",
        title=case.title(), arrivals="\n".join(blocks), end=END)


def read_ready_log(text, case):
    """Arrivals by pin and (edge, analysis); any other line, a warning
    among them, or a pin missing or given twice is a problem."""
    run = ReadyRun()
    wanted = {"driver": "/".join(case.driver_pin)}
    wanted.update({f"sink {sink}": "/".join(pin) for sink, pin in case.sinks.items()})
    lines = [line.rstrip() for line in text.splitlines()]
    numbered = [(number, line) for number, line in enumerate(lines, 1) if line]
    if not numbered or numbered[0][1] != case.title():
        run.problems.append("line 1: the log does not open with the script's title")
    else:
        numbered = numbered[1:]
    if not numbered or numbered[-1][1] != END:
        run.problems.append(f"the log is cut short before '{END}'")
    else:
        numbered = numbered[:-1]

    pin = None
    for number, line in numbered:
        head, found = _HEAD.match(line), arrival_line(line)
        if head and wanted.get(head.group(1)) == head.group(2) and head.group(2) not in run.arrivals:
            pin = head.group(2)
        elif found and pin is not None and pin not in run.arrivals:
            run.arrivals[pin] = arrival_values(found)
            pin = None
        else:
            run.problems.append(f"line {number}: not read: {line}")
    for name in wanted.values():
        if name not in run.arrivals:
            run.problems.append(f"no arrival at {name}")
    return run


def compare_arrivals(found, reference):
    """Problems where the ready script's arrivals and the reading check's
    part by more than the print rounding."""
    problems = []
    for pin, values in found.items():
        if pin not in reference:
            problems.append(f"{pin}: the reading check has no arrival to compare")
            continue
        for key, value in values.items():
            other = reference[pin].get(key)
            if other is None or abs(value - other) > ROUNDING_PS * 1.001:
                problems.append(f"{pin} {' '.join(key)}: {value:g} ps against the reading "
                                f"check's {other if other is None else f'{other:g}'} ps")
    return problems


def run_ready(path, case, reference, cwd):
    """Runs a ready script in a fresh OpenSTA process started in `cwd`,
    which is not the script's folder, keeps its log beside the reading
    check's, and compares its arrivals with `reference`."""
    path = Path(path).resolve()
    run = processes.run([sta_path(), "-no_init", "-no_splash", "-exit", str(path)], cwd=cwd)
    log = run.stdout + run.stderr
    logs = path.parent / "sta"
    logs.mkdir(exist_ok=True)
    (logs / f"{path.name}.log").write_text(log)
    found = read_ready_log(log, case)
    if run.returncode != 0:
        found.problems.append(f"OpenSTA exited with status {run.returncode}")
    if not found.problems:
        found.problems = compare_arrivals(found.arrivals, reference)
    return found
