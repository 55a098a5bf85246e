import argparse
import sys
from dataclasses import replace
from pathlib import Path

from jiffywire import bench, table2
from jiffywire.delay import tree_delays
from jiffywire.moments import ConvergenceError, tree_moments
from jiffywire.spice.runner import SpiceError
from jiffywire.pending import PendingError, guarded_rows_pending, read_pending
from jiffywire.parasitics import mutual_inductance, per_unit_length
from jiffywire.technology import EQUATION_10_READINGS, NODES, TechnologyError, technology
from jiffywire.tree import TreeError, load_tree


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


class UsageError(ValueError):
    pass


def _technologies(args):
    """The technology nodes named by --technology, or None for all."""
    if not args.technology:
        return None
    chosen = set()
    for text in args.technology:
        try:
            chosen.add(technology(text).node_nm)
        except TechnologyError as error:
            raise UsageError(f"--technology {text}: {error}") from None
    return chosen


def _trees(args, technologies):
    """The tree files given, or the bundled trees; each read whole before
    any work, so a bad file stops the command with nothing written."""
    paths = args.trees or bench.bundled_paths(args.cases)
    trees = []
    for path in paths:
        tree = load_tree(path)
        if technologies is not None and not technologies & set(tree.technologies):
            listed = ", ".join(f"{n} nm" for n in tree.technologies)
            raise TreeError(f"{path}: tree: runs at {listed} only, none of the technologies asked "
                            "for by --technology")
        trees.append(tree)
    return trees


def run(args):
    """Moments and delay of every node of the given trees, model only."""
    technologies = _technologies(args)
    trees = _trees(args, technologies)
    lines = ["# jiffy-wire run: equivalent-Elmore model, Table 1 geometry, S = W, "
             f"midpoint permittivity, equation (10) with {EQUATION_10_READINGS['table2']} on "
             "H/(H + 8.961S), "
             "with the delay at both ends of the permittivity range beside it", ""]
    lines += technology_table() + [""]
    lines += [f"{'tree/node':<26} {'m1 s':>12} {'m2 s^2':>12} {'b2 s^2':>12} {'zeta':>7} "
              f"{'omega_n rad/s':>14} {'delay ps':>10} {'eps low ps':>10} {'eps high ps':>11}"]
    for tree, tech, moments, delays in bench.model_results(trees, technologies):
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
    reports = Path(args.build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    path = reports / "run.txt"
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"report written to {path}", file=sys.stderr)
    return 0


def compare(args):
    """The model against the ngspice reference on the given trees, with the
    nominal bench's table; signoff/pending is neither read nor written."""
    technologies = _technologies(args)
    trees = _trees(args, technologies)
    results, decks, fresh = bench.simulate(trees, args.build, technologies)
    judged = [r for r in results if r.in_domain]
    misses = [r for r in judged if not r.passes]
    lines = [f"jiffy-wire compare: {len(results)} nodes, {decks} decks ({fresh} run, "
             f"{decks - fresh} from the cache), bound 7.5% or 2 ps", bench.STATUS_KEY, ""]
    lines += bench.node_table(results, set())
    lines += ["", f"{len(judged)} nodes in the domain, {len(results) - len(judged)} outside it, "
              f"{sum(abs(r.delay_error_pct) <= bench.WITHIN_PCT for r in judged)} within 5%, "
              f"{len(misses)} past the bound" + (": " if misses else "")
              + ", ".join(r.label for r in misses)]
    print("\n".join(lines))
    return 0


def run_bench(args):
    if args.name == "nominal":
        bench.nominal(cases=args.cases, build=args.build, pending=args.pending)
    elif args.name == "table2":
        table2.study(cases=args.cases, build=args.build)
    else:
        print(f"jiffy-wire: no bench named {args.name!r} (known: nominal, table2)", file=sys.stderr)
        return 2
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
    for name, text in (("run", "the model on tree files (the bundled trees when none is given)"),
                       ("compare", "the model and the ngspice reference on tree files")):
        command = commands.add_parser(name, help=text)
        command.add_argument("trees", nargs="*" if name == "run" else "+", metavar="TREE.json")
        command.add_argument("--technology", action="append", metavar="NM",
                             help="22, 32 or 45; narrows the technology nodes run (repeatable)")
    bench_parser = commands.add_parser("bench", help="a bench or study; prints name = value")
    bench_parser.add_argument("name")
    pending_parser = commands.add_parser(
        "pending", help="print signoff/pending; fail if a [[spec]] row stands in it")
    pending_parser.add_argument("configuration", nargs="+")
    args = parser.parse_args(argv)

    handlers = {"run": run, "compare": compare, "bench": run_bench, "pending": check_pending}
    try:
        return handlers[args.command](args)
    except (TreeError, TechnologyError, UsageError) as error:
        print(f"jiffy-wire: {error}", file=sys.stderr)
        return 2
    except (PendingError, SpiceError, ConvergenceError) as error:
        print(f"jiffy-wire: {error}", file=sys.stderr)
        return 1
