import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from jiffywire import statistics
from jiffywire.delay import tree_delays
from jiffywire.moments import tree_moments
from jiffywire.pending import node_rows, read_pending
from jiffywire.spice.decks import moment_deck, step_deck
from jiffywire.spice.runner import run_decks
from jiffywire.technology import technology
from jiffywire.tree import load_tree

BUNDLED_TREES = ("line", "short_line", "stubs", "balanced", "unbalanced")
SPICE_SECTIONS = 64
TIME_STEPS = 2000
DELAY_BOUND_PCT = 7.5
DELAY_FLOOR_PS = 2.0
WITHIN_PCT = 5.0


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
    delay_spice_coarse: float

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
        return 100.0 * (self.delay - self.delay_spice) / self.delay_spice

    @property
    def delay_error_ps(self):
        return (self.delay - self.delay_spice) * 1e12

    @property
    def floor_bound(self):
        """True where 7.5% of the ngspice delay is under 2 ps, so 2 ps bounds it."""
        return DELAY_BOUND_PCT / 100.0 * self.delay_spice * 1e12 < DELAY_FLOOR_PS

    @property
    def passes(self):
        if self.floor_bound:
            return abs(self.delay_error_ps) <= DELAY_FLOOR_PS
        return abs(self.delay_error_pct) <= DELAY_BOUND_PCT

    @property
    def spice_pair_pct(self):
        return 100.0 * abs(self.delay_spice_coarse - self.delay_spice) / self.delay_spice


def worst(results, figure):
    """(largest |figure|, its result); None for an empty list."""
    best = None
    for result in results:
        value = abs(getattr(result, figure))
        if best is None or value > best[0]:
            best = (value, result)
    return best


def bundled_paths(cases="tests/cases"):
    return [Path(cases) / f"{name}.json" for name in BUNDLED_TREES]


def bundled_trees(cases="tests/cases"):
    return [load_tree(path) for path in bundled_paths(cases)]


def model_results(trees, technologies=None):
    """(tree, technology, moments, delays) of every tree at each of its
    technology nodes, or only at those given."""
    for tree in trees:
        for node_nm in tree.technologies:
            if technologies is None or node_nm in technologies:
                tech = technology(node_nm)
                moments = tree_moments(tree, tech)
                yield tree, tech, moments, tree_delays(moments)


def simulate(trees, build, technologies=None):
    models = list(model_results(trees, technologies))
    decks = []
    for tree, tech, _, _ in models:
        decks += [step_deck(tree, tech, SPICE_SECTIONS, TIME_STEPS),
                  step_deck(tree, tech, 2 * SPICE_SECTIONS, 2 * TIME_STEPS),
                  moment_deck(tree, tech, 2 * SPICE_SECTIONS)]
    values, fresh = run_decks(decks, build)

    results = []
    for index, (tree, tech, moments, delays) in enumerate(models):
        coarse, fine, ac = values[3 * index:3 * index + 3]
        for node in tree.nodes():
            results.append(NodeResult(
                tree=tree.name, node_nm=tech.node_nm, node=node,
                m1=moments.m1[node], m2=moments.m2[node], inductive=moments.inductive[node],
                b2=delays[node].b2, zeta=delays[node].zeta, delay=delays[node].delay,
                m1_spice=ac["m1"][node], m2_spice=ac["m2"][node],
                delay_spice=fine["delay"][node], delay_spice_coarse=coarse["delay"][node]))
    return results, len(decks), fresh


_QUOTED_ERROR = re.compile(r"([+-]\d+\.\d+)%")
_QUOTED_DELAY = re.compile(r"ngspice step delay (\d+\.\d+) ps")


def _quoted(row, pattern, measured, tolerance, what, form=".3f"):
    """The figure a row quotes must be the measured one, to the rounding of
    its print and a little more for another machine's last digit."""
    found = pattern.search(row.reason)
    if not found:
        return [f"{row.key} quotes no {what}"]
    if abs(float(found.group(1)) - measured) > tolerance:
        return [f"{row.key} quotes {what} {found.group(1)}, measured {measured:{form}}"]
    return []


def listed_outside(results, listed, row_name, domain, quoted):
    """Problems of the rows that list the nodes outside a domain: a node
    outside with no row, a row that names no node or a node inside, and a
    row whose quoted figure is not the measured one."""
    by_key = {(r.tree, r.node_nm, r.node): r for r in results}
    problems = [f"{r.label} is outside {domain} but has no {row_name} row"
                for key, r in by_key.items() if not r.in_domain and key not in listed]
    for key, row in listed.items():
        if key not in by_key:
            problems.append(f"{row.key} names no node of the bench")
        elif by_key[key].in_domain:
            problems.append(f"{row.key} is listed outside {domain} but is inside it")
        else:
            problems += quoted(row, by_key[key])
    return problems


def pending_mismatches(results, rows, prefix="nodes"):
    """Every way in which signoff/pending and the measured nodes disagree,
    including a row whose quoted figure is no longer the measured one."""
    missed = node_rows(rows, prefix, "miss")
    by_key = {(r.tree, r.node_nm, r.node): r for r in results}

    def quoted_delay(row, result):
        measured = result.delay_spice * 1e12
        return _quoted(row, _QUOTED_DELAY, measured, max(2e-3, 1e-5 * measured),
                       "ngspice delay")

    problems = listed_outside(results, node_rows(rows, prefix, "domain"), f"{prefix}:domain",
                              "the domain", quoted_delay)
    for key, row in missed.items():
        if key not in by_key:
            problems.append(f"{row.key} names no node of the bench")
        elif not by_key[key].in_domain:
            problems.append(f"{row.key} is listed as a miss but is outside the domain")
        elif by_key[key].passes:
            problems.append(f"{row.key} is listed as a miss but now passes")
        else:
            problems += _quoted(row, _QUOTED_ERROR, by_key[key].delay_error_pct, 0.02, "error %",
                                "+.3f")
    return problems, set(missed)


