import json
import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from jiffywire.benches import driver_nets as bench
from jiffywire.benches.driver_nets import STEP_PAIR_SHARE, DriverNetsBenchError, NetRun, Point
from jiffywire.driver_nets import load_driver_nets
from jiffywire.drivers.characterise import RAMP_START_S, Arc
from jiffywire.pending import PendingError, read_pending
from jiffywire.read_rule import DRIVER_READ, STRONG_WIRE_READ, WIRE_READ
from jiffywire.spice.decks import Deck
from jiffywire.spice.driver_net import (DriverNetError, NetDeckSetup, crossing_measures,
                                        driver_net_deck)
from jiffywire.spice.runner import SpiceError, run_in_folder
from jiffywire.sta.reading import Reading, ReadingCase, read_log
from jiffywire.technology import technology
from jiffywire.tree import parse_tree
from jiffywire.writers.netlist import tree_netlist

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LOGS = CASES / "sta"
CONFIGURATION = ROOT / "signoff" / "drivers-corners.toml"
NAND = "NAND2x2_ASAP7_75t_SL"
INV = "INVx1_ASAP7_75t_R"
NAND_PINS = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
INV_PINS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CORNER = "tt_0p70v_25c"
OTHER_CORNER = "ss_0p63v_100c"
SLEW = 30.0
KEYS = [("rise", "min"), ("rise", "max"), ("fall", "min"), ("fall", "max")]
NEGATIVE = Arc("A", "negative_unate", (("B", 1),))
POSITIVE = Arc("A", "positive_unate", (("B", 1),))
DRIVER_LABEL = bench.read_label(*DRIVER_READ)
WIRE_LABEL = bench.read_label(*WIRE_READ)
STRONG_LABEL = bench.read_label(*STRONG_WIRE_READ)


# the committed OpenSTA log of nand_branch

def nand_branch_netlist():
    entry = next(net for net in load_driver_nets(CASES / "driver_nets.json").nets
                 if net.name == "nand_branch")
    return tree_netlist(entry.tree, entry.node_nm, NAND, NAND_PINS, INV, INV_PINS)


NAND_CASE = ReadingCase(
    module="nand_branch_22nm", expected=frozenset(nand_branch_netlist().unwired_drivers()),
    written=frozenset({"drv/Y"}), input_pin=("drv", "A"), driver_pin=("drv", "Y"),
    load_pins=(("load_east_end", "A"), ("load_west_end", "A")), pi_low_ff=0.0,
    pi_high_ff=1.0, slew_ps=30.0, calculator="arnoldi", case_analysis=(("b", 1),))


def nand_text():
    return (LOGS / "driver_net_nand_kit.txt").read_text()


