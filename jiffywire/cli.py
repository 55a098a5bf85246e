import argparse
import signal
import stat
import sys
from dataclasses import replace
from pathlib import Path

from jiffywire import statistics
from jiffywire.benches import common, montecarlo, nominal, sensitivity, table2
from jiffywire.benches import driver_nets as driver_nets_bench
from jiffywire.benches import nets as nets_bench
from jiffywire.benches import report
from jiffywire import nets, processes, read_rule
from jiffywire import folders
from jiffywire.folders import FolderError
from jiffywire.writers.netlist import NetlistError
from jiffywire.writers.spef import SpefError
from jiffywire.spef_reader import SpefReadError
from jiffywire.sta.reading import StaError
from jiffywire.drivers import characterise
from jiffywire.drivers.characterise import CharacteriseError
from jiffywire.drivers.corners import CornerError
from jiffywire.drivers.kit import KitError, find_kit
from jiffywire.drivers.lef import LefError
from jiffywire.drivers.liberty import LibertyError
from jiffywire.drivers.liberty_header import LibertyHeaderError
from jiffywire.drivers.library import LibraryError
from jiffywire.drivers.logic import LogicError
from jiffywire.drivers.report import ReportError, drivers_report
from jiffywire.drivers import release
from jiffywire.delay import tree_delays
from jiffywire.driver_nets import DriverNetsError, load_driver_nets, wire_capacitance_ff
from jiffywire.drivers import corners as corner_table, library
from jiffywire.moments import ConvergenceError, tree_moments
from jiffywire.quadrature import SolverError
from jiffywire.spice.runner import SpiceError
from jiffywire.pending import PendingError, guarded_rows, guarded_rows_pending, read_pending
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
    paths = args.trees or common.bundled_paths(args.cases)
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
    """Moments, delay and statistical delay of every node of the given
    trees, model only."""
    technologies = _technologies(args)
    try:
        args.variation = statistics.parse_variation(args.three_sigma)
    except statistics.VariationError as error:
        raise UsageError(f"--three-sigma {args.three_sigma}: {error}") from None
    trees = _trees(args, technologies)
    lines = ["# jiffy-wire run: equivalent-Elmore model, Table 1 geometry, S = W, "
             f"midpoint permittivity, equation (10) with {EQUATION_10_READINGS['table2']} on "
             "H/(H + 8.961S), "
             "with the delay at both ends of the permittivity range beside it", ""]
    lines += technology_table() + [""]
    lines += [f"{'tree/node':<26} {'m1 s':>12} {'m2 s^2':>12} {'b2 s^2':>12} {'zeta':>7} "
              f"{'omega_n rad/s':>14} {'delay ps':>10} {'eps low ps':>10} {'eps high ps':>11}"]
    for tree, tech, moments, delays in common.model_results(trees, technologies):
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
    lines += [""] + statistics_table(trees, technologies, args.variation, args.linear_forms)
    reports = Path(args.build) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    path = reports / "run.txt"
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"report written to {path}", file=sys.stderr)
    return 0


def _ps(form, width):
    return " ".join(f"{x * 1e12:>{width}.3f}" for x in form)


