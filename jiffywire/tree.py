import math
import re
from dataclasses import dataclass

import networkx as nx

from jiffywire.json_file import read_json
from jiffywire.moments import START_SECTIONS, LadderSizeError, check_ladder_size
from jiffywire.technology import NODES, technology

# bounds of every length and width, in um and in multiples of the node's
# Table 1 width; the README's tree table gives their reasons
LENGTH_UM = (0.1, 10_000.0)
WIDTH_FACTOR = (0.5, 20.0)

_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
_TREE_KEYS = {"name", "root", "technologies", "segments", "sinks"}
_SEGMENT_KEYS = {"name", "parent", "child", "length_um", "taps", "width_nm"}
_TAP_KEYS = {"node", "at_um"}


class TreeError(ValueError):
    pass


@dataclass(frozen=True)
class Segment:
    """A straight wire from parent to child; taps are named nodes along it."""

    name: str
    parent: str
    child: str
    length: float
    taps: tuple
    width: float | None

    def pieces(self):
        """(from, to, length) between consecutive nodes, root end first."""
        points = [(0.0, self.parent)] + [(at, node) for node, at in self.taps]
        points.append((self.length, self.child))
        return [(a[1], b[1], b[0] - a[0]) for a, b in zip(points, points[1:])]


@dataclass(frozen=True)
class Tree:
    name: str
    root: str
    technologies: tuple
    segments: tuple
    sinks: tuple
    graph: nx.DiGraph
    source: str = "<tree>"

    def nodes(self):
        """Every node but the root, parents before children."""
        return [n for n in nx.topological_sort(self.graph) if n != self.root]


def root_branches(tree):
    """One tree for each piece that leaves the root, holding that piece and
    everything below it, in the order of the root's pieces; a tree with one
    such piece is returned as it is. Each branch is named TREE_NODE after
    the first node of its piece."""
    firsts = list(tree.graph.successors(tree.root))
    if len(firsts) == 1:
        return [tree]
    branches = []
    for first in firsts:
        below = {first} | nx.descendants(tree.graph, first)
        segments = tuple(s for s in tree.segments if s.child in below)
        graph = tree.graph.subgraph({tree.root} | below).copy()
        sinks = tuple(s for s in tree.sinks if s in below)
        branches.append(Tree(f"{tree.name}_{first}", tree.root, tree.technologies, segments,
                             sinks, graph, tree.source))
    return branches


def _fail(source, record, message):
    raise TreeError(f"{source}: {record}: {message}")


def _number(source, record, data, key, low=None, high=None):
    if key not in data:
        _fail(source, record, f"missing field '{key}'")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(source, record, f"'{key}' must be a number, got {value!r}")
    if not math.isfinite(value):
        _fail(source, record, f"'{key}' must be finite, got {value!r}")
    if not value > 0:
        _fail(source, record, f"'{key}' must be positive, got {value!r}")
    if low is not None and not low <= value <= high:
        _fail(source, record, f"'{key}' = {value!r} lies outside {low:g} to {high:g}")
    return float(value)


def _name(source, record, data, key):
    if key not in data:
        _fail(source, record, f"missing field '{key}'")
    value = data[key]
    if not isinstance(value, str) or not _NAME.fullmatch(value):
        _fail(source, record, f"'{key}' must be a name of letters, digits and '_', got {value!r}")
    return value


def _unknown_keys(source, record, data, allowed):
    extra = sorted(set(data) - allowed)
    if extra:
        _fail(source, record, "unknown field " + ", ".join(repr(k) for k in extra))


def _segment(source, index, data):
    record = f"segment #{index + 1}"
    if not isinstance(data, dict):
        _fail(source, record, "must be an object")
    if isinstance(data.get("name"), str):
        record = f"segment {data['name']!r}"
    _unknown_keys(source, record, data, _SEGMENT_KEYS)

    name = _name(source, record, data, "name")
    parent = _name(source, record, data, "parent")
    child = _name(source, record, data, "child")
    length = _number(source, record, data, "length_um", *LENGTH_UM) * 1e-6
    width = _number(source, record, data, "width_nm") * 1e-9 if "width_nm" in data else None

    taps = []
    raw_taps = data.get("taps", [])
    if not isinstance(raw_taps, list):
        _fail(source, record, "'taps' must be a list")
    for tap_index, tap in enumerate(raw_taps):
        tap_record = f"{record} tap #{tap_index + 1}"
        if not isinstance(tap, dict):
            _fail(source, tap_record, "must be an object")
        _unknown_keys(source, tap_record, tap, _TAP_KEYS)
        node = _name(source, tap_record, tap, "node")
        at = _number(source, tap_record, tap, "at_um") * 1e-6
        if at >= length:
            _fail(source, tap_record, f"tap '{node}' at {at * 1e6:g} um is not inside "
                                      f"the {length * 1e6:g} um segment")
        taps.append((node, at))
    taps.sort(key=lambda tap: tap[1])
    for (first, at_first), (second, at_second) in zip(taps, taps[1:]):
        if at_second == at_first:
            _fail(source, record, f"taps '{first}' and '{second}' are at the same point")

    return Segment(name, parent, child, length, tuple(taps), width)


