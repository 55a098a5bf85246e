import fnmatch
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from jiffywire.text_file import read_text

_KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[^\s:]+){1,2}$")


class PendingError(ValueError):
    """The pending list or a configuration cannot be read, or a row is not
    in its form. A row that reads but disagrees with a measurement is not
    raised: the benches report it among their pending list problems."""


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_pending(path):
    """Rows of signoff/pending: a key, white space, a plain reason. Blank
    lines and lines starting with '#' are skipped; anything else that is
    not a row is an error."""
    content = read_text(path, PendingError, "no pending list")
    rows = []
    for number, line in enumerate(content.splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not _KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: not a 'KEY reason' row: {text!r}")
        rows.append(Row(parts[0], parts[1].strip(), number))
    keys = [row.key for row in rows]
    doubles = sorted({key for key in keys if keys.count(key) > 1})
    if doubles:
        raise PendingError(f"{path}: rows listed twice: " + ", ".join(doubles))
    return rows


def node_rows(rows, name, check):
    """(tree, technology nm, node) of every row NAME:CHECK:TREE/TECHnm/NODE."""
    found = {}
    prefix = f"{name}:{check}:"
    for row in rows:
        if not row.key.startswith(prefix):
            continue
        item = row.key[len(prefix):].split("/")
        if len(item) != 3 or not re.fullmatch(r"\d+nm", item[1]):
            raise PendingError(f"pending row {row.key} (line {row.line}): item must be "
                               "TREE/NODEnm/NODE")
        found[(item[0], int(item[1][:-2]), item[2])] = row
    return found


def _read_toml(path):
    try:
        return tomllib.loads(read_text(path, PendingError))
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{path}: cannot read: {error}") from None


SHAPES = (("name", str, "a name"), ("kind", str, "a name"), ("models", dict, "a [models] table"),
          ("spec", list, "a list of [[spec]] tables"))


def _shaped(path, data):
    """Stops on a key that guarded_rows reads whose value has the wrong type."""
    for key, kind, text in SHAPES:
        if key in data and not isinstance(data[key], kind):
            raise PendingError(f"{path}: {key} = {data[key]!r} is not {text}")
    for index, spec in enumerate(data.get("spec", []), 1):
        if not isinstance(spec, dict) or not isinstance(spec.get("name"), str) or not spec["name"]:
            raise PendingError(f"{path}: [[spec]] #{index} has no name")
    return data


# signoff's accuracy checks of a written Liberty (models page): a miss
# there leaves the part out and lists it under liberty:, never here
LIBERTY_CHECKS = ("arcs", "reference")


def guarded_rows(configuration_path):
    """The configuration's name, the names of its [[spec]] rows (its
    included files' among them, the locked limits too) and the signoff
    checks of its Liberty, if it writes one. Every one of them bounds an
    error against ngspice or guards this list, so none may stand in it."""
    path = Path(configuration_path)
    data = _shaped(path, _read_toml(path))
    parts = [data]

    # include paths are relative to the project root, the folder above signoff/
    root = path.resolve().parent.parent
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(item, str) and item
                                                 for item in included):
        raise PendingError(f"{path}: include = {included!r} is not a list of paths")
    for name in included:
        parts.append(_shaped(root / name, _read_toml(root / name)))

    specs = [spec["name"] for part in parts for spec in part.get("spec", [])]
    kinds = {part["kind"] for part in parts if "kind" in part}
    writes_liberty = kinds == {"models"} and not any(
        "no_liberty" in part.get("models", {}) for part in parts)
    checks = LIBERTY_CHECKS if writes_liberty else ()
    if not specs and not checks:
        raise PendingError(f"{path}: no [[spec]] rows and no Liberty")
    return data.get("name", path.stem), specs, checks


def guarded_rows_pending(rows, configuration_path):
    """Keys of pending rows that stand for a row of the specification or
    for an accuracy check of a written Liberty."""
    name, specs, checks = guarded_rows(configuration_path)
    found = []
    for row in rows:
        key = row.key.lower()
        parts = key.split(":")
        if fnmatch.fnmatchcase(f"{name}:spec".lower(), key) or any(
                fnmatch.fnmatchcase(f"{name}:spec:{spec}".lower(), key) for spec in specs):
            found.append(row.key)
        elif fnmatch.fnmatchcase(name.lower(), parts[0]) and any(
                fnmatch.fnmatchcase(check, parts[1]) for check in checks):
            found.append(row.key)
    return found
