import re
import shutil
import subprocess
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

BEGIN = "jiffy-wire: annotation report"
END = "jiffy-wire: end of report"
_FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
_ENTRY = re.compile(r"^ (\S+)$")
_LOAD = re.compile(r"^  (\S+)$")


class StaError(RuntimeError):
    pass


@dataclass
class Annotation:
    """What OpenSTA's annotation report named, and every way in which the
    log fails the reading check."""

    unannotated: list = field(default_factory=list)
    partial: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def whole(self):
        return not self.problems


def sta_path():
    path = shutil.which("sta")
    if path is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    return path


def read_annotation_log(text, expected, written):
    """`expected` is the set of drivers that carry no wire by design and
    `written` the drivers of the nets that the SPEF writes. Any warning,
    error or unparsed line, a missing report section, a partly annotated
    driver, a written net's driver named, or a named set other than the
    expected one fails."""
    result = Annotation()
    lines = [line.rstrip() for line in text.splitlines()]
    if BEGIN not in lines or END not in lines or lines.index(BEGIN) > lines.index(END):
        result.problems.append("the annotation report is missing or cut short")

    sections, current = {}, None
    for number, line in enumerate(lines, 1):
        if not line or line in (BEGIN, END):
            continue
        found = _FOUND.match(line)
        if found:
            current = found.group(2)
            if current in sections:
                result.problems.append(f"line {number}: second '{current}' section")
            sections[current] = int(found.group(1))
            continue
        entry, load = _ENTRY.match(line), _LOAD.match(line)
        if current == "unannotated" and entry:
            result.unannotated.append(entry.group(1))
        elif current == "partially unannotated" and entry:
            result.partial[entry.group(1)] = []
        elif current == "partially unannotated" and load and result.partial:
            result.partial[list(result.partial)[-1]].append(load.group(1))
        elif line.startswith(("Warning", "Error")):
            result.problems.append(f"line {number}: {line}")
        else:
            result.problems.append(f"line {number}: not read: {line}")

    for section, listed in (("unannotated", result.unannotated),
                            ("partially unannotated", list(result.partial))):
        if section not in sections:
            result.problems.append(f"no '{section}' section in the report")
        elif sections[section] != len(listed):
            result.problems.append(f"the report counts {sections[section]} {section} drivers "
                                   f"and lists {len(listed)}")
    for driver, loads in result.partial.items():
        result.problems.append(f"driver {driver} is partly annotated, loads without a wire: "
                               + (", ".join(loads) or "none listed"))
    named = set(result.unannotated)
    for driver in sorted(named & set(written)):
        result.problems.append(f"driver {driver} of a written net is unannotated")
    for driver in sorted(named - set(expected) - set(written)):
        result.problems.append(f"unannotated driver {driver} is outside the expected set")
    for driver in sorted(set(expected) - named):
        result.problems.append(f"expected unannotated driver {driver} is not named")
    if len(named) != len(result.unannotated):
        result.problems.append("a driver is named twice")
    return result


def annotation_script(liberties, verilog, module, spef):
    template = Template(resources.files("jiffywire.sta").joinpath("annotation.tcl").read_text())
    return template.substitute(
        liberties="\n".join(f"read_liberty {{{Path(path).resolve()}}}" for path in liberties),
        verilog=Path(verilog).resolve(), module=module, spef=Path(spef).resolve())


def check_annotation(liberties, verilog, module, spef, folder, expected, written):
    """Runs OpenSTA on one SPEF in `folder`, keeps its script and log
    there, and reads the log; a non-zero exit is a problem too."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{Path(spef).name}.tcl"
    script.write_text(annotation_script(liberties, verilog, module, spef))
    run = subprocess.run([sta_path(), "-no_init", "-no_splash", "-exit", script.name],
                         cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = run.stdout + run.stderr
    (folder / f"{Path(spef).name}.log").write_text(log)
    result = read_annotation_log(log, expected, written)
    if run.returncode != 0:
        result.problems.append(f"OpenSTA exited with status {run.returncode}")
    return result