def statistics_table(trees, technologies, variation, reading):
    """d00, each d0j and sigma per node under the chosen linear forms, with
    the other reading and the non-intrusive projection of the model's delay
    beside them, and the check of the closed forms by the numerical solver."""
    other = "projection" if reading == "derivative" else "derivative"
    three_sigma = ", ".join(f"{100 * f:g}%" for f in variation.three_sigma)
    lines = [f"statistics: 3 sigma of W, T, H = {three_sigma} of nominal, S held; linear forms "
             f"by {reading} (the reading in use), the {other} reading beside them; "
             f"statistical domain sqrt(sum Kj^2) <= K0 / {statistics.DOMAIN_K:g}; "
             f"quadrature: the model's own delay projected onto (1, z) by a "
             f"{statistics.DELAY_POINTS}-point Gauss-Hermite rule per axis", "",
             f"{'tree/node':<26} {'domain':<11} {'q':>6} {'d00 ps':>10} {'dW ps':>9} {'dT ps':>9} "
             f"{'dH ps':>9} {'sigma ps':>9} {'other d00':>10} {'other sig':>9} "
             f"{'quad d00':>10} {'quad sig':>9} {'mean %':>7} {'sigma %':>7}"]
    outside, departures, disagreements = [], [], []
    for tree, tech, _, _ in common.model_results(trees, technologies):
        results, chain = statistics.tree_statistics(tree, tech, variation, reading)
        for step, values in statistics.second_computation(tree, chain, results).items():
            disagreements += [(float(v), step, r.label) for v, r in
                              zip(values, [r for r in results if r.in_domain])]
        for r in results:
            q = f"{r.k_ratio:>6.3f}" if r.k_ratio < 100 else f"{'>100':>6}"
            if not r.in_domain:
                outside.append(r.label)
                reason = "nominal" if not r.in_nominal_domain else "K"
                lines.append(f"{r.label:<26} {'out-' + reason:<11} {q} {'-':>10}")
                continue
            other_text = (f"{r.other[0] * 1e12:>10.3f} {statistics.sigma_of(r.other) * 1e12:>9.3f}"
                          if r.other else f"{'-':>10} {'-':>9}")
            found = r.departure_pct()
            if found:
                departures.append((found, r.label))
            quad = (f"{r.quadrature[0] * 1e12:>10.3f} "
                    f"{statistics.sigma_of(r.quadrature) * 1e12:>9.3f} "
                    f"{found[0]:>+7.2f} {found[1]:>+7.2f}" if found else
                    f"{'-':>10} {'-':>9} {'-':>7} {'-':>7}")
            lines.append(f"{r.label:<26} {'in':<11} {q} {r.d[0] * 1e12:>10.3f} {_ps(r.d[1:], 9)} "
                         f"{r.sigma * 1e12:>9.3f} {other_text} {quad}")

    lines.append("")
    lines.append(f"{len(outside)} nodes outside the statistical domain (out-nominal: b2 <= 0; "
                 "out-K: the K test), no mean or sigma given: " + (", ".join(outside) or "none"))
    if departures:
        mean = statistics.worst(departures, 0)
        sigma = statistics.worst(departures, 1)
        lines.append(f"Galerkin against the quadrature, figures only: worst mean "
                     f"{mean[0][0]:+.2f}% ({mean[1]}), worst sigma {sigma[0][1]:+.2f}% ({sigma[1]})")
    if disagreements:
        value, step, label = max(disagreements)
        lines.append(f"closed forms against the numerical Galerkin solver: worst relative "
                     f"disagreement {value:.1e} ({step} at {label}) over "
                     f"{len(disagreements) // len(statistics.CHAIN_STEPS)} nodes")
    return lines


def compare(args):
    """The model against the ngspice reference on the given trees, with the
    nominal bench's table, or with the Monte Carlo bench's draws and table
    under --montecarlo; signoff/pending is neither read nor written."""
    technologies = _technologies(args)
    trees = _trees(args, technologies)
    if args.montecarlo:
        return compare_montecarlo(trees, technologies, args.build)
    results, decks, fresh = nominal.simulate(trees, args.build, technologies)
    judged = [r for r in results if r.in_domain]
    misses = [r for r in judged if not r.passes]
    lines = [f"jiffy-wire compare: {len(results)} nodes, {decks} decks ({fresh} run, "
             f"{decks - fresh} from the cache), bound 7.5% or 2 ps", nominal.STATUS_KEY, ""]
    lines += nominal.node_table(results, set())
    lines += ["", f"{len(judged)} nodes in the domain, {len(results) - len(judged)} outside it, "
              f"{sum(abs(r.delay_error_pct) <= common.WITHIN_PCT for r in judged)} within 5%, "
              f"{len(misses)} past the bound" + (": " if misses else "")
              + ", ".join(r.label for r in misses)]
    print("\n".join(lines))
    return 0


