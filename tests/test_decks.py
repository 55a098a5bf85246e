import re
from dataclasses import replace
from pathlib import Path

import pytest

from jiffywire.moments import build_ladder, ladder_moments
from jiffywire.parasitics import per_unit_length
from jiffywire.spice.decks import (PLAYBACK_RESISTANCE, Deck, ladder, moment_deck, pin_loads,
                                   step_deck, tree_playback_deck, wire_model)
from jiffywire.spice.runner import run_in_folder
from jiffywire.spice import measure
from jiffywire.technology import technology, without_neighbours
from jiffywire.tree import load_tree, parse_tree

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("node_nm, reading, coupling, mutual", [
    (22, "table2", True, True), (45, "table2", True, True), (22, "printed", True, True),
    (45, "table2", False, True), (45, "printed", True, False)])
def test_ngspice_evaluates_the_same_parasitics(node_nm, reading, coupling, mutual, tmp_path,
                                               monkeypatch):
    tech = without_neighbours(technology(node_nm, equation_10=reading), coupling, mutual)
    length = 250e-6
    text = "\n".join([
        f"parasitics of {node_nm} nm evaluated by ngspice",
        wire_model(tech),
        "vx a 0 1",
        "rr a 0 {rpm(w)}",
        "cg a 0 {cgpm(w)}",
        "cc a 0 {ccpm(w)}",
        "ct a 0 {cpm(w)}",
        f"ls a b {{lselfpm(w,{length!r})}}",
        f"lm b c {{lmutpm({length!r})}}",
        f"lt c 0 {{lpm(w,{length!r})}}",
        ".control", "set numdgt=15", "op",
        "print @rr[resistance] @cg[capacitance] @cc[capacitance] @ct[capacitance] "
        "@ls[inductance] @lm[inductance] @lt[inductance]",
        ".endc", ".end", ""])
    names = {"@rr[resistance]": "resistance", "@cg[capacitance]": "ground_capacitance",
             "@cc[capacitance]": "coupling_capacitance", "@ct[capacitance]": "capacitance",
             "@ls[inductance]": "self_inductance", "@lm[inductance]": "mutual_inductance",
             "@lt[inductance]": "inductance"}

    def parse(deck, output):
        printed = dict(re.findall(r"^(@\w+\[\w+\]) = (\S+)$", output, re.MULTILINE))
        return {names[k]: float(v) for k, v in printed.items() if k in names}

    monkeypatch.setattr(measure, "parse", parse)
    values = run_in_folder(Deck("parasitics", text, "parasitics", ()), tmp_path)
    wire = per_unit_length(tech, length)
    assert set(values) == set(names.values())
    # a Table 2 column drops its term from the totals only; the deck still
    # evaluates the term itself, which the model then reports as zero
    full = per_unit_length(technology(node_nm, equation_10=reading), length)
    for name, value in values.items():
        expected = getattr(wire if name in ("capacitance", "inductance") else full, name)
        assert value == pytest.approx(expected, rel=1e-9, abs=0), name


def test_ladder_has_every_section_and_tree_node():
    tree = load_tree(CASES / "line.json")
    text = ladder(tree, 8)
    lines = text.splitlines()
    assert sum(line.startswith("R1_") for line in lines) == 4 * 8
    assert sum(line.startswith("L1_") for line in lines) == 4 * 8
    assert sum(line.startswith("CA1_") or line.startswith("CB1_") for line in lines) == 2 * 4 * 8
    for node in tree.nodes():
        assert f" t_{node} " in text


def test_decks_do_not_depend_on_the_parasitic_code(monkeypatch):
    tree = load_tree(CASES / "short_line.json")
    tech = technology(45)
    before = step_deck(tree, tech, 4).text, moment_deck(tree, tech, 4).text
    import jiffywire.parasitics as parasitics
    monkeypatch.setattr(parasitics.WireParasitics, "capacitance", property(lambda self: 0.0))
    monkeypatch.setattr(parasitics, "resistance", lambda tech: 0.0)
    assert (step_deck(tree, tech, 4).text, moment_deck(tree, tech, 4).text) == before


def test_tree_names_that_look_like_ladder_nodes(tmp_path):
    tree = parse_tree({
        "name": "names", "root": "in", "technologies": [45],
        "segments": [{"name": "w", "parent": "in", "child": "gnd", "length_um": 100,
                      "taps": [{"node": "x1_2", "at_um": 30}, {"node": "m1_3", "at_um": 60}]}],
        "sinks": ["gnd"]})
    tech = technology(45)
    values = run_in_folder(moment_deck(tree, tech, 4), tmp_path)
    ladder = build_ladder(tree, tech, 4)
    m1 = ladder_moments(ladder)[0]
    for node in ("x1_2", "m1_3", "gnd"):
        assert values["m1"][node] == pytest.approx(m1[ladder.tree_index[node]], rel=1e-6, abs=0)


