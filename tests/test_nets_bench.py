from dataclasses import dataclass, field

import pytest

from jiffywire.benches import nets as bench
from jiffywire.nets import Comparison, bound_ps, passes, pi_passes
from jiffywire.pending import PendingError, Row
from jiffywire.sta.annotation import Annotation


@dataclass
class Models:
    label: str
    pi_error: str = ""
    tree: object = None


@dataclass
class Tree:
    sinks: tuple = ("s1", "s2")


@dataclass
class Result:
    models: Models
    spef: list
    pi: list
    reads: dict = field(default_factory=dict)

    @property
    def pi_missed(self):
        return bool(self.pi) and not pi_passes(self.pi)


def pi(label, delay_pct, slew_pct=0.0, reference=100e-12):
    return [Comparison(label, "pi delay", "in", reference * (1 + delay_pct / 100), reference),
            Comparison(label, "pi slew", "in", reference * (1 + slew_pct / 100), reference)]


def spef(label, errors_pct, reference=200e-12):
    return [Comparison(label, "detailed delay", f"s{k}", reference * (1 + e / 100), reference)
            for k, e in enumerate(errors_pct)]


def result(label, delay_pct=1.0, slew_pct=0.5, spef_pct=(0.0, 0.0), pi_error="", whole=True):
    reads = {f"{label}.spef": Annotation(problems=[] if whole else ["line 1: Warning: x"])}
    return Result(Models(label, pi_error, Tree()), spef(label, spef_pct),
                  [] if pi_error else pi(label, delay_pct, slew_pct), reads)


def row(key, reason="reason"):
    return Row(key, reason, 1)


# bounds

def test_bound_is_the_larger_of_percent_and_floor():
    assert bound_ps(100e-12, 5.0, 2.0) == pytest.approx(5.0, rel=1e-12, abs=0)
    assert bound_ps(20e-12, 5.0, 2.0) == 2.0
    assert bound_ps(40e-12, 5.0, 2.0) == pytest.approx(2.0, rel=1e-12, abs=0)


def test_pi_bound_just_past_each_limit():
    assert passes(104.999e-12, 100e-12, 5.0, 2.0)
    assert not passes(105.001e-12, 100e-12, 5.0, 2.0)
    assert not passes(94.999e-12, 100e-12, 5.0, 2.0)
    # the 2 ps floor below 40 ps
    assert passes(11.999e-12, 10e-12, 5.0, 2.0)
    assert not passes(12.001e-12, 10e-12, 5.0, 2.0)


def test_spef_bound_just_past_each_limit():
    assert passes(200.199e-12, 200e-12, 0.1, 0.01)
    assert not passes(200.201e-12, 200e-12, 0.1, 0.01)
    assert passes(5.0099e-12, 5e-12, 0.1, 0.01)
    assert not passes(5.0101e-12, 5e-12, 0.1, 0.01)


def test_pi_misses_on_either_figure():
    assert pi_passes(pi("n", 4.9, -4.9))
    assert not pi_passes(pi("n", 5.1, 0.0))
    assert not pi_passes(pi("n", 0.0, -5.1))


# figures

def test_worst_and_least_in_both_orders():
    first = result("a/22nm", delay_pct=1.0, slew_pct=-3.0, spef_pct=(0.01, -0.05))
    second = result("b/22nm", delay_pct=-2.0, slew_pct=0.5, spef_pct=(0.02, 0.0))
    second.spef[0].reference = second.spef[0].value = 150e-12
    for order in ([first, second], [second, first]):
        values, where = bench.figures(order, [])
        assert values["pi_delay_pct"] == pytest.approx(2.0, rel=1e-9)
        assert values["pi_slew_pct"] == pytest.approx(3.0, rel=1e-9)
        assert values["spef_delay_pct"] == pytest.approx(0.05, rel=1e-6)
        assert values["spef_delay_min_ps"] == pytest.approx(150.0, rel=1e-12)
        assert where["pi_delay_pct"].startswith("b/22nm")
        assert where["pi_slew_pct"].startswith("a/22nm")


def test_missed_pi_is_left_out_of_the_rows():
    kept = result("a/22nm", delay_pct=1.0)
    missed = result("b/22nm", delay_pct=-19.0)
    values, _ = bench.figures([kept, missed], [])
    assert values["pi_delay_pct"] == pytest.approx(1.0, rel=1e-9)
    assert values["pi_missed"] == 1 and values["pi_models"] == 1


def test_counts_of_files_read_and_failed():
    values, _ = bench.figures([result("a/22nm"), result("b/22nm", whole=False)], ["x"])
    assert values["files_read"] == 2
    assert values["files_failed"] == 1
    assert values["pending_mismatches"] == 1


def test_nothing_judged_fails():
    with pytest.raises(bench.NetsBenchError):
        bench.figures([result("a/22nm", pi_error="net a/22nm: pi model c1 = -1 is negative")], [])
    with pytest.raises(bench.NetsBenchError):
        bench.figures([], [])


# pending rows

def test_listed_rows_match_the_measurement():
    missed = result("line/22nm", delay_pct=-10.897)
    rejected = result("stubs/45nm", pi_error="net stubs/45nm: pi model c1 = -6.42e-15 is negative")
    rows = [row(bench.pi_row(missed).split()[0], bench.pi_row(missed).split(None, 1)[1]),
            row(bench.check_row(rejected).split()[0], "no reduced model")]
    assert bench.pending_mismatches([missed, rejected, result("line/45nm")], rows) == []


def test_unlisted_miss_and_rejection_fail():
    problems = bench.pending_mismatches(
        [result("line/22nm", delay_pct=-10.9),
         result("stubs/45nm", pi_error="net stubs/45nm: negative")], [])
    assert problems == ["line/22nm has no nets:pi_miss row", "stubs/45nm has no nets:pi_check row"]


def test_row_for_a_passing_or_unknown_net_fails():
    rows = [row("nets:pi_miss:line/45nm", "delay -10.000%"),
            row("nets:pi_check:nowhere/22nm")]
    problems = bench.pending_mismatches([result("line/45nm")], rows)
    assert problems == ["nets:pi_miss:line/45nm is listed but its net passes",
                        "nets:pi_check:nowhere/22nm names no net of the bench"]


def test_quoted_delay_must_be_the_measured_one():
    measured = result("line/22nm", delay_pct=-10.897)
    for quoted, good in (("-10.897", True), ("-10.880", True), ("-10.870", False),
                         ("-10.920", False)):
        rows = [row("nets:pi_miss:line/22nm", f"the pi model misses: delay {quoted}% (x)")]
        assert (bench.pending_mismatches([measured], rows) == []) is good, quoted
    rows = [row("nets:pi_miss:line/22nm", "the pi model misses")]
    assert bench.pending_mismatches([measured], rows) == [
        "nets:pi_miss:line/22nm quotes delay none%, measured -10.897%"]


def test_garbled_row_item_fails():
    with pytest.raises(PendingError, match="item must be TREE/NODEnm"):
        bench.pending_mismatches([result("line/22nm")], [row("nets:pi_miss:line/22")])
