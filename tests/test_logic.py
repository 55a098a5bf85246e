import itertools

import pytest

from jiffywire.drivers import logic


def table_of(inputs, function):
    rows = [int(function(dict(zip(inputs, bits)))) for bits in itertools.product((0, 1), repeat=len(inputs))]
    return logic.truth_table("cell", inputs, "Y", rows)


CELLS = {
    "INV": (("A",), lambda s: not s["A"]),
    "BUF": (("A",), lambda s: s["A"]),
    "NAND2": (("B", "A"), lambda s: not (s["A"] and s["B"])),
    "AOI22": (("A1", "A2", "B1", "B2"), lambda s: not (s["A1"] and s["A2"] or s["B1"] and s["B2"])),
    "XOR2": (("A", "B"), lambda s: s["A"] != s["B"]),
    "MAJ": (("A", "B", "C"), lambda s: s["A"] + s["B"] + s["C"] >= 2),
}


@pytest.mark.parametrize("name", CELLS)
def test_function_text_holds_the_table(name):
    inputs, function = CELLS[name]
    table = table_of(inputs, function)
    text = logic.liberty_function(table)
    for state in logic.input_vectors(inputs):
        assert logic.evaluate(text, state) == int(function(state)), (name, text, state)


def test_short_forms():
    assert logic.liberty_function(table_of(*CELLS["INV"])) == "!A"
    assert logic.liberty_function(table_of(*CELLS["BUF"])) == "A"
    assert logic.liberty_function(table_of(*CELLS["NAND2"])) == "!(B * A)"
    assert logic.liberty_function(table_of(*CELLS["AOI22"])) == "!((A1 * A2) + (B1 * B2))"


def test_constant_outputs():
    assert logic.liberty_function(logic.truth_table("tie", ("A",), "Y", (1, 1))) == "1"
    assert logic.liberty_function(logic.truth_table("tie", ("A",), "Y", (0, 0))) == "0"


def test_vector_order_is_first_input_most_significant():
    assert logic.input_vectors(("B", "A")) == [{"B": 0, "A": 0}, {"B": 0, "A": 1},
                                               {"B": 1, "A": 0}, {"B": 1, "A": 1}]
    table = logic.truth_table("cell", ("B", "A"), "Y", (1, 1, 1, 0))
    assert table.value({"B": 1, "A": 1}) == 0
    assert table.value({"B": 0, "A": 1}) == 1


def test_sensitising_states_and_senses():
    nand = table_of(*CELLS["NAND2"])
    assert logic.sensitising_states(nand, "A") == [({"B": 1}, "negative_unate")]
    buffer = table_of(*CELLS["BUF"])
    assert logic.sensitising_states(buffer, "A") == [({}, "positive_unate")]
    xor = table_of(*CELLS["XOR2"])
    assert logic.sensitising_states(xor, "A") == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]
    aoi = table_of(*CELLS["AOI22"])
    assert len(logic.sensitising_states(aoi, "A1")) == 3


def test_levels_just_inside_and_past_the_rail_share():
    vdd = 0.7
    assert logic.read_level("cell", {"A": 0}, 0.0699, vdd) == 0
    assert logic.read_level("cell", {"A": 0}, 0.6301, vdd) == 1
    with pytest.raises(logic.LogicError, match="cell: output at 0.0701 V with A=0"):
        logic.read_level("cell", {"A": 0}, 0.0701, vdd)
    with pytest.raises(logic.LogicError, match="neither rail"):
        logic.read_level("cell", {"A": 1}, 0.6299, vdd)


def test_wrong_count_of_levels_fails():
    with pytest.raises(logic.LogicError, match="3 output levels for 2 inputs"):
        logic.truth_table("cell", ("A", "B"), "Y", (1, 1, 0))


def test_garbled_function_fails():
    with pytest.raises(logic.LogicError):
        logic.evaluate("!(A * C)", {"A": 1, "B": 0})