def compare_montecarlo(trees, technologies, build):
    variation = statistics.Variation()
    z = montecarlo.draws()
    blocks, decks, fresh = montecarlo.simulate(trees, build, z, variation,
                                               technologies=technologies)
    results, _ = montecarlo.node_samples(blocks, variation)

    three_sigma = ", ".join(f"{100 * f:g}%" for f in variation.three_sigma)
    ladders = ", ".join(f"{tree.name} {montecarlo.ladder(tree).describe()}" for tree in trees)
    lines = [f"jiffy-wire compare --montecarlo: {len(results)} nodes, the Monte Carlo bench's "
             f"{len(z)} draws of (zW, zT, zH) with seed {montecarlo.SEED}, 3 sigma "
             f"{three_sigma} of nominal (S held); {decks} step decks ({fresh} run, "
             f"{decks - fresh} from the cache)",
             f"ladders (pi sections per piece, steps of the window at the most): {ladders}",
             f"bootstrap: {montecarlo.RESAMPLES} resamples with seed "
             f"{montecarlo.BOOTSTRAP_SEED}, {100 * montecarlo.CONFIDENCE:g}% percentile "
             "intervals of the sample mean and sigma (! marks a model outside its interval)",
             f"bounds: mean {montecarlo.MEAN_BOUND_PCT:g}% and sigma "
             f"{montecarlo.SIGMA_BOUND_PCT:g}% of the sample value, at nodes in the statistical "
             "domain; shown, never gated", montecarlo.STATUS_KEY, ""]
    lines += montecarlo.node_table(results, set())

    inside = [r for r in results if r.in_domain]
    misses = {name: [r.label for r in inside if not r.figure(name).passes]
              for name in montecarlo.FIGURES}
    lines += ["", f"{len(inside)} nodes in the statistical domain, {len(results) - len(inside)} "
              "outside it with sample figures only"]
    lines += [f"{len(labels)} {name}s past the bound" + (": " if labels else "")
              + ", ".join(labels) for name, labels in misses.items()]
    print("\n".join(lines))
    return 0


BENCHES = {"nominal": nominal, "sensitivity": sensitivity, "montecarlo": montecarlo,
           "nets": nets_bench, "table2": table2, "driver-nets": driver_nets_bench}


def run_bench(args):
    if args.name not in BENCHES:
        print(f"jiffy-wire: no bench named {args.name!r} (known: {', '.join(BENCHES)})",
              file=sys.stderr)
        return 2
    if args.name != "driver-nets" and (args.cell or args.full or args.set_rule
                                       or args.configuration != driver_nets_bench.CONFIGURATION):
        raise UsageError(f"bench {args.name}: --cell, --configuration, --full and --set-rule "
                         "belong to driver-nets")
    if args.name == "driver-nets":
        if args.full == bool(args.cell):
            raise UsageError("bench driver-nets: give --cell CELL (from signoff) or --full")
        if args.set_rule and not args.full:
            raise UsageError("bench driver-nets: --set-rule needs --full")
        try:
            files = driver_nets_bench.bench_files(args.configuration)
        except driver_nets_bench.DriverNetsBenchError:
            raise UsageError(f"bench driver-nets --configuration {args.configuration}: not one of "
                             + ", ".join(driver_nets_bench.BENCH_FILES)) from None
        if args.set_rule and files != driver_nets_bench.BENCH_FILES[driver_nets_bench.CONFIGURATION]:
            raise UsageError("bench driver-nets: --set-rule runs on "
                             f"{driver_nets_bench.CONFIGURATION} only")
        if args.full:
            driver_nets_bench.run_full(build=args.build, pending=args.pending,
                                       configuration=args.configuration, set_rule=args.set_rule)
        else:
            driver_nets_bench.run(args.cell, build=args.build, pending=args.pending,
                                  configuration=args.configuration)
    elif args.name == "table2":
        table2.run(cases=args.cases, build=args.build)
    else:
        BENCHES[args.name].run(cases=args.cases, build=args.build, pending=args.pending)
    return 0


