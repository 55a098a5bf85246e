import math
import re
from dataclasses import dataclass

from jiffywire.json_file import read_json
from jiffywire.moments import build_ladder
from jiffywire.technology import technology
from jiffywire.tree import Tree, TreeError, parse_tree

NET_CLASSES = ("driver", "wire")

# relative distance within which a slew counts as on an index point
ON_POINT = 1e-9

_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
_KEYS = ("sink_cell", "slews_ps", "nets")
# the bench's list names each net's class and CI's subset; the rule's list
# names neither, since the rule finds the class at each corner
_NET_KEYS = {"bench": ("name", "driver", "class", "ci", "tree"),
             "rule": ("name", "driver", "tree")}


class DriverNetsError(ValueError):
    pass


@dataclass(frozen=True)
class DriverNet:
    name: str
    driver: str
    net_class: str
    ci: bool
    tree: Tree
    node_nm: int


@dataclass(frozen=True)
class DriverNets:
    path: str
    sink_cell: str
    slews_ps: tuple
    nets: tuple

    def drivers(self):
        """Driver cells in the order of their first net."""
        return list(dict.fromkeys(net.driver for net in self.nets))


def branches(tree):
    return any(tree.graph.out_degree(node) >= 2 for node in tree.graph)


def wire_capacitance_ff(net):
    # one section is enough, because the half-sections of any count add up
    # to the same total length of wire
    ladder = build_ladder(net.tree, technology(net.node_nm), 1)
    return float(sum(ladder.capacitance)) * 1e15


def _fail(path, record, message):
    raise DriverNetsError(f"{path}: {record}: {message}")


def _keys(path, record, data, known):
    extra = sorted(set(data) - set(known))
    if extra:
        _fail(path, record, "unknown key " + ", ".join(repr(key) for key in extra)
              + "; known are " + ", ".join(known))
    missing = [key for key in known if key not in data]
    if missing:
        _fail(path, record, "missing key " + ", ".join(repr(key) for key in missing))


def _cell(path, record, value, cells, role):
    if not isinstance(value, str) or not _NAME.fullmatch(value):
        _fail(path, record, f"'{role}' must be a cell name, got {value!r}")
    if cells is not None and value not in cells:
        _fail(path, record, f"unknown cell {value} as {role}; the configuration characterises "
                            + ", ".join(sorted(cells)))
    return value


def _slews(path, value):
    if not isinstance(value, list) or not value:
        _fail(path, "slews_ps", f"must be a non-empty list of slews in ps, got {value!r}")
    for index, slew in enumerate(value, 1):
        if isinstance(slew, bool) or not isinstance(slew, (int, float)):
            _fail(path, "slews_ps", f"slew #{index} must be a number in ps, got {slew!r}")
        if not math.isfinite(slew) or slew <= 0:
            _fail(path, "slews_ps", f"slew #{index} must be finite and positive, got {slew!r}")
    return tuple(float(slew) for slew in value)


def _net(path, index, data, cells, seen, role):
    record = f"net #{index}"
    if not isinstance(data, dict):
        _fail(path, record, "must be an object")
    if isinstance(data.get("name"), str) and _NAME.fullmatch(data["name"]):
        record = f"net {data['name']}"
    _keys(path, record, data, _NET_KEYS[role])

    name = data["name"]
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        _fail(path, record, f"'name' must be letters, digits and '_', starting with a letter, "
                            f"got {name!r}")
    if name in seen:
        _fail(path, record, f"name used twice, first by net #{seen[name]}")
    seen[name] = index

    driver = _cell(path, record, data["driver"], cells, "driver")
    net_class, ci = data.get("class"), data.get("ci", False)
    if role == "bench":
        if net_class not in NET_CLASSES:
            _fail(path, record, f"'class' must be \"driver\" or \"wire\", got {net_class!r}")
        if not isinstance(ci, bool):
            _fail(path, record, f"'ci' must be true or false, got {ci!r}")

    # the tree's own message, with the file and the net in front
    try:
        tree = parse_tree(data["tree"], f"{path}: {record}")
    except TreeError as error:
        raise DriverNetsError(str(error)) from None
    if tree.name != name:
        _fail(path, record, f"tree is named '{tree.name}', not after its net")
    if len(tree.technologies) != 1:
        _fail(path, record, "tree must list exactly one technology, got "
                            + ", ".join(f"{node} nm" for node in tree.technologies))

    return DriverNet(name, driver, net_class, ci, tree, tree.technologies[0])


