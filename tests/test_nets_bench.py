from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import pytest

from jiffywire.benches import nets as bench
from jiffywire.nets import (FORMS, TCL_BOUND_PCT, ChosenRead, Comparison, NetFiles, NetResult,
                            bound_ps, passes, pi_passes, tcl_comparisons, tcl_passes, write_summary)
from jiffywire.pending import PendingError, Row
from jiffywire.reduce import PiModel
from jiffywire.sta.ready import ReadyRun
from jiffywire.sta.reading import Reading, ReadingCase, StaError, Violation


@dataclass
class Models:
    label: str
    pi_error: str = ""
    tree: object = None
    sections: int = 32
    pi: object = None
    netlist: object = None


@dataclass
class Tree:
    sinks: tuple = ("s1", "s2")


@dataclass
class Files:
    tcl: object = None
    detailed_rc: object = None

    def sta_forms(self):
        forms = {"detailed_rc": self.detailed_rc}
        if self.tcl is not None:
            forms["pi_tcl"] = self.tcl
        return forms


class Netlist:
    def unwired_drivers(self):
        return {"load_s2/Y", "a", "load_s1/Y"}


@dataclass
class Result:
    models: Models
    spef: list
    pi: list
    reads: dict = field(default_factory=dict)
    files: Files = field(default_factory=Files)
    tcl: list = field(default_factory=list)
    violations: list = field(default_factory=list)
    chosen: object = None
    ready: object = None
    ready_problems: list = field(default_factory=list)

    @property
    def pi_missed(self):
        return bool(self.pi) and not pi_passes(self.pi)


def pi(label, delay_pct, slew_pct=0.0, reference=100e-12):
    return [Comparison(label, "pi delay", "in", reference * (1 + delay_pct / 100), reference),
            Comparison(label, "pi slew", "in", reference * (1 + slew_pct / 100), reference)]


def spef(label, errors_pct, reference=200e-12):
    return [Comparison(label, "detailed delay", f"s{k}", reference * (1 + e / 100), reference)
            for k, e in enumerate(errors_pct)]


def tcl(label, errors_pct, reference=50e-12):
    return [Comparison(label, "tcl arrival", f"load_s{k}/A rise max",
                       reference * (1 + e / 100), reference) for k, e in enumerate(errors_pct)]


def result(label, delay_pct=1.0, slew_pct=0.5, spef_pct=(0.0, 0.0), pi_error="", whole=True,
           tcl_pct=(0.01, -0.02), violations=0, chosen=("pi_tcl", "dmp_ceff_elmore", 0.05),
           ready=()):
    """A net with a Tcl form and its comparisons, unless it has no pi model
    or `tcl_pct` is None, read as `chosen` (form, calculator, share) by a
    ready script with `ready` problems; no script where `ready` is None."""
    reads = {"detailed_rc": Reading(problems=[] if whole else ["line 1: Warning: x"])}
    timed = not pi_error and tcl_pct is not None
    if timed:
        reads["pi_tcl"] = Reading()
    return Result(Models(label, pi_error, Tree(), 32,
                         None if pi_error else PiModel(12.5e-15, 1234.5, 48.25e-15), Netlist()),
                  spef(label, spef_pct), [] if pi_error else pi(label, delay_pct, slew_pct), reads,
                  Files(f"{label}.pi.tcl" if timed else None, f"{label}.detailed_rc.spef"),
                  tcl(label, tcl_pct) if timed else [],
                  [Violation("capacitance", "drv/Y", 64.71, 46.08, -18.63)] * violations,
                  ChosenRead(chosen[2], *chosen[:2]) if chosen else None,
                  None if ready is None else ReadyRun(problems=list(ready)),
                  [] if ready is not None else ["no read chosen and no ready script written"])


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
        assert values["pi_delay_pct"] == pytest.approx(2.0, rel=1e-9, abs=0)
        assert values["pi_slew_pct"] == pytest.approx(3.0, rel=1e-9, abs=0)
        assert values["spef_delay_pct"] == pytest.approx(0.05, rel=1e-6, abs=0)
        assert values["spef_delay_min_ps"] == pytest.approx(150.0, rel=1e-12, abs=0)
        assert where["pi_delay_pct"].startswith("b/22nm")
        assert where["pi_slew_pct"].startswith("a/22nm")