def variant(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_case_matches_the_written_netlist():
    netlist = nand_branch_netlist()
    assert netlist.module == NAND_CASE.module
    assert netlist.driver == NAND_CASE.driver_pin
    assert tuple(netlist.loads.values()) == NAND_CASE.load_pins
    assert NAND_CASE.expected == {"a", "b", "load_east_end/Y", "load_west_end/Y"}


def test_committed_nand_log_is_whole_with_its_arrivals():
    found = read_log(nand_text(), NAND_CASE)
    assert found.whole, found.problems
    assert [number for number, _ in found.accepted] == list(range(1, 11))
    assert all(line.startswith("Warning 1212: ") for _, line in found.accepted)
    assert found.arrivals["load_east_end/A"] == {
        ("rise", "min"): 67.3527, ("rise", "max"): 69.8555,
        ("fall", "min"): 49.1680, ("fall", "max"): 50.3043}
    assert found.arrivals["drv/Y"] == {("rise", "min"): 36.9221, ("rise", "max"): 37.0260,
                                       ("fall", "min"): 19.4618, ("fall", "max"): 19.4973}
    assert set(found.arrivals) == {"drv/Y", "load_east_end/A", "load_west_end/A"}
    assert found.pi == {}


def test_log_without_a_sink_arrival_fails():
    text = variant(nand_text(), "pin load_west_end/A\n r 67.3527:69.8555 f 49.1680:50.3043\n",
                   "")
    found = read_log(text, NAND_CASE)
    assert not found.whole
    assert found.problems == ["arrivals: no arrival at load_west_end/A"]
    assert "load_west_end/A" not in found.arrivals


@pytest.mark.parametrize("garbled", [" r 67.3527:69.8555 f 49.1680",
                                     " r 67.3527:69.8555 f 49.1680:50.3043 x",
                                     " r 67.3527-69.8555 f 49.1680:50.3043",
                                     " r 67.3527:69.8555 r 49.1680:50.3043"])
def test_log_with_a_garbled_arrival_fails(garbled):
    lines = nand_text().splitlines()
    at = lines.index("pin load_east_end/A") + 1
    lines[at] = garbled
    found = read_log("\n".join(lines) + "\n", NAND_CASE)
    assert found.problems == [f"line {at + 1}: not read: {garbled}",
                              "arrivals: no arrival at load_east_end/A"]


# sink points

def spice_values(east_rise, west_rise, east_fall, west_fall):
    """ngspice delays in ps, as the decks print them in s."""
    return {(SLEW, "rise", "rlc"): {"d_t_east_end": east_rise * 1e-12,
                                    "d_t_west_end": west_rise * 1e-12},
            (SLEW, "fall", "rlc"): {"d_t_east_end": east_fall * 1e-12,
                                    "d_t_west_end": west_fall * 1e-12}}


def arrival(rise_min, rise_max, fall_min, fall_max):
    return dict(zip(KEYS, (rise_min, rise_max, fall_min, fall_max)))


def net_models(loads=("east_end", "west_end")):
    netlist = SimpleNamespace(loads={sink: (f"load_{sink}", "A") for sink in loads},
                              driver=("drv", "Y"))
    return SimpleNamespace(netlist=netlist, tree=SimpleNamespace(sinks=tuple(loads)))


def sink_run(arc, arrivals, spice=None):
    key = ("project", "detailed_rc", "arnoldi", SLEW)
    run = NetRun(entry=SimpleNamespace(name="nand_branch"), models=net_models(),
                 files=None, arc=arc, total_ff=30.0, corner=CORNER, net_class="wire",
                 wire_share=0.5, read=STRONG_WIRE_READ,
                 spice=spice or spice_values(60.0, 61.0, 70.0, 71.0),
                 reads={key: Reading(arrivals=arrivals)})
    return run, key


def setup(kit_liberties=()):
    return SimpleNamespace(corner=SimpleNamespace(name=CORNER), kit_liberties=kit_liberties)


SINK_ARRIVALS = {"drv/Y": arrival(20.0, 21.0, 10.0, 11.0),
                 "load_east_end/A": arrival(50.0, 51.0, 40.0, 41.0),
                 "load_west_end/A": arrival(52.0, 53.0, 42.0, 43.0)}


def by_place(points):
    return {(p.sink, p.edge, p.analysis): p for p in points}


def test_negative_unate_input_rise_takes_the_sink_fall():
    run, key = sink_run(NEGATIVE, SINK_ARRIVALS)
    points = bench.sink_points(run, setup(), SLEW, key, STRONG_LABEL)
    assert len(points) == 2 * 2 * 2
    found = by_place(points)
    sta = {place: p.sta * 1e12 for place, p in found.items()}
    spice = {place: p.spice * 1e12 for place, p in found.items()}
    assert sta == pytest.approx({
        ("east_end", "rise", "min"): 40.0, ("east_end", "rise", "max"): 41.0,
        ("east_end", "fall", "min"): 50.0, ("east_end", "fall", "max"): 51.0,
        ("west_end", "rise", "min"): 42.0, ("west_end", "rise", "max"): 43.0,
        ("west_end", "fall", "min"): 52.0, ("west_end", "fall", "max"): 53.0}, rel=1e-12)
    assert spice == pytest.approx({
        ("east_end", "rise", "min"): 60.0, ("east_end", "rise", "max"): 60.0,
        ("east_end", "fall", "min"): 70.0, ("east_end", "fall", "max"): 70.0,
        ("west_end", "rise", "min"): 61.0, ("west_end", "rise", "max"): 61.0,
        ("west_end", "fall", "min"): 71.0, ("west_end", "fall", "max"): 71.0}, rel=1e-12)
    point = found[("east_end", "rise", "max")]
    assert (point.net, point.corner, point.slew_ps, point.liberty, point.read) == (
        "nand_branch", CORNER, SLEW, "project", STRONG_LABEL)
    assert point.spice_rc is None


def test_positive_unate_input_rise_takes_the_sink_rise():
    run, key = sink_run(POSITIVE, SINK_ARRIVALS)
    found = by_place(bench.sink_points(run, setup(), SLEW, key, STRONG_LABEL))
    assert found[("east_end", "rise", "max")].sta == pytest.approx(51e-12, rel=1e-12, abs=0)
    assert found[("east_end", "rise", "min")].sta == pytest.approx(50e-12, rel=1e-12, abs=0)
    assert found[("west_end", "fall", "max")].sta == pytest.approx(43e-12, rel=1e-12, abs=0)


def test_sink_points_carry_the_inductance_free_run():
    spice = spice_values(60.0, 61.0, 70.0, 71.0)
    spice[(SLEW, "fall", "rc")] = {"d_t_east_end": 66e-12, "d_t_west_end": 67e-12}
    run, key = sink_run(NEGATIVE, SINK_ARRIVALS, spice)
    found = by_place(bench.sink_points(run, setup(), SLEW, key, STRONG_LABEL))
    assert found[("west_end", "fall", "max")].spice_rc == pytest.approx(67e-12, rel=1e-12, abs=0)
    assert found[("west_end", "rise", "max")].spice_rc is None


@pytest.mark.parametrize("missing", ["load_east_end/A", "load_west_end/A"])
def test_sink_points_without_a_load_arrival_fail(missing):
    arrivals = {pin: value for pin, value in SINK_ARRIVALS.items() if pin != missing}
    run, key = sink_run(NEGATIVE, arrivals)
    with pytest.raises(DriverNetsBenchError,
                       match=rf"^net nand_branch at {CORNER}: OpenSTA gave no arrival at "
                             rf"{missing} \({STRONG_LABEL}\)$"):
        bench.sink_points(run, setup(), SLEW, key, STRONG_LABEL)


# the 50% crossing of a ramp into an RC node

VDD = 0.7
RESISTANCE = 1000.0


def rc_deck(name, ramp, tau, input_edge, output_edge=None):
    output_edge = output_edge or input_edge
    start, end = (0.0, VDD) if input_edge == "rise" else (VDD, 0.0)
    first, second = (0.1, 0.9) if output_edge == "rise" else (0.9, 0.1)
    step = min(ramp, tau) / 500
    lines = [f"ramp of {ramp * 1e12:g} ps into an RC of {tau * 1e12:g} ps",
             f"vin in 0 pwl(0 {start!r} {RAMP_START_S!r} {start!r} {RAMP_START_S + ramp!r} "
             f"{end!r})",
             f"rdrive in n {RESISTANCE!r}",
             f"cload n 0 {tau / RESISTANCE!r}",
             ".options reltol=1e-4 abstol=1e-10",
             ".control", "set numdgt=10",
             f"tran {step!r} {RAMP_START_S + ramp + 12 * tau!r} 0 {step!r}",
             *crossing_measures("n", input_edge, output_edge, VDD / 2, VDD / 2, VDD * first,
                                VDD * second),
             "print d_n s_n", ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", "values", ("d_n", "s_n"))


def crossing(share, ramp, tau):
    """Time from the ramp's start at which the node reaches `share` of the
    swing, by bisection on the closed form."""
    def level(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-time / tau)

    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if level(middle) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


RAMPS = [(20e-12, 50e-12, False), (200e-12, 10e-12, True)]
TOLERANCE = 0.002


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("ramp, tau, within", RAMPS)
def test_crossing_delay_against_the_closed_form(tmp_path, ramp, tau, within, edge):
    # the 50% point falls inside the ramp on the slow ramp only
    assert (crossing(0.5, ramp, tau) < ramp) is within
    values = run_in_folder(rc_deck(f"rc_{edge}", ramp, tau, edge), tmp_path)
    delay = crossing(0.5, ramp, tau) - ramp / 2
    slew = crossing(0.9, ramp, tau) - crossing(0.1, ramp, tau)
    assert values["d_n"] == pytest.approx(delay, rel=TOLERANCE, abs=0)
    assert values["s_n"] == pytest.approx(slew, rel=TOLERANCE, abs=0)

    # the waveform with the ramp or the time constant doubled lies outside
    for wrong in (crossing(0.5, 2 * ramp, tau), crossing(0.5, ramp, 2 * tau)):
        assert abs(wrong - ramp / 2 - values["d_n"]) > 10 * TOLERANCE * delay


@pytest.mark.parametrize("edge, swapped", [("rise", "fall"), ("fall", "rise")])
def test_measure_on_the_wrong_output_edge_fails(tmp_path, edge, swapped):
    ramp, tau, _ = RAMPS[0]
    with pytest.raises(SpiceError, match="failed"):
        run_in_folder(rc_deck(f"rc_{edge}_swapped", ramp, tau, edge, swapped), tmp_path)


# worst points

def point(net, error_ps, spice_ps=100.0, liberty="project", read=DRIVER_LABEL,
          sink="east_end", edge="rise", analysis="max", slew=SLEW, rc_ps=None):
    return Point(net, CORNER, slew, edge, sink, analysis, liberty, read, spice_ps * 1e-12,
                 (spice_ps + error_ps) * 1e-12, None if rc_ps is None else rc_ps * 1e-12)


def net_run(name, points, net_class="driver", share=0.05):
    read = DRIVER_READ if net_class == "driver" else STRONG_WIRE_READ if share >= 0.45 else WIRE_READ
    return NetRun(entry=SimpleNamespace(name=name), models=None, files=None, arc=NEGATIVE,
                  total_ff=10.0, corner=CORNER, net_class=net_class, wire_share=share,
                  points=points, read=read)


@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0, 2.0], -3.0),
    ([2.0, -3.0, 1.0], -3.0),
    ([-3.0, 2.0, 1.0], -3.0),
    ([3.0, -2.0], 3.0),
    ([-2.0, 3.0], 3.0),
])
def test_worst_takes_the_largest_magnitude_in_any_order(values, expected):
    assert bench.worst(values, lambda value: value) == expected


