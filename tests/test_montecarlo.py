import math

import numpy as np
import pytest
from scipy import stats

from jiffywire.benches import montecarlo
from jiffywire.benches.montecarlo import (MonteCarloError, NodeSamples, bootstrap, draws,
                                          false_fail_chance, figures, interval, node_table,
                                          relative_changes, simulate, summary_table,
                                          text_histogram, write_plots)
from jiffywire.benches.pending_rows import montecarlo_rows, named_mismatches
from jiffywire.pending import PendingError, Row
from jiffywire.spice.reference import extrapolate
from jiffywire.spice.runner import SpiceError
from jiffywire import statistics
from jiffywire.statistics import Variation
from jiffywire.technology import technology
from jiffywire.tree import parse_tree


def samples(node, mean=100.0, sigma=10.0, other=None, tree="line", node_nm=22, sink=False,
            mean_interval=(95.0, 105.0), sigma_interval=(8.0, 12.0)):
    """Delays of 90, 100 and 110 ps (mean 100 ps, sample sigma 10 ps) and a
    model mean and sigma in ps, None for a node outside the domain."""
    def form(pair):
        return None if pair is None or pair[0] is None else (pair[0] * 1e-12, pair[1] * 1e-12,
                                                              0.0, 0.0)

    return NodeSamples(tree=tree, node_nm=node_nm, node=node, sink=sink,
                       delays=np.array([90.0, 100.0, 110.0]) * 1e-12, d=form((mean, sigma)),
                       other=form(other), mean_interval=tuple(x * 1e-12 for x in mean_interval),
                       sigma_interval=tuple(x * 1e-12 for x in sigma_interval))


# draws

def test_draws_are_fixed_standard_normals():
    z = draws()
    assert z.shape == (200, 3)
    assert np.array_equal(z, draws())
    assert not np.array_equal(z, draws(seed=1))
    assert np.all(np.abs(z.mean(axis=0)) < 0.25)
    assert np.all(np.abs(z.std(axis=0, ddof=1) - 1.0) < 0.2)
    assert draws(2).shape == (2, 3)
    with pytest.raises(MonteCarloError, match="at least 2 samples"):
        draws(1)


def test_relative_changes_are_z_times_one_sigma():
    assert relative_changes([[1.0, -2.0, 0.0]], Variation())[0] == pytest.approx(
        [0.1, -0.2, 0.0], rel=1e-12)
    wide = Variation((0.3, 0.15, 0.6))
    assert relative_changes([[1.0, 1.0, 1.0]], wide)[0] == pytest.approx([0.1, 0.05, 0.2],
                                                                         rel=1e-12)
    assert relative_changes([[-2.0, 2.0, 0.5]], wide)[0] == pytest.approx([-0.2, 0.1, 0.1],
                                                                          rel=1e-12)
    with pytest.raises(MonteCarloError):
        relative_changes(np.ones((4, 2)), Variation())


# bootstrap

def normal_sample(count=200, sigma=3.0, mean=10.0):
    return mean + sigma * stats.norm.ppf((np.arange(count) + 0.5) / count)


def near(width, expected, tolerance):
    return abs(width / expected - 1.0) <= tolerance


def test_bootstrap_intervals_against_normal_theory():
    values = normal_sample()
    spread = np.std(values, ddof=1)
    means, sigmas = bootstrap(values)
    assert means.shape == sigmas.shape == (1, montecarlo.RESAMPLES)

    low, high = interval(means)[:, 0]
    expected = 2 * 1.96 * spread / math.sqrt(200)
    assert near(high - low, expected, 0.10)
    assert not near(2 * (high - low), expected, 0.10)
    assert not near(0.5 * (high - low), expected, 0.10)
    assert low <= values.mean() <= high

    low, high = interval(sigmas)[:, 0]
    expected = 2 * 1.96 * spread / math.sqrt(2 * 199)
    assert near(high - low, expected, 0.15)
    assert not near(2 * (high - low), expected, 0.15)
    assert not near(0.5 * (high - low), expected, 0.15)
    assert low <= spread <= high


