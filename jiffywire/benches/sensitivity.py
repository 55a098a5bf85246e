import sys
import time
from dataclasses import dataclass

import numpy as np

from jiffywire import statistics
from jiffywire.benches import report
from jiffywire.benches.common import (DELAY_BOUND_PCT, DELAY_FLOOR_PS, SPICE_SECTIONS,
                                      TIME_STEPS, WITHIN_PCT, bundled_trees, error_pct, error_ps,
                                      floor_bound, node_delays, within_bound)
from jiffywire.benches.pending_rows import sensitivity_mismatches, sensitivity_rows
from jiffywire.pending import read_pending
from jiffywire.spice.decks import step_deck
from jiffywire.spice.runner import run_decks
from jiffywire.technology import technology

# each variable is moved to z = +1 and -1 in turn, the others held nominal
STEP_Z = 1.0
COEFFICIENTS = tuple(f"d{name}" for name in statistics.VARIABLES)


@dataclass(frozen=True)
class Coefficient:
    """One d0j at one node: the Galerkin figure, the nominal model's central
    difference and the ngspice one, each from the runs at z_j = +1 and -1."""

    tree: str
    node_nm: int
    node: str
    variable: str
    galerkin: float | None
    model_plus: float | None
    model_minus: float | None
    spice_plus: float
    spice_minus: float

    @property
    def label(self):
        return f"{self.tree}/{self.node_nm}nm/{self.node}"

    @property
    def name(self):
        return f"d{self.variable}"

    @property
    def in_domain(self):
        return self.galerkin is not None

    @property
    def spice(self):
        return 0.5 * (self.spice_plus - self.spice_minus) / STEP_Z

    @property
    def model(self):
        if self.model_plus is None or self.model_minus is None:
            return None
        return 0.5 * (self.model_plus - self.model_minus) / STEP_Z

    @property
    def error_pct(self):
        return error_pct(self.galerkin, self.spice)

    @property
    def error_ps(self):
        return error_ps(self.galerkin, self.spice)

    @property
    def floor_bound(self):
        return floor_bound(self.spice)

    @property
    def passes(self):
        return within_bound(self.galerkin, self.spice)

    def ratio(self, value):
        return None if value is None else value / self.spice


def moves(variation):
    """(z, relative change of W, T and H) of every deck of a tree: W, T and
    H in turn, each to +1 and then -1."""
    found = []
    for index in range(len(statistics.VARIABLES)):
        for step in (STEP_Z, -STEP_Z):
            z = [0.0, 0.0, 0.0]
            z[index] = step
            found.append((tuple(z), tuple(f / 3.0 * x for f, x in zip(variation.three_sigma, z))))
    return found


def simulate(trees, build, variation=statistics.Variation(), sections=SPICE_SECTIONS,
             time_steps=TIME_STEPS):
    models = [(tree, technology(node_nm)) for tree in trees for node_nm in tree.technologies]
    points = moves(variation)
    decks = [step_deck(tree, tech, sections, time_steps, shift)
             for tree, tech in models for _, shift in points]
    values, fresh = run_decks(decks, build)

    results = []
    for index, (tree, tech) in enumerate(models):
        spread, chain = statistics.tree_statistics(tree, tech, variation, quadrature=False)
        z = np.array([z for z, _ in points]).T
        model = statistics.model_delays(tree, tech, variation, z, chain.sections)
        first = index * len(points)
        runs = [node_delays(values[first + k], decks[first + k], tree)
                for k in range(len(points))]
        for row, node in enumerate(tree.nodes()):
            node_figures = spread[row]
            for j, name in enumerate(statistics.VARIABLES):
                plus, minus = 2 * j, 2 * j + 1
                model_plus, model_minus = model[row, plus], model[row, minus]
                results.append(Coefficient(
                    tree=tree.name, node_nm=tech.node_nm, node=node, variable=name,
                    galerkin=node_figures.d[j + 1] if node_figures.in_domain else None,
                    model_plus=float(model_plus) if np.isfinite(model_plus) else None,
                    model_minus=float(model_minus) if np.isfinite(model_minus) else None,
                    spice_plus=runs[plus][node], spice_minus=runs[minus][node]))
    return results, len(decks), fresh


STATUS_KEY = ("status: in (judged, within its bound), miss (judged, past its bound), "
              "left (a listed miss, left out of the models), out (outside the statistical "
              "domain, no figure)")


def _ratio(value):
    return "-" if value is None else f"{value:.3f}"