def least(comparison, reference, error_pct):
    """`comparison` moved to `reference` (s), its value `error_pct` off it."""
    comparison.reference = reference
    comparison.value = reference * (1 + error_pct / 100)


def test_least_figures_in_both_orders():
    # each least reference on its own net, none of them the first met, each
    # value apart from its reference; the missed net's pi figures, smaller
    # still, are left out as its percentages are
    first = result("a/22nm", delay_pct=1.0, slew_pct=-3.0)
    second = result("b/22nm", delay_pct=-2.0, slew_pct=0.5)
    missed = result("c/22nm", delay_pct=-19.0, tcl_pct=None)
    least(second.pi[0], 70e-12, -2.0)
    least(first.pi[1], 90e-12, -3.0)
    # 5.7 ps past its 30 ps delay, beyond the 2 ps floor
    least(missed.pi[0], 30e-12, -19.0)
    least(missed.pi[1], 30e-12, 0.0)
    least(first.spef[1], 150e-12, 0.01)
    least(second.tcl[1], 20e-12, 0.1)
    for order in ([first, second, missed], [missed, second, first]):
        values, _ = bench.figures(order, [])
        assert values["pi_delay_min_ps"] == pytest.approx(70.0, rel=1e-12, abs=0)
        assert values["pi_slew_min_ps"] == pytest.approx(90.0, rel=1e-12, abs=0)
        assert values["spef_delay_min_ps"] == pytest.approx(150.0, rel=1e-12, abs=0)
        assert values["tcl_arrival_min_ps"] == pytest.approx(20.0, rel=1e-12, abs=0)
        assert values["pi_delay_pct"] == pytest.approx(2.0, rel=1e-9, abs=0)
        assert values["pi_slew_pct"] == pytest.approx(3.0, rel=1e-9, abs=0)
        assert values["pi_missed"] == 1


def test_missed_pi_is_left_out_of_the_rows():
    kept = result("a/22nm", delay_pct=1.0)
    missed = result("b/22nm", delay_pct=-19.0)
    values, _ = bench.figures([kept, missed], [])
    assert values["pi_delay_pct"] == pytest.approx(1.0, rel=1e-9, abs=0)
    assert values["pi_missed"] == 1 and values["pi_models"] == 1


def test_counts_of_files_read_and_failed():
    untimed = result("c/22nm", pi_error="net c/22nm: pi model c1 = -1 is negative")
    values, _ = bench.figures([result("a/22nm"), result("b/22nm", whole=False), untimed], ["x"])
    # two files of each net with a Tcl form, the detailed RC SPEF alone of the other
    assert values["files_read"] == 5
    assert values["files_failed"] == 1
    assert values["pending_mismatches"] == 1
    assert values["tcl_nets"] == 2


def test_nothing_judged_fails():
    with pytest.raises(bench.NetsBenchError):
        bench.figures([result("a/22nm", pi_error="net a/22nm: pi model c1 = -1 is negative")], [])
    with pytest.raises(bench.NetsBenchError):
        bench.figures([], [])


# the report

