import re
import sys
import time
from pathlib import Path

from jiffywire import nets
from jiffywire.benches import report
from jiffywire.benches.common import bundled_trees
from jiffywire.drivers import kit as kits
from jiffywire.pending import PendingError, read_pending
from jiffywire.spice.decks import PLAYBACK_RESISTANCE, PLAYBACK_SLEW
from jiffywire.technology import technology
from jiffywire.tree import load_tree

# the bundled nets are driven and loaded by the kit's x1 inverter, with the
# project's Liberty of the kit's own typical conditions
DRIVER = LOAD = "INVx1_ASAP7_75t_R"
CORNER = nets.DEFAULT_CORNER
# every bundled tree loads INVx1 past its max_capacitance, so OpenSTA
# extrapolates its tables there; this net lies inside them
EXTRA_TREES = ("branch",)
COMMAND = "jiffy-wire bench nets"
_QUOTED_DELAY = re.compile(r"delay ([+-]\d+\.\d+)%")


class NetsBenchError(RuntimeError):
    pass


def log_line(log):
    return lambda line: print(line, file=log, flush=True)


def bundled_pairs(cases):
    trees = bundled_trees(cases) + [load_tree(Path(cases) / f"{name}.json") for name in EXTRA_TREES]
    return [(tree, technology(node_nm)) for tree in trees for node_nm in tree.technologies]


def pi_row(result):
    delay, slew = result.pi
    return (f"nets:pi_miss:{result.models.label}  the pi model misses at the driving point: "
            f"delay {delay.error_pct:+.3f}% ({report.ps(delay.value)} ps against "
            f"{report.ps(delay.reference)} ps for the full tree), slew {slew.error_pct:+.3f}% "
            f"({report.ps(slew.value)} ps against {report.ps(slew.reference)} ps), bound 5% or "
            "2 ps; no reduced SPEF or pi model is written, the detailed SPEF stands")


def check_row(result):
    return (f"nets:pi_check:{result.models.label}  no reduced SPEF or pi model: "
            f"{result.models.pi_error}")


def listed(rows, check):
    """{TREE/NMnm: row} of the rows nets:CHECK:TREE/NMnm."""
    found = {}
    for row in rows:
        prefix = f"nets:{check}:"
        if row.key.startswith(prefix):
            item = row.key[len(prefix):]
            if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*/\d+nm", item):
                raise PendingError(f"pending row {row.key} (line {row.line}): item must be "
                                   "TREE/NODEnm")
            found[item] = row
    return found


def pending_mismatches(results, rows):
    """Every net whose pi model was withheld and not listed, every row
    that names a net that passes or none, and a quoted delay error that is
    not the measured one."""
    by_label = {r.models.label: r for r in results}
    problems = []
    for check, failed in (("pi_miss", lambda r: r.pi_missed),
                          ("pi_check", lambda r: bool(r.models.pi_error))):
        rows_of = listed(rows, check)
        for label, result in by_label.items():
            if failed(result) and label not in rows_of:
                problems.append(f"{label} has no nets:{check} row")
        for label, row in rows_of.items():
            if label not in by_label:
                problems.append(f"{row.key} names no net of the bench")
            elif not failed(by_label[label]):
                problems.append(f"{row.key} is listed but its net passes")
            elif check == "pi_miss":
                quoted = _QUOTED_DELAY.search(row.reason)
                measured = by_label[label].pi[0].error_pct
                if not quoted or abs(float(quoted.group(1)) - measured) > 0.02:
                    problems.append(f"{row.key} quotes delay "
                                    f"{quoted.group(1) if quoted else 'none'}%, measured "
                                    f"{measured:+.3f}%")
    return problems


def figures(results, problems):
    spef = [c for r in results for c in r.spef]
    judged = [c for r in results if not r.pi_missed for c in r.pi]
    delays = [c for c in judged if c.what == "pi delay"]
    slews = [c for c in judged if c.what == "pi slew"]
    if not spef or not delays or not slews:
        raise NetsBenchError("the nets bench judged no sink or no pi model")
    untimed = [r.models.label for r in results if r.files.tcl is not None and not r.tcl]
    if untimed:
        raise NetsBenchError("the pi Tcl form was not timed against the detailed RC SPEF on "
                             + ", ".join(untimed))
    tcl = [c for r in results for c in r.tcl]
    if not tcl:
        raise NetsBenchError("the nets bench timed no pi Tcl form")
    reads = [reading for r in results for reading in r.reads.values()]
    picked = {"spef_delay_pct": report.worst(spef, "error_pct"),
              "pi_delay_pct": report.worst(delays, "error_pct"),
              "pi_slew_pct": report.worst(slews, "error_pct"),
              "tcl_arrival_pct": report.worst(tcl, "error_pct")}
    values = {name: value for name, (value, _) in picked.items()}
    where = {name: f"{c.net} {c.what} at {c.where}" for name, (_, c) in picked.items()}
    values.update({
        "spef_delay_min_ps": min(c.reference for c in spef) * 1e12,
        "pi_delay_min_ps": min(c.reference for c in delays) * 1e12,
        "pi_slew_min_ps": min(c.reference for c in slews) * 1e12,
        "nets": len(results),
        "sinks": sum(len(r.models.tree.sinks) for r in results),
        "pi_models": len(delays),
        "pi_rejected": sum(bool(r.models.pi_error) for r in results),
        "pi_missed": sum(r.pi_missed for r in results),
        "tcl_arrival_min_ps": min(c.reference for c in tcl) * 1e12,
        "tcl_nets": sum(bool(r.tcl) for r in results),
        "files_read": len(reads),
        "files_failed": sum(not a.whole for a in reads),
        "ready_scripts": sum(not ready_problems(r) for r in results),
        "ready_failed": sum(bool(ready_problems(r)) for r in results),
        "limit_violations": sum(len(r.violations) for r in results),
        "pending_mismatches": len(problems),
    })
    return values, where