def test_worst_keeps_the_first_of_a_tie():
    assert bench.worst([(2.0, "a"), (-2.0, "b")], lambda item: item[0]) == (2.0, "a")
    assert bench.worst([(-2.0, "b"), (2.0, "a")], lambda item: item[0]) == (-2.0, "b")
    assert bench.worst([], lambda item: item) is None


def figure_runs():
    # 0.6 and 0.8 of the bound at 100 ps and 0.75 at 20 ps, with larger
    # errors on reads that were not chosen, on the kit's Liberty and on the
    # net that misses
    first = net_run("nand_fork", [point("nand_fork", 3.0), point("nand_fork", -1.0, sink="west_end"),
                                  point("nand_fork", 4.9, read=WIRE_LABEL),
                                  point("nand_fork", 4.95, liberty="kit")])
    second = net_run("nand_branch", [point("nand_branch", -4.0, read=STRONG_LABEL),
                                     point("nand_branch", 1.5, spice_ps=20.0,
                                           read=STRONG_LABEL)],
                     net_class="wire", share=0.5)
    missed = net_run("nand_long", [point("nand_long", 20.0)])
    return first, second, missed


PAIRS = [(0.02, "nand_fork rise 30 ps east_end"), (0.07, "nand_branch fall 30 ps west_end"),
         (0.05, "nand_branch rise 30 ps east_end")]


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 0, 2), (2, 1, 0)])
def test_worst_point_in_either_order_of_the_nets(order):
    runs = [figure_runs()[k] for k in order]
    pairs = [PAIRS[k] for k in order]
    values = bench.figures(runs, setup(), pairs, [])
    assert values["error_over_bound"] == pytest.approx(0.8, rel=1e-9, abs=0)
    assert values["worst_error_ps"] == pytest.approx(-4.0, rel=1e-9, abs=0)
    assert values["worst_error_pct"] == pytest.approx(-4.0, rel=1e-9, abs=0)
    assert values["points"] == 4
    assert (values["nets"], values["nets_left_out"]) == (2, 1)
    assert values["step_pair_share"] == pytest.approx(0.07, rel=1e-12, abs=0)
    assert "kit_median_pct" not in values


def shares_run(loads, arrivals):
    key = ("project", "detailed_rc", "dmp_ceff_elmore", SLEW)
    return NetRun(entry=SimpleNamespace(name="nand_branch"), models=net_models(loads),
                  files=None, arc=NEGATIVE, total_ff=30.0, corner=CORNER,
                  reads={key: Reading(arrivals=arrivals)})