def characterise_cells(args):
    cells, corners = list(args.cells), list(args.corner or [])
    table = corner_table.load_corners()
    library_set = command = None
    if args.configuration:
        listed_cells, listed_corners, library_set = library.configuration_set(args.configuration,
                                                                              table)
        cells = cells or listed_cells
        corners = corners or listed_corners
        if library_set is not None:
            command = " ".join(["jiffy-wire characterise", *args.cells,
                                *(f"--corner {name}" for name in args.corner or []),
                                f"--configuration {args.configuration}"])
    if not cells or not corners:
        raise UsageError("characterise: name cells and --corner, or give --configuration")
    for name in corners:
        corner_table.corner(name, table)
    _known_cells(find_kit(), [("characterise", cell) for cell in cells])
    progress = lambda line: print(line, flush=True)
    _, results = library.build_libraries(cells, corners, build=args.build, progress=progress,
                                         library_set=library_set, command=command)
    if args.midpoints:
        lines = library.midpoint_study(cells, corners, results, build=args.build, progress=progress)
        print("\n".join(lines))
    return 0


def _known_cells(kit, named):
    """Stops on a cell that the kit's LEF does not hold, before any work."""
    for option, cell in named:
        try:
            nets.cell_pins(kit, cell)
        except (KitError, LefError) as error:
            raise UsageError(f"{option} {cell}: {error}") from None


def write_net(args):
    """The netlist, SPEF and pi model of one tree, with the playback and
    OpenSTA's reading of each written file; exit 1 when a model is
    withheld or a file fails its check."""
    try:
        tech = technology(args.technology)
    except TechnologyError as error:
        raise UsageError(f"--technology {args.technology}: {error}") from None
    tree = load_tree(args.tree)
    if tech.node_nm not in tree.technologies:
        listed = ", ".join(f"{n} nm" for n in tree.technologies)
        raise TreeError(f"{args.tree}: tree: runs at {listed} only, not at {tech.node_nm} nm")
    corner = corner_table.corner(args.corner)
    kit = find_kit()
    _known_cells(kit, [("--driver", args.driver), ("--load", args.load)])
    slew = _write_slew(args.slew, kit, args.driver, corner)
    progress = lambda line: print(line, flush=True)
    try:
        results, _, _ = nets.process_nets([(tree, tech)], kit, args.driver, args.load, args.build,
                                          f"jiffy-wire write {Path(args.tree).name} --technology "
                                          f"{tech.node_nm} --driver {args.driver} --load "
                                          f"{args.load} --corner {corner.name} --slew {slew:g}",
                                          report.commit(), corner.name, progress, slew)
    except NetlistError as error:
        raise UsageError(str(error)) from None
    print("\n".join(results[0].summary))
    return 1 if results[0].problems else 0


def _write_slew(text, kit, driver, corner):
    """The input slew of `write` in ps, inside the driver's slew index at
    the corner, where OpenSTA interpolates and never extrapolates."""
    try:
        slew = float(text)
    except ValueError:
        raise UsageError(f"--slew {text}: not a number of ps") from None
    index = characterise.kit_grid(characterise.kit_header(kit, driver, corner.process)[2],
                                  driver).slews_ps
    if not index[0] <= slew <= index[-1]:
        raise UsageError(f"--slew {text}: outside {driver}'s slew index {index[0]:g} to "
                         f"{index[-1]:g} ps at {corner.name}")
    return slew