def test_report_by_hand():
    # the detailed RC SPEF read with a warning, the pi Tcl form whole
    written = result("a/22nm", delay_pct=1.5, slew_pct=-3.0, spef_pct=(0.01, -0.05),
                     whole=False, tcl_pct=(0.2, -0.6), violations=2,
                     ready=["line 3: not read: Warning 1"])
    # 19% past 100 ps, beyond the 5% bound: withheld, and timed by no Tcl form
    missed = result("b/45nm", delay_pct=-19.0, slew_pct=0.5, spef_pct=(0.02, 0.0),
                    tcl_pct=None, chosen=("detailed_rc", "arnoldi", 0.3))
    rejected = result("c/32nm", pi_error="net c/32nm: pi model c1 = -1 is negative",
                      chosen=None, ready=None)
    rejected.spef = spef("c/32nm", (0.0, 0.03), reference=150e-12)
    problems = ["nets:pi_check:x/22nm names no net of the bench"]
    lines, suggested, values = bench.bench_report([written, missed, rejected], problems,
                                                  "abc1234", 15, 5, "wall time 1.0 s on 2 cores")

    # worst |%| among the judged pi models (the missed one left out), least
    # references in ps, counts
    assert values == pytest.approx({
        "spef_delay_pct": 0.05, "pi_delay_pct": 1.5, "pi_slew_pct": 3.0,
        "tcl_arrival_pct": 0.6, "spef_delay_min_ps": 150.0, "pi_delay_min_ps": 100.0,
        "pi_slew_min_ps": 100.0, "nets": 3, "sinks": 6, "pi_models": 1, "pi_rejected": 1,
        "pi_missed": 1, "tcl_arrival_min_ps": 50.0, "tcl_nets": 1, "files_read": 4,
        "files_failed": 1, "ready_scripts": 1, "ready_failed": 2, "limit_violations": 2,
        "pending_mismatches": 1}, rel=1e-9)
    assert list(values) == ["spef_delay_pct", "pi_delay_pct", "pi_slew_pct", "tcl_arrival_pct",
                            "spef_delay_min_ps", "pi_delay_min_ps", "pi_slew_min_ps", "nets",
                            "sinks", "pi_models", "pi_rejected", "pi_missed",
                            "tcl_arrival_min_ps", "tcl_nets", "files_read", "files_failed",
                            "ready_scripts", "ready_failed", "limit_violations",
                            "pending_mismatches"]

    assert lines[0] == "generated by jiffy-wire bench nets at commit abc1234"
    assert lines[1].startswith("nets bench: 3 nets, driver and loads INVx1_ASAP7_75t_R, 15 "
                               "playback decks (5 run, 10 from the cache); playback driver a "
                               "20 ps ramp behind 5000 ohm, delays from the ramp's 50%")
    assert lines[2:4] == ["wall time 1.0 s on 2 cores", ""]
    table = lines.index(next(line for line in lines if line.startswith("net ")))
    # pi errors signed, value against reference: +1.5% and -3% on a, -19% and +0.5% on b;
    # spef and tcl the worst |%|
    assert lines[table + 1:] == [
        "a/22nm             32   12.500    1234.5   48.250     +1.500    -3.000     5.00e-02"
        "   0.6000     2 FAILED      2  0.05 pi/dmp      FAILED written",
        "b/45nm             32   12.500    1234.5   48.250    -19.000    +0.500     2.00e-02"
        "        -     1 whole       0  0.30 rc/arnoldi  ran    withheld (pi miss)",
        "c/32nm             32        -         -        -          -         -     3.00e-02"
        "        -     1 whole       0     - -           FAILED rejected",
        "",
        "drivers that carry no wire by design, named by OpenSTA on every file (on a/22nm): "
        "a, load_s1/Y, load_s2/Y",
        "",
        "worst figures:",
        "  spef_delay_pct: a/22nm detailed delay at s1",
        "  pi_delay_pct: a/22nm pi delay at in",
        "  pi_slew_pct: a/22nm pi slew at in",
        "  tcl_arrival_pct: a/22nm tcl arrival at load_s1/A rise max",
        "",
        "OpenSTA reading problems:",
        "  a/22nm.detailed_rc.spef: line 1: Warning: x",
        "  a/22nm: line 3: not read: Warning 1",
        "  c/32nm: no read chosen and no ready script written",
        "",
        "pending list problems:",
        "  nets:pi_check:x/22nm names no net of the bench"]

    # 100 ps less 19% is 81 ps; 100 ps and 0.5% is 100.5 ps
    assert suggested == [
        "nets:pi_check:c/32nm  no reduced SPEF or pi model: net c/32nm: pi model c1 = -1 is "
        "negative",
        "nets:pi_miss:b/45nm  the pi model misses at the driving point: delay -19.000% "
        "(81.000 ps against 100.000 ps for the full tree), slew +0.500% (100.500 ps against "
        "100.000 ps), bound 5% or 2 ps; no reduced SPEF or pi model is written, the detailed "
        "SPEF stands"]
    # the row that the bench suggests is one that the pending list accepts
    assert bench.pending_mismatches([written, missed, rejected],
                                    [row(*line.split("  ", 1)) for line in suggested]) == []


