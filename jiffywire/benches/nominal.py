import sys
import time
from dataclasses import dataclass

from jiffywire.benches import report
from jiffywire.benches.common import (DELAY_BOUND_PCT, DELAY_FLOOR_PS, SPICE_SECTIONS,
                                      NOMINAL_STUB_LADDER, TIME_STEPS, WITHIN_PCT, bundled_trees,
                                      error_pct, error_ps, floor_bound, model_results,
                                      within_bound)
from jiffywire.benches.pending_rows import (pending_mismatches, statistics_mismatches,
                                            statistics_results, statistics_rows)
from jiffywire.pending import read_pending
from jiffywire.spice.decks import moment_deck
from jiffywire.spice.reference import Ladder, Reference
from jiffywire.spice.runner import run_decks

# the step reference of each tree, settled against the ladder of twice the
# sections and steps, which may move a judged node by a tenth of its bound
LADDERS = {"stubs": NOMINAL_STUB_LADDER}
DEFAULT_LADDER = Ladder(SPICE_SECTIONS, TIME_STEPS)
SETTLE_SHARE = 0.1


def ladder(tree, ladders=None):
    ladders = LADDERS if ladders is None else ladders
    return ladders.get(tree.name, DEFAULT_LADDER)


@dataclass
class NodeResult:
    tree: str
    node_nm: int
    node: str
    m1: float
    m2: float
    inductive: float
    b2: float
    zeta: float | None
    delay: float | None
    m1_spice: float
    m2_spice: float
    delay_spice: float
    delay_spice_finer: float

    @property
    def label(self):
        return f"{self.tree}/{self.node_nm}nm/{self.node}"

    @property
    def in_domain(self):
        return self.delay is not None

    @property
    def m1_error_pct(self):
        return 100.0 * abs(self.m1 - self.m1_spice) / abs(self.m1_spice)

    @property
    def m2_error_pct(self):
        """m2 error on the scale of m1^2, because m2 crosses zero on inductive lines."""
        return 100.0 * abs(self.m2 - self.m2_spice) / self.m1_spice ** 2

    @property
    def delay_error_pct(self):
        return error_pct(self.delay, self.delay_spice)

    @property
    def delay_error_ps(self):
        return error_ps(self.delay, self.delay_spice)

    @property
    def floor_bound(self):
        return floor_bound(self.delay_spice)

    @property
    def passes(self):
        return within_bound(self.delay, self.delay_spice)

    @property
    def reference_move_pct(self):
        """The move of the ngspice delay from the bench's ladder to the finer one."""
        return 100.0 * abs(self.delay_spice_finer - self.delay_spice) / self.delay_spice_finer

    @property
    def settle_share(self):
        """That move as a share of the node's bound: 7.5% of the finer delay,
        or 2 ps where that is less."""
        move = abs(self.delay_spice_finer - self.delay_spice)
        if floor_bound(self.delay_spice_finer):
            return move * 1e12 / DELAY_FLOOR_PS
        return move / (DELAY_BOUND_PCT / 100.0 * abs(self.delay_spice_finer))


def simulate(trees, build, technologies=None, ladders=None):
    models = list(model_results(trees, technologies))
    references = [(Reference(tree, tech, ladder(tree, ladders)),
                   Reference(tree, tech, ladder(tree, ladders).finer()))
                  for tree, tech, _, _ in models]
    decks = []
    for (reference, finer), (tree, tech, _, _) in zip(references, models):
        decks += reference.decks + finer.decks + [moment_deck(tree, tech, 2 * SPICE_SECTIONS)]
    values, fresh = run_decks(decks, build)

    results, first = [], 0
    for (reference, finer), (tree, tech, moments, delays) in zip(references, models):
        count, finer_count = len(reference.decks), len(finer.decks)
        step = reference.delays(values[first:first + count])
        fine = finer.delays(values[first + count:first + count + finer_count])
        ac = values[first + count + finer_count]
        first += count + finer_count + 1
        for node in tree.nodes():
            results.append(NodeResult(
                tree=tree.name, node_nm=tech.node_nm, node=node,
                m1=moments.m1[node], m2=moments.m2[node], inductive=moments.inductive[node],
                b2=delays[node].b2, zeta=delays[node].zeta, delay=delays[node].delay,
                m1_spice=ac["m1"][node], m2_spice=ac["m2"][node],
                delay_spice=step[node], delay_spice_finer=fine[node]))
    return results, len(decks), fresh


STATUS_KEY = ("status: in (judged, within its bound), miss (judged, past its bound), "
              "left (a listed miss or unsettled reference, left out of the models), "
              "out (b2 <= 0, no model delay)")


