import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from jiffywire import statistics
from jiffywire.benches import report
from jiffywire.benches.common import (DELAY_BOUND_PCT, SPICE_SECTIONS, STUB_LADDER, TIME_STEPS,
                                      WITHIN_PCT, bundled_trees, error_pct)
from jiffywire.benches.pending_rows import (listed_unsettled, montecarlo_rows, named_mismatches,
                                            unsettled_rows)
from jiffywire.pending import node_rows, read_pending
from jiffywire.spice.reference import Ladder, Reference
from jiffywire.spice.runner import run_decks
from jiffywire.technology import technology

# one fixed set of draws of (zW, zT, zH) serves every tree and technology
SAMPLES = 200
SEED = 20110118

# bootstrap of the sample mean and sigma at every node
RESAMPLES = 2000
BOOTSTRAP_SEED = 20110119
CONFIDENCE = 0.95

# ladders of the samples: a quarter of the nominal bench's sections and half
# its steps on the RC-dominated trees, whose settle shows that they suffice,
# and on the stubs the limit of 64 and 128 sections (benches.common)
LADDERS = {"stubs": STUB_LADDER}
DEFAULT_LADDER = Ladder(SPICE_SECTIONS // 4, TIME_STEPS // 2)

# the reference is settled on the first draws against the ladder of twice
# the sections and steps: each judged mean and sigma over those draws may
# move by a tenth of its bound
SETTLE_DRAWS = 10
SETTLE_SHARE = 0.1

# mean of the equivalent-Elmore class (finding R1), sigma as specified
MEAN_BOUND_PCT = DELAY_BOUND_PCT
SIGMA_BOUND_PCT = 15.0
FIGURES = ("mean", "sigma")
READINGS = ("in use", "other")

# the paper's Table 3 errors of mean and sigma against HSPICE, in %, on its
# own tree; printed beside the project's worst errors, never a pass mark
TABLE_3_PCT = {22: (1.24, -3.35), 32: (-2.94, -2.38), 45: (-3.01, -3.44)}

# tails of a normal model against the sample
TAIL = 0.05
HISTOGRAM_BINS = 12
_SHADES = " .:-=+*#%@"


class MonteCarloError(RuntimeError):
    pass


def draws(samples=SAMPLES, seed=SEED):
    """(samples, 3) independent standard normals zW, zT, zH."""
    if samples < 2:
        raise MonteCarloError(f"a Monte Carlo needs at least 2 samples, got {samples}")
    return np.random.default_rng(seed).standard_normal((samples, 3))


def relative_changes(z, variation):
    """The relative changes of W, T and H at each draw: z_j sigma_j / X_nom."""
    z = np.asarray(z, float)
    if z.ndim != 2 or z.shape[1] != 3:
        raise MonteCarloError(f"draws must be (samples, 3), got the shape {z.shape}")
    return z * np.array(variation.three_sigma) / 3.0


def sample_sigma(values, axis=-1):
    return np.std(values, axis=axis, ddof=1)


def bootstrap(delays, resamples=RESAMPLES, seed=BOOTSTRAP_SEED):
    """Means and sigmas of `resamples` resamples of the samples (last axis),
    with one set of resample indices for every row, so that rows stay
    joined as they were drawn: two arrays (rows, resamples)."""
    delays = np.atleast_2d(np.asarray(delays, float))
    count = delays.shape[-1]
    if count < 2 or resamples < 1:
        raise MonteCarloError(f"bootstrap of {count} samples with {resamples} resamples")
    if not np.all(np.isfinite(delays)):
        raise MonteCarloError("bootstrap of samples that are not all finite")
    picks = np.random.default_rng(seed).integers(0, count, size=(resamples, count))
    taken = delays[:, picks]
    return taken.mean(axis=-1), sample_sigma(taken)


def interval(values, confidence=CONFIDENCE):
    """The percentile interval (low, high) along the last axis."""
    tail = 50.0 * (1.0 - confidence)
    return np.percentile(values, [tail, 100.0 - tail], axis=-1)


def false_fail_chance(sigmas, resampled, bound_pct=SIGMA_BOUND_PCT):
    """The chance that a model equal to the true sigma fails the bound on a
    draw of this size, estimated from the bootstrap: the share of resamples
    whose sigma is past the bound from the sample's, taken as the truth.
    Rows are judged together, so a resample fails where any row fails."""
    sigmas = np.asarray(sigmas, float)[:, None]
    resampled = np.asarray(resampled, float)
    if resampled.ndim != 2 or resampled.shape[0] != sigmas.shape[0]:
        raise MonteCarloError(f"{sigmas.shape[0]} sigmas against resamples of the shape "
                              f"{resampled.shape}")
    failed = np.abs(sigmas - resampled) > bound_pct / 100.0 * resampled
    return float(np.mean(failed.any(axis=0)))


@dataclass(frozen=True)
class NodeSamples:
    """The ngspice delays of one node over the draws, the model's linear
    form d00 + sum d0j zj under the reading in use and the other reading,
    and the bootstrap intervals of the sample mean and sigma."""

    tree: str
    node_nm: int
    node: str
    sink: bool
    delays: np.ndarray
    d: tuple | None
    other: tuple | None
    mean_interval: tuple
    sigma_interval: tuple

    @property
    def label(self):
        return f"{self.tree}/{self.node_nm}nm/{self.node}"

    @property
    def in_domain(self):
        return self.d is not None

    @property
    def sample_mean(self):
        return float(np.mean(self.delays))

    @property
    def sample_sigma(self):
        return float(sample_sigma(self.delays))

    @property
    def skew(self):
        return float(stats.skew(self.delays, bias=False))

    def sample_tails(self):
        return tuple(float(x) for x in np.percentile(self.delays, [100 * TAIL, 100 * (1 - TAIL)]))

    def model_tails(self, form=None):
        form = self.d if form is None else form
        spread = stats.norm.ppf(1.0 - TAIL) * statistics.sigma_of(form)
        return form[0] - spread, form[0] + spread

    def linear_errors(self, z):
        """d00 + sum d0j z_jk less the ngspice delay of sample k (s)."""
        form = np.array(self.d)
        return form[0] + np.asarray(z, float) @ form[1:] - self.delays

    def figure(self, name, reading="in use"):
        """The mean or sigma of the linear form under the reading in use, or
        under the other reading, against the sample's."""
        if name not in FIGURES or reading not in READINGS:
            raise MonteCarloError(f"no figure {name!r} under the reading {reading!r}")
        form = self.d if reading == "in use" else self.other
        if name == "mean":
            model, sample, bounds, bound = (None if form is None else form[0], self.sample_mean,
                                            self.mean_interval, MEAN_BOUND_PCT)
        else:
            model, sample, bounds, bound = (None if form is None else statistics.sigma_of(form),
                                            self.sample_sigma, self.sigma_interval,
                                            SIGMA_BOUND_PCT)
        return Figure(self.tree, self.node_nm, self.node, name, model, sample, bounds, bound)


@dataclass(frozen=True)
class Figure:
    """The model's mean or sigma at one node against the sample's."""

    tree: str
    node_nm: int
    node: str
    name: str
    model: float | None
    sample: float
    interval: tuple
    bound_pct: float

    @property
    def label(self):
        return f"{self.tree}/{self.node_nm}nm/{self.node}"

    @property
    def key(self):
        return (self.tree, self.node_nm, self.node, self.name)

    @property
    def in_domain(self):
        return self.model is not None

    @property
    def error_pct(self):
        return error_pct(self.model, self.sample)

    @property
    def passes(self):
        return abs(self.error_pct) <= self.bound_pct

    @property
    def inside_interval(self):
        return self.interval[0] <= self.model <= self.interval[1]


def ladder(tree, ladders=None):
    """The Ladder of the samples of a tree."""
    ladders = LADDERS if ladders is None else ladders
    return ladders.get(tree.name, DEFAULT_LADDER)


def simulate(trees, build, z, variation=statistics.Variation(), ladders=None, technologies=None):
    """ngspice delays of every node at every draw, as one (nodes, samples)
    array per tree and technology, at every technology of each tree or only
    at those given."""
    return _reference_blocks(_models(trees, technologies), build, relative_changes(z, variation),
                             lambda tree: ladder(tree, ladders))


def _models(trees, technologies):
    return [(tree, technology(node_nm)) for tree in trees for node_nm in tree.technologies
            if technologies is None or node_nm in technologies]


def _reference_blocks(models, build, changes, ladder_of):
    """Every node's delay at every change, one (nodes, changes) array per
    tree and technology, and the count of decks and of those run."""
    changes = [tuple(float(x) for x in change) for change in changes]
    references = [Reference(tree, tech, ladder_of(tree), change)
                  for tree, tech in models for change in changes]
    decks = [deck for reference in references for deck in reference.decks]
    values, fresh = run_decks(decks, build)
    blocks, first = [], 0
    for index, (tree, tech) in enumerate(models):
        runs = []
        for reference in references[index * len(changes):(index + 1) * len(changes)]:
            count = len(reference.decks)
            runs.append(reference.delays(values[first:first + count]))
            first += count
        blocks.append((tree, tech, np.array([[run[node] for run in runs]
                                             for node in tree.nodes()])))
    return blocks, len(decks), fresh


def settle_ladder(tree, ladders=None):
    return ladder(tree, ladders).finer()


def settle(trees, build, z, variation=statistics.Variation(), technologies=None, ladders=None):
    """ngspice delays of every node at the first SETTLE_DRAWS draws on the
    finer ladder of each tree, as (tree, technology, (nodes, draws))."""
    return _reference_blocks(_models(trees, technologies), build,
                             relative_changes(z[:SETTLE_DRAWS], variation),
                             lambda tree: settle_ladder(tree, ladders))


@dataclass(frozen=True)
class Settled:
    """A judged mean or sigma over the first draws on the bench's ladder and
    on the finer one, and the move as a share of the figure's bound."""

    label: str
    name: str
    bench: float
    finer: float
    bound_pct: float
    key: tuple = ()

    @property
    def share(self):
        return abs(self.bench - self.finer) / (self.bound_pct / 100.0 * abs(self.finer))

    @property
    def settled(self):
        return self.share <= SETTLE_SHARE


def settled_figures(results, blocks, left_out):
    """A Settled for every judged mean and sigma. `blocks` hold the finer
    ladder's delays at the first draws of every node of `results`; a node
    without them fails."""
    finer = {}
    for tree, tech, delays in blocks:
        if len(delays) != len(tree.nodes()):
            raise MonteCarloError(f"tree '{tree.name}' at {tech.name}: {len(delays)} rows of "
                                  f"settle delays for {len(tree.nodes())} nodes")
        for node, row in zip(tree.nodes(), delays):
            finer[(tree.name, tech.node_nm, node)] = np.asarray(row, float)
    by_node = {(r.tree, r.node_nm, r.node): r for r in results}
    found = []
    for name in FIGURES:
        for f in judged_figures(results, left_out, name):
            key = (f.tree, f.node_nm, f.node)
            if key not in finer:
                raise MonteCarloError(f"{f.label}: no delays on the finer ladder")
            draws = len(finer[key])
            result = by_node[key]
            if draws < 2 or len(result.delays) < draws:
                raise MonteCarloError(f"{f.label}: {draws} settle draws against "
                                      f"{len(result.delays)} samples")
            measure = np.mean if name == "mean" else sample_sigma
            found.append(Settled(f.label, name, float(measure(result.delays[:draws])),
                                 float(measure(finer[key])), f.bound_pct, f.key))
    return found


def settle_values(settled):
    """The worst share and where it is, and the count of figures past a tenth."""
    if not settled:
        raise MonteCarloError("no judged figure was settled")
    share, worst = report.worst(settled, "share")
    return ({"reference_settle_share": share,
             "reference_unsettled": sum(not s.settled for s in settled)},
            {"reference_settle_share": f"{worst.name} at {worst.label}"})


def settle_table(settled):
    lines = [f"{'tree/node':<24} {'figure':<6} {'bench ps':>9} {'finer ps':>9} {'share':>6}"]
    for s in settled:
        lines.append(f"{s.label:<24} {s.name:<6} {s.bench * 1e12:>9.4f} {s.finer * 1e12:>9.4f} "
                     f"{s.share:>6.3f}{'' if s.settled else ' !'}")
    return lines


def node_samples(blocks, variation=statistics.Variation(), resamples=RESAMPLES):
    """NodeSamples of every node, and the bootstrap sigmas of all nodes
    (nodes, resamples), drawn with one set of resample indices."""
    results, sigmas = [], []
    for tree, tech, delays in blocks:
        spread, _ = statistics.tree_statistics(tree, tech, variation, quadrature=False)
        if [model.node for model in spread] != tree.nodes() or len(delays) != len(spread):
            raise MonteCarloError(f"tree '{tree.name}' at {tech.name}: the samples and the "
                                  "model do not list the same nodes")
        means, resampled = bootstrap(delays, resamples)
        mean_low, mean_high = interval(means)
        sigma_low, sigma_high = interval(resampled)
        sigmas.append(resampled)
        for row, model in enumerate(spread):
            results.append(NodeSamples(
                tree=tree.name, node_nm=tech.node_nm, node=model.node,
                sink=model.node in tree.sinks, delays=delays[row], d=model.d, other=model.other,
                mean_interval=(mean_low[row], mean_high[row]),
                sigma_interval=(sigma_low[row], sigma_high[row])))
    return results, np.concatenate(sigmas)


def text_histogram(values, bins=HISTOGRAM_BINS):
    """One character a bin, darker for more samples; an empty bin is blank."""
    counts, edges = np.histogram(values, bins=bins)
    top = counts.max()
    if top == 0:
        raise MonteCarloError("histogram of no values")
    shades = "".join(_SHADES[math.ceil((len(_SHADES) - 1) * c / top)] for c in counts)
    return shades, edges[0], edges[-1]


def judged_figures(results, left_out, name, reading="in use"):
    return [f for f in (r.figure(name, reading) for r in results)
            if f.in_domain and f.key not in left_out]


def figures(results, sigmas, left_out, problems):
    """The worst error of the mean and of the sigma over the judged nodes,
    the counts, and figures that gate nothing. `sigmas` holds the bootstrap
    sigmas of every node, in the order of `results`."""
    values, where = {}, {}
    if len(sigmas) != len(results):
        raise MonteCarloError(f"bootstrap sigmas of {len(sigmas)} nodes for {len(results)} nodes")
    judged = {name: judged_figures(results, left_out, name) for name in FIGURES}
    if not any(judged.values()):
        raise MonteCarloError("the Monte Carlo bench judged no node in the statistical domain")

    # a figure whose every node is a listed miss has no value, so its row fails
    for name in FIGURES:
        if not judged[name]:
            continue
        value, picked = report.worst(judged[name], "error_pct")
        values[f"{name}_error_pct"], where[f"{name}_error_pct"] = value, picked.label
        values[f"{name}_inside_interval"] = sum(f.inside_interval for f in judged[name])
        other = judged_figures(results, left_out, name, "other")
        if other:
            value, picked = report.worst(other, "error_pct")
            values[f"projection_{name}_error_pct"] = value
            where[f"projection_{name}_error_pct"] = picked.label

    sigma_judged = {(f.tree, f.node_nm, f.node) for f in judged["sigma"]}
    rows = [i for i, r in enumerate(results) if (r.tree, r.node_nm, r.node) in sigma_judged]
    values.update({
        "samples": len(results[0].delays),
        "nodes": len(results),
        "nodes_in_domain": sum(r.in_domain for r in results),
        "nodes_out_of_domain": sum(not r.in_domain for r in results),
        "mean_judged": len(judged["mean"]),
        "sigma_judged": len(judged["sigma"]),
        "mean_within_5pct": sum(abs(f.error_pct) <= WITHIN_PCT for f in judged["mean"]),
        "figures_left_out": len(left_out),
        "pending_mismatches": len(problems),
    })
    if rows:
        values["sigma_false_fail_pct"] = 100.0 * false_fail_chance(
            [results[i].sample_sigma for i in rows], sigmas[rows])
    return values, where


STATUS_KEY = ("status: in (judged, within its bound), miss (judged, past its bound), "
              "left (a listed miss or unsettled reference, left out of the models), out "
              "(outside the statistical domain, no figure)")


def _status(figure, left_out):
    if not figure.in_domain:
        return "out"
    if figure.key in left_out:
        return "left"
    return "in" if figure.passes else "miss"


def node_table(results, left_out):
    lines = [f"{'tree/node':<24} {'mean':<4} {'d00 ps':>10} {'sample ps':>10} "
             f"{'95% interval ps':>21} {'err %':>7} {'sigma':<5} {'model ps':>9} "
             f"{'sample ps':>9} {'95% interval ps':>17} {'err %':>7}"]
    for r in results:
        parts = []
        for name, width, form in (("mean", 10, ".3f"), ("sigma", 9, ".3f")):
            f = r.figure(name)
            low, high = (report.ps(x, form) for x in f.interval)
            inside = "" if not f.in_domain else (" " if f.inside_interval else "!")
            error = f"{f.error_pct:+.2f}" if f.in_domain else "-"
            parts.append(f"{_status(f, left_out):<{4 if name == 'mean' else 5}} "
                         f"{report.ps(f.model, form):>{width}} {report.ps(f.sample, form):>{width}} "
                         f"{low + ' to ' + high:>{2 * width - 3}}{inside} {error:>7}")
        lines.append(f"{r.label:<24} " + " ".join(parts))
    return lines


def sink_table(results):
    lines = [f"{'tree/sink':<24} {'skew':>6} {'sample 5% ps':>12} {'model 5% ps':>11} "
             f"{'sample 95% ps':>13} {'model 95% ps':>12}"]
    for r in results:
        if not r.sink:
            continue
        low, high = r.sample_tails()
        model = r.model_tails() if r.in_domain else (None, None)
        lines.append(f"{r.label:<24} {r.skew:>+6.3f} {low * 1e12:>12.3f} "
                     f"{report.ps(model[0]):>11} {high * 1e12:>13.3f} {report.ps(model[1]):>12}")
    return lines


def histogram_lines(results, z):
    lines = [f"{'tree/node':<24} {'mean ps':>8} {'sigma ps':>8} {'worst ps':>9}  "
             f"error of the linear model from low to high ({HISTOGRAM_BINS} bins)"]
    for r in results:
        if not r.in_domain:
            continue
        errors = r.linear_errors(z) * 1e12
        shades, low, high = text_histogram(errors)
        worst = errors[np.argmax(np.abs(errors))]
        lines.append(f"{r.label:<24} {errors.mean():>+8.3f} {sample_sigma(errors):>8.3f} "
                     f"{worst:>+9.3f}  {low:+.3f} |{shades}| {high:+.3f}")
    return lines


def summary_table(results, left_out):
    """Per tree and technology: the judged nodes, the worst mean and sigma
    errors, and the nodes whose model lies inside the bootstrap interval,
    beside the paper's Table 3 errors at that technology."""
    lines = [f"{'tree':<12} {'nm':>3} {'judged':>6} {'worst mean %':>12} {'worst sigma %':>13} "
             f"{'inside mean':>11} {'inside sigma':>12} {'Table 3 mean %':>14} "
             f"{'Table 3 sigma %':>15}"]
    groups = {}
    for r in results:
        groups.setdefault((r.tree, r.node_nm), []).append(r)
    for (tree, node_nm), members in groups.items():
        mean = judged_figures(members, left_out, "mean")
        sigma = judged_figures(members, left_out, "sigma")
        paper = TABLE_3_PCT[node_nm]
        worst = [f"{max((f.error_pct for f in found), key=abs):+.2f}" if found else "-"
                 for found in (mean, sigma)]
        inside = [sum(f.inside_interval for f in found) for found in (mean, sigma)]
        lines.append(f"{tree:<12} {node_nm:>3} {len(mean):>6} {worst[0]:>12} {worst[1]:>13} "
                     f"{inside[0]:>11} {inside[1]:>12} {paper[0]:>+14.2f} {paper[1]:>+15.2f}")
    return lines


def write_plots(results, z, folder):
    """One PNG per tree and technology: the error histogram of the linear
    model at each node in the domain, and the sample histogram of the delay
    under the model's normal density at the sink of largest sigma."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    groups = {}
    for r in results:
        groups.setdefault((r.tree, r.node_nm), []).append(r)
    written = []
    for (tree, node_nm), members in groups.items():
        inside = [r for r in members if r.in_domain]
        sinks = [r for r in inside if r.sink] or [r for r in members if r.sink]
        widest = max(sinks, key=lambda r: statistics.sigma_of(r.d) if r.in_domain
                     else r.sample_sigma)
        panels = len(inside) + 1
        columns = min(4, panels)
        rows = math.ceil(panels / columns)
        figure, axes = pyplot.subplots(rows, columns, figsize=(3.2 * columns, 2.4 * rows),
                                       squeeze=False)
        for ax, r in zip(axes.flat, inside):
            ax.hist(r.linear_errors(z) * 1e12, bins=HISTOGRAM_BINS * 2, color="0.5")
            ax.set_title(r.node, fontsize=8)
            ax.set_xlabel("linear model - ngspice (ps)", fontsize=7)
            ax.tick_params(labelsize=6)
        ax = axes.flat[len(inside)]
        delays = widest.delays * 1e12
        ax.hist(delays, bins=HISTOGRAM_BINS * 2, density=True, color="0.7", label="ngspice")
        if widest.in_domain:
            mean, sigma = widest.d[0] * 1e12, statistics.sigma_of(widest.d) * 1e12
            grid = np.linspace(delays.min() - sigma, delays.max() + sigma, 200)
            ax.plot(grid, stats.norm.pdf(grid, mean, sigma), color="k", label="model")
        ax.set_title(f"{widest.node}: delay", fontsize=8)
        ax.set_xlabel("delay (ps)", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.legend(fontsize=6)
        for ax in axes.flat[panels:]:
            ax.set_visible(False)
        figure.suptitle(f"{tree} at {node_nm} nm, {len(z)} samples", fontsize=9)
        margin = 0.5 / (2.4 * rows)
        figure.subplots_adjust(left=0.06, right=0.98, bottom=margin, top=1 - margin,
                               hspace=0.9, wspace=0.3)
        path = folder / f"{tree}_{node_nm}nm.png"
        figure.savefig(path, dpi=80)
        pyplot.close(figure)
        written.append(path)
    return written


def run(cases="tests/cases", build="build", pending="signoff/pending",
        out=sys.stdout, log=sys.stderr):
    started = time.monotonic()
    variation = statistics.Variation()
    trees = bundled_trees(cases)
    z = draws()
    blocks, decks, fresh = simulate(trees, build, z, variation)
    results, sigmas = node_samples(blocks, variation)
    everything = [r.figure(name) for r in results for name in FIGURES]
    missed = {f.key for f in everything if f.in_domain and not f.passes}
    rows = read_pending(pending)
    problems, left_out = named_mismatches(everything, rows, "montecarlo", FIGURES,
                                          ("miss", "unsettled"))
    finer, finer_decks, finer_fresh = settle(trees, build, z, variation)
    settled = settled_figures(results, finer, left_out)
    unsettled = {(*key, name): row for name in FIGURES
                 for key, row in node_rows(rows, "montecarlo", f"unsettled-{name}").items()}
    problems += listed_unsettled({s.key: s.share for s in settled}, unsettled, SETTLE_SHARE)
    left_out |= set(unsettled)
    values, where = figures(results, sigmas, left_out, problems)
    settle_found, settle_where = settle_values([s for s in settled if s.key not in unsettled])
    values.update(settle_found)
    where.update(settle_where)
    plots = write_plots(results, z, Path(build) / "reports" / "montecarlo")

    three_sigma = ", ".join(f"{100 * f:g}%" for f in variation.three_sigma)
    ladders = ", ".join(f"{tree.name} {ladder(tree).describe()}" for tree in trees)
    outside = [r for r in results if not r.in_domain]
    lines = [f"generated by jiffy-wire bench montecarlo at commit {report.commit()}",
             f"Monte Carlo bench: {len(z)} draws of (zW, zT, zH) with seed {SEED}, 3 sigma "
             f"{three_sigma} of nominal (S held), one set for every tree and technology; "
             f"{decks} step decks ({fresh} run, {decks - fresh} from the cache)",
             f"ladders (pi sections per piece, steps of the window at the most, each branch of the "
             f"root in a deck of its own window): {ladders}",
             f"bootstrap: {RESAMPLES} resamples with seed {BOOTSTRAP_SEED}, "
             f"{100 * CONFIDENCE:g}% percentile intervals of the sample mean and sigma "
             "(! marks a model outside its interval)",
             f"bounds: mean {MEAN_BOUND_PCT:g}% and sigma {SIGMA_BOUND_PCT:g}% of the sample "
             "value, at nodes in the statistical domain; model: d00 and the root sum of squares "
             "of d0j under derivative forms",
             f"settled: each judged mean and sigma over the first {SETTLE_DRAWS} draws on the "
             "bench's ladder against a finer one (" + ", ".join(
                 f"{tree.name} {settle_ladder(tree).describe()}" for tree in trees)
             + f", each branch of the root in a deck of its own window; {finer_decks} decks, "
             f"{finer_fresh} run), which may move it by {SETTLE_SHARE:g} of its bound",
             report.wall_time(started), "", STATUS_KEY, ""]
    lines += node_table(results, left_out)
    lines += ["", "worst nodes:"] + [f"  {name}: {label}" for name, label in where.items()]
    lines += ["", "per tree and technology, beside the paper's Table 3 errors on its own tree "
              "(compared, never a pass mark):"] + summary_table(results, left_out)
    lines += ["", f"gating nothing: {values['mean_within_5pct']} of {values['mean_judged']} means "
              f"within {WITHIN_PCT:g}%; the projected reading of the linear forms gives worst "
              f"errors of {values.get('projection_mean_error_pct', float('nan')):.2f}% (mean) "
              f"and {values.get('projection_sigma_error_pct', float('nan')):.2f}% (sigma); "
              f"a model equal to the true sigma fails the {SIGMA_BOUND_PCT:g}% row on a draw of "
              f"{len(z)} with a chance of {values.get('sigma_false_fail_pct', float('nan')):.1f}% over all judged "
              "nodes together, from the bootstrap spread"]
    lines += ["", f"sinks: sample skew, and the sample's {100 * TAIL:g}% and "
              f"{100 * (1 - TAIL):g}% points against the normal model's"] + sink_table(results)
    lines += ["", "error of the linear model d00 + sum d0j zjk against ngspice sample k:"]
    lines += histogram_lines(results, z)
    lines += ["", f"judged figures over the first {SETTLE_DRAWS} draws on the bench's ladder "
              "and on the finer one, and the move as a share of the bound (! past "
              f"{SETTLE_SHARE:g}):"] + settle_table(settled)
    lines += ["", f"{len(outside)} nodes outside the statistical domain, no figure given; "
              "sample mean and sigma:"]
    lines += [f"  {r.label}: {r.sample_mean * 1e12:.3f} ps, {r.sample_sigma * 1e12:.3f} ps"
              for r in outside]
    lines += ["", f"plots: {len(plots)} PNG files in {Path(build) / 'reports' / 'montecarlo'}"]
    lines += ["", "pending list problems:"] + [f"  {p}" for p in problems or ["none"]]

    report.write(build, "montecarlo", lines,
                 montecarlo_rows(everything)
                 + unsettled_rows([s for s in settled if s.key not in missed], SETTLE_SHARE), log)
    report.print_figures(values, out)
    return values
