import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

from jiffywire import folders
from jiffywire.drivers import characterise, corners as corner_table, kit as kits, liberty, midpoints
from jiffywire.text_file import read_text

GRIDS = Path(__file__).with_name("grids.toml")
LIBRARY_PREFIX = "jiffywire_asap7"


class LibraryError(ValueError):
    pass


def extra_points(path=GRIDS):
    """Points added to each cell's kit grid by the midpoint rule."""
    data = tomllib.loads(Path(path).read_text())
    points = {}
    for cell, entry in data.get("cell", {}).items():
        unknown = set(entry) - {"slews_ps", "loads_ff", "reason"}
        if unknown:
            raise LibraryError(f"{path}: cell {cell}: unknown key {', '.join(sorted(unknown))}")
        points[cell] = entry
    return points


def configuration_cells(path):
    """Cells and corner names of a signoff configuration, reading the
    corner table through its include list."""
    data = _read_toml(path)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(item, str) and item
                                                 for item in included):
        raise LibraryError(f"{path}: include = {included!r} is not a list of paths")
    names = _corner_names(path, data)
    for other in included:
        names += _corner_names(other, _read_toml(other))

    section = data.get("library", {})
    if not isinstance(section, dict):
        raise LibraryError(f"{path}: library = {section!r} is not a [library] table")
    cells = section.get("cells")
    if not cells or not names:
        raise LibraryError(f"{path}: no [library] cells or no corners")
    if not isinstance(cells, list) or not all(isinstance(cell, str) and cell for cell in cells):
        raise LibraryError(f"{path}: [library] cells must be a list of cell names")
    return cells, names


def _read_toml(path):
    text = read_text(path, LibraryError)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: not TOML: {error}") from None


def _corner_names(path, data):
    tables = data.get("corner", [])
    if not isinstance(tables, list):
        raise LibraryError(f"{path}: corner = {tables!r} is not a list of [[corner]] tables")
    names = []
    for index, corner in enumerate(tables, 1):
        name = corner.get("name") if isinstance(corner, dict) else None
        if not isinstance(name, str) or not name:
            raise LibraryError(f"{path}: [[corner]] #{index} has no name")
        names.append(name)
    return names


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def library_path(build, corner):
    return Path(build) / "lib" / corner.name / f"{LIBRARY_PREFIX}_{corner.name}.lib"


def _kit_and_corners(kit_name, corner_names):
    table = corner_table.load_corners()
    return kits.find_kit(kit_name), [corner_table.corner(name, table) for name in corner_names]


def build_libraries(cell_names, corner_names, build="build", progress=print, kit_name="asap7"):
    """Characterises the cells at the corners and writes one Liberty per
    corner under build/lib/CORNER/. A corner's library keeps the cells
    that it held already, characterised again beside the new ones, mostly
    from the run cache, so that no run drops a cell from it."""
    kit, chosen = _kit_and_corners(kit_name, corner_names)
    # the library of a corner is read, merged and written under its lock,
    # so that two runs of different cells at one corner both keep theirs
    for corner in chosen:
        folders.writable(library_path(build, corner).parent)
    with folders.locks([(folders.lock_path(build, "lib", corner.name), f"library of {corner.name}")
                        for corner in chosen]):
        return _build_locked(kit, chosen, cell_names, build, progress)


def _build_locked(kit, chosen, cell_names, build, progress):
    started = time.monotonic()
    asked = list(dict.fromkeys(cell_names))

    # corners whose libraries hold the same cells are characterised together
    groups = {}
    for corner in chosen:
        path = library_path(build, corner)
        held = [cell for cell in kits.liberty_cells(path) if cell not in asked] if path.is_file() else []
        if held and progress:
            progress(f"{path}: keeps {', '.join(held)} beside {', '.join(asked)}")
        groups.setdefault(tuple(asked + held), []).append(corner)

    results = {}
    for cells, group in groups.items():
        results.update(characterise.characterise(kit, list(cells), group, build, progress,
                                                 extra_points()))

    revision = commit()
    written = []
    for corner in chosen:
        path = library_path(build, corner)
        folders.remove_stale(path.parent, re.escape(path.name) + r"\.(?P<pid>\d+)\..+\.partial",
                             lambda name: f"{path.name}.{os.getpid()}.stale.{name}")
        cells = [result.cell.name for result in results[corner.name]]
        comment = (f"generated by jiffy-wire characterise {' '.join(cells)} --corner {corner.name}, "
                   "from ngspice runs of the kit's .sp netlists")
        liberty.write_library(path, f"{LIBRARY_PREFIX}_{corner.name}", corner, results[corner.name],
                              comment, revision)
        written.append(path)
        if progress:
            progress(f"wrote {path} with {', '.join(cells)}")
    if progress:
        progress(f"characterised {len(asked)} cells at {len(chosen)} corners in "
                 f"{time.monotonic() - started:.0f} s wall")
    return written, results


def ensure_library(cell_names, corner_name, build="build", progress=print, kit_name="asap7"):
    """The project's Liberty of one corner, characterised first where it is
    missing or lacks one of `cell_names`."""
    corner = corner_table.corner(corner_name)
    path = library_path(build, corner)
    held = list(kits.liberty_cells(path)) if path.is_file() else []
    missing = [cell for cell in dict.fromkeys(cell_names) if cell not in held]
    if missing:
        if progress:
            progress(f"{path}: " + ("has no " + ", ".join(missing) if held else "not built yet")
                     + f"; characterising at {corner.name}")
        build_libraries(missing, [corner.name], build, progress, kit_name)
    return path


def midpoint_study(cell_names, corner_names, results, build="build", progress=print, kit_name="asap7"):
    """The grid rule's run: every table's bilinear value at the midpoints
    against ngspice, with the points that the rule would add. Writes
    build/reports/drivers_midpoints.txt and returns its lines."""
    kit, chosen = _kit_and_corners(kit_name, corner_names)
    found = midpoints.study(kit, chosen, results, build, progress)
    lines = [f"# jiffy-wire characterise {' '.join(cell_names)} --corner {' --corner '.join(corner_names)} "
             f"--midpoints at {commit()}",
             f"# every table's bilinear value against a direct ngspice run at {len(found) // 2} midpoints; "
             f"a miss is past {midpoints.BOUND_PCT:g}% or {midpoints.BOUND_PS:g} ps, whichever is larger", ""]
    lines += midpoints.report(found)
    added = midpoints.added_points(found)
    lines += ["", "points the rule adds:"]
    for cell in cell_names:
        slews, loads = added.get(cell, ([], []))
        lines.append(f"  {cell}: slews {', '.join(f'{s:g}' for s in slews) or 'none'}; "
                     f"loads {', '.join(f'{c:g}' for c in loads) or 'none'}")
    path = Path(build) / "reports" / "drivers_midpoints.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return lines