def test_bootstrap_resamples_every_row_alike():
    values = normal_sample()
    means, sigmas = bootstrap(np.vstack([values, values, 2 * values]))
    assert np.array_equal(means[0], means[1]) and np.array_equal(sigmas[0], sigmas[1])
    assert means[2] == pytest.approx(2 * means[0], rel=1e-12, abs=0)
    assert sigmas[2] == pytest.approx(2 * sigmas[0], rel=1e-12, abs=0)


def test_bootstrap_repeats_with_its_seed():
    values = normal_sample()
    first, again, other = bootstrap(values), bootstrap(values), bootstrap(values, seed=1)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[0], other[0])


def test_bootstrap_needs_two_samples_and_a_resample():
    assert bootstrap([1.0, 2.0], resamples=1)[0].shape == (1, 1)
    with pytest.raises(MonteCarloError):
        bootstrap([1.0])
    with pytest.raises(MonteCarloError):
        bootstrap([1.0, 2.0], resamples=0)


def test_bootstrap_refuses_a_nan_delay():
    with pytest.raises((MonteCarloError, ValueError)):
        bootstrap([1.0, float("nan"), 3.0])


def test_interval_is_the_linear_percentile():
    assert interval(np.arange(101), 0.9) == pytest.approx([5.0, 95.0], rel=1e-12, abs=0)
    assert interval(np.arange(101)) == pytest.approx([2.5, 97.5], rel=1e-12, abs=0)
    low, high = interval(np.vstack([np.arange(101), 2 * np.arange(101)]), 0.9)
    assert low == pytest.approx([5.0, 10.0], rel=1e-12, abs=0)
    assert high == pytest.approx([95.0, 190.0], rel=1e-12, abs=0)


# false fail chance

@pytest.mark.parametrize("resampled, failed", [
    (11.76, False), (11.77, True), (8.70, False), (8.69, True)])
def test_false_fail_is_past_15pct_of_the_resampled_sigma(resampled, failed):
    # the bound is 15% of the resampled sigma, so the edges are 10 / 0.85 and 10 / 1.15
    assert false_fail_chance([10.0], np.array([[resampled]])) == (1.0 if failed else 0.0)


def test_false_fail_counts_the_share_of_resamples():
    assert false_fail_chance([10.0], np.array([[11.76, 11.77, 8.70, 8.69]])) == 0.5
    assert false_fail_chance([10.0], np.array([[10.0, 11.77, 10.0, 10.0]])) == 0.25


def test_false_fail_counts_a_resample_once_in_either_order():
    first, second = [12.0, 10.0, 10.0, 10.0], [20.0, 24.0, 20.0, 20.0]
    assert false_fail_chance([10.0, 20.0], np.array([first, second])) == 0.5
    assert false_fail_chance([20.0, 10.0], np.array([second, first])) == 0.5
    both = [24.0, 24.0, 20.0, 20.0]
    assert false_fail_chance([10.0, 20.0], np.array([first, both])) == 0.5
    assert false_fail_chance([20.0, 10.0], np.array([both, first])) == 0.5
    with pytest.raises(MonteCarloError):
        false_fail_chance([10.0, 20.0, 30.0], np.array([first, second]))


# figures of one node

def test_mean_bound_just_past_each_limit():
    assert samples("a", 107.49).figure("mean").passes
    assert samples("a", 92.51).figure("mean").passes
    assert not samples("a", 107.51).figure("mean").passes
    assert not samples("a", 92.49).figure("mean").passes


def test_sigma_bound_just_past_each_limit():
    assert samples("a", sigma=11.49).figure("sigma").passes
    assert samples("a", sigma=8.51).figure("sigma").passes
    assert not samples("a", sigma=11.51).figure("sigma").passes
    assert not samples("a", sigma=8.49).figure("sigma").passes


