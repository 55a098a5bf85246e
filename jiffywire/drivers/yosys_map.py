import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from jiffywire import processes
from jiffywire.json_file import read_json

RUN_LIMIT = 300
SAT_LIMIT = 60

_BLOCK_COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
_LINE_COMMENT = re.compile(r"//[^\n]*")
_LIBERTY_CELL = re.compile(r"\bcell\s*\(\s*\"?([^\"()\s]+)\"?\s*\)")
_MODULE = re.compile(r"\bmodule\s+([A-Za-z_][\w$]*)")
_IDENTIFIER = re.compile(r"[A-Za-z_][\w$]*")
STEP_FILES = ("map.ys", "map.log", "mapped.v", "cells.ys", "cells.log", "cells.json",
              "prove.ys", "prove.log")


class MapError(RuntimeError):
    pass


@dataclass(frozen=True)
class MapResult:
    liberty: Path
    work: Path
    cells: dict = field(default_factory=dict)
    proof: str = ""
    error: str = ""

    @property
    def passed(self):
        return not self.error


def yosys_path():
    path = shutil.which("yosys")
    if path is None:
        raise MapError("yosys is not on PATH")
    return path


def liberty_cells(liberty):
    """Cell names that the Liberty file declares with cell (NAME)."""
    liberty = Path(liberty)
    try:
        text = liberty.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MapError(f"{liberty}: cannot read: {error}") from None
    names = _LIBERTY_CELL.findall(_BLOCK_COMMENT.sub(" ", text))
    if not names:
        raise MapError(f"{liberty}: declares no cell")
    return sorted(set(names))


def design_top(design):
    """The one module that a Verilog design declares."""
    design = Path(design)
    try:
        text = design.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MapError(f"{design}: cannot read: {error}") from None
    text = _LINE_COMMENT.sub(" ", _BLOCK_COMMENT.sub(" ", text))
    modules = _MODULE.findall(text)
    if len(modules) != 1:
        raise MapError(f"{design}: declares {len(modules)} modules, so the top must be named")
    return modules[0]


def _quoted(path):
    text = str(Path(path).resolve())
    if '"' in text or "\n" in text:
        raise MapError(f"{path}: a quote or line break in the path can't be passed to yosys")
    return f'"{text}"'


def _top_name(top, design):
    top = top or design_top(design)
    if not _IDENTIFIER.fullmatch(top):
        raise MapError(f"{design}: top {top!r} is not a plain Verilog identifier")
    return top


def _run_yosys(step, script, work, subject):
    """Run one Yosys script in work. The log holds Yosys's output with its
    error stream at the end. Returns the exit status, the log text and a
    one-line reason for a failure."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    script_path = work / f"{step}.ys"
    log_path = work / f"{step}.log"
    script_path.write_text(script)
    log_path.unlink(missing_ok=True)

    # keep TMPDIR short because abc hangs on a long one when TERM is unset or dumb
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"

    try:
        with log_path.open("w") as log:
            result = processes.run([yosys_path(), "-s", script_path.name], cwd=work, env=env,
                                   stdout=log, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise MapError(f"{subject}: yosys {step} timed out after {RUN_LIMIT} s "
                       f"(log {log_path})") from None
    except OSError as error:
        raise MapError(f"{subject}: yosys {step} did not start: {error}") from None

    with log_path.open("a") as log:
        log.write(result.stderr)
    reason = f"{_reason(result)} (log {log_path})"
    return result.returncode, log_path.read_text(), reason


def _yosys(step, script, work, subject):
    status, text, reason = _run_yosys(step, script, work, subject)
    if status != 0:
        raise MapError(f"{subject}: yosys {step} failed: {reason}")
    return text


def _reason(result):
    lines = [line.strip() for line in result.stderr.splitlines() if line.strip()]
    errors = [line.removeprefix("ERROR:").strip() for line in lines if "ERROR:" in line]
    details = [line for line in lines if "ERROR:" not in line
               and not line.startswith(("Warning:", "** cmd error"))]
    reason = errors[0] if errors else f"exit status {result.returncode}"
    if details:
        reason += " [" + " ".join(details[:3]) + "]"
    return reason


def check_cells(netlist, liberty, work):
    """Count the cell instances of a mapped netlist. Every instance must be
    a cell of the Liberty, and there must be at least one."""
    netlist, liberty = Path(netlist), Path(liberty)
    if not netlist.is_file():
        raise MapError(f"{liberty}: mapped netlist {netlist} not found")
    known = set(liberty_cells(liberty))

    # yosys reads the netlist so that any logic outside a cell instance,
    # such as an assign expression, shows up as an internal cell
    listing = Path(work) / "cells.json"
    listing.unlink(missing_ok=True)
    _yosys("cells", f"read_verilog {_quoted(netlist)}\nproc\n"
                    f"write_json {_quoted(listing)}\n", work, liberty)
    try:
        modules = read_json(listing, lambda message: MapError(f"{liberty}: cell listing "
                                                              f"{message}"))["modules"]
        used = Counter(cell["type"] for module in modules.values()
                       for cell in module.get("cells", {}).values())
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MapError(f"{liberty}: cell listing {listing} unreadable: {error}") from None

    foreign = sorted(set(used) - known)
    if foreign:
        raise MapError(f"{liberty}: mapped netlist {netlist} holds cells not in the library: "
                       + ", ".join(foreign))
    if not used:
        raise MapError(f"{liberty}: mapped netlist {netlist} holds no cell instance")
    return dict(sorted(used.items()))


def prove_equivalent(source, netlist, liberty, work, top=None):
    """Prove the mapped netlist equivalent to the source with a SAT miter.
    The Liberty is read without -lib, so each cell carries its function
    into the proof."""
    source, netlist, liberty = Path(source), Path(netlist), Path(liberty)
    top = _top_name(top, source)
    script = f"""read_verilog {_quoted(source)}