def test_report_without_problems_says_none():
    lines, suggested, _ = bench.bench_report([result("a/22nm")], [], "abc1234", 1, 0, "wall")
    assert lines[-5:] == ["OpenSTA reading problems:", "  none", "", "pending list problems:",
                          "  none"]
    assert suggested == []
    assert "nets bench: 1 nets, driver and loads INVx1_ASAP7_75t_R, 1 playback decks (0 run, " \
           "1 from the cache)" in lines[1]


# the pi Tcl form in OpenSTA

def test_tcl_bound_just_inside_and_just_past():
    assert TCL_BOUND_PCT == 1.0
    assert tcl_passes(tcl("n", [0.999, -0.999]))
    assert not tcl_passes(tcl("n", [0.5, 1.001]))
    assert not tcl_passes(tcl("n", [-1.001, 0.5]))
    assert tcl_passes([])


def test_worst_tcl_arrival_and_least_reference_in_both_orders():
    first = result("a/22nm", tcl_pct=(0.2, -0.6), violations=3)
    second = result("b/22nm", tcl_pct=(0.4, 0.1), violations=1)
    second.tcl[1].reference = second.tcl[1].value = 20e-12
    for order in ([first, second], [second, first]):
        values, where = bench.figures(order, [])
        assert values["tcl_arrival_pct"] == pytest.approx(0.6, rel=1e-9, abs=0)
        assert where["tcl_arrival_pct"] == "a/22nm tcl arrival at load_s1/A rise max"
        assert values["tcl_arrival_min_ps"] == pytest.approx(20.0, rel=1e-12, abs=0)
        assert values["tcl_nets"] == 2
        assert values["limit_violations"] == 4


def test_net_with_a_tcl_form_and_no_comparison_fails():
    untimed = result("b/22nm")
    untimed.tcl = []
    for order in ([result("a/22nm"), untimed], [untimed, result("a/22nm")]):
        with pytest.raises(bench.NetsBenchError, match="not timed against the detailed RC SPEF "
                                                       "on b/22nm$"):
            bench.figures(order, [])


def test_bench_without_any_tcl_form_fails():
    with pytest.raises(bench.NetsBenchError, match="timed no pi Tcl form"):
        bench.figures([result("a/22nm", tcl_pct=None)], [])


INPUT, DRIVER = ("drv", "A"), ("drv", "Y")
LOADS = (("load_s1", "A"), ("load_s2", "A"))
KEYS = [("rise", "min"), ("rise", "max"), ("fall", "min"), ("fall", "max")]


class Timed:
    label = "fork/45nm"

    def reading_case(self):
        return ReadingCase(module="fork_45nm", expected=frozenset({"a"}),
                           written=frozenset({"drv/Y"}), input_pin=INPUT, driver_pin=DRIVER,
                           load_pins=LOADS, pi_low_ff=60.0, pi_high_ff=70.0, slew_ps=30.0)


def arrivals(scale, leave_out=None):
    """Arrivals in ps, each pin and edge its own value."""
    pins = ["drv/Y", "load_s1/A", "load_s2/A"]
    return {pin: {key: (10.0 * (p + 1) + k) * scale for k, key in enumerate(KEYS)}
            for p, pin in enumerate(pins) if pin != leave_out}


def test_tcl_comparisons_by_hand():
    reads = {"detailed_rc": Reading(arrivals=arrivals(1.0)),
             "pi_tcl": Reading(arrivals=arrivals(1.005))}
    found = tcl_comparisons(Timed(), reads)
    assert len(found) == 3 * 4
    assert {c.where for c in found} == {f"{pin} {edge} {analysis}"
                                        for pin in ("drv/Y", "load_s1/A", "load_s2/A")
                                        for edge, analysis in KEYS}
    far = next(c for c in found if c.where == "load_s2/A fall max")
    # 30 + 3 ps against 1.005 times that, in s
    assert (far.value, far.reference) == pytest.approx((33.165e-12, 33e-12), rel=1e-12, abs=0)
    assert all(c.error_pct == pytest.approx(0.5, rel=1e-9, abs=0) for c in found)
    assert all(c.net == "fork/45nm" and c.what == "tcl arrival" for c in found)