def signoff_report(args):
    name = args.name
    configuration = Path("signoff") / f"{name}.toml"
    source = Path(args.build) / "signoff" / name / "report.json"
    try:
        if not name or Path(name).name != name or name.startswith("."):
            raise UsageError(f"report {name}: not a configuration name; give the stem of a "
                             "file in signoff/, as drivers-corners")
        if not configuration.is_file():
            raise UsageError(f"report {name}: no configuration {configuration}")
        if not guarded_rows(configuration)[2]:
            raise UsageError(f"report {name}: {configuration} writes no Liberty, so its signoff "
                             "run checks no arcs to report")
        if not source.is_file():
            raise UsageError(f"{source}: no signoff report of {name}; run 'signoff run "
                             f"{configuration}' first")
    except OSError as error:
        raise UsageError(f"report {name}: {error.strerror}") from None
    lines = drivers_report(args.name, build=args.build,
                           header=[f"# jiffy-wire report {args.name} at {library.commit()}, from "
                                   f"{args.build}/signoff/{args.name}/report.json"])
    path = Path(args.build) / "reports" / f"{args.name}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def cut_release(args):
    progress = lambda line: print(line, flush=True)
    return release.release(args.configuration, args.build, args.report, args.pending, progress)


def check_pending(args):
    rows = read_pending(args.pending)
    standing = []
    for configuration in args.configuration:
        standing += guarded_rows_pending(rows, configuration)
    for row in rows:
        print(f"{row.key}  {row.reason}")
    print(f"{len(rows)} pending rows", file=sys.stderr)
    if standing:
        print("rows of the specification stand in the pending list: " + ", ".join(standing),
              file=sys.stderr)
        return 1
    return 0


def check_driver_nets(args):
    cells, _ = library.configuration_cells(args.configuration)
    entries = load_driver_nets(args.file, cells, "rule" if args.rule else "bench")
    totals = {}
    if args.corner:
        library_set = library.configuration_set(args.configuration)[2]
        table = corner_table.load_corners()
        kit = find_kit()
        for name in args.corner:
            corner = corner_table.corner(name, table)
            totals[name] = driver_nets_bench.check_sizes(
                entries, entries.nets, kit, corner,
                library.library_path(args.build, corner, library_set), args.build)
    for net in entries.nets:
        print(f"{net.name:<16} {net.driver:<22} {net.net_class or '-':<6} "
              f"{'ci' if net.ci else '-':<2} {net.node_nm} nm {len(net.tree.sinks):>3} sinks "
              f"{wire_capacitance_ff(net):>9.3f} fF wire"
              + "".join(f", {totals[name][net.name]:.3f} fF in all at {name}" for name in totals))
    return 0


def _joined_three_sigma(argv):
    """The arguments with a --three-sigma value that starts with '-' joined
    to its option, because argparse takes -30,30,30 for an option and
    would stop with its usage instead of the command's own message."""
    argv = list(sys.argv[1:] if argv is None else argv)
    index = 0
    while index < len(argv) - 1 and argv[index] != "--":
        option, value = argv[index], argv[index + 1]
        if (option.startswith("--th") and "--three-sigma".startswith(option)
                and value.startswith("-")):
            argv[index:index + 2] = [f"{option}={value}"]
        index += 1
    return argv


# the folders under the build folder that commands write into
BUILD_FOLDERS = ("cache", "runs", "locks", "lib", "kit", "nets", "reports", "driver_nets")


