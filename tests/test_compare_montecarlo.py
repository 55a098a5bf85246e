from pathlib import Path

import numpy as np
import pytest

from jiffywire import statistics
from jiffywire.benches import montecarlo
from jiffywire.cli import main
from jiffywire.spice.runner import SpiceError
from jiffywire.technology import technology
from jiffywire.tree import load_tree

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
FORK = CASES / "fork.json"
BRANCH = CASES / "branch.json"

# base delays of the stub in ps at 22 nm, doubled at 45 nm
BASE_PS = {"mid": 30.0, "split": 60.0, "far": 90.0, "near": 70.0}
W_SHARE, H_SHARE = 0.1, -0.04


def stub_delays(node, node_nm, z_row):
    scale = 2.0 if node_nm == 45 else 1.0
    return BASE_PS[node] * scale * (1.0 + W_SHARE * z_row[0] + H_SHARE * z_row[2]) * 1e-12


def stub_runs(monkeypatch):
    """Delays that follow the draw of each deck, read from the deck's place in
    its tree and technology block."""
    seen = []
    z = montecarlo.draws()

    def run_decks(decks, build):
        seen.extend(decks)
        values = []
        for index, deck in enumerate(decks):
            node_nm = 45 if "_45nm" in deck.name else 22
            row = z[index % len(z)]
            values.append({"delay": {node: stub_delays(node, node_nm, row)
                                     for node in deck.nodes}})
        return values, len(decks)

    monkeypatch.setattr(montecarlo, "run_decks", run_decks)
    return seen


