import sys
import time
from dataclasses import dataclass
from pathlib import Path

from jiffywire.benches import report
from jiffywire.benches.common import SPICE_SECTIONS, TIME_STEPS
from jiffywire.delay import tree_delays
from jiffywire.moments import tree_moments
from jiffywire.spice.decks import step_deck
from jiffywire.spice.runner import run_decks
from jiffywire.technology import EQUATION_10_READINGS, technology, without_neighbours
from jiffywire.tree import load_tree

# "A statistical RCL interconnect delay model taking account of process
# variations", Table 2: the paper's HSPICE delay drops in % when the mutual
# capacitance and the mutual inductance are left out, on the tree of its Fig. 3
PAPER_DROP_PCT = {
    22: {"no_coupling": -80.9, "no_mutual": -10.5},
    32: {"no_coupling": -79.5, "no_mutual": -11.3},
    45: {"no_coupling": -78.0, "no_mutual": -10.7},
}

# column: (coupling capacitance kept, mutual inductance kept)
COLUMNS = {"full": (True, True), "no_coupling": (False, True), "no_mutual": (True, False)}
DROPS = ("no_coupling", "no_mutual")
TREE = "line"
END = "n1000"


@dataclass(frozen=True)
class Column:
    reading: str
    node_nm: int
    column: str
    model: dict
    spice: dict
    zeta: dict
    inductive_share: dict


def drop_pct(value, full):
    """Change from the full model in %, or None where either delay is missing."""
    if value is None or full is None:
        return None
    return 100.0 * (value / full - 1.0)


def _column_technology(reading, node_nm, column):
    coupling, mutual = COLUMNS[column]
    return without_neighbours(technology(node_nm, equation_10=reading), coupling, mutual)


def simulate(tree, build):
    keys = [(reading, node_nm, column) for reading in EQUATION_10_READINGS
            for node_nm in tree.technologies for column in COLUMNS]
    techs = [_column_technology(*key) for key in keys]
    decks = [step_deck(tree, tech, 2 * SPICE_SECTIONS, 2 * TIME_STEPS) for tech in techs]
    values, fresh = run_decks(decks, build)

    columns = {}
    for key, tech, value in zip(keys, techs, values):
        moments = tree_moments(tree, tech)
        delays = tree_delays(moments)
        nodes = tree.nodes()
        columns[key] = Column(
            *key,
            model={n: delays[n].delay for n in nodes},
            spice={n: value["delay"][n] for n in nodes},
            zeta={n: delays[n].zeta for n in nodes},
            inductive_share={n: moments.inductive[n] / delays[n].b2 if delays[n].b2 > 0 else None
                             for n in nodes})
    return columns, len(decks), fresh


def _pct(value):
    return f"{value:+8.2f}" if value is not None else f"{'-':>8}"


def _ps(value):
    return f"{value * 1e12:10.3f}" if value is not None else f"{'-':>10}"


def table(tree, columns):
    lines = [f"{'reading':<8} {'tech':<5} {'node':<6} {'model ps':>10} {'ngspice ps':>10}  "
             f"{'no Cc: model':>12} {'ngspice':>8} {'paper':>6}  "
             f"{'no Lm: model':>12} {'ngspice':>8} {'paper':>6} {'zeta':>6} {'CL/b2':>6}"]
    for reading in EQUATION_10_READINGS:
        for node_nm in tree.technologies:
            full = columns[reading, node_nm, "full"]
            paper = PAPER_DROP_PCT[node_nm]
            for node in tree.nodes():
                row = f"{reading:<8} {node_nm:<2} nm {node:<6} {_ps(full.model[node])} {_ps(full.spice[node])}  "
                for drop in DROPS:
                    other = columns[reading, node_nm, drop]
                    row += (f"{_pct(drop_pct(other.model[node], full.model[node])):>12} "
                            f"{_pct(drop_pct(other.spice[node], full.spice[node]))} "
                            f"{paper[drop]:>6.1f}  ")
                zeta, share = full.zeta[node], full.inductive_share[node]
                row += f"{zeta:6.3f} {share:6.3f}" if zeta is not None else f"{'-':>6} {'-':>6}"
                lines.append(row.rstrip())
    return lines


def figures(tree, columns):
    """Drops at the line end, model and ngspice, for each reading, node and column."""
    values = {}
    for (reading, node_nm, column), result in columns.items():
        if column == "full":
            continue
        full = columns[reading, node_nm, "full"]
        for source in ("model", "spice"):
            value = drop_pct(getattr(result, source)[END], getattr(full, source)[END])
            if value is None:
                raise RuntimeError(f"table2: no {source} delay at {TREE}/{node_nm}nm/{END} "
                                   f"({reading}, {column})")
            name = "ngspice" if source == "spice" else "model"
            values[f"{reading}_{node_nm}nm_{column}_{name}_pct"] = value
    return values


def summary(tree, columns, values):
    ends = [columns["table2", nm, "full"] for nm in tree.technologies]
    zetas = [c.zeta[END] for c in ends]
    shares = [c.inductive_share[END] for c in ends]
    mutual = [values[f"table2_{nm}nm_no_mutual_{source}_pct"]
              for nm in tree.technologies for source in ("model", "ngspice")]
    paper_mutual = [PAPER_DROP_PCT[nm]["no_mutual"] for nm in tree.technologies]
    lines = []
    for reading in EQUATION_10_READINGS:
        off = [values[f"{reading}_{nm}nm_no_coupling_{source}_pct"] - PAPER_DROP_PCT[nm]["no_coupling"]
               for nm in tree.technologies for source in ("model", "ngspice")]
        lines.append(f"without coupling, reading {reading} ({EQUATION_10_READINGS[reading]} on "
                     f"H/(H + 8.961S)): the line end lies {min(off):+.2f} to {max(off):+.2f} points "
                     "from Table 2 in the model and in ngspice")
    lines += [
        f"without mutual inductance: not reproduced. At the line end zeta is {min(zetas):.3f} to "
        f"{max(zetas):.3f} and the sum of C_k L_ik is {100 * min(shares):.1f} to "
        f"{100 * max(shares):.1f}% of b2, so leaving out 2Lmut moves the delay by "
        f"{min(mutual, key=abs):+.2f} to {max(mutual, key=abs):+.2f}% (model and ngspice, "
        f"reading table2) against {max(paper_mutual):+.1f} to {min(paper_mutual):+.1f}% in Table 2",
        "the tree of the paper's Fig. 3 is not given in its text, so the absolute delays of "
        "Table 2 are not compared; nodes with '-' are outside the two-pole domain (b2 <= 0)",
    ]
    return lines


def run(cases="tests/cases", build="build", out=sys.stdout, log=sys.stderr):
    started = time.monotonic()
    tree = load_tree(Path(cases) / f"{TREE}.json")
    columns, decks, fresh = simulate(tree, build)
    values = figures(tree, columns)

    lines = [f"generated by jiffy-wire bench table2 at commit {report.commit()}",
             f"Table 2 study on the bundled {TREE}: {decks} step decks ({fresh} run, "
             f"{decks - fresh} from the cache) at {2 * SPICE_SECTIONS} pi sections per piece and "
             f"{2 * TIME_STEPS} steps of the window at the most; drops in % of the full delay "
             "at the same node, the paper's at the tree of its Fig. 3",
             report.wall_time(started), ""]
    lines += table(tree, columns) + [""] + summary(tree, columns, values)

    report.write(build, "table2", lines, log=log)
    report.print_figures(values, out)
    return values
