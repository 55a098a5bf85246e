import os
import re
import resource
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from jiffywire import folders
from jiffywire.drivers import characterise, corners as corner_table, kit as kits, liberty, midpoints
from jiffywire.text_file import read_text

GRIDS = Path(__file__).with_name("grids.toml")
LIBRARY_PREFIX = "jiffywire_asap7"
# a set's name goes into the Liberty library name, so it stays an identifier
SET_NAME = re.compile(r"[A-Za-z0-9_]+")
LIB_FORMS = "build/lib/CORNER/*.lib or build/lib/SET/CORNER/*.lib"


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
    cells, tables = _configuration(path)
    return cells, [table["name"] for _, table in tables]


def configuration_set(path, table=None):
    """Cells, corner names and library set of a signoff configuration. The
    set is named by the corners' lib globs (see corner_set) and is the same
    at every corner. Each corner must be one of the corner table's, with
    the same conditions, because the cells are characterised there."""
    cells, tables = _configuration(path)
    known = corner_table.load_corners() if table is None else table
    sets = {}
    for source, entry in tables:
        corner = corner_table.corner(entry["name"], known)
        for key in ("process", "vdd", "temp"):
            if entry.get(key) != getattr(corner, key):
                raise LibraryError(f"{source}: corner {corner.name}: {key} = {entry.get(key)!r}, "
                                   f"where the corner table has {getattr(corner, key)!r}")
        sets[corner.name] = corner_set(source, entry)
    if len(set(sets.values())) > 1:
        listed = ", ".join(f"{name} in {found or 'build/lib'}" for name, found in sets.items())
        raise LibraryError(f"{path}: the corners name different library folders ({listed})")
    return cells, list(sets), next(iter(sets.values()))


def corner_set(path, entry):
    """None for a corner whose lib is build/lib/CORNER/*.lib, SET for
    build/lib/SET/CORNER/*.lib; any other lib is an error."""
    name, lib = entry.get("name"), entry.get("lib")
    if isinstance(lib, list) and len(lib) == 1 and isinstance(lib[0], str):
        parts = lib[0].split("/")
        if parts[:2] == ["build", "lib"] and parts[-2:] == [name, "*.lib"]:
            if len(parts) == 4:
                return None
            if len(parts) == 5 and SET_NAME.fullmatch(parts[2]):
                return parts[2]
    raise LibraryError(f"{path}: corner {name}: lib = {lib!r} is not one glob of the form "
                       f"{LIB_FORMS.replace('CORNER', str(name))} (SET of letters, digits "
                       "and underscores)")


def _configuration(path):
    data = _read_toml(path)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(item, str) and item
                                                 for item in included):
        raise LibraryError(f"{path}: include = {included!r} is not a list of paths")
    tables = _corner_tables(path, data)
    for other in included:
        tables += _corner_tables(other, _read_toml(other))

    section = data.get("library", {})
    if not isinstance(section, dict):
        raise LibraryError(f"{path}: library = {section!r} is not a [library] table")
    cells = section.get("cells")
    if not cells or not tables:
        raise LibraryError(f"{path}: no [library] cells or no corners")
    if not isinstance(cells, list) or not all(isinstance(cell, str) and cell for cell in cells):
        raise LibraryError(f"{path}: [library] cells must be a list of cell names")
    return cells, tables


def _read_toml(path):
    text = read_text(path, LibraryError)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: not TOML: {error}") from None


def _corner_tables(path, data):
    """(path, table) of each [[corner]] of one file, each with a name."""
    tables = data.get("corner", [])
    if not isinstance(tables, list):
        raise LibraryError(f"{path}: corner = {tables!r} is not a list of [[corner]] tables")
    found = []
    for index, corner in enumerate(tables, 1):
        name = corner.get("name") if isinstance(corner, dict) else None
        if not isinstance(name, str) or not name:
            raise LibraryError(f"{path}: [[corner]] #{index} has no name")
        found.append((path, corner))
    return found


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def library_path(build, corner, library_set=None):
    """build/lib/CORNER/jiffywire_asap7_CORNER.lib, or with a set
    build/lib/SET/CORNER/jiffywire_asap7_SET_CORNER.lib."""
    if library_set is None:
        return Path(build) / "lib" / corner.name / f"{LIBRARY_PREFIX}_{corner.name}.lib"
    if not SET_NAME.fullmatch(library_set):
        raise LibraryError(f"library set {library_set!r}: not letters, digits and underscores")
    return (Path(build) / "lib" / library_set / corner.name
            / f"{LIBRARY_PREFIX}_{library_set}_{corner.name}.lib")


def _lock(build, corner, library_set):
    name = corner.name if library_set is None else f"{library_set}.{corner.name}"
    return folders.lock_path(build, "lib", name), f"library of {name}"


