from dataclasses import dataclass

import networkx as nx
import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve_triangular

from jiffywire.parasitics import per_unit_length
from jiffywire.technology import with_width


# sections of a whole ladder, whatever the tree; past it no moment pass
# runs and no deck is written, which bounds ngspice's memory and time
MAX_LADDER_SECTIONS = 1 << 15
# sections per piece of the moment pass's first ladder
START_SECTIONS = 8


class ConvergenceError(RuntimeError):
    pass


class LadderSizeError(ConvergenceError):
    pass


def check_ladder_size(tree, sections):
    pieces = tree.graph.number_of_edges()
    if pieces * sections > MAX_LADDER_SECTIONS:
        raise LadderSizeError(
            f"{tree.source}: tree '{tree.name}': {sections} sections per piece on {pieces} "
            f"pieces make {pieces * sections}, past the ladder limit of {MAX_LADDER_SECTIONS} "
            "sections")


@dataclass
class Ladder:
    """Pi-section discretisation; entry 0 is the driving point and every
    other entry is fed from parent[j] through r[j] and l[j]. Values are
    numbers, or rows of numbers that the moment passes carry side by side."""

    parent: list
    resistance: list
    inductance: list
    capacitance: list
    tree_index: dict


@dataclass(frozen=True)
class LadderShape:
    """Where the sections of every piece lie. `series` gives each section's
    length within its piece and `shunt` the half-section lengths that meet
    at each ladder node, so per-unit-length values of the pieces become a
    ladder by two products."""

    parent: np.ndarray
    series: sparse.csr_matrix
    shunt: sparse.csr_matrix
    tree_index: dict
    pieces: list

    def ladder(self, resistance, inductance, capacitance):
        return Ladder(self.parent, self.series @ np.asarray(resistance, float),
                      self.series @ np.asarray(inductance, float),
                      self.shunt @ np.asarray(capacitance, float), self.tree_index)


@dataclass(frozen=True)
class TreeMoments:
    m1: dict
    m2: dict
    inductive: dict
    admittance: tuple
    sections: int

    def b2(self, node):
        return self.m1[node] ** 2 - self.m2[node]


def ladder_shape(tree, tech, sections):
    """Every piece of wire between two tree nodes is cut into `sections`
    equal symmetric pi sections, so doubling it halves every section.
    Pieces are (geometry, segment length) in the order of their columns."""
    check_ladder_size(tree, sections)
    edges = list(nx.bfs_edges(tree.graph, tree.root))
    size = 1 + len(edges) * sections
    parent = np.zeros(size, dtype=np.int64)
    rows, columns, lengths = [], [], []
    tree_index = {tree.root: 0}
    pieces = []

    for column, (start, end) in enumerate(edges):
        edge = tree.graph.edges[start, end]
        pieces.append((tech if edge["width"] is None else with_width(tech, edge["width"]),
                       edge["segment_length"]))
        first = 1 + column * sections
        chain = np.arange(first, first + sections)
        parent[first] = tree_index[start]
        parent[first + 1:first + sections] = chain[:-1]
        rows.append(chain)
        columns.append(np.full(sections, column))
        lengths.append(np.full(sections, edge["length"] / sections))
        tree_index[end] = first + sections - 1

    rows, columns, lengths = np.concatenate(rows), np.concatenate(columns), np.concatenate(lengths)
    shape = (size, len(edges))
    series = sparse.csr_matrix((lengths, (rows, columns)), shape=shape)
    shunt = sparse.csr_matrix((np.concatenate([0.5 * lengths, 0.5 * lengths]),
                               (np.concatenate([parent[rows], rows]),
                                np.concatenate([columns, columns]))), shape=shape)
    return LadderShape(parent, series, shunt, tree_index, pieces)


def build_ladder(tree, tech, sections, loads=None):
    """`loads` maps tree nodes to a capacitance (F) placed at the node, as
    the input pin of a cell at a sink."""
    shape = ladder_shape(tree, tech, sections)
    wires = [per_unit_length(geometry, length) for geometry, length in shape.pieces]
    ladder = shape.ladder([w.resistance for w in wires], [w.inductance for w in wires],
                          [w.capacitance for w in wires])
    for node, capacitance in (loads or {}).items():
        ladder.capacitance[shape.tree_index[node]] += capacitance
    return ladder


class TreeSums:
    """Sum over the subtree below each ladder node, and sum along the path
    from the root to it, each one sparse triangular solve, so linear in
    the number of sections."""

    def __init__(self, parent):
        parent = np.asarray(parent)
        size = len(parent)
        children = np.arange(1, size)
        links = sparse.csr_matrix((np.ones(size - 1), (parent[1:], children)), shape=(size, size))
        identity = sparse.identity(size, format="csr")
        self._below = (identity - links).tocsr()
        self._above = (identity - links.T).tocsr()

    def subtree(self, values):
        return spsolve_triangular(self._below, values, lower=False, unit_diagonal=True)

    def path(self, values):
        return spsolve_triangular(self._above, values, lower=True, unit_diagonal=True)


def ladder_moments(ladder, product=np.multiply):
    """m1 and m2 of the voltage transfer at every ladder node, the sum of
    C_k L_ik in m2, and the driving-point admittance moments y1, y2, y3,
    in two passes each. `product` multiplies two values, elementwise for
    numbers or as a Galerkin product for linear forms."""
    r = np.asarray(ladder.resistance, float)
    l = np.asarray(ladder.inductance, float)
    c = np.asarray(ladder.capacitance, float)
    sums = TreeSums(ladder.parent)

    downstream = sums.subtree(c)
    m1 = -sums.path(product(r, downstream))
    weighted = sums.subtree(product(c, -m1))
    inductive = sums.path(product(l, downstream))
    m2 = sums.path(product(r, weighted)) - inductive

    y1 = downstream[0]
    y2 = product(c, m1).sum(axis=0)
    y3 = product(c, m2).sum(axis=0)
    return m1, m2, inductive, (y1, y2, y3)


def tree_moments(tree, tech, start_sections=START_SECTIONS, max_sections=1 << 16, tolerance=1e-4,
                 loads=None):
    """Doubles the sections per piece until m1 moves less than
    `tolerance` of m1 and b2 = m1^2 - m2 less than `tolerance` of m1^2
    at every tree node. `loads` as for build_ladder."""
    nodes = tree.nodes()
    sections = start_sections
    previous = None
    while sections <= max_sections:
        ladder = build_ladder(tree, tech, sections, loads)
        m1, m2, inductive, admittance = ladder_moments(ladder)
        current = TreeMoments(
            m1={n: float(m1[ladder.tree_index[n]]) for n in nodes},
            m2={n: float(m2[ladder.tree_index[n]]) for n in nodes},
            inductive={n: float(inductive[ladder.tree_index[n]]) for n in nodes},
            admittance=tuple(float(y) for y in admittance),
            sections=sections,
        )
        if previous is not None and _settled(previous, current, nodes, tolerance):
            return current
        previous = current
        sections *= 2
    raise ConvergenceError(
        f"tree '{tree.name}' at {tech.name}: moments still moving at {max_sections} "
        f"sections per piece")


def _settled(previous, current, nodes, tolerance):
    for node in nodes:
        m1 = current.m1[node]
        if abs(m1 - previous.m1[node]) >= tolerance * abs(m1):
            return False
        if abs(current.b2(node) - previous.b2(node)) >= tolerance * m1 * m1:
            return False
    return True
