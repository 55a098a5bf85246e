# Sweep of the statistical domain edge on the bundled trees. Every place
# where b2 = m1^2 - m2 changes sign along a segment is found, taps are placed
# at geometric distances from it, and at each tap the Galerkin d00 and sigma
# are compared with the non-intrusive projection of the model's own delay.
# The factor k of the domain test (statistics.DOMAIN_K) is set from it.
import copy
import sys
from pathlib import Path

import numpy as np

from jiffywire import galerkin
from jiffywire.benches.common import BUNDLED_TREES
from jiffywire.benches.report import commit
from jiffywire.json_file import read_json
from jiffywire.moments import tree_moments
from jiffywire.statistics import (DELAY_POINTS, DOMAIN_K, Variation, model_delay_projection,
                                  settled_form_moments)
from jiffywire.technology import technology
from jiffywire.tree import TreeError, parse_tree

# the Monte Carlo bounds on mean and sigma
MEAN_BOUND_PCT = 7.5
SIGMA_BOUND_PCT = 15.0

# finest rule first; nearer the edge the wider rules reach z where b2 <= 0
RULES = (DELAY_POINTS, 3, 2)
COARSE_UM = 1.0
LOCATE_UM = 0.001
OFFSETS_UM = 1e-4 * 1.05 ** np.arange(260)


def with_taps(data, segment_name, positions):
    data = copy.deepcopy(data)
    for segment in data["segments"]:
        if segment["name"] != segment_name:
            continue
        taps = segment.get("taps", [])
        taken = [t["at_um"] for t in taps]
        added = [{"node": f"sweep{i}", "at_um": float(x)} for i, x in enumerate(positions)
                 if 0 < x < segment["length_um"] and min((abs(x - t) for t in taken),
                                                         default=1) > 1e-9]
        segment["taps"] = sorted(taps + added, key=lambda t: t["at_um"])
    return parse_tree(data, data["name"]), {t["node"]: t["at_um"] for t in added}


def b2_along(data, segment, positions, tech):
    tree, where = with_taps(data, segment, positions)
    moments = tree_moments(tree, tech)
    return [(where[n], moments.b2(n)) for n in sorted(where, key=where.get)]


def crossings(data, tech):
    """(segment, position) of every sign change of b2, located to LOCATE_UM."""
    found = []
    for segment in data["segments"]:
        grid = np.arange(COARSE_UM, segment["length_um"], COARSE_UM)
        values = b2_along(data, segment["name"], grid, tech)
        for (x0, b0), (x1, b1) in zip(values, values[1:]):
            if (b0 > 0) != (b1 > 0):
                fine = b2_along(data, segment["name"], np.arange(x0, x1 + LOCATE_UM, LOCATE_UM),
                                tech)
                for (y0, c0), (y1, c1) in zip(fine, fine[1:]):
                    if (c0 > 0) != (c1 > 0):
                        found.append((segment["name"], 0.5 * (y0 + y1)))
    return found


def sweep(data, segment, centre, tech, variation):
    positions = np.concatenate([centre - OFFSETS_UM, centre + OFFSETS_UM])
    tree, where = with_taps(data, segment, positions)
    nominal = tree_moments(tree, tech)
    nodes, m1, m2, sections, _ = settled_form_moments(tree, tech, variation, "derivative",
                                                      nominal.sections)
    with np.errstate(all="ignore"):
        steps = galerkin.chain(m1, m2)
    references = {p: model_delay_projection(tree, tech, variation, sections, points=p)
                  for p in RULES}

    rows = []
    for i, node in enumerate(nodes):
        if node not in where or nominal.b2(node) <= 0:
            continue
        k_form, d = steps["K"][i], steps["d"][i]
        row = {"x": where[node], "b2": nominal.b2(node), "q": galerkin.domain_ratio(k_form),
               "d00": d[0], "sigma": galerkin.mean_and_sigma(d)[1], "rule": None, "spread": None}
        defined = [p for p in RULES if np.isfinite(references[p][i, 0])]
        if defined:
            ref = references[defined[0]][i]
            row["rule"] = defined[0]
            row["ref_d00"], row["ref_sigma"] = galerkin.mean_and_sigma(ref)
            if len(defined) > 1:
                other_d00, other_sigma = galerkin.mean_and_sigma(references[defined[1]][i])
                row["spread"] = max(abs(other_d00 / ref[0] - 1),
                                    abs(other_sigma / row["ref_sigma"] - 1))
        rows.append(row)
    return sorted(rows, key=lambda r: -r["q"])


def departures(row):
    """(mean %, sigma %) of the Galerkin figures from the reference, or None."""
    if row["rule"] is None or not np.isfinite(row["d00"]) or not np.isfinite(row["sigma"]):
        return None
    with np.errstate(over="ignore"):
        return (100.0 * (row["d00"] / row["ref_d00"] - 1.0),
                100.0 * (row["sigma"] / row["ref_sigma"] - 1.0))