def test_other_reading_is_judged_from_other():
    node = samples("a", 100.0, 10.0, other=(107.51, 11.49))
    assert not node.figure("mean", "other").passes
    assert node.figure("sigma", "other").passes
    assert node.figure("mean", "other").model == pytest.approx(107.51e-12, rel=1e-12, abs=0)
    assert node.figure("mean").passes


def test_inside_interval_at_both_ends():
    for mean, inside in ((95.0, True), (105.0, True), (94.99, False), (105.01, False)):
        assert samples("a", mean).figure("mean").inside_interval is inside
    for sigma, inside in ((8.0, True), (12.0, True), (7.99, False), (12.01, False)):
        assert samples("a", sigma=sigma).figure("sigma").inside_interval is inside


def test_out_of_domain_has_no_model():
    node = samples("a", None)
    assert not node.in_domain
    assert not node.figure("mean").in_domain and not node.figure("sigma").in_domain
    assert not samples("a").figure("mean", "other").in_domain


@pytest.mark.parametrize("name, reading", [("skew", "in use"), ("mean", "projected")])
def test_unknown_figure_or_reading_fails(name, reading):
    with pytest.raises((MonteCarloError, ValueError, KeyError)):
        samples("a").figure(name, reading)


def test_sample_sigma_is_unbiased():
    node = NodeSamples("line", 22, "a", True, np.array([1.0, 2.0, 3.0, 4.0]) * 1e-12, None,
                       None, (0, 0), (0, 0))
    assert node.sample_mean == pytest.approx(2.5e-12, rel=1e-12, abs=0)
    assert node.sample_sigma == pytest.approx(math.sqrt(5.0 / 3.0) * 1e-12, rel=1e-12, abs=0)


def test_skew_is_the_adjusted_fisher_pearson():
    # 0, 0, 0, 1, 5: mean 1.2, m2 = 18.8 / 5 = 3.76, m3 = 49.68 / 5 = 9.936
    node = NodeSamples("line", 22, "a", True, np.array([0.0, 0.0, 0.0, 1.0, 5.0]) * 1e-12,
                       None, None, (0, 0), (0, 0))
    expected = 9.936 / 3.76 ** 1.5 * math.sqrt(5 * 4) / (5 - 2)
    assert node.skew == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected == pytest.approx(2.0315, rel=1e-4, abs=0)


def test_tails_of_the_sample_and_the_model():
    node = NodeSamples("line", 22, "a", True, np.arange(10.0) * 1e-12, (100e-12, 3e-12, 4e-12, 0.0),
                       None, (0, 0), (0, 0))
    # linear percentile: positions 0.05 * 9 and 0.95 * 9
    assert node.sample_tails() == pytest.approx((0.45e-12, 8.55e-12), rel=1e-12, abs=0)
    spread = 1.6448536269514722 * 5e-12
    assert node.model_tails() == pytest.approx((100e-12 - spread, 100e-12 + spread), rel=1e-12, abs=0)
    assert node.model_tails((50e-12, 0.0, 0.0, 2e-12)) == pytest.approx(
        (50e-12 - 2e-12 * 1.6448536269514722, 50e-12 + 2e-12 * 1.6448536269514722), rel=1e-12)


def test_linear_errors_by_hand():
    node = NodeSamples("line", 22, "a", True, np.array([101.0, 115.0]) * 1e-12,
                       (100e-12, 3e-12, 4e-12, 1e-12), None, (0, 0), (0, 0))
    # 100 + 3 - 101 and 100 - 3 + 8 + 5 - 115
    assert node.linear_errors([[1.0, 0.0, 0.0], [-1.0, 2.0, 5.0]]) == pytest.approx(
        [2e-12, -5e-12], rel=1e-9)


# figures of the bench

def bench_results():
    """Worst mean at b, worst sigma at a; c outside the domain and d a
    listed miss of both figures, whose resampled sigmas would fail."""
    results = [samples("a", 103.0, 11.2, other=(108.0, 10.2)),
               samples("b", 94.0, 10.5, other=(99.0, 13.0)),
               samples("c", None),
               samples("d", 140.0, 30.0, other=(140.0, 30.0))]
    sigmas = np.array([[10.0, 10.0, 10.0, 10.0], [10.0, 12.0, 10.0, 10.0],
                       [10.0, 10.0, 20.0, 10.0], [10.0, 10.0, 10.0, 20.0]]) * 1e-12
    return results, sigmas