def node_table(results, left_out):
    header = (f"{'tree/node':<26} {'status':<7} {'model ps':>10} {'ngspice ps':>11} "
              f"{'err %':>7} {'err ps':>8} {'m1 err %':>9} {'m2 err %m1^2':>13} "
              f"{'zeta':>6} {'CL/b2':>7} {'finer %':>7}")
    lines = [header]
    for r in results:
        key = (r.tree, r.node_nm, r.node)
        if not r.in_domain:
            status = "out"
        else:
            status = "left" if key in left_out else ("in" if r.passes else "miss")
        error_pct = f"{r.delay_error_pct:+.2f}" if r.in_domain else "-"
        error_ps = f"{r.delay_error_ps:+.3f}" if r.in_domain else "-"
        zeta = f"{r.zeta:.3f}" if r.zeta is not None else "-"
        share = f"{r.inductive / r.b2:.3f}" if r.b2 > 0 else "-"
        lines.append(f"{r.label:<26} {status:<7} {report.ps(r.delay):>10} {report.ps(r.delay_spice):>11} "
                     f"{error_pct:>7} {error_ps:>8} {r.m1_error_pct:>9.4f} {r.m2_error_pct:>13.4f} "
                     f"{zeta:>6} {share:>7} {r.reference_move_pct:>7.4f}")
    return lines


def suggested_rows(results, prefix="nodes"):
    lines = []
    for r in results:
        if not r.in_domain:
            lines.append(f"{prefix}:domain:{r.label}  outside the two-pole domain "
                         f"(b2 = m1^2 - m2 = {r.b2:.3e} s^2), so the model gives no delay; "
                         f"ngspice step delay {r.delay_spice * 1e12:.3f} ps")
        elif not r.passes:
            lines.append(f"{prefix}:miss:{r.label}  model {report.ps(r.delay)} ps against "
                         f"ngspice {report.ps(r.delay_spice)} ps, {r.delay_error_pct:+.2f}% "
                         f"({r.delay_error_ps:+.3f} ps), zeta {r.zeta:.3f}; left out")
        elif r.settle_share > SETTLE_SHARE:
            lines.append(f"{prefix}:unsettled:{r.label}  the ngspice step delay moves from "
                         f"{report.ps(r.delay_spice)} ps on the bench's ladder to "
                         f"{report.ps(r.delay_spice_finer)} ps on the finer one, "
                         f"{r.settle_share:.3f} of its bound; the reference does not settle "
                         "here, so the node is not judged and is left out")
    return lines


def figures(results, left_out, problems):
    judged = [r for r in results if r.in_domain and (r.tree, r.node_nm, r.node) not in left_out]
    percent_class = [r for r in judged if not r.floor_bound]
    floor_class = [r for r in judged if r.floor_bound]
    if not results or not percent_class:
        raise RuntimeError("the nominal bench judged no node in the domain")

    picked = {
        "m1_error_pct": report.worst(results, "m1_error_pct"),
        "m2_error_pct": report.worst(results, "m2_error_pct"),
        "delay_error_pct": report.worst(percent_class, "delay_error_pct"),
        "reference_move_pct": report.worst(results, "reference_move_pct"),
        "reference_settle_share": report.worst(judged, "settle_share"),
    }
    if floor_class:
        picked["delay_error_ps"] = report.worst(floor_class, "delay_error_ps")

    values = {name: value for name, (value, _) in picked.items()}
    where = {name: result.label for name, (_, result) in picked.items()}
    values.update({
        "nodes": len(results),
        "nodes_in_domain": sum(r.in_domain for r in results),
        "nodes_out_of_domain": sum(not r.in_domain for r in results),
        "nodes_within_5pct": sum(r.in_domain and abs(r.delay_error_pct) <= WITHIN_PCT
                                 for r in results),
        "nodes_floor_bound": len(floor_class),
        "nodes_left_out": len(left_out),
        "reference_unsettled": sum(r.settle_share > SETTLE_SHARE for r in judged),
        "pending_mismatches": len(problems),
    })
    return values, where


def run(cases="tests/cases", build="build", pending="signoff/pending",
        out=sys.stdout, log=sys.stderr):
    started = time.monotonic()
    trees = bundled_trees(cases)
    results, decks, fresh = simulate(trees, build)
    rows = read_pending(pending)
    problems, left_out = pending_mismatches(results, rows, settle_limit=SETTLE_SHARE)
    spread = statistics_results(trees)
    problems += statistics_mismatches(spread, rows)
    values, where = figures(results, left_out, problems)

    lines = [f"generated by jiffy-wire bench nominal at commit {report.commit()}",
             f"nominal bench: {len(results)} nodes, {decks} decks ({fresh} run, "
             f"{decks - fresh} from the cache); step references (pi sections per piece, steps "
             "of the window at the most, each branch of the root in a deck of its own window): "
             + ", ".join(f"{tree.name} {ladder(tree).describe()}" for tree in trees)
             + f"; each settled against the ladder of twice the sections and steps, which may "
             f"move a judged node by {SETTLE_SHARE:g} of its bound (finer %); AC moments at "
             f"{2 * SPICE_SECTIONS} sections",
             report.wall_time(started), ""]
    lines += [STATUS_KEY, ""] + node_table(results, left_out)
    lines += ["", "worst nodes:"] + [f"  {name}: {label}" for name, label in where.items()]
    lines += ["", "pending list problems:"] + [f"  {p}" for p in problems or ["none"]]

    report.write(build, "nominal", lines, suggested_rows(results) + statistics_rows(spread), log)
    report.print_figures(values, out)
    return values