# the driver's output arrives at 20, 22, 10 and 11 ps; the greatest share,
# (40 - 10) / 40 = 0.75, is the west sink's fall min, against 0.6 for the
# east sink's rise max and under 0.6 for every other
SHARE_ARRIVALS = {"drv/Y": arrival(20.0, 22.0, 10.0, 11.0),
                  "load_east_end/A": arrival(45.0, 55.0, 24.0, 26.0),
                  "load_west_end/A": arrival(40.0, 41.0, 40.0, 25.0)}


@pytest.mark.parametrize("loads", [("east_end", "west_end"), ("west_end", "east_end")])
def test_wire_share_is_the_greatest_over_sinks_and_edges(loads):
    assert bench.wire_share(shares_run(loads, SHARE_ARRIVALS), SLEW) == pytest.approx(0.75)
    arrivals = dict(SHARE_ARRIVALS, **{"load_west_end/A": arrival(40.0, 41.0, 19.0, 25.0)})
    assert bench.wire_share(shares_run(loads, arrivals), SLEW) == pytest.approx(0.6)


@pytest.mark.parametrize("missing", ["drv/Y", "load_west_end/A"])
def test_wire_share_without_an_arrival_fails(missing):
    arrivals = {pin: value for pin, value in SHARE_ARRIVALS.items() if pin != missing}
    with pytest.raises(DriverNetsBenchError, match=f"no arrival at {missing}$"):
        bench.wire_share(shares_run(("east_end", "west_end"), arrivals), SLEW)


@pytest.mark.parametrize("value", [0.0, -5.0])
def test_wire_share_of_an_arrival_not_above_zero_fails(value):
    arrivals = dict(SHARE_ARRIVALS, **{"load_east_end/A": arrival(45.0, 55.0, value, 26.0)})
    with pytest.raises(DriverNetsBenchError, match="load_east_end/A$"):
        bench.wire_share(shares_run(("east_end", "west_end"), arrivals), SLEW)


# limits

@pytest.mark.parametrize("spice_ps, error_ps, passes", [
    (100.0, 4.999, True), (100.0, 5.001, False), (100.0, -4.999, True), (100.0, -5.001, False),
    (20.0, 1.999, True), (20.0, 2.001, False), (20.0, -1.999, True), (20.0, -2.001, False),
])
def test_point_bound_just_past_each_limit(spice_ps, error_ps, passes):
    assert point("n", error_ps, spice_ps).passes is passes


def test_percent_term_from_40_ps():
    assert point("n", 0.0, 40.0).bound_ps == pytest.approx(2.0)
    assert point("n", 0.0, 40.2).bound_ps == pytest.approx(2.01)
    assert point("n", 0.0, 39.8).bound_ps == pytest.approx(2.0)


def test_a_net_without_a_chosen_read_fails():
    run = net_run("n", [])
    run.read = None
    with pytest.raises(DriverNetsBenchError, match=f"^net n at {CORNER}: no read chosen$"):
        bench.chosen_read(run)


def step_run(rlc_ps, half_ps, sinks=("east_end", "west_end")):
    """The reference at its own step and at half of it, on the rise only."""
    rlc = {f"d_t_{sink}": value * 1e-12 for sink, value in zip(sinks, rlc_ps)}
    half = {f"d_t_{sink}": value * 1e-12 for sink, value in zip(sinks, half_ps)}
    return NetRun(entry=SimpleNamespace(name="nand_branch"), models=net_models(sinks),
                  files=None, arc=NEGATIVE, total_ff=30.0, corner=CORNER,
                  spice={(SLEW, "rise", "rlc"): rlc, (SLEW, "rise", "half"): half,
                         (SLEW, "fall", "rlc"): rlc})


def test_step_pair_share_matches_the_signoff_limit():
    included = tomllib.loads(CONFIGURATION.read_text())["include"]
    specs = [spec for path in included for spec in tomllib.loads((ROOT / path).read_text()).get("spec", [])]
    limits = {spec["max"] for spec in specs if spec["figure"].endswith(".step_pair_share")}
    assert limits == {STEP_PAIR_SHARE}


@pytest.mark.parametrize("rlc_ps, moved_ps, past", [
    (100.0, 0.4999, False), (100.0, 0.5001, True), (100.0, -0.5001, True),
    (20.0, 0.1999, False), (20.0, 0.2001, True),
])
def test_step_pair_just_past_its_share(rlc_ps, moved_ps, past):
    pairs = bench.step_pairs(step_run((rlc_ps, 50.0), (rlc_ps + moved_ps, 50.0)), [SLEW])
    assert [label for _, label in pairs] == ["nand_branch rise 30 ps east_end",
                                             "nand_branch rise 30 ps west_end"]
    assert (pairs[0][0] > STEP_PAIR_SHARE) is past
    assert pairs[1][0] == 0.0


@pytest.mark.parametrize("pairs", [PAIRS, PAIRS[::-1]])
def test_step_pair_figure_is_the_greatest_in_either_order(pairs):
    first, second, _ = figure_runs()
    assert bench.figures([first, second], setup(), pairs, [])["step_pair_share"] == 0.07


# pending rows

def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# driver nets\n" + "".join(f"{row}\n" for row in rows))
    return bench.listed_misses(read_pending(path))


def missing_run(error_ps=8.0, rc_ps=None):
    return net_run("nand_branch", [point("nand_branch", 1.0),
                                   point("nand_branch", error_ps, sink="west_end", edge="fall",
                                         rc_ps=rc_ps)])


