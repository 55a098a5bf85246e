import re

from jiffywire import statistics
from jiffywire.benches.common import model_results
from jiffywire.pending import node_rows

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


def listed_misses(results, listed, domain, figure):
    """Problems of the rows that list misses left out of the models: a row
    that names no result, one outside the domain or one that now passes,
    and a quoted error that is not the measured one."""
    problems = []
    for key, row in listed.items():
        result = results.get(key)
        if result is None:
            problems.append(f"{row.key} names no node of the bench")
        elif not result.in_domain:
            problems.append(f"{row.key} is listed as a miss but is outside {domain}")
        elif result.passes:
            problems.append(f"{row.key} is listed as a miss but now passes")
        else:
            problems += _quoted(row, _QUOTED_ERROR, getattr(result, figure), 0.02, "error %",
                                "+.3f")
    return problems


_QUOTED_SHARE = re.compile(r"(\d+\.\d+) of its bound")


def listed_unsettled(shares, listed, limit):
    """Problems of the rows that list figures whose ngspice reference does
    not settle: a row that names no judged figure, one whose figure settles
    within `limit` of its bound, and a quoted share that is not the measured
    one. `shares` maps each judged figure's key to its settle share."""
    problems = []
    for key, row in listed.items():
        share = shares.get(key)
        if share is None:
            problems.append(f"{row.key} names no judged figure of the bench")
        elif share <= limit:
            problems.append(f"{row.key} is listed as unsettled but settles ({share:.3f} of its "
                            "bound)")
        else:
            problems += _quoted(row, _QUOTED_SHARE, share, 0.002, "share", ".3f")
    return problems


def pending_mismatches(results, rows, prefix="nodes", settle_limit=None):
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
    problems += listed_misses(by_key, missed, "the domain", "delay_error_pct")
    left_out = set(missed)
    if settle_limit is not None:
        unsettled = node_rows(rows, prefix, "unsettled")
        shares = {key: r.settle_share for key, r in by_key.items()
                  if r.in_domain and key not in missed}
        problems += listed_unsettled(shares, unsettled, settle_limit)
        left_out |= set(unsettled)
    return problems, left_out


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


def sensitivity_rows(results, prefix="sensitivity"):
    return [f"{prefix}:miss-{r.name}:{r.label}  Galerkin {r.name} {r.galerkin * 1e12:.3f} ps "
            f"against the ngspice difference {r.spice * 1e12:.3f} ps, {r.error_pct:+.2f}% "
            f"({r.error_ps:+.3f} ps); left out"
            for r in results if r.in_domain and not r.passes]


def sensitivity_mismatches(results, rows, prefix="sensitivity"):
    """Every way in which the sensitivity miss rows of signoff/pending and
    the measured coefficients disagree, and the (tree, nm, node, dX) left out."""
    return named_mismatches(results, rows, prefix,
                            [f"d{variable}" for variable in statistics.VARIABLES])


def unsettled_rows(settled, limit, prefix="montecarlo"):
    return [f"{prefix}:unsettled-{s.name}:{s.label}  the sample {s.name} of the first draws "
            f"moves from {s.bench * 1e12:.4f} ps on the bench's ladder to {s.finer * 1e12:.4f} ps "
            f"on the finer one, {s.share:.3f} of its bound; the reference does not settle here "
            "within the bench's budget, so the figure is not judged and is left out"
            for s in settled if s.share > limit]


def montecarlo_rows(figures, prefix="montecarlo"):
    return [f"{prefix}:miss-{f.name}:{f.label}  {f.error_pct:+.2f}%, model {f.name} "
            f"{f.model * 1e12:.3f} ps against the sample {f.name} {f.sample * 1e12:.3f} ps "
            f"(bootstrap 95% interval {f.interval[0] * 1e12:.3f} to {f.interval[1] * 1e12:.3f} ps); "
            "left out"
            for f in figures if f.in_domain and not f.passes]


def named_mismatches(results, rows, prefix, names, kinds=("miss",)):
    """Rows PREFIX:miss-NAME:TREE/NNnm/NODE against results keyed by
    (tree, nm, node, name): the problems and the keys listed. Rows of the
    other `kinds` are left to their own checks."""
    by_key = {(r.tree, r.node_nm, r.node, r.name): r for r in results}
    known = {f"{prefix}:{kind}-{name}" for kind in kinds for name in names}
    problems = [f"{row.key} is no {prefix} miss row" for row in rows
                if row.key.startswith(f"{prefix}:") and row.key.rsplit(":", 1)[0] not in known]
    listed = {(*key, name): row for name in names
              for key, row in node_rows(rows, prefix, f"miss-{name}").items()}
    problems += listed_misses(by_key, listed, "the statistical domain", "error_pct")
    return problems, set(listed)