def test_segment_width_reaches_model_and_deck(tmp_path):
    tree = parse_tree({
        "name": "wide", "root": "in", "technologies": [22],
        "segments": [{"name": "trunk", "parent": "in", "child": "a", "length_um": 100},
                     {"name": "wide", "parent": "a", "child": "b", "length_um": 100,
                      "width_nm": 66}],
        "sinks": ["b"]})
    tech = technology(22)
    ladder = build_ladder(tree, tech, 4)
    # rho l / (W T) over the wide piece, at twice the width
    wide = sum(ladder.resistance[1 + 4:])
    assert wide == pytest.approx(4.2e-8 * 100e-6 / (66e-9 * 85.8e-9), rel=1e-12, abs=0)
    values = run_in_folder(moment_deck(tree, tech, 4), tmp_path)
    m1 = ladder_moments(ladder)[0]
    assert values["m1"]["b"] == pytest.approx(m1[ladder.tree_index["b"]], rel=1e-6, abs=0)


@pytest.mark.parametrize("shift", [(0.1, 0.0, 0.0), (0.0, -0.1, 0.0), (0.0, 0.0, 0.1),
                                   (-0.05, 0.08, -0.12)])
def test_ngspice_evaluates_the_moved_geometry(shift, tmp_path, monkeypatch):
    tech = technology(32)
    length = 250e-6
    text = "\n".join([
        "parasitics of a moved geometry evaluated by ngspice",
        wire_model(tech, shift),
        "vx a 0 1",
        "rr a 0 {rpm(w)}",
        "ct a 0 {cpm(w)}",
        f"lt a 0 {{lpm(w,{length!r})}}",
        "rw a 0 {rpm(96e-9*w/wnom)}",
        ".control", "set numdgt=15", "op",
        "print @rr[resistance] @ct[capacitance] @lt[inductance] @rw[resistance]",
        ".endc", ".end", ""])

    def parse(deck, output):
        return {k: float(v) for k, v in re.findall(r"^@(\w+)\[\w+\] = (\S+)$", output,
                                                  re.MULTILINE)}

    monkeypatch.setattr(measure, "parse", parse)
    values = run_in_folder(Deck("moved", text, "parasitics", ()), tmp_path)
    moved = replace(tech, width=tech.width * (1 + shift[0]),
                    thickness=tech.thickness * (1 + shift[1]),
                    dielectric_height=tech.dielectric_height * (1 + shift[2]))
    wire = per_unit_length(moved, length)
    assert values["rr"] == pytest.approx(wire.resistance, rel=1e-9, abs=0)
    assert values["ct"] == pytest.approx(wire.capacitance, rel=1e-9, abs=0)
    assert values["lt"] == pytest.approx(wire.inductance, rel=1e-9, abs=0)
    # a segment of its own width moves by the same fraction
    wide = per_unit_length(replace(moved, width=96e-9 * (1 + shift[0])), length)
    assert values["rw"] == pytest.approx(wide.resistance, rel=1e-9, abs=0)
    assert re.search(r" s=(\S+)", text).group(1) == repr(tech.spacing)


def test_moved_decks_are_named_apart_and_keep_the_window():
    tree = load_tree(CASES / "short_line.json")
    tech = technology(22)
    nominal = step_deck(tree, tech, 4)
    plus = step_deck(tree, tech, 4, shift=(0.1, 0.0, 0.0))
    minus = step_deck(tree, tech, 4, shift=(-0.1, 0.0, 0.0))
    assert len({nominal.name, plus.name, minus.name}) == 3
    assert plus.name == "step_short_line_22nm_w+0.1_4_2000"
    window = re.compile(r"^tran .*$", re.MULTILINE)
    assert window.search(plus.text).group(0) == window.search(nominal.text).group(0)
    assert "dwidth=0.1 dthick=0.0 dheight=0.0" in plus.text
    assert "dwidth=0.0 dthick=0.0 dheight=0.0" in nominal.text


# pin loads of the playback decks

def test_pin_loads_text():
    assert pin_loads({"far": 1.5e-15, "Near": 6e-16}).splitlines() == [
        "cpin_t_far t_far 0 1.5e-15",
        "cpin_t_near t_near 0 6e-16"]
    assert pin_loads({}) == pin_loads(None) == ""


def window(deck):
    step, stop = re.search(r"^tran (\S+) (\S+) 0 \S+$", deck.text, re.MULTILINE).groups()
    return float(step), float(stop)


def test_tree_playback_deck_loads_every_sink_and_widens_the_window():
    tree, tech = load_tree(CASES / "fork.json"), technology(45)
    loads = {"far": 100e-15, "near": 50e-15}
    open_deck = tree_playback_deck(tree, tech, 4)
    loaded = tree_playback_deck(tree, tech, 4, loads=loads)

    capacitors = [line.split() for line in loaded.text.splitlines() if line.startswith("cpin_")]
    assert capacitors == [["cpin_t_far", "t_far", "0", "1e-13"],
                          ["cpin_t_near", "t_near", "0", "5e-14"]]
    assert not any(line.startswith("cpin_") for line in open_deck.text.splitlines())
    assert "sinks loaded by their pins" in loaded.text and "sinks open" in open_deck.text

    # the window settles 4 (R_drive sum CL) later; tstop is printed to 4 digits
    assert window(loaded)[1] - window(open_deck)[1] == pytest.approx(
        4 * PLAYBACK_RESISTANCE * sum(loads.values()), abs=1.5e-12)
    assert window(loaded)[0] > window(open_deck)[0]

    # otherwise only the title and the window differ
    lines = open_deck.text.splitlines()
    dropped = set(lines) - set(loaded.text.splitlines())
    assert dropped == {lines[0]} | {line for line in lines if line.startswith("tran ")}
