import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from jiffywire.drivers.liberty_header import read_pin_capacitance
from jiffywire.moments import (ConvergenceError, Ladder, build_ladder, ladder_moments, ladder_shape,
                               tree_moments)
from jiffywire.nets import net_models
from jiffywire.parasitics import per_unit_length, resistance
from jiffywire.reduce import (ADMITTANCE_TOLERANCE, PiModel, PiModelError, check_pi, pi_model,
                              rc_admittance, total_resistance)
from jiffywire.technology import technology, with_width
from jiffywire.tree import load_tree, parse_tree
from jiffywire.writers.netlist import tree_netlist

CASES = Path(__file__).parent / "cases"
CORNER = "tt_0p70v_25c"


def rc_line(sections, resistance=1.0, capacitance=1.0, inductance=0.0):
    r, c, l = resistance / sections, capacitance / sections, inductance / sections
    parent = [0] + list(range(sections))
    caps = [c / 2] + [c] * (sections - 1) + [c / 2]
    return Ladder(parent, [0.0] + [r] * sections, [0.0] + [l] * sections, caps, {})


def one_segment(length_um, node=45, name="short"):
    return parse_tree({
        "name": name, "root": "in", "technologies": [node],
        "segments": [{"name": "w", "parent": "in", "child": "e", "length_um": length_um}],
        "sinks": ["e"]})


def assert_pi(pi, c2, rpi, c1, rel):
    assert pi.c2 == pytest.approx(c2, rel=rel, abs=0), "c2 (near the driver)"
    assert pi.rpi == pytest.approx(rpi, rel=rel, abs=0), "rpi"
    assert pi.c1 == pytest.approx(c1, rel=rel, abs=0), "c1 (far end)"


# non-unit R and C so that a dropped factor of either cannot hide
R, C = 250.0, 80e-15


def test_open_rc_line_closed_form():
    # Y(s) = sqrt(sC/R) tanh(sqrt(sRC)) = sC (1 - sRC/3 + 2 (sRC)^2 / 15 - ...)
    # y1 = C, y2 = -R C^2 / 3, y3 = 2 R^2 C^3 / 15
    # c1 = y2^2 / y3 = (R^2 C^4 / 9) / (2 R^2 C^3 / 15) = 5C/6
    # rpi = -y3^2 / y2^3 = (4 R^4 C^6 / 225) / (R^3 C^6 / 27) = 12R/25
    # c2 = y1 - c1 = C/6
    y1, y2, y3 = C, -R * C * C / 3, 2 * R * R * C ** 3 / 15
    pi = pi_model(y1, y2, y3)
    assert_pi(pi, C / 6, 12 * R / 25, 5 * C / 6, rel=1e-12)
    assert check_pi(pi, R, "line") is pi


def test_open_rc_line_ladder():
    # on N pi sections y1 = C exactly and y2 = -sum r_j D_j^2
    # = -(R C^2 / N^3) sum_{k<N} (k + 1/2)^2 = -(R C^2 / 3)(1 - 1/(4 N^2)),
    # while y3 moves only at 1/N^4. c1 = y2^2/y3 is then 1/(2N^2) low and
    # rpi = -y3^2/y2^3 is 3/(4N^2) high. c2 = C - c1 is high by (5/6)/(2N^2)
    # of C, which is 5/(2N^2) of C/6 (6.3e-7 at N = 2000), so 3/N^2 bounds all three
    sections = 2000
    _, _, _, (y1, y2, y3) = ladder_moments(rc_line(sections, R, C))
    assert y1 == pytest.approx(C, rel=1e-12, abs=0)
    assert y2 == pytest.approx(-R * C * C / 3 * (1 - 0.25 / sections ** 2), rel=1e-12, abs=0)
    assert y3 == pytest.approx(2 * R * R * C ** 3 / 15, rel=1e-12, abs=0)

    pi = pi_model(y1, y2, y3)
    assert_pi(pi, C / 6, 12 * R / 25, 5 * C / 6, rel=3 / sections ** 2)
    # leading error terms
    assert (pi.c2 / (C / 6) - 1) * sections ** 2 == pytest.approx(2.5, rel=1e-3, abs=0)
    assert (pi.rpi / (12 * R / 25) - 1) * sections ** 2 == pytest.approx(0.75, rel=1e-3, abs=0)
    assert (pi.c1 / (5 * C / 6) - 1) * sections ** 2 == pytest.approx(-0.5, rel=1e-3, abs=0)