def _build_folder(path):
    """Stops on a --build that is not a folder and cannot be made one,
    without making it."""
    folder = probe = Path(path)
    while True:
        try:
            mode = probe.stat().st_mode
            break
        except (FileNotFoundError, NotADirectoryError):
            if probe.parent == probe:
                raise UsageError(f"--build {path}: cannot be made") from None
            probe = probe.parent
        except OSError as error:
            raise UsageError(f"--build {path}: {error.strerror}") from None
    if probe != folder and not stat.S_ISDIR(mode):
        raise UsageError(f"--build {path}: cannot be made, {probe} is not a folder")
    if not stat.S_ISDIR(mode):
        raise UsageError(f"--build {path}: is not a folder")
    if folders.probe(probe):
        raise UsageError(f"--build {path}: " + ("is not writable" if probe == folder
                                                 else f"cannot be made in {probe}"))
    for name in BUILD_FOLDERS:
        inner = folder / name
        if inner.is_dir() and folders.probe(inner):
            raise UsageError(f"--build {path}: {inner} is not writable")
        if inner.exists() and not inner.is_dir():
            raise UsageError(f"--build {path}: {inner} is not a folder")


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
        if name == "run":
            command.add_argument("--three-sigma", default="30,30,30", metavar="W,T,H",
                                 help="3 sigma of width, thickness and dielectric height in "
                                      "percent of nominal (default 30,30,30)")
            command.add_argument("--linear-forms", default="derivative",
                                 choices=statistics.LINEAR_FORMS,
                                 help="linear forms of R, C and L in z (default derivative)")
        else:
            command.add_argument("--montecarlo", action="store_true",
                                 help=f"run the Monte Carlo bench's {montecarlo.SAMPLES} fixed "
                                      "draws instead and compare the sample mean and sigma with "
                                      "d00 and sigma")
    bench_parser = commands.add_parser("bench", help="a bench or study; prints name = value")
    bench_parser.add_argument("name", help="nominal, sensitivity, montecarlo, nets, driver-nets "
                                           "or table2")
    bench_parser.add_argument("--cell", metavar="CELL",
                              help="driver-nets: the driver cell of signoff's [[bench]], at the "
                                   "corner that signoff gives")
    bench_parser.add_argument("--configuration", default=driver_nets_bench.CONFIGURATION,
                              metavar="FILE",
                              help="driver-nets: the signoff configuration whose cells, nets and "
                                   f"Liberty it takes (default {driver_nets_bench.CONFIGURATION}, "
                                   f"or {driver_nets_bench.CELLS_CONFIGURATION})")
    bench_parser.add_argument("--full", action="store_true",
                              help="driver-nets: every net, slew and corner, with L = 0 runs and "
                                   f"every calculator, into {driver_nets_bench.REPORT}")
    bench_parser.add_argument("--set-rule", action="store_true",
                              help="driver-nets with --full: run the rule's own list "
                                   f"{driver_nets_bench.RULE_NETS} instead, set the read rule "
                                   f"on it into jiffywire/{read_rule.RULE_FILE} and write "
                                   f"{driver_nets_bench.RULE_REPORT}")
    pending_parser = commands.add_parser(
        "pending", help="print signoff/pending; fail if a [[spec]] row stands in it")
    pending_parser.add_argument("configuration", nargs="+")
    characterise_parser = commands.add_parser(
        "characterise", help="driver cells into one Liberty per corner under build/lib")
    characterise_parser.add_argument("cells", nargs="*", metavar="CELL")
    characterise_parser.add_argument("--corner", action="append", metavar="NAME",
                                     help="a corner of signoff/corners/asap7.toml (repeatable)")
    characterise_parser.add_argument("--configuration", metavar="FILE",
                                     help="take the cells and corners that a signoff configuration "
                                          "names, and the library folder of its lib globs")
    characterise_parser.add_argument("--midpoints", action="store_true",
                                     help="then run every table's midpoints against ngspice, the grid rule")
    write_parser = commands.add_parser(
        "write", help="Verilog, detailed and reduced SPEF, pi subcircuit and pi Tcl form of one "
                      "tree under build/nets")
    write_parser.add_argument("tree", metavar="TREE.json")
    write_parser.add_argument("--technology", required=True, metavar="NM", help="22, 32 or 45")
    write_parser.add_argument("--driver", required=True, metavar="CELL",
                              help="kit cell that drives the net, as INVx1_ASAP7_75t_R")
    write_parser.add_argument("--load", required=True, metavar="CELL",
                              help="one-input kit cell placed at every sink")
    write_parser.add_argument("--corner", default=nets.DEFAULT_CORNER, metavar="NAME",
                              help="corner of the project's Liberty that OpenSTA reads and whose "
                                   f"pin capacitances the pi model counts (default "
                                   f"{nets.DEFAULT_CORNER}); characterised first if missing")
    write_parser.add_argument("--slew", default=f"{nets.STA_SLEW_PS:g}", metavar="PS",
                              help="input slew of every OpenSTA run and of the ready script, "
                                   f"inside the driver's slew index (default {nets.STA_SLEW_PS:g})")
    report_parser = commands.add_parser(
        "report", help="per cell and corner, the arc errors and kit medians of a signoff run")
    report_parser.add_argument("name", help="the configuration's name, as drivers-corners")
    release_parser = commands.add_parser(
        "release", help="the full driver library, judged by signoff run --release, into a report")
    release_parser.add_argument("--configuration", default=release.CONFIGURATION, metavar="FILE",
                                help=f"signoff configuration of the library (default "
                                     f"{release.CONFIGURATION})")
    release_parser.add_argument("--report", default=release.REPORT, metavar="FILE",
                                help=f"where the report goes (default {release.REPORT})")
    driver_nets_parser = commands.add_parser(
        "driver-nets", help="the nets of the driver-plus-wire bench")
    driver_nets_actions = driver_nets_parser.add_subparsers(dest="action", required=True)
    driver_nets_check = driver_nets_actions.add_parser(
        "check", help="read a driver-net list and print one line per net")
    driver_nets_check.add_argument("file", metavar="FILE")
    driver_nets_check.add_argument("--configuration", default="signoff/drivers-corners.toml",
                                   metavar="FILE",
                                   help="signoff configuration whose cells the drivers and the "
                                        "sink cell must be (default signoff/drivers-corners.toml)")
    driver_nets_check.add_argument("--rule", action="store_true",
                                   help="the file is the read rule's list, which names no class "
                                        "and no CI subset")
    driver_nets_check.add_argument("--corner", action="append", metavar="NAME",
                                   help="also check every slew and load against the drivers' "
                                        "index with the project's Liberty at this corner "
                                        "(repeatable)")
    args = parser.parse_args(_joined_three_sigma(argv))

    with processes.stopping_on_signals():
        return _run_command(args)