hierarchy -check -top {top}
proc
flatten
rename {top} gold
design -stash gold

read_liberty {_quoted(liberty)}
select -assert-none =A:blackbox
read_verilog {_quoted(netlist)}
hierarchy -check -top {top}
flatten
rename {top} gate
design -stash gate

design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten gold gate miter
hierarchy -top miter
sat -verify -prove trigger 0 -show-inputs -timeout {SAT_LIMIT} miter
"""
    status, text, reason = _run_yosys("prove", script, work, liberty)
    if "model found: FAIL!" in text:
        raise MapError(f"{liberty}: mapped netlist {netlist} is not equivalent to {source}")
    if "TIMEOUT!" in text or "proof did time out" in text:
        raise MapError(f"{liberty}: proof against {source} undecided after {SAT_LIMIT} s")
    if "selection is not empty: =A:blackbox" in text:
        raise MapError(f"{liberty}: yosys read the cells as black boxes, so nothing "
                       "would be proven")
    if status != 0:
        raise MapError(f"{liberty}: yosys prove failed: {reason}")
    if "no model found: SUCCESS!" not in text:
        raise MapError(f"{liberty}: proof against {source} gave no answer")
    return "proven"


def map_library(liberty, design, work, top=None):
    """Map the design with one Liberty, check its cells and prove it."""
    liberty, design, work = Path(liberty), Path(design), Path(work)
    if not liberty.is_file():
        raise MapError(f"{liberty}: Liberty file not found")
    if not design.is_file():
        raise MapError(f"{design}: design not found")
    liberty_cells(liberty)
    top = _top_name(top, design)
    netlist = work / "mapped.v"

    # clear the last run
    work.mkdir(parents=True, exist_ok=True)
    for name in STEP_FILES:
        (work / name).unlink(missing_ok=True)

    # flattened, to give the cell check and the proof a single module
    script = f"""read_verilog {_quoted(design)}
synth -flatten -top {top}
abc -liberty {_quoted(liberty)}
opt_clean -purge
stat
write_verilog -noattr {_quoted(netlist)}
"""
    _yosys("map", script, work, liberty)
    cells = check_cells(netlist, liberty, work)
    proof = prove_equivalent(design, netlist, liberty, work, top)
    return MapResult(liberty, work, cells, proof)


def map_libraries(folder, design, work, top=None):
    """Map the design with every Liberty under folder, each in its own work
    folder. A library that fails is recorded and the next one is run."""
    folder, design, work = Path(folder), Path(design), Path(work)
    libraries = sorted(path for path in folder.rglob("*.lib") if path.is_file())
    if not libraries:
        raise MapError(f"{folder}: no Liberty file (*.lib) found")
    if not design.is_file():
        raise MapError(f"{design}: design not found")
    top = _top_name(top, design)
    yosys_path()

    results = []
    for liberty in libraries:
        subfolder = work / liberty.relative_to(folder).with_suffix("")
        try:
            results.append(map_library(liberty, design, subfolder, top))
        except MapError as error:
            results.append(MapResult(liberty, subfolder, error=str(error)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m jiffywire.drivers.yosys_map",
        description="map a small design with every Liberty under FOLDER and prove it")
    parser.add_argument("folder", metavar="FOLDER")
    parser.add_argument("--design", default="tests/cases/parity4.v")
    parser.add_argument("--top", help="top module (default: the design's one module)")
    parser.add_argument("--work", default="build/yosys_map")
    args = parser.parse_args(argv)

    try:
        results = map_libraries(args.folder, args.design, args.work, args.top)
    except MapError as error:
        print(f"yosys_map: {error}", file=sys.stderr)
        return 1

    for result in results:
        if result.passed:
            used = ", ".join(f"{name} x{count}" for name, count in result.cells.items())
            print(f"{result.liberty}  {used}  {result.proof}")
        else:
            print(f"FAIL {result.error}")
    passed = sum(result.passed for result in results)
    print(f"{passed} of {len(results)} libraries map and prove")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