def past_bound(row):
    found = departures(row)
    return found is None or abs(found[0]) > MEAN_BOUND_PCT or abs(found[1]) > SIGMA_BOUND_PCT


def _percent(value):
    return f"{value:>+8.2f}" if abs(value) < 1e4 else f"{'>1e4':>8}"


def edge(rows):
    """The smallest q of a tap past the bound (infinite if none), and the
    taps below it."""
    first_fail = min((r["q"] for r in rows if past_bound(r)), default=np.inf)
    return first_fail, [r for r in rows if r["q"] < first_fail]


def row_text(label, row):
    found = departures(row)
    tail = (f"{'-':>5} {'-':>10} {'-':>9} {'-':>8} {'-':>8}" if found is None else
            f"{row['rule']:>5} {row['ref_d00'] * 1e12:>10.3f} {row['ref_sigma'] * 1e12:>9.3f} "
            f"{_percent(found[0])} {_percent(found[1])}")
    d00 = f"{row['d00'] * 1e12:>10.3f}" if abs(row["d00"]) < 1e-6 else f"{'>1e6':>10}"
    sigma = f"{row['sigma'] * 1e12:>9.3f}" if abs(row["sigma"]) < 1e-6 else f"{'>1e6':>9}"
    return (f"{label:<30} {row['x']:>10.4f} {row['b2']:>10.3e} {row['q']:>7.3f} "
            f"{d00} {sigma} {tail} {'past' if past_bound(row) else 'within':>6}")


def main(out=Path("doc/reports/statistical_domain.txt"), cases=Path("tests/cases")):
    variation = Variation()
    header = (f"{'tree/tech/segment':<30} {'x um':>10} {'b2 s^2':>10} {'q':>7} "
              f"{'d00 ps':>10} {'sigma ps':>9} {'rule':>5} {'ref d00':>10} {'ref sig':>9} "
              f"{'mean %':>8} {'sigma %':>8} {'bound':>6}")
    lines = [f"generated by python3 -m jiffywire.domain_sweep at commit {commit()}",
             "",
             "q = sqrt(sum Kj^2) / K0 at taps placed 1e-4 to 30 um either side of every sign "
             "change of b2 on the bundled trees, derivative linear forms, 3 sigma of 30% on W, T "
             "and H. The reference is the non-intrusive projection of the model's own delay by "
             f"the finest of the {', '.join(map(str, RULES))}-point Gauss-Hermite rules whose "
             "every node has b2 > 0. A tap is past the bound where the Galerkin mean leaves the "
             f"reference by more than {MEAN_BOUND_PCT}% or its sigma by more than "
             f"{SIGMA_BOUND_PCT}% (the Monte Carlo bounds), or where no rule is defined.",
             ""]
    summary, failing_q, passing_q, spreads = [], [], [], []
    for name in BUNDLED_TREES:
        data = read_json(cases / f"{name}.json", TreeError)
        for node_nm in data["technologies"]:
            tech = technology(node_nm)
            for segment, centre in crossings(data, tech):
                label = f"{name}/{tech.name}/{segment}"
                rows = sweep(data, segment, centre, tech, variation)
                first_fail, within = edge(rows)
                failing_q.append((first_fail, label))
                passing_q += [r["q"] for r in within]
                spreads += [(r["spread"], label) for r in within if r["spread"] is not None]
                summary.append(f"{label:<30} b2 = 0 at {centre:.3f} um; {len(rows)} taps with "
                               f"b2 > 0; smallest q past the bound {first_fail:.3f}; largest q "
                               f"within it below that {max((r['q'] for r in within), default=0):.3f}")
                shown = [r for r in rows if 0.2 <= r["q"] <= 1.2][::3]
                at_edge = [r for r in rows if r["q"] == first_fail]
                lines += [header] + [row_text(label, r) for r in sorted(
                    {id(r): r for r in shown + at_edge}.values(), key=lambda r: -r["q"])] + [""]

    if not failing_q:
        raise RuntimeError("the sweep found no sign change of b2 on the bundled trees")
    worst_q, worst_label = min(failing_q)
    if not np.isfinite(worst_q):
        raise RuntimeError("no tap of the sweep is past the bound, so it did not find the edge")
    worst_spread = max(spreads) if spreads else (0.0, "-")
    lines += ["crossings:"] + [f"  {s}" for s in summary] + [""]
    lines += [f"smallest q past the bound: {worst_q:.3f} ({worst_label}), so 1/q = "
              f"{1.0 / worst_q:.3f}",
              f"k in use (jiffywire/statistics.py DOMAIN_K): {DOMAIN_K}, so the domain ends at "
              f"q = {1.0 / DOMAIN_K:.3f}",
              f"largest difference between the two finest defined rules at taps within the "
              f"bound: {100 * worst_spread[0]:.2f}% ({worst_spread[1]})"]
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if DOMAIN_K * worst_q <= 1.0:
        print(f"DOMAIN_K = {DOMAIN_K} admits q up to {1 / DOMAIN_K:.3f}, past the smallest "
              f"failing q {worst_q:.3f}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