def parse_tree(data, source="<tree>"):
    if not isinstance(data, dict):
        _fail(source, "tree", "must be a JSON object")
    _unknown_keys(source, "tree", data, _TREE_KEYS)
    for key in ("name", "root", "technologies", "segments", "sinks"):
        if key not in data:
            _fail(source, "tree", f"missing field '{key}'")

    name = _name(source, "tree", data, "name")
    root = _name(source, "tree", data, "root")

    if not isinstance(data["technologies"], list) or not data["technologies"]:
        _fail(source, "tree", "'technologies' must be a non-empty list of nodes in nm")
    for node in data["technologies"]:
        if isinstance(node, bool) or not isinstance(node, int) or node not in NODES:
            _fail(source, "tree", f"unknown technology {node!r} in 'technologies': known nodes "
                                  "are " + ", ".join(str(n) for n in NODES) + ", written as "
                                  "whole numbers")
    technologies = tuple(data["technologies"])

    if not isinstance(data["segments"], list) or not data["segments"]:
        _fail(source, "tree", "'segments' must be a non-empty list")
    segments = [_segment(source, i, s) for i, s in enumerate(data["segments"])]
    for segment in segments:
        if segment.width is None:
            continue
        for node_nm in technologies:
            low, high = (factor * technology(node_nm).width for factor in WIDTH_FACTOR)
            if not low <= segment.width <= high:
                _fail(source, f"segment '{segment.name}'",
                      f"'width_nm' = {segment.width * 1e9:g} lies outside {low * 1e9:g} to "
                      f"{high * 1e9:g} nm, {WIDTH_FACTOR[0]:g} to {WIDTH_FACTOR[1]:g} times "
                      f"the {node_nm} nm wire's width")

    # one parent per node, and no name used twice
    owner = {root.lower(): "the root"}
    seen_segments = set()
    for segment in segments:
        if segment.name in seen_segments:
            _fail(source, f"segment '{segment.name}'", "segment name used twice")
        seen_segments.add(segment.name)
        for node in [node for node, _ in segment.taps] + [segment.child]:
            if node.lower() in owner:
                _fail(source, f"segment '{segment.name}'",
                      f"node '{node}' has two parents ({owner[node.lower()]} and "
                      f"segment '{segment.name}')")
            owner[node.lower()] = f"segment '{segment.name}'"

    for segment in segments:
        if segment.parent.lower() not in owner:
            _fail(source, f"segment '{segment.name}'", f"unknown parent node '{segment.parent}'")

    graph = nx.DiGraph()
    graph.add_node(root)
    for segment in segments:
        for start, end, length in segment.pieces():
            graph.add_edge(start, end, segment=segment.name, length=length,
                           segment_length=segment.length, width=segment.width)

    try:
        cycle = nx.find_cycle(graph, orientation="original")
    except nx.NetworkXNoCycle:
        cycle = None
    if cycle:
        names = sorted({graph.edges[u, v]["segment"] for u, v, _ in cycle})
        _fail(source, "segment " + ", ".join(f"'{n}'" for n in names), "segments form a cycle")
    unreached = set(graph) - {root} - nx.descendants(graph, root)
    if unreached:
        _fail(source, "tree", "nodes not reached from the root: " + ", ".join(sorted(unreached)))

    if not isinstance(data["sinks"], list) or not data["sinks"]:
        _fail(source, "tree", "'sinks' must be a non-empty list of node names")
    listed = set()
    for sink in data["sinks"]:
        if sink == root:
            _fail(source, f"sink {sink!r}", "is the root, the driving point, which can't be a sink")
        if not isinstance(sink, str) or sink not in graph:
            _fail(source, f"sink {sink!r}", "unknown node")
        if sink in listed:
            _fail(source, f"sink {sink!r}", "named twice in 'sinks', which would load it twice")
        listed.add(sink)

    tree = Tree(name, root, technologies, tuple(segments), tuple(data["sinks"]), graph, source)

    # the coarsest ladder of the moment pass must fit, so that a tree too
    # big for any run stops here rather than after a library is built
    try:
        check_ladder_size(tree, START_SECTIONS)
    except LadderSizeError as error:
        raise TreeError(str(error)) from None
    return tree


def load_tree(path):
    return parse_tree(read_json(path, TreeError), str(path))