def net_table(results):
    lines = [f"{'net':<16} {'n':>4} {'c2 fF':>8} {'rpi ohm':>9} {'c1 fF':>8} {'pi delay %':>10} "
             f"{'pi slew %':>9} {'spef worst %':>12} {'tcl %':>8} {'files':>5} {'read':<6} "
             f"{'limits':>6} {'share':>5} {'read':<11} {'script':<6} reduced model"]
    for r in results:
        m = r.models
        pi = (f"{m.pi.c2 * 1e15:>8.3f} {m.pi.rpi:>9.1f} {m.pi.c1 * 1e15:>8.3f}" if m.pi
              else f"{'-':>8} {'-':>9} {'-':>8}")
        errors = (f"{r.pi[0].error_pct:>+10.3f} {r.pi[1].error_pct:>+9.3f}" if r.pi
                  else f"{'-':>10} {'-':>9}")
        worst = max(abs(c.error_pct) for c in r.spef)
        tcl = f"{max(abs(c.error_pct) for c in r.tcl):>8.4f}" if r.tcl else f"{'-':>8}"
        whole = "whole" if all(a.whole for a in r.reads.values()) else "FAILED"
        state = ("rejected" if m.pi_error else "withheld (pi miss)" if r.pi_missed
                 else "written")
        share = f"{r.chosen.share:>5.2f}" if r.chosen else f"{'-':>5}"
        script = "FAILED" if ready_problems(r) else "ran"
        lines.append(f"{m.label:<16} {m.sections:>4} {pi} {errors} {worst:>12.2e} {tcl} "
                     f"{len(r.reads):>5} {whole:<6} {len(r.violations):>6} {share} "
                     f"{short_read(r):<11} {script:<6} {state}")
    return lines


def read_problems(results):
    lines = []
    for r in results:
        forms = r.files.sta_forms()
        for form, reading in r.reads.items():
            lines += [f"  {forms[form]}: {problem}" for problem in reading.problems]
        lines += [f"  {r.models.label}: {problem}" for problem in ready_problems(r)]
    return lines or ["  none"]


def ready_problems(result):
    """Why a net has no ready script that ran clean: no read chosen, the
    chosen read's own OpenSTA run, or the script's run."""
    if result.ready is None:
        return result.ready_problems or ["no ready script was run"]
    return result.ready_problems + result.ready.problems


def short_read(result):
    chosen = result.chosen
    if chosen is None:
        return "-"
    return f"{'pi' if chosen.form == 'pi_tcl' else 'rc'}/{chosen.calculator.split('_')[0]}"


def bench_report(results, problems, commit, decks, fresh, wall_time):
    """(lines of the report, pending rows it suggests, figures) from the nets'
    results and the pending list's `problems`; `decks` playback decks, of
    which `fresh` were run, and `wall_time` the report's wall time line."""
    values, where = figures(results, problems)

    expected = sorted(results[0].models.netlist.unwired_drivers())
    lines = [f"generated by {COMMAND} at commit {commit}",
             f"nets bench: {len(results)} nets, driver and loads {DRIVER}, {decks} playback decks "
             f"({fresh} run, {decks - fresh} from the cache); playback driver a "
             f"{PLAYBACK_SLEW * 1e12:g} ps ramp behind {PLAYBACK_RESISTANCE:g} ohm, delays from "
             f"the ramp's 50%, every sink loaded by its pin capacitance at {CORNER}; OpenSTA reads "
             "the detailed RC SPEF and the pi Tcl form of each net, each in a fresh process, with "
             f"the project's Liberty at {CORNER} under dmp_ceff_elmore and a "
             f"{nets.STA_SLEW_PS:g} ps input slew",
             wall_time, "",
             "n: pi sections per piece of the detailed SPEF; pi errors at the driving point "
             "against the full RLC tree; spef worst: both detailed forms at every sink; tcl: "
             "worst |%| of OpenSTA's arrivals with the pi Tcl form against the detailed RC SPEF "
             "(driver pin and loads, both edges, min and max); limits: max_capacitance and "
             "max_transition violations, which make OpenSTA extrapolate; share: the wire's "
             "share of a sink's arrival, from which the read rule chooses the read (pi Tcl form "
             "or detailed RC SPEF, under dmp_ceff_elmore or arnoldi); script: the ready OpenSTA "
             "script of that read, run and held to the reading check's arrivals", ""]
    lines += net_table(results)
    lines += ["", f"drivers that carry no wire by design, named by OpenSTA on every file "
                  f"(on {results[0].models.label}): {', '.join(expected)}",
              "", "worst figures:"] + [f"  {name}: {label}" for name, label in where.items()]
    lines += ["", "OpenSTA reading problems:"] + read_problems(results)
    lines += ["", "pending list problems:"] + [f"  {p}" for p in problems or ["none"]]
    suggested = [check_row(r) for r in results if r.models.pi_error]
    suggested += [pi_row(r) for r in results if r.pi_missed]
    return lines, suggested, values


def run(cases="tests/cases", build="build", pending="signoff/pending",
        out=sys.stdout, log=sys.stderr):
    started = time.monotonic()
    kit = kits.find_kit()
    commit = report.commit()
    results, decks, fresh = nets.process_nets(bundled_pairs(cases), kit, DRIVER, LOAD, build,
                                              COMMAND, commit, CORNER, log_line(log))
    problems = pending_mismatches(results, read_pending(pending))
    lines, suggested, values = bench_report(results, problems, commit, decks, fresh,
                                            report.wall_time(started))
    report.write(build, "nets", lines, suggested, log)
    report.print_figures(values, out)
    return values