def passing_run():
    return net_run("nand_fork", [point("nand_fork", 1.0),
                                 point("nand_fork", -2.0, sink="west_end")])


def test_miss_without_a_row_fails(tmp_path):
    problems = bench.pending_mismatches([missing_run(), passing_run()], pending(tmp_path),
                                        CORNER, [SLEW], False)
    assert problems == [f"nand_branch at {CORNER} misses at 30 ps and has no "
                        f"driver_nets:miss:{CORNER}/nand_branch/30ps row"]


def test_row_of_a_passing_net_fails(tmp_path):
    listed = pending(tmp_path, f"driver_nets:miss:{CORNER}/nand_fork/30ps  misses by 9%")
    problems = bench.pending_mismatches([passing_run()], listed, CORNER, [SLEW], False)
    assert problems == [f"driver_nets:miss:{CORNER}/nand_fork/30ps is listed but its net "
                        "passes at 30 ps"]


def test_row_at_another_corner_is_ignored(tmp_path):
    listed = pending(tmp_path, f"driver_nets:miss:{OTHER_CORNER}/nand_branch/30ps  misses",
                     f"driver_nets:miss:{OTHER_CORNER}/nand_fork/30ps  misses")
    problems = bench.pending_mismatches([missing_run(), passing_run()], listed, CORNER, [SLEW],
                                        False)
    assert problems == [f"nand_branch at {CORNER} misses at 30 ps and has no "
                        f"driver_nets:miss:{CORNER}/nand_branch/30ps row"]


def test_suggested_row_is_accepted(tmp_path):
    runs = [missing_run(), passing_run()]
    rows = bench.suggested_rows(runs)
    assert len(rows) == 1
    assert bench.pending_mismatches(runs, pending(tmp_path, *rows), CORNER, [SLEW], False) == []


@pytest.mark.parametrize("key", ["driver_nets:miss:nocorner",
                                 f"driver_nets:miss:{CORNER}/nand_branch",
                                 f"driver_nets:miss:{CORNER}/nand_branch/30",
                                 f"driver_nets:miss:{CORNER}/nand_branch/ps",
                                 f"driver_nets:miss:{CORNER}/9nand/30ps",
                                 f"driver_nets:miss:{CORNER}/nand_branch/30ps/x"])
def test_garbled_row_item_fails(tmp_path, key):
    with pytest.raises(PendingError, match="item must be CORNER/NET/SLEWps"):
        pending(tmp_path, f"{key}  misses")


def test_one_miss_listed_twice_fails(tmp_path):
    with pytest.raises(PendingError, match="is listed twice"):
        pending(tmp_path, f"driver_nets:miss:{CORNER}/nand_branch/30ps  misses",
                f"driver_nets:miss:{CORNER}/nand_branch/30.0ps  misses")


def test_row_at_a_slew_of_the_full_run_is_judged_there_only(tmp_path):
    listed = pending(tmp_path, f"driver_nets:miss:{CORNER}/nand_fork/250ps  misses")
    runs = [passing_run(), net_run("nand_slow", [point("nand_slow", 1.0, slew=250.0)])]
    runs[0].points.append(point("nand_fork", 1.0, slew=250.0))
    assert bench.pending_mismatches(runs, listed, CORNER, [SLEW], False) == []
    assert bench.pending_mismatches(runs, listed, CORNER, [SLEW, 250.0], True) == [
        f"driver_nets:miss:{CORNER}/nand_fork/250ps is listed but its net passes at 250 ps"]


def test_row_of_an_unknown_net_fails_in_the_full_run_only(tmp_path):
    listed = pending(tmp_path, f"driver_nets:miss:{CORNER}/nand_gone/30ps  misses")
    assert bench.pending_mismatches([passing_run()], listed, CORNER, [SLEW], False) == []
    assert bench.pending_mismatches([passing_run()], listed, CORNER, [SLEW], True) == [
        f"driver_nets:miss:{CORNER}/nand_gone/30ps names no net of {bench.NETS}"]


def test_miss_row_names_corner_net_and_error():
    row = bench.miss_row(missing_run(error_ps=8.0), SLEW)
    assert row == (f"driver_nets:miss:{CORNER}/nand_branch/30ps  OpenSTA with the project's "
                   f"Liberty ({DRIVER_LABEL}) misses ngspice by +8.00% (+8.00 ps at west_end, "
                   "input fall), bound 5% or 2 ps; left out of the written models at this corner")


@pytest.mark.parametrize("errors", [(-9.0, 7.0), (7.0, -9.0)])
def test_miss_row_quotes_the_worst_point_in_either_order(errors):
    run = net_run("nand_branch", [point("nand_branch", errors[0], sink="east_end"),
                                  point("nand_branch", errors[1], sink="west_end")])
    sink = "east_end" if errors[0] == -9.0 else "west_end"
    assert f"misses ngspice by -9.00% (-9.00 ps at {sink}, " in bench.miss_row(run, SLEW)


# the L = 0 run moves the delay by 5.01 or 4.99 ps against an error of 10 ps
@pytest.mark.parametrize("rc_ps, inductive", [(94.99, True), (95.01, False), (105.01, True),
                                              (104.99, False), (None, False)])
def test_miss_row_says_inductive_from_half_the_error(rc_ps, inductive):
    row = bench.miss_row(missing_run(error_ps=10.0, rc_ps=rc_ps), SLEW)
    assert ("an inductive net, whose inductance OpenSTA does not see" in row) is inductive


# set-up

SIGNOFF_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