LISTED = {("line", 22, "d", "mean"), ("line", 22, "d", "sigma")}


def test_figures_take_the_worst_in_either_order():
    results, sigmas = bench_results()
    for order in (list(range(4)), list(reversed(range(4)))):
        values, where = figures([results[i] for i in order], sigmas[order], LISTED, [])
        assert values["mean_error_pct"] == pytest.approx(6.0)
        assert where["mean_error_pct"] == "line/22nm/b"
        assert values["sigma_error_pct"] == pytest.approx(12.0)
        assert where["sigma_error_pct"] == "line/22nm/a"
        assert values["projection_mean_error_pct"] == pytest.approx(8.0)
        assert where["projection_mean_error_pct"] == "line/22nm/a"
        assert values["projection_sigma_error_pct"] == pytest.approx(30.0)
        assert where["projection_sigma_error_pct"] == "line/22nm/b"
        assert values["sigma_false_fail_pct"] == 25.0


def test_figures_count_nodes():
    results, sigmas = bench_results()
    values, _ = figures(results, sigmas, LISTED, ["x"])
    assert values["samples"] == 3
    assert (values["nodes"], values["nodes_in_domain"], values["nodes_out_of_domain"]) == (4, 3, 1)
    assert (values["mean_judged"], values["sigma_judged"]) == (2, 2)
    assert values["mean_within_5pct"] == 1
    assert (values["mean_inside_interval"], values["sigma_inside_interval"]) == (1, 2)
    assert values["figures_left_out"] == 2 and values["pending_mismatches"] == 1


def test_a_listed_mean_leaves_its_sigma_judged():
    results, sigmas = bench_results()
    values, where = figures(results, sigmas, {("line", 22, "d", "mean")}, [])
    assert values["mean_error_pct"] == pytest.approx(6.0)
    assert values["sigma_error_pct"] == pytest.approx(200.0)
    assert where["sigma_error_pct"] == "line/22nm/d"
    assert values["sigma_false_fail_pct"] == 50.0
    assert (values["mean_judged"], values["sigma_judged"]) == (2, 3)


def test_projection_figures_absent_without_other():
    values, where = figures([samples("a", 103.0, 11.2)], np.full((1, 4), 10e-12), set(), [])
    assert "projection_mean_error_pct" not in values
    assert "projection_sigma_error_pct" not in where


def test_figures_fail_with_nothing_to_judge():
    with pytest.raises(MonteCarloError, match="judged no node"):
        figures([samples("c", None)], np.full((1, 4), 10e-12), set(), [])
    with pytest.raises(MonteCarloError, match="judged no node"):
        figures([samples("d")], np.full((1, 4), 10e-12), LISTED, [])
    with pytest.raises(MonteCarloError, match="judged no node"):
        figures([], np.zeros((0, 4)), set(), [])


def test_figures_refuse_sigmas_out_of_step():
    results, sigmas = bench_results()
    with pytest.raises((MonteCarloError, ValueError, IndexError)):
        figures(results, np.vstack([sigmas, sigmas[:1]]), LISTED, [])


def test_node_table_marks_each_status():
    results = [samples("a", 103.0), samples("b", 110.0), samples("d", 140.0), samples("c", None)]
    lines = node_table(results, {("line", 22, "d", "mean")})
    assert [line.split()[1] for line in lines[1:]] == ["in", "miss", "left", "out"]
    assert lines[2].split()[6].endswith("!")


def test_summary_table_with_every_sigma_listed():
    results = [samples("a", 103.0, 20.0)]
    lines = summary_table(results, {("line", 22, "a", "sigma")})
    assert len(lines) == 2 and lines[1].split()[3] == "+3.00"


# text histogram