def coefficient_table(results, left_out):
    lines = [f"{'tree/node':<26} {'coef':<4} {'status':<6} {'Galerkin ps':>11} "
             f"{'model ps':>9} {'ngspice ps':>10} {'err %':>7} {'err ps':>8} "
             f"{'G/ngspice':>9} {'model/ngspice':>13} {'d+ ps':>10} {'d- ps':>10}"]
    for r in results:
        if not r.in_domain:
            status, error_pct, error_ps = "out", "-", "-"
        else:
            status = ("left" if (r.tree, r.node_nm, r.node, r.name) in left_out
                      else "in" if r.passes else "miss")
            error_pct, error_ps = f"{r.error_pct:+.2f}", f"{r.error_ps:+.3f}"
        lines.append(f"{r.label:<26} {r.name:<4} {status:<6} {report.ps(r.galerkin):>11} "
                     f"{report.ps(r.model):>9} {report.ps(r.spice):>10} {error_pct:>7} "
                     f"{error_ps:>8} {_ratio(r.ratio(r.galerkin)):>9} "
                     f"{_ratio(r.ratio(r.model)):>13} {report.ps(r.spice_plus):>10} "
                     f"{report.ps(r.spice_minus):>10}")
    return lines


def figures(results, left_out, problems):
    """The worst error of each coefficient in each class, and the counts.
    A class that no node reaches has no figure, so a row that bounds it fails."""
    values, where = {}, {}
    judged = [r for r in results
              if r.in_domain and (r.tree, r.node_nm, r.node, r.name) not in left_out]
    if not judged:
        raise RuntimeError("the sensitivity bench judged no node in the statistical domain")
    for name in COEFFICIENTS:
        mine = [r for r in judged if r.name == name]
        for figure, members in ((f"{name}_error_pct", [r for r in mine if not r.floor_bound]),
                                (f"{name}_error_ps", [r for r in mine if r.floor_bound])):
            picked = report.worst(members, figure[len(name) + 1:])
            if picked:
                values[figure], where[figure] = picked[0], picked[1].label
        values[f"{name}_nodes_percent_class"] = sum(not r.floor_bound for r in mine)
        values[f"{name}_nodes_floor_class"] = sum(r.floor_bound for r in mine)
        values[f"{name}_within_5pct"] = sum(abs(r.error_pct) <= WITHIN_PCT for r in mine)

    nodes = {(r.tree, r.node_nm, r.node): r.in_domain for r in results}
    values.update({
        "nodes": len(nodes),
        "nodes_in_domain": sum(nodes.values()),
        "nodes_out_of_domain": sum(not inside for inside in nodes.values()),
        "coefficients_judged": len(judged),
        "coefficients_within_5pct": sum(abs(r.error_pct) <= WITHIN_PCT for r in judged),
        "coefficients_left_out": len(left_out),
        "pending_mismatches": len(problems),
    })
    return values, where


def run(cases="tests/cases", build="build", pending="signoff/pending",
        out=sys.stdout, log=sys.stderr):
    started = time.monotonic()
    variation = statistics.Variation()
    trees = bundled_trees(cases)
    results, decks, fresh = simulate(trees, build, variation)
    problems, left_out = sensitivity_mismatches(results, read_pending(pending))
    values, where = figures(results, left_out, problems)

    three_sigma = ", ".join(f"{100 * f:g}%" for f in variation.three_sigma)
    outside = sorted({r.label for r in results if not r.in_domain})
    lines = [f"generated by jiffy-wire bench sensitivity at commit {report.commit()}",
             f"sensitivity bench: {values['nodes']} nodes, {decks} step decks ({fresh} run, "
             f"{decks - fresh} from the cache) at {SPICE_SECTIONS} pi sections per piece and "
             f"{TIME_STEPS} steps of the window at the most; W, T and H moved in turn to "
             f"z = +{STEP_Z:g} and -{STEP_Z:g} (3 sigma {three_sigma} of nominal, S held)",
             "reference: the ngspice central difference (d+ - d-) / 2; Galerkin: d0j of the "
             "chain under derivative forms; model: the nominal model's own central difference",
             f"bound: {DELAY_BOUND_PCT:g}% of the ngspice difference, or {DELAY_FLOOR_PS:g} ps "
             f"where that is under {DELAY_FLOOR_PS:g} ps", report.wall_time(started), "",
             STATUS_KEY, ""]
    lines += coefficient_table(results, left_out)
    lines += ["", f"{len(outside)} nodes outside the statistical domain, no figure given: "
              + (", ".join(outside) or "none")]
    lines += ["", "worst coefficients:"] + [f"  {name}: {label}" for name, label in where.items()]
    lines += ["", f"within {WITHIN_PCT:g}% of the ngspice difference, gating nothing: "
              + ", ".join(f"{name} {values[name + '_within_5pct']}" for name in COEFFICIENTS)
              + f" of {len([r for r in results if r.in_domain]) // len(COEFFICIENTS)} nodes"]
    lines += ["", "pending list problems:"] + [f"  {p}" for p in problems or ["none"]]

    report.write(build, "sensitivity", lines, sensitivity_rows(results), log)
    report.print_figures(values, out)
    return values