_QUOTED_B2 = re.compile(r"b2 = m1\^2 - m2 = (\S+) s\^2")


def statistics_results(trees, technologies=None):
    """NodeStatistics of every node, model only, without the quadrature."""
    found = []
    for tree, tech, _, _ in model_results(trees, technologies):
        found += statistics.tree_statistics(tree, tech, quadrature=False)[0]
    return found


def statistics_rows(results, prefix="statistics"):
    lines = []
    for r in results:
        if r.in_domain:
            continue
        why = ("outside the two-pole domain too" if not r.in_nominal_domain else
               f"past sqrt(sum Kj^2) <= K0 / {statistics.DOMAIN_K:g}")
        lines.append(f"{prefix}:domain:{r.label}  outside the statistical domain, {why} "
                     f"(b2 = m1^2 - m2 = {r.b2:.3e} s^2, K0 = {r.k[0]:.3e} s^2, "
                     f"sqrt(sum Kj^2) = {r.k_norm:.3e} s^2), so no mean or sigma is given")
    return lines


def statistics_mismatches(results, rows, prefix="statistics"):
    """Every way in which the statistical domain rows of signoff/pending and
    the model disagree."""
    def quoted_b2(row, result):
        return _quoted(row, _QUOTED_B2, result.b2, 2e-3 * abs(result.b2), "b2", ".3e")

    return listed_outside(results, node_rows(rows, prefix, "domain"), f"{prefix}:domain",
                          "the statistical domain", quoted_b2)


def _ps(value):
    return "-" if value is None else f"{value * 1e12:.3f}"


STATUS_KEY = ("status: in (judged, within its bound), miss (judged, past its bound), "
              "left (a listed miss, left out of the models), out (b2 <= 0, no model delay)")


def node_table(results, left_out):
    header = (f"{'tree/node':<26} {'status':<7} {'model ps':>10} {'ngspice ps':>11} "
              f"{'err %':>7} {'err ps':>8} {'m1 err %':>9} {'m2 err %m1^2':>13} "
              f"{'zeta':>6} {'CL/b2':>7} {'n/2n %':>7}")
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
        lines.append(f"{r.label:<26} {status:<7} {_ps(r.delay):>10} {_ps(r.delay_spice):>11} "
                     f"{error_pct:>7} {error_ps:>8} {r.m1_error_pct:>9.4f} {r.m2_error_pct:>13.4f} "
                     f"{zeta:>6} {share:>7} {r.spice_pair_pct:>7.4f}")
    return lines


def suggested_rows(results, prefix="nodes"):
    lines = []
    for r in results:
        if not r.in_domain:
            lines.append(f"{prefix}:domain:{r.label}  outside the two-pole domain "
                         f"(b2 = m1^2 - m2 = {r.b2:.3e} s^2), so the model gives no delay; "
                         f"ngspice step delay {r.delay_spice * 1e12:.3f} ps")
        elif not r.passes:
            lines.append(f"{prefix}:miss:{r.label}  model {_ps(r.delay)} ps against "
                         f"ngspice {_ps(r.delay_spice)} ps, {r.delay_error_pct:+.2f}% "
                         f"({r.delay_error_ps:+.3f} ps), zeta {r.zeta:.3f}; left out")
    return lines


def figures(results, left_out, problems):
    judged = [r for r in results if r.in_domain and (r.tree, r.node_nm, r.node) not in left_out]
    percent_class = [r for r in judged if not r.floor_bound]
    floor_class = [r for r in judged if r.floor_bound]
    if not results or not percent_class:
        raise RuntimeError("the nominal bench judged no node in the domain")

    picked = {
        "m1_error_pct": worst(results, "m1_error_pct"),
        "m2_error_pct": worst(results, "m2_error_pct"),
        "delay_error_pct": worst(percent_class, "delay_error_pct"),
        "spice_pair_pct": worst(results, "spice_pair_pct"),
    }
    if floor_class:
        picked["delay_error_ps"] = worst(floor_class, "delay_error_ps")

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
        "pending_mismatches": len(problems),
    })
    return values, where


def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except OSError:
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def nominal(cases="tests/cases", build="build", pending="signoff/pending",
            out=sys.stdout, log=sys.stderr):
    trees = bundled_trees(cases)
    results, decks, fresh = simulate(trees, build)
    rows = read_pending(pending)
    problems, left_out = pending_mismatches(results, rows)
    spread = statistics_results(trees)
    problems += statistics_mismatches(spread, rows)
    values, where = figures(results, left_out, problems)

    report = [f"generated by jiffy-wire bench nominal at commit {commit()}",
              f"nominal bench: {len(results)} nodes, {decks} decks ({fresh} run, "
              f"{decks - fresh} from the cache), step runs at {SPICE_SECTIONS} and "
              f"{2 * SPICE_SECTIONS} pi sections per piece with {TIME_STEPS} and {2 * TIME_STEPS} "
              "steps of the window at the most, ngspice values from the finer run", ""]
    report += [STATUS_KEY, ""] + node_table(results, left_out)
    report += ["", "worst nodes:"] + [f"  {name}: {label}" for name, label in where.items()]
    report += ["", "pending list problems:"] + [f"  {p}" for p in problems or ["none"]]

    reports = Path(build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "nominal.txt").write_text("\n".join(report) + "\n")
    (reports / "nominal.pending").write_text(
        "\n".join(suggested_rows(results) + statistics_rows(spread)) + "\n")
    print("\n".join(report), file=log)

    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", file=out)
    return values
