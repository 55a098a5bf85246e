import hashlib
import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

from jiffywire import processes
from jiffywire.benches.report import commit
from jiffywire.drivers import library
from jiffywire.drivers.report import ReportError, drivers_report
from jiffywire.json_file import read_json
from jiffywire.pending import read_pending

CONFIGURATION = "signoff/release/drivers.toml"
REPORT = "doc/reports/release.txt"
# the CI samples of the same cells, whose pending rows the release report lists
SAMPLES = ("drivers-cells", "drivers-corners")
PASS = "PASS"


class ReleaseError(RuntimeError):
    pass


def configuration_name(path):
    """The name that signoff gives a configuration: its name key, else the
    file's stem."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise library.LibraryError(f"{path}: cannot read: {error}") from None
    name = data.get("name", Path(path).stem)
    if not isinstance(name, str) or not name or "$" in name:
        raise library.LibraryError(f"{path}: name = {name!r} is not a plain name")
    return name


def cost_table(costs):
    """Core-seconds and ngspice runs per cell and corner, with the total
    and the mean per cell and corner."""
    lines = [f"{'cell':<22} {'corner':<15} {'core-s':>8} {'runs':>6}"]
    for (cell, corner), cost in costs.items():
        lines.append(f"{cell:<22} {corner:<15} {cost.core_seconds:>8.1f} {cost.runs:>6}")
    total = sum(cost.core_seconds for cost in costs.values())
    runs = sum(cost.runs for cost in costs.values())
    lines.append(f"{'total':<38} {total:>8.1f} {runs:>6}")
    if costs:
        lines.append(f"{'mean per cell and corner':<38} {total / len(costs):>8.1f} "
                     f"{runs / len(costs):>6.0f}")
    return lines


def read_report(path, libraries):
    """signoff's report.json of a --release run, checked for the parts that
    the release report reads and for the libraries that it judged: each of
    `libraries` (paths from the project root) with the SHA-256 of the file
    that this run wrote."""
    path = Path(path)
    if not path.is_file():
        raise ReleaseError(f"no signoff report {path}")
    report = read_json(path, ReleaseError)
    if not isinstance(report, dict):
        raise ReleaseError(f"{path}: not a JSON object")
    if report.get("name") != path.parent.name:
        raise ReleaseError(f"{path}: the report of {report.get('name')!r}, not of "
                           f"{path.parent.name!r}")
    if not isinstance(report.get("verdict"), str):
        raise ReleaseError(f"{path}: no verdict")
    if report.get("release") is not True:
        raise ReleaseError(f"{path}: not a --release run (release = {report.get('release')!r})")
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise ReleaseError(f"{path}: no checks")
    for name in ("arcs", "reference"):
        if name not in checks:
            raise ReleaseError(f"{path}: no {name} check")
    for name, check in checks.items():
        if (not isinstance(check, dict) or not isinstance(check.get("status"), str)
                or not isinstance(check.get("items", []), list)
                or not isinstance(check.get("notes", []), list)):
            raise ReleaseError(f"{path}: check {name} has no status, item list or note list")
        for item in check.get("items", []):
            if (not isinstance(item, dict) or not isinstance(item.get("name"), str)
                    or not isinstance(item.get("status"), str)):
                raise ReleaseError(f"{path}: check {name} has an item without a name or status")
            if "table_ps" in item and (len(item["name"].split("/")) < 3
                                       or not _number(item["table_ps"])
                                       or not isinstance(item.get("ngspice_ps"), list)
                                       or not all(_number(v) and v for v in item["ngspice_ps"])):
                raise ReleaseError(f"{path}: arcs item {item['name']} is not CELL/CORNER/... with "
                                   "a table value and a list of non-zero ngspice values")
            if name == "reference" and not isinstance(item.get("text"), str):
                raise ReleaseError(f"{path}: reference item {item['name']} has no text")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        raise ReleaseError(f"{path}: no inputs")
    for library_path, digest in libraries.items():
        if inputs.get(library_path) != digest:
            raise ReleaseError(f"{path}: signoff did not judge the {library_path} that this run "
                               "wrote")
    return report


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def left_out(report, rows, names, cells):
    """What the release leaves out: every item that signoff did not pass,
    every note and check not run, and every pending row of the driver
    configurations or of one of the cells."""
    lines = []
    for name, check in report["checks"].items():
        for item in check.get("items", []):
            if item["status"] != "pass":
                lines.append(f"  {name} {item['status']}: {item['name']}: {item.get('text', '')}")
        for note in check.get("notes", []):
            lines.append(f"  {name} {check['status']}, note: {note}")
    for name in report.get("not_run") or []:
        lines.append(f"  not run: {name}")
    words = [re.compile(rf"(?<![A-Za-z0-9]){re.escape(word)}(?![A-Za-z0-9])")
             for cell in cells for word in {cell, cell.split("_ASAP7")[0]}]
    for row in rows:
        parts = row.key.split(":")
        if any(part in names for part in parts) or any(
                word.search(row.key) or word.search(row.reason) for word in words):
            lines.append(f"  signoff/pending {row.key}  {row.reason}")
    return lines or ["  nothing"]


def closing(report, verdict_line, rows, pending_path):
    """The closing lines and the exit status: 0 only for SIGNOFF PASS of a
    --release run while the pending list is empty."""
    lines, status = [], 0
    if report["verdict"] != PASS or not verdict_line.startswith(f"SIGNOFF {PASS}"):
        lines.append(f"signoff's verdict is not SIGNOFF {PASS}: {verdict_line}")
        status = 1
    if rows:
        lines.append(f"no release is cut because {pending_path} holds {len(rows)} rows")
        status = 1
    elif status:
        lines.append("no release is cut")
    else:
        lines.append(f"release: the library passes signoff --release and {pending_path} is empty")
    return lines, status


def release_lines(name, build, costs, cache_note, rows, cells, verdict_line, pending_path,
                  header=(), libraries=None):
    """The release report and its exit status."""
    folder = Path(build) / "signoff" / name
    report = read_report(folder / "report.json", libraries or {})
    try:
        table = drivers_report(name, build=build)
    except ReportError as error:
        raise ReleaseError(f"{folder / 'report.json'}: {error}") from None
    names = {name, *SAMPLES}
    lines = list(header) + [cache_note, f"signoff: {verdict_line}", ""] + table
    lines += ["", "cost: ngspice CPU time (user plus system) of each cell characterised alone at "
              "each corner; runs are the decks that ngspice ran, the rest came from the cache", ""]
    lines += cost_table(costs)
    lines += ["", "left out:"] + left_out(report, rows, names, cells) + [""]
    ending, status = closing(report, verdict_line, rows, pending_path)
    return lines + ending, status


def left_out_pairs(rows, name, cells, corners):
    """(cell, corner) of every pending row NAME:liberty:CELL/CORNER/present,
    the form in which signoff lets a cell stand out of a corner's library;
    a row of that form that names another cell or corner is an error."""
    prefix = f"{name}:liberty:"
    found = set()
    for row in rows:
        if not row.key.startswith(prefix):
            continue
        parts = row.key[len(prefix):].split("/")
        if len(parts) != 3 or parts[2] != "present" or parts[0] not in cells or parts[1] not in corners:
            raise ReleaseError(f"pending row {row.key} (line {row.line}) is not "
                               f"{prefix}CELL/CORNER/present for a cell and corner of the release")
        found.add((parts[0], parts[1]))
    return found


def release(configuration, build, report_path, pending_path, progress=print):
    """Builds the full driver library, runs signoff --release on it and
    writes the release report. Returns the exit status."""
    if Path(build).resolve() != Path("build").resolve():
        raise library.LibraryError(f"--build {build}: signoff reads the libraries under ./build, "
                                   "so the release builds them there")
    cells, corners, library_set = library.configuration_set(configuration)
    if library_set is None:
        raise library.LibraryError(f"{configuration}: its corners' lib globs name "
                                   "build/lib/CORNER/, the shared libraries; the release needs "
                                   "build/lib/SET/CORNER/*.lib")
    name = configuration_name(configuration)
    rows = read_pending(pending_path)
    signoff = shutil.which("signoff")
    if signoff is None:
        raise ReleaseError("signoff is not on PATH")

    # the cost table is only a cost where ngspice ran, so the cache's state is reported
    entries = library.cache_entries(Path(build) / "cache")
    cache_note = ("cache: cold, build/cache held no entry at the start" if entries == 0 else
                  f"cache: warm, build/cache held {entries} entries at the start, so a cell and "
                  "corner served from it costs less than it would from cold")
    costs = {}
    command = f"jiffy-wire release --configuration {configuration}"
    skipped = left_out_pairs(rows, name, cells, corners)
    if progress and skipped:
        progress("left out, as signoff/pending lists them: "
                 + ", ".join(f"{cell} at {corner}" for cell, corner in sorted(skipped)))
    written, _ = library.build_libraries(cells, corners, build, progress, library_set=library_set,
                                         command=command, costs=costs, replace=True,
                                         left_out=skipped)
    if progress:
        progress("\n".join(["", "cost of the library:"] + cost_table(costs) + [""]))

    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    log = reports / "release_signoff.log"
    if progress:
        progress(f"signoff run {configuration} --release (log {log})")
    with log.open("w") as stream:
        result = processes.run([signoff, "run", configuration, "--release"], stdout=stream)
    said = [line.strip() for line in log.read_text().splitlines() if line.strip()]
    if result.stderr:
        with log.open("a") as stream:
            stream.write(result.stderr)
    verdict_line = said[-1] if said else "no output"
    if not verdict_line.startswith("SIGNOFF "):
        raise ReleaseError(f"signoff exited {result.returncode} without a verdict line; its last "
                           f"line is {verdict_line!r} (log {log})")
    if result.returncode not in (0, 1):
        raise ReleaseError(f"signoff exited {result.returncode}: {verdict_line} (log {log})")

    libraries = {os.fspath(Path("build") / path.resolve().relative_to(Path("build").resolve())):
                 hashlib.sha256(path.read_bytes()).hexdigest() for path in written}
    header = [f"# generated by {command} (jiffywire/drivers/release.py) at {commit()}",
              f"# {len(cells)} cells at {len(corners)} corners, characterised into "
              f"build/lib/{library_set}/ and judged by signoff run {configuration} --release; "
              f"JIFFY_JOBS={os.environ.get('JIFFY_JOBS', 'unset')}, "
              f"{len(os.sched_getaffinity(0))} cores"]
    # the list is read again, because the run takes hours and rows may land meanwhile
    rows = read_pending(pending_path)
    lines, status = release_lines(name, build, costs, cache_note, rows, cells, verdict_line,
                                  pending_path, header, libraries)
    path = Path(report_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"report written to {path}", file=sys.stderr, flush=True)
    print("\n".join(lines))
    return status