def _run_command(args):
    handlers = {"run": run, "compare": compare, "bench": run_bench, "pending": check_pending,
                "characterise": characterise_cells, "report": signoff_report, "write": write_net,
                "driver-nets": check_driver_nets, "release": cut_release}
    try:
        # every command but pending, and driver-nets check without --corner, uses the build folder
        if args.command != "pending" and not (args.command == "driver-nets" and not args.corner):
            _build_folder(args.build)
        if args.command == "bench" and args.name in BENCHES and args.name != "table2":
            read_pending(args.pending)
        return handlers[args.command](args)
    except (TreeError, TechnologyError, UsageError, CornerError, LibraryError,
            DriverNetsError, read_rule.RuleError, PendingError, FolderError) as error:
        print(f"jiffy-wire: {error}", file=sys.stderr)
        return 2
    except (SpiceError, ConvergenceError, SolverError, montecarlo.MonteCarloError,
            CharacteriseError, KitError, LefError, LibertyError, LibertyHeaderError,
            LogicError, ReportError, StaError, SpefError, SpefReadError,
            nets_bench.NetsBenchError, driver_nets_bench.DriverNetsBenchError,
            processes.ProcessError, release.ReleaseError) as error:
        print(f"jiffy-wire: {error}", file=sys.stderr)
        return 1
    except (KeyboardInterrupt, processes.Stopped) as error:
        number = getattr(error, "signal_number", signal.SIGINT)
        print(f"jiffy-wire: stopped by {signal.Signals(number).name}", file=sys.stderr)
        return 128 + number
