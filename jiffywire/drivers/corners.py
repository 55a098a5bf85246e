import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from jiffywire.drivers import liberty_header
from jiffywire.text_file import read_text

DEFAULT = "signoff/corners/asap7.toml"
KEYS = ("name", "process", "vdd", "temp", "lib")
PROCESSES = ("tt", "ss", "ff")
KIT_COMPARISON = "kit comparison"
MISSION = "mission"
# the Liberty group whose kit header gives a process's own conditions
ROLE_GROUP = ("INVBUF", "R")
_NAME = re.compile(r"^(?P<process>[a-z]+)_(?P<vdd>\d+p\d+)v_(?P<temp>m?\d+)c$")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: tuple


def spelled(process, vdd, temp):
    """The name a corner's conditions spell: tt_0p70v_m40c."""
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"{temp:g}"
    degrees = f"m{degrees[1:]}" if degrees.startswith("-") else degrees
    return f"{process}_{volts}v_{degrees}c"


def _number(path, where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{path}: {where}: {key} = {value!r} is not a number")
    return float(value)


def _corner(path, index, table):
    where = f"corner {index + 1}"
    if not isinstance(table, dict):
        raise CornerError(f"{path}: {where} is not a table")
    if isinstance(table.get("name"), str):
        where = f"corner {table['name']}"
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise CornerError(f"{path}: {where}: unknown key {', '.join(unknown)} "
                          f"(known are {', '.join(KEYS)})")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise CornerError(f"{path}: {where}: missing key {', '.join(missing)}")
    name, process, lib = table["name"], table["process"], table["lib"]
    if not isinstance(name, str) or not name:
        raise CornerError(f"{path}: {where}: name = {name!r} is not a name")
    if process not in PROCESSES:
        raise CornerError(f"{path}: {where}: process = {process!r} is not one of {', '.join(PROCESSES)}")
    vdd = _number(path, where, "vdd", table["vdd"])
    temp = _number(path, where, "temp", table["temp"])
    if vdd <= 0:
        raise CornerError(f"{path}: {where}: vdd = {vdd} is not positive")
    if (not isinstance(lib, list) or not lib
            or not all(isinstance(item, str) and item for item in lib)):
        raise CornerError(f"{path}: {where}: lib = {lib!r} is not a list of paths")
    if not _NAME.match(name) or name != spelled(process, vdd, temp):
        raise CornerError(f"{path}: {where}: the name does not spell its conditions; "
                          f"{process} {vdd:g} V {temp:g} C is {spelled(process, vdd, temp)}")
    return Corner(name, process, vdd, temp, tuple(lib))


def load_corners(path=DEFAULT):
    path = Path(path)
    try:
        data = tomllib.loads(read_text(path, CornerError, "no such corner table"))
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {"corner"})
    if unknown:
        raise CornerError(f"{path}: unknown key {', '.join(unknown)}; the table holds [[corner]] only")
    tables = data.get("corner")
    if tables is not None and not isinstance(tables, list):
        raise CornerError(f"{path}: corner = {tables!r} is not a list of [[corner]] "
                          "tables")
    if not tables:
        raise CornerError(f"{path}: no [[corner]] table")
    corners, seen = [], set()
    for index, table in enumerate(tables):
        corner_ = _corner(path, index, table)
        if corner_.name in seen:
            raise CornerError(f"{path}: corner {corner_.name} is given twice")
        seen.add(corner_.name)
        corners.append(corner_)
    return corners


def corner(name, corners=None):
    corners = load_corners() if corners is None else corners
    for item in corners:
        if item.name == name:
            return item
    raise CornerError(f"unknown corner {name!r}: known are {', '.join(c.name for c in corners)}")


def role(corner_, kit):
    """'kit comparison' where the kit Liberty of the corner's process has
    this corner's voltage and temperature as its nominal conditions, else
    'mission'."""
    group, flavour = ROLE_GROUP
    header = liberty_header.read_header(kit.liberty(group, flavour, corner_.process))
    if (math.isclose(header.nom_voltage, corner_.vdd, rel_tol=0, abs_tol=1e-9)
            and math.isclose(header.nom_temperature, corner_.temp, rel_tol=0, abs_tol=1e-9)):
        return KIT_COMPARISON
    return MISSION