def test_swapped_near_and_far_capacitors_fail_the_hand_comparison():
    exact = pi_model(C, -R * C * C / 3, 2 * R * R * C ** 3 / 15)
    _, _, _, admittance = ladder_moments(rc_line(2000, R, C))
    for pi, rel in ((exact, 1e-12), (pi_model(*admittance), 3 / 2000 ** 2)):
        swapped = PiModel(c2=pi.c1, rpi=pi.rpi, c1=pi.c2)
        assert swapped.c2 == pytest.approx(5 * C / 6, rel=rel, abs=0)
        assert_pi(pi, C / 6, 12 * R / 25, 5 * C / 6, rel)
        with pytest.raises(AssertionError, match=re.escape("c2 (near the driver)")):
            assert_pi(swapped, C / 6, 12 * R / 25, 5 * C / 6, rel)


def test_rlc_pi_of_a_short_inductive_net_is_negative():
    # design-review finding R4. On 50 um at 45 nm the inductance makes y3 < 0, so
    # c1 = y2^2 / y3 is negative (about -6.4 fF, with c2 = 16.7 fF and rpi = 120 ohm)
    tree, tech = one_segment(50), technology(45)
    label = "short/45nm"
    rlc = tree_moments(tree, tech).admittance
    assert rlc[2] < 0
    pi = pi_model(*rlc)
    assert pi.c1 < 0
    assert pi.c2 > 0 and 0 < pi.rpi < total_resistance(tree, tech)
    with pytest.raises(PiModelError, match=re.escape(f"net {label}: pi model c1 = ")
                       + ".*negative"):
        check_pi(pi, total_resistance(tree, tech), label)

    # the RC moments give the line pi (C/6, 12R/25, 5C/6) to within 3/N^2 at the
    # section count where doubling stopped. The 1e-4 of the doubling is too tight
    # here because c2 is 2.5/N^2 high, which is 1.5e-4 at N = 128
    rc = rc_admittance(tree, tech)
    assert rc.y3 > 0
    rc_pi = pi_model(rc.y1, rc.y2, rc.y3)
    assert check_pi(rc_pi, total_resistance(tree, tech), label) is rc_pi
    wire = per_unit_length(tech, 50e-6)
    line_r, line_c = wire.resistance * 50e-6, wire.capacitance * 50e-6
    assert_pi(rc_pi, line_c / 6, 12 * line_r / 25, 5 * line_c / 6, rel=3 / rc.sections ** 2)


# passing pi on a 100 ohm net
GOOD = PiModel(c2=2e-15, rpi=40.0, c1=8e-15)
TOTAL = 100.0
NET = "fork/45nm"


def replaced(**values):
    return PiModel(**{**vars(GOOD), **values})


def test_check_pi_accepts_the_limits():
    assert check_pi(GOOD, TOTAL, NET) is GOOD
    for pi in (replaced(rpi=TOTAL), replaced(c2=0.0), replaced(c1=0.0), replaced(rpi=0.0)):
        assert check_pi(pi, TOTAL, NET) is pi


@pytest.mark.parametrize("element", ["c2", "rpi", "c1"])
def test_check_pi_negative_element(element):
    just_below = math.nextafter(0.0, -1.0)
    with pytest.raises(PiModelError, match=re.escape(f"net {NET}: pi model {element} = ")
                       + ".*is negative"):
        check_pi(replaced(**{element: just_below}), TOTAL, NET)


def test_check_pi_rpi_past_the_total_resistance():
    with pytest.raises(PiModelError, match=re.escape(f"net {NET}: pi model rpi = ")
                       + ".*exceeds the net's total resistance"):
        check_pi(replaced(rpi=math.nextafter(TOTAL, math.inf)), TOTAL, NET)