def test_tcl_comparisons_without_a_tcl_form_are_none():
    assert tcl_comparisons(Timed(), {"detailed_rc": Reading(arrivals=arrivals(1.0))}) == []


@pytest.mark.parametrize("form", ["pi_tcl", "detailed_rc"])
@pytest.mark.parametrize("pin", ["drv/Y", "load_s2/A"])
def test_tcl_comparisons_missing_arrival_fails(form, pin):
    reads = {"detailed_rc": Reading(arrivals=arrivals(1.0)),
             "pi_tcl": Reading(arrivals=arrivals(1.0))}
    reads[form] = Reading(arrivals=arrivals(1.0, leave_out=pin))
    with pytest.raises(StaError, match=f"^net fork/45nm: no arrival at {pin} "):
        tcl_comparisons(Timed(), reads)


def summary(tcl_pct):
    label = "fork/45nm"
    models = SimpleNamespace(label=label, tree=SimpleNamespace(name="fork"),
                             tech=SimpleNamespace(node_nm=45), sections=32, pi_error="",
                             pi=PiModel(9.33e-15, 373.6, 55.4e-15), corner="tt_0p70v_25c",
                             slew_ps=30.0, driver_cell="INVx1_ASAP7_75t_R",
                             netlist=SimpleNamespace(instances=[SimpleNamespace(
                                 cell="INVx1_ASAP7_75t_R")]))
    folder = Path("build/nets/fork_45nm/INVx1_ASAP7_75t_R/tt_0p70v_25c")
    files = NetFiles(folder, folder / "fork_45nm.v",
                     {form: folder / f"fork_45nm.{form}.spef" for form in FORMS},
                     folder / "fork_45nm.reduced.spef", folder / "fork_45nm_pi.sp",
                     folder / "fork_45nm.tt_0p70v_25c.pi.tcl")
    played = [Comparison(label, f"{form} delay", "far", 20e-12, 20e-12) for form in FORMS]
    reads = {"detailed_rc": Reading(), "pi_tcl": Reading()}
    return write_summary(NetResult(models, files, played, pi(label, 1.0, 0.5), reads,
                                   tcl(label, tcl_pct)))


@pytest.mark.parametrize("tcl_pct", [(0.3, -0.7), (-0.7, 0.3)])
def test_summary_names_the_worst_tcl_arrival_in_both_orders(tcl_pct):
    lines, problems = summary(tcl_pct)
    at = tcl_pct.index(-0.7)
    assert ("  fork_45nm.tt_0p70v_25c.pi.tcl against fork_45nm.detailed_rc.spef in OpenSTA "
            f"(dmp_ceff_elmore, 30 ps input slew): worst arrival -0.7000% at load_s{at}/A rise "
            "max, within 1%") in lines
    assert problems == []


@pytest.mark.parametrize("tcl_pct, missed", [((0.5, 0.999), False), ((0.5, 1.001), True),
                                              ((-1.001, 0.5), True)])
def test_summary_fails_a_tcl_arrival_past_the_bound(tcl_pct, missed):
    lines, problems = summary(tcl_pct)
    assert bool(problems) is missed
    assert problems == ([line.strip() for line in lines if line.endswith("past 1%")] if missed
                        else [])
    timed = [line for line in lines if " against fork_45nm.detailed_rc.spef " in line]
    assert len(timed) == 1 and timed[0].endswith("past 1%" if missed else "within 1%")


def test_violations_are_those_of_the_detailed_rc_run():
    found = [Violation("slew", "load_s1/A", 627.83, 320.0, -307.83)]
    reads = {"detailed_rc": Reading(violations=found),
             "pi_tcl": Reading(violations=[Violation("slew", "load_s2/A", 1.0, 0.5, -0.5)])}
    assert NetResult(None, None, [], [], reads).violations == found
    assert NetResult(None, None, [], [], {}).violations == []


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