def no_reports(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("compare --montecarlo wrote a report")

    monkeypatch.setattr(montecarlo.report, "write", refuse)
    monkeypatch.setattr(montecarlo, "write_plots", refuse)


def table_rows(out):
    return [line.split() for line in out.splitlines() if line.startswith(("fork/", "branch/"))]


def compare_fork(tmp_path, capsys, *extra):
    pending = tmp_path / "pending"
    pending.write_text("not a pending list\n")
    code = main(["--build", str(tmp_path / "build"), "--pending", str(pending), "compare",
                 str(FORK), "--montecarlo", *extra])
    captured = capsys.readouterr()
    assert pending.read_text() == "not a pending list\n"
    return code, captured


# table

def test_one_row_per_node_with_every_column(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch)
    no_reports(monkeypatch)
    code, captured = compare_fork(tmp_path, capsys)
    assert (code, captured.err) == (0, "")
    rows = table_rows(captured.out)
    assert [row[0] for row in rows] == [f"fork/{nm}nm/{node}" for nm in (22, 45)
                                        for node in ("mid", "split", "far", "near")]
    assert all(len(row) == 15 for row in rows)
    assert all(row[5] == "to" and row[12] == "to" for row in rows)
    header = captured.out.splitlines()[6].split()
    assert header == ["tree/node", "mean", "d00", "ps", "sample", "ps", "95%", "interval", "ps",
                      "err", "%", "sigma", "model", "ps", "sample", "ps", "95%", "interval",
                      "ps", "err", "%"]
    assert not (tmp_path / "build").exists()


def test_nodes_outside_the_domain_have_no_model_figure(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch)
    code, captured = compare_fork(tmp_path, capsys)
    rows = {row[0]: row for row in table_rows(captured.out)}
    for nm in (22, 45):
        mid = rows[f"fork/{nm}nm/mid"]
        assert (mid[1], mid[2], mid[7], mid[8], mid[9], mid[14]) == ("out", "-", "-", "out",
                                                                      "-", "-")
        assert float(mid[3]) > 0 and float(mid[10]) > 0
        assert rows[f"fork/{nm}nm/far"][1] in ("in", "miss")
    assert ("6 nodes in the statistical domain, 2 outside it with sample figures only"
            in captured.out)


def test_header_names_the_draws_the_decks_and_the_ladders(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch)
    code, captured = compare_fork(tmp_path, capsys)
    head = captured.out.splitlines()[:4]
    assert head[0].startswith("jiffy-wire compare --montecarlo: 8 nodes, the Monte Carlo "
                              "bench's 200 draws of (zW, zT, zH) with seed 20110118, 3 sigma "
                              "30%, 30%, 30% of nominal (S held); 400 step decks (400 run, 0 "
                              "from the cache)")
    assert head[1].endswith(": fork 16 sections and 1000 steps")
    assert head[2].startswith("bootstrap: 2000 resamples with seed 20110119, 95% percentile")
    assert "never gated" in head[3]


# the bench's own draws

def test_decks_are_those_of_the_bench(tmp_path, capsys, monkeypatch):
    seen = stub_runs(monkeypatch)
    code, _ = compare_fork(tmp_path, capsys, "--technology", "45")
    assert code == 0
    compared = list(seen)
    seen.clear()
    montecarlo.simulate([load_tree(FORK)], "unused", montecarlo.draws())
    bench = [deck for deck in seen if "_45nm" in deck.name]
    assert len(compared) == 200
    assert [(d.name, d.text) for d in compared] == [(d.name, d.text) for d in bench]
    assert all(d.name.endswith("_16_1000") for d in compared)


def test_stubs_keep_the_bench_ladder(tmp_path, capsys, monkeypatch):
    seen = stub_runs(monkeypatch)
    tree = tmp_path / "stubs.json"
    tree.write_text(FORK.read_text().replace('"fork"', '"stubs"'))
    assert main(["--build", str(tmp_path / "build"), "compare", str(tree), "--montecarlo",
                 "--technology", "22"]) == 0
    assert ": stubs 64 and 128 sections extrapolated, 8000 steps" in capsys.readouterr().out
    assert len(seen) == 400
    assert all(d.name.endswith("_64_8000") for d in seen[::2])
    assert all(d.name.endswith("_128_8000") for d in seen[1::2])


def test_technology_narrows_the_runs(tmp_path, capsys, monkeypatch):
    seen = stub_runs(monkeypatch)
    code, captured = compare_fork(tmp_path, capsys, "--technology", "22")
    assert code == 0
    assert {row[0].split("/")[1] for row in table_rows(captured.out)} == {"22nm"}
    assert len(seen) == 200 and all("_22nm" in d.name for d in seen)


# second computation of the printed figures

def test_sample_figures_against_a_hand_computation(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch)
    code, captured = compare_fork(tmp_path, capsys)
    rows = {row[0]: row for row in table_rows(captured.out)}
    z = montecarlo.draws()
    for nm in (22, 45):
        for node in BASE_PS:
            delays = np.array([stub_delays(node, nm, row) for row in z]) * 1e12
            row = rows[f"fork/{nm}nm/{node}"]
            assert float(row[3]) == pytest.approx(delays.mean(), abs=6e-4)
            assert float(row[10]) == pytest.approx(delays.std(ddof=1), abs=6e-4)

    # the bootstrap of one node, drawn again from its seed
    delays = np.array([stub_delays("far", 45, row) for row in z]) * 1e12
    picks = np.random.default_rng(20110119).integers(0, 200, size=(2000, 200))
    means = delays[picks].mean(axis=1)
    sigmas = delays[picks].std(axis=1, ddof=1)
    row = rows["fork/45nm/far"]
    assert float(row[4]) == pytest.approx(np.percentile(means, 2.5), abs=6e-4)
    assert float(row[6].rstrip("!")) == pytest.approx(np.percentile(means, 97.5), abs=6e-4)
    assert float(row[11]) == pytest.approx(np.percentile(sigmas, 2.5), abs=6e-4)
    assert float(row[13].rstrip("!")) == pytest.approx(np.percentile(sigmas, 97.5), abs=6e-4)


def test_model_figures_against_the_statistical_chain(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch)
    code, captured = compare_fork(tmp_path, capsys)
    rows = {row[0]: row for row in table_rows(captured.out)}
    tree = load_tree(FORK)
    for nm in (22, 45):
        for model in statistics.tree_statistics(tree, technology(nm), quadrature=False)[0]:
            if model.d is None:
                continue
            row = rows[f"fork/{nm}nm/{model.node}"]
            sigma = np.sqrt(sum(x * x for x in model.d[1:]))
            assert float(row[2]) == pytest.approx(model.d[0] * 1e12, abs=6e-4)
            assert float(row[9]) == pytest.approx(sigma * 1e12, abs=6e-4)
            sample_mean, sample_sigma = float(row[3]), float(row[10])
            assert float(row[7]) == pytest.approx(100 * (float(row[2]) - sample_mean)
                                                  / sample_mean, abs=0.02)
            assert float(row[14]) == pytest.approx(100 * (float(row[9]) - sample_sigma)
                                                   / sample_sigma, abs=0.05)


# stops

@pytest.mark.parametrize("argv, message", [
    (["compare", str(CASES / "bad" / "invalid_json.json"), "--montecarlo"],
     "invalid_json.json: invalid JSON at line"),
    (["compare", str(CASES / "absent.json"), "--montecarlo"], "absent.json: cannot read"),
    (["compare", str(FORK), str(CASES / "bad" / "cycle.json"), "--montecarlo"],
     "cycle.json: segment 'loop1', 'loop2': segments form a cycle"),
    (["compare", str(FORK), "--montecarlo", "--technology", "90"],
     "--technology 90: unknown technology '90'"),
    (["compare", str(FORK), "--montecarlo", "--technology", "32"],
     "fork.json: tree: runs at 22 nm, 45 nm only"),
])
def test_bad_tree_or_technology_stops_before_any_run(argv, message, tmp_path, capsys,
                                                     monkeypatch):
    seen = stub_runs(monkeypatch)
    assert main(["--build", str(tmp_path / "build")] + argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and message in captured.err
    assert seen == [] and not (tmp_path / "build").exists()


@pytest.mark.parametrize("argv", [["compare", "--montecarlo"],
                                  ["run", str(FORK), "--montecarlo"],
                                  ["compare", str(FORK), "--montecarlo=yes"]])
def test_bad_option_stops_before_any_run(argv, tmp_path, capsys, monkeypatch):
    seen = stub_runs(monkeypatch)
    with pytest.raises(SystemExit) as stop:
        main(["--build", str(tmp_path / "build")] + argv)
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""
    assert seen == []


def test_ngspice_failure_exits_1(tmp_path, capsys, monkeypatch):
    def run_decks(decks, build):
        raise SpiceError("deck step_fork_22nm: ngspice exited 1")

    monkeypatch.setattr(montecarlo, "run_decks", run_decks)
    code, captured = compare_fork(tmp_path, capsys)
    assert code == 1 and captured.out == ""
    assert captured.err == "jiffy-wire: deck step_fork_22nm: ngspice exited 1\n"


def test_missing_node_delay_exits_1(tmp_path, capsys, monkeypatch):
    def run_decks(decks, build):
        return [{"delay": {node: 1e-12 for node in deck.nodes if node != "far"}}
                for deck in decks], len(decks)

    monkeypatch.setattr(montecarlo, "run_decks", run_decks)
    code, captured = compare_fork(tmp_path, capsys)
    assert code == 1 and "gave no delay at far" in captured.err


# ngspice

def test_branch_at_45_in_ngspice(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("JIFFY_JOBS", "2")
    build = tmp_path / "build"
    assert main(["--build", str(build), "compare", str(BRANCH), "--technology", "45",
                 "--montecarlo"]) == 0
    out = capsys.readouterr().out
    assert "200 step decks (200 run, 0 from the cache)" in out
    rows = {row[0]: row for row in table_rows(out)}
    assert list(rows) == ["branch/45nm/split", "branch/45nm/east_end", "branch/45nm/west_end"]

    # the bench's functions on the same tree, from the cache that the run filled
    blocks, decks, fresh = montecarlo.simulate([load_tree(BRANCH)], build, montecarlo.draws(),
                                               technologies={45})
    assert (decks, fresh) == (200, 0)
    results, _ = montecarlo.node_samples(blocks)
    for result in results:
        row = rows[result.label]
        delays = result.delays * 1e12
        assert float(row[3]) == pytest.approx(delays.mean(), abs=6e-4)
        assert float(row[10]) == pytest.approx(delays.std(ddof=1), abs=6e-4)
        assert float(row[4]) == pytest.approx(result.mean_interval[0] * 1e12, abs=6e-4)
        assert float(row[13].rstrip("!")) == pytest.approx(result.sigma_interval[1] * 1e12,
                                                           abs=6e-4)


# branch at 45 nm on the bench's ladder, one run shared by the cases below

@pytest.fixture(scope="module")
def branch_samples(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("JIFFY_JOBS", "2")
        blocks, decks, _ = montecarlo.simulate([load_tree(BRANCH)],
                                               tmp_path_factory.mktemp("branch"),
                                               montecarlo.draws(), technologies={45})
    assert decks == 200
    results, _ = montecarlo.node_samples(blocks)
    return {result.node: result for result in results}


def widest_gap(delays):
    ordered = np.sort(delays) * 1e12
    gaps = np.diff(ordered)
    at = int(np.argmax(gaps))
    return gaps[at], ordered[:at + 1], ordered[at + 1:]


def test_branch_split_crosses_half_on_two_waves(branch_samples):
    # the front reaches split near 1.3 ps at about 0.5 V, so some draws cross
    # on it and the rest only on the reflections near 2.3 ps
    gap, early, late = widest_gap(branch_samples["split"].delays)
    assert gap > 0.4
    assert min(len(early), len(late)) >= 40
    assert gap > 5 * max(early.std(ddof=1), late.std(ddof=1))
    assert branch_samples["split"].sample_sigma > 4 * statistics.sigma_of(
        branch_samples["split"].d)

    for sink in ("east_end", "west_end"):
        assert widest_gap(branch_samples[sink].delays)[0] < 0.1


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: model sigma against the sample -83.0% at split, +73.0% at east_end, "
    "+66.2% at west_end on 16 sections and 1000 steps (-86.3%, +61.8%, +56.6% at 256 "
    "sections and 4000 steps); the two-pole form on an inductive net, and a split sample "
    "in two clusters"))
def test_branch_sigma_within_the_bound(branch_samples):
    errors = {node: result.figure("sigma").error_pct for node, result in branch_samples.items()}
    assert all(abs(error) <= montecarlo.SIGMA_BOUND_PCT for error in errors.values()), errors


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: model mean against the sample +11.3% at split, +13.6% at east_end, "
    "+23.4% at west_end on 16 sections and 1000 steps (+21.8%, +18.9%, +28.7% at 256 "
    "sections and 4000 steps); the two-pole form on an inductive net"))
def test_branch_mean_within_the_bound(branch_samples):
    errors = {node: result.figure("mean").error_pct for node, result in branch_samples.items()}
    assert all(abs(error) <= montecarlo.MEAN_BOUND_PCT for error in errors.values()), errors
