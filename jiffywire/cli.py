import argparse
import sys
from dataclasses import replace
from pathlib import Path

from jiffywire import bench
from jiffywire.delay import tree_delays
from jiffywire.moments import ConvergenceError, tree_moments
from jiffywire.spice.runner import SpiceError
from jiffywire.pending import PendingError, guarded_rows_pending, read_pending
from jiffywire.parasitics import mutual_inductance, per_unit_length
from jiffywire.technology import NODES, technology
from jiffywire.tree import TreeError


def technology_table():
    """Per-unit-length values of a 1 mm segment at each node. Lmut is given
    with the paper's edge spacing S, as used, and with the axis distance W + S."""
    lines = [f"{'node':<6} {'R ohm/mm':>10} {'Cg fF/mm':>9} {'Cc fF/mm':>9} {'C fF/mm':>9} "
             f"{'Lself nH/mm':>11} {'Lmut nH/mm':>10} {'Lmut(W+S)':>10} {'L nH/mm':>8}"]
    for node_nm in NODES:
        tech = technology(node_nm)
        wire = per_unit_length(tech, 1e-3)
        axis = mutual_inductance(replace(tech, spacing=tech.width + tech.spacing), 1e-3)
        lines.append(f"{tech.name:<6} {wire.resistance * 1e-3:>10.1f} "
                     f"{wire.ground_capacitance * 1e12:>9.2f} {wire.coupling_capacitance * 1e12:>9.2f} "
                     f"{wire.capacitance * 1e12:>9.2f} {wire.self_inductance * 1e6:>11.4f} "
                     f"{wire.mutual_inductance * 1e6:>10.4f} {axis * 1e6:>10.4f} "
                     f"{wire.inductance * 1e6:>8.4f}")
    return lines


def run(args):
    """Moments and delay of every node of the bundled trees, model only."""
    reports = Path(args.build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    lines = ["# jiffy-wire run: equivalent-Elmore model, Table 1 geometry, S = W, "
             "midpoint permittivity, with the delay at both ends of the range beside it", ""]
    lines += technology_table() + [""]
    lines += [f"{'tree/node':<26} {'m1 s':>12} {'m2 s^2':>12} {'b2 s^2':>12} {'zeta':>7} "
              f"{'omega_n rad/s':>14} {'delay ps':>10} {'eps low ps':>10} {'eps high ps':>11}"]
    for tree, tech, moments, delays in bench.model_results(bench.BUNDLED_TREES, args.cases):
        ends = {reading: tree_delays(tree_moments(tree, technology(tech.node_nm, reading)))
                for reading in ("low", "high")}
        for node in tree.nodes():
            d = delays[node]
            label = f"{tree.name}/{tech.name}/{node}"
            if d.in_domain:
                others = " ".join(f"{ends[r][node].delay * 1e12:>{w}.3f}"
                                  if ends[r][node].in_domain else f"{'outside':>{w}}"
                                  for r, w in (("low", 10), ("high", 11)))
                tail = f"{d.zeta:>7.3f} {d.omega_n:>14.4e} {d.delay * 1e12:>10.3f} {others}"
            else:
                tail = f"{'-':>7} {'-':>14} {'outside':>10} {'-':>10} {'-':>11}"
            lines.append(f"{label:<26} {moments.m1[node]:>12.4e} {moments.m2[node]:>12.4e} "
                         f"{d.b2:>12.4e} {tail}")
    path = reports / "run.txt"
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"report written to {path}", file=sys.stderr)
    return 0


def run_bench(args):
    if args.name != "nominal":
        print(f"jiffy-wire: no bench named {args.name!r} (known: nominal)", file=sys.stderr)
        return 2
    bench.nominal(cases=args.cases, build=args.build, pending=args.pending)
    return 0


def check_pending(args):
    rows = read_pending(args.pending)
    for row in rows:
        print(f"{row.key}  {row.reason}")
    print(f"{len(rows)} pending rows", file=sys.stderr)
    standing = []
    for configuration in args.configuration:
        standing += guarded_rows_pending(rows, configuration)
    if standing:
        print("rows of the specification stand in the pending list: " + ", ".join(standing),
              file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jiffy-wire")
    parser.add_argument("--cases", default="tests/cases")
    parser.add_argument("--build", default="build")
    parser.add_argument("--pending", default="signoff/pending")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run", help="the main job on the bundled trees")
    bench_parser = commands.add_parser("bench", help="a signoff bench; prints name = value")
    bench_parser.add_argument("name")
    pending_parser = commands.add_parser(
        "pending", help="print signoff/pending; fail if a [[spec]] row stands in it")
    pending_parser.add_argument("configuration", nargs="+")
    args = parser.parse_args(argv)

    handlers = {"run": run, "bench": run_bench, "pending": check_pending}
    try:
        return handlers[args.command](args)
    except (TreeError, PendingError, SpiceError, ConvergenceError) as error:
        print(f"jiffy-wire: {error}", file=sys.stderr)
        return 1