@pytest.fixture
def environ(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* {CORNER}\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text(f".subckt {INV} VSS VDD A Y\n.ends\n"
                       f".subckt {NAND} VSS VDD B A Y\n.ends\n")
    return {"SIGNOFF_CORNER": CORNER, "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "signoff")}


@pytest.mark.parametrize("name", SIGNOFF_VARIABLES)
@pytest.mark.parametrize("value", [None, ""])
def test_setup_without_a_signoff_variable_fails(environ, tmp_path, name, value):
    if value is None:
        del environ[name]
    else:
        environ[name] = value
    with pytest.raises(DriverNetsBenchError, match=rf"^{name} not set: run this bench from "
                                                   "signoff"):
        bench.signoff_setup(NAND, None, tmp_path / "build", environ)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_setup_with_a_missing_file_fails(environ, tmp_path, name):
    environ[name] = str(tmp_path / "absent.spice")
    with pytest.raises(DriverNetsBenchError, match=r"absent\.spice does not exist$"):
        bench.signoff_setup(NAND, None, tmp_path / "build", environ)


@pytest.mark.parametrize("text", [f".subckt {INV} VSS VDD A Y\n.ends\n",
                                  f".subckt {NAND}_X VSS VDD B A Y\n.ends\n",
                                  f"* .subckt {NAND} VSS VDD B A Y\n",
                                  ""])
def test_setup_with_a_netlist_without_the_cell_fails(environ, tmp_path, text):
    Path(environ["SIGNOFF_NETLIST"]).write_text(text)
    with pytest.raises(DriverNetsBenchError, match=f"cells.sp does not define {NAND}$"):
        bench.signoff_setup(NAND, None, tmp_path / "build", environ)


def test_setup_without_the_project_liberty_fails(environ, tmp_path):
    with pytest.raises(DriverNetsBenchError, match="does not exist: run jiffy-wire characterise"):
        bench.signoff_setup(NAND, None, tmp_path / "build", environ)


def test_setup_gives_the_files_that_signoff_names(environ, tmp_path):
    liberty = tmp_path / "build" / "lib" / CORNER / f"jiffywire_asap7_{CORNER}.lib"
    liberty.parent.mkdir(parents=True)
    liberty.write_text("library (x) { }\n")
    found = bench.signoff_setup(NAND, None, tmp_path / "build", environ)
    assert found.corner.name == CORNER
    assert (found.header, found.driver_netlist, found.liberty, found.folder) == (
        Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]), liberty,
        Path(environ["SIGNOFF_DIR"]))
    assert found.kit_liberties == ()


def test_case_analysis_names_the_netlist_ports():
    assert bench.case_analysis(NEGATIVE) == (("b", 1),)
    assert bench.case_analysis(Arc("B", "negative_unate", (("A", 0), ("C", 1)))) == (
        ("a", 0), ("c", 1))
    assert bench.case_analysis(Arc("A", "positive_unate", ())) == ()


# the transistor-level deck

THRESHOLDS = SimpleNamespace(
    input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
    output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
    slew_lower_threshold_pct_rise=10.0, slew_lower_threshold_pct_fall=10.0,
    slew_upper_threshold_pct_rise=90.0, slew_upper_threshold_pct_fall=90.0,
    slew_derate_from_library=1.0)
PAIR = parse_tree({"name": "pair", "root": "drv", "technologies": [22],
                   "segments": [{"name": "arm1", "parent": "drv", "child": "s1",
                                 "length_um": 10},
                                {"name": "arm2", "parent": "drv", "child": "s2",
                                 "length_um": 20}],
                   "sinks": ["s1", "s2"]})


def deck(arc=NEGATIVE, edge="rise", driver_ports=("VSS", "VDD", "A", "B", "Y"),
         sink_ports=("VSS", "VDD", "A", "Y")):
    cell = SimpleNamespace(name=NAND, output="Y", header=THRESHOLDS)
    deck_setup = NetDeckSetup(CORNER, VDD, Path("/models/header.spice"),
                              Path(f"/cells/{NAND}.sp"), Path(f"/cells/{INV}.sp"),
                              driver_ports, sink_ports)
    return driver_net_deck("pair", cell, arc, INV, ("A", "Y"), PAIR, technology(22), 2,
                           deck_setup, edge, SLEW)