def _kit_and_corners(kit_name, corner_names):
    table = corner_table.load_corners()
    return kits.find_kit(kit_name), [corner_table.corner(name, table) for name in corner_names]


@dataclass(frozen=True)
class Cost:
    core_seconds: float
    runs: int


def build_libraries(cell_names, corner_names, build="build", progress=print, kit_name="asap7",
                    library_set=None, command=None, costs=None, replace=False, left_out=()):
    """Characterises the cells at the corners and writes one Liberty per
    corner under build/lib/CORNER/, or build/lib/SET/CORNER/ for a library
    set. A corner's library keeps the cells that it held already,
    characterised again beside the new ones, mostly from the run cache, so
    that no run drops a cell from it; with `replace` it holds the cells
    asked and no others. With `costs`, a dict, each cell is characterised
    alone at each corner and costs[(cell, corner name)] gets its Cost.
    `command` goes into each library's comment. The (cell, corner name)
    pairs of `left_out` are neither characterised nor written, which only
    the cell-by-cell run with `costs` takes."""
    kit, chosen = _kit_and_corners(kit_name, corner_names)
    # the library of a corner is read, merged and written under its lock,
    # so that two runs of different cells at one corner both keep theirs
    for corner in chosen:
        folders.writable(library_path(build, corner, library_set).parent)
    with folders.locks([_lock(build, corner, library_set) for corner in chosen]):
        return _build_locked(kit, chosen, cell_names, build, progress, library_set, command,
                             costs, replace, set(left_out))


def _build_locked(kit, chosen, cell_names, build, progress, library_set, command, costs, replace,
                  left_out):
    started = time.monotonic()
    asked = list(dict.fromkeys(cell_names))

    # corners whose libraries hold the same cells are characterised together
    groups = {}
    for corner in chosen:
        path = library_path(build, corner, library_set)
        held = [cell for cell in kits.liberty_cells(path) if cell not in asked] if path.is_file() else []
        if held and progress:
            progress(f"{path}: " + (f"drops {', '.join(held)}" if replace else
                                    f"keeps {', '.join(held)} beside {', '.join(asked)}"))
        groups.setdefault(tuple(asked if replace else asked + held), []).append(corner)

    if left_out and costs is None:
        raise LibraryError("cells are left out only in a cell-by-cell run")
    if costs is None:
        results = {}
        for cells, group in groups.items():
            results.update(characterise.characterise(kit, list(cells), group, build, progress,
                                                     extra_points()))
    else:
        results = _characterise_each(kit, groups, build, progress, costs, left_out)

    revision = commit()
    written = []
    for corner in chosen:
        path = library_path(build, corner, library_set)
        folders.remove_stale(path.parent, re.escape(path.name) + r"\.(?P<pid>\d+)\..+\.partial",
                             lambda name: f"{path.name}.{os.getpid()}.stale.{name}")
        cells = [result.cell.name for result in results[corner.name]]
        made_by = command or f"jiffy-wire characterise {' '.join(cells)} --corner {corner.name}"
        comment = f"generated by {made_by}, from ngspice runs of the kit's .sp netlists"
        liberty.write_library(path, path.stem, corner, results[corner.name], comment, revision)
        written.append(path)
        if progress:
            progress(f"wrote {path} with {', '.join(cells)}")
    if progress:
        progress(f"characterised {len(asked)} cells at {len(chosen)} corners in "
                 f"{time.monotonic() - started:.0f} s wall")
    return written, results


def _characterise_each(kit, groups, build, progress, costs, left_out=()):
    # RUSAGE_CHILDREN gains a child's CPU time once it has been waited for,
    # and characterise waits for every ngspice run before it returns
    pairs = [(cell, corner) for cells, group in groups.items() for corner in group for cell in cells
             if (cell, corner.name) not in left_out]
    points = extra_points()
    cache = Path(build) / "cache"
    results = {}
    for number, (cell, corner) in enumerate(pairs, 1):
        if progress:
            progress(f"cell {number} of {len(pairs)}: {cell} at {corner.name}")
        entries = cache_entries(cache)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        found = characterise.characterise(kit, [cell], [corner], build, progress, points)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        costs[(cell, corner.name)] = Cost(seconds, cache_entries(cache) - entries)
        results.setdefault(corner.name, []).extend(found[corner.name])
    missing = [corner.name for group in groups.values() for corner in group
               if corner.name not in results]
    if missing:
        raise LibraryError(f"every cell is left out at {', '.join(missing)}, so no library "
                           "could be written there")
    return results


def cache_entries(folder):
    """Entries of the ngspice cache; a deck that ngspice ran adds one."""
    folder = Path(folder)
    return sum(1 for _ in folder.glob("*.json")) if folder.is_dir() else 0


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