def _coverage(path, nets):
    for cell in nets.drivers():
        chosen = [net for net in nets.nets if net.driver == cell and net.ci]
        for net_class in NET_CLASSES:
            names = [net.name for net in chosen if net.net_class == net_class]
            if len(names) != 1:
                _fail(path, f"cell {cell}", f"{len(names)} CI nets of class {net_class}"
                      + (f" ({', '.join(names)})" if names else "") + ", exactly one is needed")
        wire = next(net for net in chosen if net.net_class == "wire")
        if not branches(wire.tree):
            _fail(path, f"cell {cell}", f"CI wire net {wire.name} has no branch; the CI wire "
                                        "net must have a node with two or more children")


def load_driver_nets(path, cells=None, role="bench"):
    """The bench's list of driver nets, or with `role` "rule" the list
    that the read rule is set on."""
    if role not in _NET_KEYS:
        raise ValueError(f"unknown role {role!r}")
    path = str(path)
    data = read_json(path, DriverNetsError)
    if not isinstance(data, dict):
        raise DriverNetsError(f"{path}: the top level must be a JSON object")

    # top-level keys
    for key in sorted(set(data) - set(_KEYS)):
        _fail(path, f"key {key!r}", "unknown key; known are " + ", ".join(_KEYS))
    for key in _KEYS:
        if key not in data:
            _fail(path, f"key {key}", "missing")
    cells = set(cells) if cells is not None else None
    sink_cell = _cell(path, "key sink_cell", data["sink_cell"], cells, "sink_cell")
    slews = _slews(path, data["slews_ps"])
    if not isinstance(data["nets"], list) or not data["nets"]:
        _fail(path, "key nets", "must be a non-empty list of nets")

    seen = {}
    entries = tuple(_net(path, index, entry, cells, seen, role)
                    for index, entry in enumerate(data["nets"], 1))
    nets = DriverNets(path, sink_cell, slews, entries)
    if role == "bench":
        _coverage(path, nets)
    return nets


def _index(path, cell, corner, name, points):
    points = tuple(points)
    if len(points) < 2 or any(not b > a for a, b in zip(points, points[1:])):
        _fail(path, f"cell {cell}", f"{name} index at {corner} must hold two or more ascending "
                                    f"points, got {points!r}")
    return points


def _bounds(points, unit):
    return f"index {points[0]:g} to {points[-1]:g} {unit}"


def check_grid(nets, grids, pin_ff, corner):
    """Total load of every net in fF, after checking that every slew falls
    between index points of every driver's slew index, some slew in its
    last interval, and every load inside its load index."""
    path = nets.path
    if isinstance(pin_ff, bool) or not isinstance(pin_ff, (int, float)) or not (
            math.isfinite(pin_ff) and pin_ff >= 0):
        _fail(path, "key sink_cell", f"pin capacitance of {nets.sink_cell} at {corner} must be "
                                      f"a finite number of fF, not negative, got {pin_ff!r}")

    for cell in nets.drivers():
        if cell not in grids:
            _fail(path, f"cell {cell}", f"no Liberty grid at {corner}")
        slew_index = _index(path, cell, corner, "slew", grids[cell][0])

        # slews between index points only
        for slew in nets.slews_ps:
            for point in slew_index:
                if abs(slew - point) <= ON_POINT * max(abs(slew), abs(point)):
                    _fail(path, "slews_ps", f"{slew:g} ps lies on the point {point:g} ps of "
                                            f"{cell}'s slew {_bounds(slew_index, 'ps')} at "
                                            f"{corner}; the slews must be ones the Liberty "
                                            "never saw")
            if not slew_index[0] < slew < slew_index[-1]:
                _fail(path, "slews_ps", f"{slew:g} ps lies outside {cell}'s slew "
                                        f"{_bounds(slew_index, 'ps')} at {corner}")
        low, high = slew_index[-2:]
        if not any(low < slew < high for slew in nets.slews_ps):
            _fail(path, "slews_ps", "no slew of " + ", ".join(f"{s:g}" for s in nets.slews_ps)
                  + f" ps lies in the last interval {low:g} to {high:g} ps of {cell}'s slew "
                  f"{_bounds(slew_index, 'ps')} at {corner}")

    # total load inside the load index
    totals = {}
    for net in nets.nets:
        load_index = _index(path, net.driver, corner, "load", grids[net.driver][1])
        wire = wire_capacitance_ff(net)
        total = wire + pin_ff * len(net.tree.sinks)
        where = (f"total load {total:.6g} fF ({wire:.6g} fF wire, {len(net.tree.sinks)} pins "
                 f"of {pin_ff:g} fF)")
        if total > load_index[-1]:
            _fail(path, f"net {net.name}", f"{where} lies above {net.driver}'s load "
                                           f"{_bounds(load_index, 'fF')} at {corner}")
        if total < load_index[0]:
            _fail(path, f"net {net.name}", f"{where} lies below {net.driver}'s load "
                                           f"{_bounds(load_index, 'fF')} at {corner}, where "
                                           "OpenSTA would extrapolate too")
        totals[net.name] = total
    return totals