@pytest.mark.parametrize("element", ["c2", "rpi", "c1"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_check_pi_non_finite_element(element, value):
    with pytest.raises(PiModelError, match=re.escape(f"net {NET}: pi model {element} = ")
                       + ".*is not finite"):
        check_pi(replaced(**{element: value}), TOTAL, NET)


def test_total_resistance_of_the_line_by_hand():
    # rho / (W T) = 4.20e-8 / (33e-9 * 85.8e-9) = 1.48336e7 ohm/m, times 1 mm
    tree, tech = load_tree(CASES / "line.json"), technology(22)
    assert total_resistance(tree, tech) == pytest.approx(resistance(tech) * 1000e-6,
                                                         rel=1e-12, abs=0)
    assert total_resistance(tree, tech) == pytest.approx(14833.6, rel=1e-5, abs=0)


def test_total_resistance_counts_a_wider_piece_at_its_own_width():
    # 150 um trunk and 120 um arm at 45 nm width, 40 um arm at 66 nm
    tree, tech = load_tree(CASES / "fork.json"), technology(45)
    expected = (resistance(tech) * 270e-6 + resistance(with_width(tech, 66e-9)) * 40e-6)
    assert total_resistance(tree, tech) == pytest.approx(expected, rel=1e-12, abs=0)


def total_capacitance(tree, tech):
    shape = ladder_shape(tree, tech, 1)
    return sum(per_unit_length(geometry, length).capacitance * piece
               for (geometry, length), piece in zip(shape.pieces, shape.series.data))


@pytest.mark.parametrize("case, node", [("line", 22), ("fork", 45), ("stubs", 32)])
def test_rc_admittance_converges_to_the_total_capacitance(case, node):
    tree, tech = load_tree(CASES / f"{case}.json"), technology(node)
    rc = rc_admittance(tree, tech)
    assert rc.y1 == pytest.approx(total_capacitance(tree, tech), rel=1e-12, abs=0)
    assert rc.y2 < 0 < rc.y3
    finer = rc_admittance(tree, tech, start_sections=rc.sections * 4)
    assert (rc.y2, rc.y3) == pytest.approx((finer.y2, finer.y3), rel=1e-4, abs=0)


def test_rc_admittance_of_the_line_meets_the_closed_form():
    tree, tech = load_tree(CASES / "line.json"), technology(22)
    rc = rc_admittance(tree, tech)
    wire = per_unit_length(tech, 1000e-6)
    line_r, line_c = wire.resistance * 1000e-6, wire.capacitance * 1000e-6
    assert rc.y1 == pytest.approx(line_c, rel=1e-12, abs=0)
    assert rc.y2 == pytest.approx(-line_r * line_c ** 2 / 3, rel=1e-4, abs=0)
    assert rc.y3 == pytest.approx(2 * line_r ** 2 * line_c ** 3 / 15, rel=1e-4, abs=0)


def rc_moments_at(tree, tech, sections, loads=None):
    """y1, y2, y3 of the tree's RC ladder at `sections` per piece."""
    ladder = build_ladder(tree, tech, sections, loads)
    *_, admittance = ladder_moments(replace(ladder, inductance=np.zeros(len(ladder.parent))))
    return [float(y) for y in admittance]


def test_rc_admittance_waits_for_y3_as_well_as_y2():
    # on the balanced tree y3 settles more slowly than y2: from 8 to 16
    # sections per piece y2 moves 4.3e-5 of itself and y3 1.4e-4, from 16 to
    # 32 y3 moves 3.6e-5; so the doubling from 8 stops at 32, not at 16
    tree, tech = load_tree(CASES / "balanced.json"), technology(22)
    rc = rc_admittance(tree, tech)
    assert rc.sections == 32
    _, y2, y3 = rc_moments_at(tree, tech, rc.sections // 2)
    assert abs(rc.y2 - y2) < ADMITTANCE_TOLERANCE * abs(rc.y2)
    assert abs(rc.y3 - y3) < ADMITTANCE_TOLERANCE * abs(rc.y3)
    # y2 alone settles a doubling earlier
    _, y2_8, y3_8 = rc_moments_at(tree, tech, 8)
    assert abs(y2 - y2_8) < ADMITTANCE_TOLERANCE * abs(y2)
    assert abs(y3 - y3_8) > ADMITTANCE_TOLERANCE * abs(y3)


def test_rc_admittance_y3_meets_its_limit_where_y2_settles_early():
    # 100 fF at one end of the branch tree: y2 is mostly the load's and
    # settles fast (it moves 7.2e-5 of itself from 2 to 4 sections per piece)
    # while y3 moves 1.1e-3 there and 2.7e-4 from 4 to 8; stopped on y2 alone
    # at 4, y3 would be some 3.6e-4 off its limit
    tree, tech = load_tree(CASES / "branch.json"), technology(22)
    loads = {"east_end": 100e-15}
    rc = rc_admittance(tree, tech, start_sections=2, loads=loads)
    finest = rc_admittance(tree, tech, start_sections=1024, loads=loads)
    assert rc.sections == 16
    assert rc.y2 == pytest.approx(finest.y2, rel=ADMITTANCE_TOLERANCE, abs=0)
    assert rc.y3 == pytest.approx(finest.y3, rel=ADMITTANCE_TOLERANCE, abs=0)
    # the early stop that y2 alone allows, and how far its y3 misses
    y4 = rc_moments_at(tree, tech, 4, loads)
    y2_2 = rc_moments_at(tree, tech, 2, loads)[1]
    assert abs(y4[1] - y2_2) < ADMITTANCE_TOLERANCE * abs(y4[1])
    assert y4[2] != pytest.approx(finest.y3, rel=3 * ADMITTANCE_TOLERANCE, abs=0)


def test_rc_admittance_section_limit():
    tree, tech = load_tree(CASES / "line.json"), technology(22)
    with pytest.raises(ConvergenceError, match="tree 'line' at 22nm: .* still moving at "
                                               "8 sections"):
        rc_admittance(tree, tech, max_sections=8)


# sinks loaded by their pins from the project's Liberty

INV = "INVx1_ASAP7_75t_R"
INV_PINS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def loaded_models(case, node, liberty):
    tree, tech = load_tree(CASES / f"{case}.json"), technology(node)
    netlist = tree_netlist(tree, node, INV, INV_PINS, INV, INV_PINS)
    return tree, tech, net_models(tree, tech, netlist, liberty, CORNER)


def test_pi_capacitance_is_the_wire_and_the_pins(project_liberty):
    tree, tech, models = loaded_models("fork", 45, project_liberty)
    pin = read_pin_capacitance(project_liberty, INV, "A")
    wire = total_capacitance(tree, tech)
    assert models.pins == {"far": pin, "near": pin}
    assert models.pi.c2 + models.pi.c1 == pytest.approx(wire + 2 * pin.capacitance,
                                                        rel=1e-9, abs=0)
    # the detailed SPEF's ladder holds the wire alone, because OpenSTA adds the pins itself
    assert models.wire_capacitance == pytest.approx(wire, rel=1e-12, abs=0)


def test_loaded_elmore_value_of_a_line_by_hand(project_liberty):
    # every sink of the line carries CL, so sink i gains r' CL sum_k min(x_i, x_k)
    # over the open line, r' being the resistance per metre
    tree, tech, models = loaded_models("line", 22, project_liberty)
    load = read_pin_capacitance(project_liberty, INV, "A").capacitance
    open_line = tree_moments(tree, tech)
    at = {sink: int(sink[1:]) * 1e-6 for sink in tree.sinks}
    for sink, x in at.items():
        added = resistance(tech) * load * sum(min(x, other) for other in at.values())
        gained = models.elmore[sink] + open_line.m1[sink]
        assert gained == pytest.approx(added, rel=1e-6, abs=0), sink
    # the far end gains 2.5 mm of r' CL, 1 + 0.25 + 0.5 + 0.75 mm
    assert models.elmore["n1000"] + open_line.m1["n1000"] == pytest.approx(
        resistance(tech) * 2.5e-3 * load, rel=1e-6, abs=0)
