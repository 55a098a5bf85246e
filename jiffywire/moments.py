from dataclasses import dataclass

import networkx as nx

from jiffywire.parasitics import per_unit_length
from jiffywire.technology import with_width


class ConvergenceError(RuntimeError):
    pass


@dataclass
class Ladder:
    """Pi-section discretisation; entry 0 is the driving point and every
    other entry is fed from parent[j] through r[j] and l[j]."""

    parent: list
    resistance: list
    inductance: list
    capacitance: list
    tree_index: dict


@dataclass(frozen=True)
class TreeMoments:
    m1: dict
    m2: dict
    inductive: dict
    admittance: tuple
    sections: int

    def b2(self, node):
        return self.m1[node] ** 2 - self.m2[node]


def build_ladder(tree, tech, sections):
    """Every piece of wire between two tree nodes is cut into `sections`
    equal symmetric pi sections, so doubling it halves every section."""
    parent, resistance, inductance, capacitance = [0], [0.0], [0.0], [0.0]
    tree_index = {tree.root: 0}

    for start, end in _edges_from_root(tree):
        edge = tree.graph.edges[start, end]
        geometry = tech if edge["width"] is None else with_width(tech, edge["width"])
        wire = per_unit_length(geometry, edge["segment_length"])
        step = edge["length"] / sections

        here = tree_index[start]
        for _ in range(sections):
            capacitance[here] += 0.5 * wire.capacitance * step
            parent.append(here)
            resistance.append(wire.resistance * step)
            inductance.append(wire.inductance * step)
            capacitance.append(0.5 * wire.capacitance * step)
            here = len(parent) - 1
        tree_index[end] = here

    return Ladder(parent, resistance, inductance, capacitance, tree_index)


def _edges_from_root(tree):
    return list(nx.bfs_edges(tree.graph, tree.root))


def ladder_moments(ladder):
    """m1 and m2 of the voltage transfer at every ladder node, the sum of
    C_k L_ik in m2, and the driving-point admittance moments y1, y2, y3,
    in two passes each."""
    parent = ladder.parent
    r, l, c = ladder.resistance, ladder.inductance, ladder.capacitance
    size = len(parent)

    downstream = list(c)
    for j in range(size - 1, 0, -1):
        downstream[parent[j]] += downstream[j]
    m1 = [0.0] * size
    for j in range(1, size):
        m1[j] = m1[parent[j]] - r[j] * downstream[j]

    weighted = [c[j] * -m1[j] for j in range(size)]
    for j in range(size - 1, 0, -1):
        weighted[parent[j]] += weighted[j]
    m2 = [0.0] * size
    inductive = [0.0] * size
    for j in range(1, size):
        inductive[j] = inductive[parent[j]] + l[j] * downstream[j]
        m2[j] = m2[parent[j]] + r[j] * weighted[j] - l[j] * downstream[j]

    y1 = downstream[0]
    y2 = sum(cj * m1j for cj, m1j in zip(c, m1))
    y3 = sum(cj * m2j for cj, m2j in zip(c, m2))
    return m1, m2, inductive, (y1, y2, y3)


def tree_moments(tree, tech, start_sections=8, max_sections=1 << 16, tolerance=1e-4):
    """Doubles the sections per piece until m1 moves less than
    `tolerance` of m1 and b2 = m1^2 - m2 less than `tolerance` of m1^2
    at every tree node."""
    nodes = tree.nodes()
    sections = start_sections
    previous = None
    while sections <= max_sections:
        ladder = build_ladder(tree, tech, sections)
        m1, m2, inductive, admittance = ladder_moments(ladder)
        current = TreeMoments(
            m1={n: m1[ladder.tree_index[n]] for n in nodes},
            m2={n: m2[ladder.tree_index[n]] for n in nodes},
            inductive={n: inductive[ladder.tree_index[n]] for n in nodes},
            admittance=admittance,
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