def test_text_histogram_shades():
    # bins of 0 to 4: counts 4, 1, 0 and 3
    assert text_histogram([0, 0, 0, 0, 1, 3, 3, 4], bins=4) == ("@- #", 0.0, 4.0)
    # one sample beside a hundred still shows
    assert text_histogram([0.0] + [2.0] * 100, bins=3)[0] == ". @"
    assert len(text_histogram(normal_sample())[0]) == montecarlo.HISTOGRAM_BINS


def test_text_histogram_fails_on_no_or_nan_values():
    with pytest.raises(Exception):
        text_histogram([])
    with pytest.raises(Exception):
        text_histogram([1.0, float("nan"), 2.0])


# pending rows

def pending_figures():
    results = [samples("a", 103.0, 10.5), samples("b", 110.0, 10.0), samples("c", None),
               samples("e", 100.0, 8.0)]
    return [r.figure(name) for r in results for name in ("mean", "sigma")]


def test_miss_rows_for_judged_misses_only():
    lines = montecarlo_rows(pending_figures())
    assert [line.split()[0] for line in lines] == ["montecarlo:miss-mean:line/22nm/b",
                                                   "montecarlo:miss-sigma:line/22nm/e"]
    assert lines[0].split()[1] == "+10.00%,"
    assert lines[1].split()[1] == "-20.00%,"
    assert "model mean 110.000 ps against the sample mean 100.000 ps" in lines[0]
    assert "interval 95.000 to 105.000 ps" in lines[0]


def test_pending_rows_agree_with_the_bench():
    rows = [Row(*line.split(None, 1), number)
            for number, line in enumerate(montecarlo_rows(pending_figures()), 1)]
    problems, listed = named_mismatches(pending_figures(), rows, "montecarlo", ("mean", "sigma"))
    assert problems == []
    assert listed == {("line", 22, "b", "mean"), ("line", 22, "e", "sigma")}
    close = [Row("montecarlo:miss-mean:line/22nm/b", "+10.019%", 1)]
    assert named_mismatches(pending_figures(), close, "montecarlo", ("mean", "sigma"))[0] == []


@pytest.mark.parametrize("key, reason, problem", [
    ("montecarlo:miss-mean:line/22nm/b", "+12.00%", "quotes error % +12.00, measured +10.000"),
    ("montecarlo:miss-mean:line/22nm/b", "+10.021%", "quotes error % +10.021"),
    ("montecarlo:miss-mean:line/22nm/b", "no figure", "quotes no error %"),
    ("montecarlo:miss-sigma:line/22nm/b", "+0.00%", "now passes"),
    ("montecarlo:miss-mean:line/22nm/a", "+3.00%", "now passes"),
    ("montecarlo:miss-mean:line/22nm/zz", "+10.00%", "names no node"),
    ("montecarlo:miss-mean:line/45nm/b", "+10.00%", "names no node"),
    ("montecarlo:miss-mean:line/22nm/c", "+10.00%", "outside the statistical domain"),
    ("montecarlo:miss-skew:line/22nm/a", "+10.00%", "is no montecarlo miss row"),
])
def test_pending_rows_that_disagree(key, reason, problem):
    problems, _ = named_mismatches(pending_figures(), [Row(key, reason, 1)], "montecarlo",
                                   ("mean", "sigma"))
    assert len(problems) == 1 and problem in problems[0]


def test_garbled_miss_row_fails():
    with pytest.raises(PendingError):
        named_mismatches(pending_figures(), [Row("montecarlo:miss-mean:line/b", "+10.00%", 1)],
                         "montecarlo", ("mean", "sigma"))


# simulate

def small_tree(name, technologies):
    return parse_tree({"name": name, "root": "in", "technologies": technologies,
                       "segments": [{"name": "w", "parent": "in", "child": "b",
                                     "length_um": 100, "taps": [{"node": "a", "at_um": 50}]}],
                       "sinks": ["b"]})


