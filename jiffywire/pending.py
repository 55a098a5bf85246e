import fnmatch
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

_KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[^\s:]+){1,2}$")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_pending(path):
    """Rows of signoff/pending: a key, white space, a plain reason. Blank
    lines and lines starting with '#' are skipped; anything else that is
    not a row is an error."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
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


def accuracy_rows(configuration_path):
    """The configuration's name and its accuracy rows: the [[spec]] rows
    whose figure is an error against ngspice (its name holds 'error')."""
    path = Path(configuration_path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"{path}: cannot read: {error}") from None
    name = data.get("name", path.stem)
    specs = data.get("spec", [])
    if not specs:
        raise PendingError(f"{path}: no [[spec]] rows")
    rows = [spec["name"] for spec in specs if "error" in spec.get("figure", "")]
    return name, rows


def accuracy_rows_pending(rows, configuration_path):
    """Keys of pending rows that stand for an accuracy row; there must be none."""
    name, accuracy = accuracy_rows(configuration_path)
    found = []
    for row in rows:
        if fnmatch.fnmatchcase(f"{name}:spec", row.key) or any(
                fnmatch.fnmatchcase(f"{name}:spec:{spec}", row.key) for spec in accuracy):
            found.append(row.key)
    return found