def measures(text):
    """{name: (trigger node, value, edge, target node, value, edge)}."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"meas tran (\S+) trig v\((\S+)\) val=(\S+) (rise|fall)=1 "
                             r"targ v\((\S+)\) val=(\S+) (rise|fall)=1", line)
        if match:
            name, trigger, low, first, target, high, second = match.groups()
            found[name] = (trigger, float(low), first, target, float(high), second)
    return found


@pytest.mark.parametrize("ports, connected", [
    (("VSS", "VDD", "A", "B", "Y"), "vss vdd in side_b t_drv"),
    (("VSS", "VDD", "B", "A", "Y"), "vss vdd side_b in t_drv"),
])
def test_deck_connects_the_driver_by_port_name(ports, connected):
    lines = deck(driver_ports=ports).text.splitlines()
    assert f"xdrv {connected} {NAND}" in lines
    assert "vside_b side_b 0 0.7" in lines
    assert "vvdd vdd 0 0.7" in lines
    (source,) = [line for line in lines if line.startswith("vin ")]
    ramp = re.fullmatch(r"vin in 0 pwl\((.*)\)", source)
    values = [float(value) for value in ramp.group(1).split()]
    # a 30 ps slew between 10% and 90% is a 37.5 ps ramp
    assert values == pytest.approx([0.0, 0.0, RAMP_START_S, 0.0, RAMP_START_S + 37.5e-12, 0.7],
                                   rel=1e-12, abs=1e-18)
    assert f".include /cells/{NAND}.sp" in lines and f".include /cells/{INV}.sp" in lines


def test_deck_loads_every_sink_with_the_sink_cell():
    text = deck().text
    assert f"xload_s1 vss vdd t_s1 y_s1 {INV}" in text.splitlines()
    assert f"xload_s2 vss vdd t_s2 y_s2 {INV}" in text.splitlines()
    assert re.search(r"^R\d+_\d+ t_drv ", text, re.MULTILINE)
    assert re.search(r"^CB\d+_\d+ t_s1 0 ", text, re.MULTILINE)
    assert re.search(r"^CB\d+_\d+ t_s2 0 ", text, re.MULTILINE)


@pytest.mark.parametrize("arc, edge, sink_edge, first, second", [
    (NEGATIVE, "rise", "fall", 0.63, 0.07),
    (NEGATIVE, "fall", "rise", 0.07, 0.63),
    (POSITIVE, "rise", "rise", 0.07, 0.63),
])
def test_deck_measures_follow_the_arc(arc, edge, sink_edge, first, second):
    found = deck(arc, edge)
    assert found.nodes == ("d_t_s1", "s_t_s1", "d_t_s2", "s_t_s2", "d_t_drv", "end_time")
    meas = measures(found.text)
    assert set(meas) == set(found.nodes) - {"end_time"}
    for sink in ("t_s1", "t_s2"):
        assert meas[f"d_{sink}"] == pytest.approx(("in", 0.35, edge, sink, 0.35, sink_edge))
        assert meas[f"s_{sink}"] == pytest.approx((sink, first, sink_edge, sink, second,
                                                   sink_edge))
    assert meas["d_t_drv"] == pytest.approx(("in", 0.35, edge, "t_drv", 0.35, sink_edge))


@pytest.mark.parametrize("driver_ports, sink_ports, message", [
    (("VSS", "VDD", "A", "B", "C", "Y"), ("VSS", "VDD", "A", "Y"), f"{NAND}: no node for port C"),
    (("VSS", "VDD", "A", "B", "Y"), ("VSS", "VDD", "A", "Y", "VBB"),
     f"{INV}: no node for port VBB"),
])
def test_port_without_a_node_fails(driver_ports, sink_ports, message):
    with pytest.raises(DriverNetError, match=f"^{message}$"):
        deck(driver_ports=driver_ports, sink_ports=sink_ports)


# figures

def test_no_kept_net_fails():
    _, _, missed = figure_runs()
    with pytest.raises(DriverNetsBenchError, match=f"no net kept at {CORNER}"):
        bench.figures([missed], setup(), PAIRS, [])
    with pytest.raises(DriverNetsBenchError, match=f"no net kept at {CORNER}"):
        bench.figures([], setup(), PAIRS, [])


def test_no_step_pair_fails():
    first, second, _ = figure_runs()
    with pytest.raises(DriverNetsBenchError, match=f"no step pair at {CORNER}"):
        bench.figures([first, second], setup(), [], [])


def test_kit_median_only_with_kit_liberties():
    first, second, _ = figure_runs()
    second.points += [point("nand_branch", -10.0, liberty="kit", read=STRONG_LABEL),
                      point("nand_branch", 2.0, liberty="kit", read=STRONG_LABEL),
                      point("nand_branch", 30.0, liberty="kit", read=WIRE_LABEL)]
    assert "kit_median_pct" not in bench.figures([first, second], setup(), PAIRS, [])
    values = bench.figures([first, second], setup((Path("kit.lib"),)), PAIRS, [])
    # |4.95|, |-10| and |2| of the chosen reads
    assert values["kit_median_pct"] == pytest.approx(4.95, rel=1e-9, abs=0)


def test_kit_liberties_without_a_kit_point_fail():
    first, second, _ = figure_runs()
    first.points = [p for p in first.points if p.liberty != "kit"]
    with pytest.raises(DriverNetsBenchError, match=f"no kit Liberty point at {CORNER}"):
        bench.figures([first, second], setup((Path("kit.lib"),)), PAIRS, [])


def test_files_failed_counts_readings_with_problems():
    first, second, missed = figure_runs()
    first.reads = {("project", "pi_tcl", "dmp_ceff_elmore", SLEW): Reading(),
                   ("kit", "pi_tcl", "dmp_ceff_elmore", SLEW): Reading(problems=["line 1: x"])}
    second.reads = {("project", "detailed_rc", "arnoldi", SLEW): Reading(),
                    ("project", "detailed_rc", "dmp_ceff_elmore", SLEW): Reading()}
    missed.reads = {("project", "pi_tcl", "dmp_ceff_elmore", SLEW): Reading(problems=["y", "z"])}
    values = bench.figures([first, second, missed], setup(), PAIRS, ["a", "b"])
    assert (values["files_read"], values["files_failed"]) == (5, 2)
    assert values["pending_mismatches"] == 2


def test_listed_net_is_left_out_of_the_figures(tmp_path):
    first, second, _ = figure_runs()
    listed = pending(tmp_path, f"driver_nets:miss:{CORNER}/nand_branch/250ps  misses")
    values = bench.figures([first, second], setup(), PAIRS, [], listed)
    assert (values["nets"], values["nets_left_out"]) == (1, 1)
    assert values["error_over_bound"] == pytest.approx(0.6, rel=1e-9, abs=0)


def test_stale_row_at_a_slew_run_here_keeps_the_net(tmp_path):
    first, second, _ = figure_runs()
    listed = pending(tmp_path, f"driver_nets:miss:{CORNER}/nand_branch/30ps  misses")
    assert not bench.net_missed(second, listed)
    values = bench.figures([first, second], setup(), PAIRS, ["stale row"], listed)
    assert (values["nets"], values["nets_left_out"]) == (2, 0)


def test_kept_net_without_a_point_of_its_chosen_read_fails():
    # a driver-class net whose pi Tcl form was not written has no chosen
    # point, which must not pass as a net that was judged
    first, second, _ = figure_runs()
    first.points = [p for p in first.points if p.read != DRIVER_LABEL]
    with pytest.raises(DriverNetsBenchError, match="nand_fork"):
        bench.figures([first, second], setup(), PAIRS, [])


# command line

@pytest.mark.parametrize("argv", [["bench", "driver-nets"],
                                  ["bench", "driver-nets", "--full", "--cell", "INVx1_ASAP7_75t_R"],
                                  ["bench", "nets", "--cell", "INVx1_ASAP7_75t_R"],
                                  ["bench", "nominal", "--full"]])
def test_bench_options_out_of_place_exit_2(argv, capsys):
    from jiffywire.cli import main
    assert main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    from jiffywire.cli import main
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert main(["bench", "driver-nets", "--cell", "INVx1_ASAP7_75t_R"]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


# the error quoted in a row

@pytest.mark.parametrize("quoted, agrees", [("+8.00", True), ("+8.01", True), ("+7.99", True),
                                            ("+8.03", False), ("+7.97", False), ("-8.00", False)])
def test_row_quotes_the_measured_error(tmp_path, quoted, agrees):
    row = f"driver_nets:miss:{CORNER}/nand_branch/30ps  misses ngspice by {quoted}% at west_end"
    problems = bench.pending_mismatches([missing_run(error_ps=8.0)], pending(tmp_path, row),
                                        CORNER, [SLEW], False)
    if agrees:
        assert problems == []
    else:
        assert problems == [f"driver_nets:miss:{CORNER}/nand_branch/30ps quotes {quoted}%, "
                            "measured +8.00%"]


def test_row_without_a_quoted_error_fails(tmp_path):
    row = f"driver_nets:miss:{CORNER}/nand_branch/30ps  misses by a lot"
    assert bench.pending_mismatches([missing_run()], pending(tmp_path, row), CORNER, [SLEW],
                                    False) == [f"driver_nets:miss:{CORNER}/nand_branch/30ps "
                                               "quotes no error%, measured +8.00%"]


def test_class_rule_from_a_broken_log_fails():
    run = shares_run(("east_end", "west_end"), SHARE_ARRIVALS)
    run.reads[("project", "detailed_rc", "dmp_ceff_elmore", SLEW)].problems.append(
        "line 3: not read: garbage")
    with pytest.raises(DriverNetsBenchError, match="reading check: line 3: not read: garbage"):
        bench.wire_share(run, SLEW)


@pytest.mark.parametrize("order", [0, 1])
def test_inductive_follows_the_quoted_point(order):
    # the worst miss is not inductive; a smaller one moves by its whole error at L = 0
    points = [point("nand_branch", 10.0, sink="east_end", rc_ps=100.5),
              point("nand_branch", 6.0, sink="west_end", rc_ps=94.0)]
    if order:
        points.reverse()
    row = bench.miss_row(net_run("nand_branch", points), SLEW)
    assert "east_end" in row
    assert "inductive" not in row
    points = [point("nand_branch", 10.0, sink="east_end", rc_ps=95.0),
              point("nand_branch", 6.0, sink="west_end", rc_ps=100.2)]
    if order:
        points.reverse()
    assert "inductive" in bench.miss_row(net_run("nand_branch", points), SLEW)


# sizes against the index from the command line

def big_load(tmp_path, length_um):
    data = json.loads(Path("tests/cases/driver_nets.json").read_text())
    for net in data["nets"]:
        if net["name"] == "inv_branch":
            net["tree"]["segments"][0]["length_um"] = length_um
    path = tmp_path / "driver_nets.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("length_um, status", [(60, 0), (250, 2)])
def test_check_with_a_corner_stops_on_a_load_past_the_index(liberty_build, tmp_path, capsys,
                                                            length_um, status):
    from jiffywire.cli import main
    path = big_load(tmp_path, length_um)
    assert main(["--build", str(liberty_build), "driver-nets", "check", str(path),
                 "--corner", "tt_0p70v_25c"]) == status
    captured = capsys.readouterr()
    if status:
        assert captured.out == ""
        assert captured.err.count("\n") == 1
        assert f"{path}: net inv_branch: total load" in captured.err
        assert "lies above INVx1_ASAP7_75t_R's load index 0.72 to 46.08 fF" in captured.err
    else:
        assert "fF in all at tt_0p70v_25c" in captured.out


def test_check_with_a_corner_without_its_liberty_fails(tmp_path, capsys):
    from jiffywire.cli import main
    assert main(["--build", str(tmp_path), "driver-nets", "check", "tests/cases/driver_nets.json",
                 "--corner", "tt_0p70v_25c"]) == 1
    assert "run jiffy-wire characterise" in capsys.readouterr().err


# limits that make OpenSTA extrapolate

def test_a_limit_violation_stops_the_bench():
    from jiffywire.sta.reading import Violation
    run = net_run("inv_branch", [])
    run.reads[("project", "detailed_rc", "dmp_ceff_elmore", SLEW)] = Reading()
    bench.check_limits([run], CORNER)
    run.reads[("kit", "detailed_rc", "arnoldi", SLEW)] = Reading(violations=[
        Violation("slew", "load_east_end/A", 320.5, 320.0, -0.5)])
    with pytest.raises(DriverNetsBenchError,
                       match=r"1 limits violated.*inv_branch \(kit Liberty, 30 ps\): "
                             r"load_east_end/A slew 320\.5 ps past its max_transition of 320 ps"):
        bench.check_limits([run], CORNER)