def stub_runs(monkeypatch, missing=None):
    """Delays of (deck index + 1) ps at a and twice that at b."""
    seen = []

    def run_decks(decks, build):
        seen.extend(decks)
        return [{"delay": {node: (index + 1) * (2 if node == "b" else 1) * 1e-12
                           for node in deck.nodes if node != missing}}
                for index, deck in enumerate(decks)], len(decks)

    monkeypatch.setattr(montecarlo, "run_decks", run_decks)
    return seen


def test_simulate_ladders_and_draw_order(monkeypatch):
    seen = stub_runs(monkeypatch)
    z = draws(3)
    blocks, count, fresh = simulate([small_tree("stubs", [22]), small_tree("two", [22, 45])],
                                    "unused", z)
    # the stubs run each draw at 64 and 128 sections, the other trees once
    assert (count, fresh, len(seen)) == (12, 12, 12)
    assert all(deck.name.endswith("_64_8000") for deck in seen[:6:2])
    assert all(deck.name.endswith("_128_8000") for deck in seen[1:6:2])
    assert all(deck.name.endswith("_16_1000") for deck in seen[6:])
    assert [(tree.name, tech.node_nm) for tree, tech, _ in blocks] == [
        ("stubs", 22), ("two", 22), ("two", 45)]

    changes = relative_changes(z, Variation())
    for k, change in enumerate(changes):
        shift = "".join(f"_{name}{value:+g}" for name, value in zip("wth", change))
        assert shift in seen[2 * k].name and shift in seen[2 * k + 1].name
        for block in (1, 2):
            assert shift in seen[6 + 3 * (block - 1) + k].name
    # the stubs' delays are the limit of each pair: runs 1 and 2, 3 and 4, 5 and 6
    assert np.allclose(blocks[0][2][0], [extrapolate(k * 1e-12, (k + 1) * 1e-12)
                                         for k in (1, 3, 5)], rtol=1e-12, atol=0)
    assert np.allclose(blocks[1][2], np.array([[7, 8, 9], [14, 16, 18]]) * 1e-12, rtol=1e-12,
                       atol=0)
    assert blocks[2][2].shape == (2, 3)


def test_simulate_without_a_node_fails(monkeypatch):
    stub_runs(monkeypatch, missing="b")
    with pytest.raises(SpiceError, match="gave no delay at b"):
        simulate([small_tree("two", [22])], "unused", draws(2))


def test_simulate_passes_a_run_error_on(monkeypatch):
    def run_decks(decks, build):
        raise SpiceError("ngspice stopped")

    monkeypatch.setattr(montecarlo, "run_decks", run_decks)
    with pytest.raises(SpiceError, match="ngspice stopped"):
        simulate([small_tree("two", [22])], "unused", draws(2))


# plots

def test_plots_per_tree_and_technology(tmp_path):
    results = [samples("a", 100.0, 10.0), samples("b", None, sink=True),
               samples("a", None, node_nm=45), samples("b", None, node_nm=45, sink=True)]
    paths = write_plots(results, draws(3), tmp_path / "plots")
    assert paths == [tmp_path / "plots" / "line_22nm.png", tmp_path / "plots" / "line_45nm.png"]
    for path in paths:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_node_samples_join_the_model_and_the_bootstrap():
    tree = small_tree("line", [22])
    delays = np.vstack([np.linspace(1.0, 2.0, 50), np.linspace(3.0, 5.0, 50)]) * 1e-12
    results, sigmas = montecarlo.node_samples([(tree, technology(22), delays)], resamples=300)
    assert [(r.node, r.sink) for r in results] == [("a", False), ("b", True)]
    assert sigmas.shape == (2, 300)
    assert results[1].sample_mean == pytest.approx(4e-12, rel=1e-12, abs=0)
    low, high = results[1].mean_interval
    assert low < 4e-12 < high
    model = statistics.tree_statistics(tree, technology(22), quadrature=False)[0][1]
    assert results[1].d == model.d

    with pytest.raises(MonteCarloError, match="same nodes"):
        montecarlo.node_samples([(tree, technology(22), delays[:1])], resamples=10)
