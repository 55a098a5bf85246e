from pathlib import Path

import pytest

from jiffywire.tree import TreeError, load_tree, parse_tree

CASES = Path(__file__).parent / "cases"


def test_line_nodes_in_order():
    tree = load_tree(CASES / "line.json")
    assert tree.nodes() == ["n250", "n500", "n750", "n1000"]
    lengths = [tree.graph.edges[e]["length"] for e in tree.graph.edges]
    assert sum(lengths) == pytest.approx(1e-3, rel=1e-12, abs=0)
    assert all(tree.graph.edges[e]["segment_length"] == pytest.approx(1e-3, rel=1e-12, abs=0) for e in tree.graph.edges)


def test_bundled_trees_load():
    for name in ("line", "short_line", "stubs", "balanced", "unbalanced"):
        tree = load_tree(CASES / f"{name}.json")
        assert tree.technologies == (22, 32, 45)
        assert set(tree.sinks) <= set(tree.nodes())


@pytest.mark.parametrize("case, message", [
    ("cycle", r"segment 'loop1', 'loop2': segments form a cycle"),
    ("two_parents", r"segment 'right': node 'a' has two parents"),
    ("zero_length", r"segment 'stub': 'length_um' must be positive, got 0"),
    ("negative_length", r"segment 'stub': 'length_um' must be positive, got -5"),
    ("unknown_node", r"segment 'branch': unknown parent node 'q'"),
    ("unknown_sink", r"sink 'z': unknown node"),
    ("missing_field", r"segment 'trunk': missing field 'length_um'"),
    ("invalid_json", r"invalid JSON at line 2 column 80"),
    ("unknown_technology", r"tree: unknown technology 65"),
    ("tap_outside", r"segment 'trunk' tap #1: tap 't' at 12 um is not inside"),
    ("unknown_field", r"segment 'trunk': unknown field 'layer'"),
    ("newline_name", r"segment 'arm': 'child' must be a name of letters, digits and '_'"),
])
def test_garbled_tree_names_the_record(case, message):
    with pytest.raises(TreeError, match=message):
        load_tree(CASES / "bad" / f"{case}.json")


def test_missing_file():
    with pytest.raises(TreeError, match="cannot read"):
        load_tree(CASES / "bad" / "no_such_tree.json")


@pytest.mark.parametrize("case, message", [
    ("fractional_technology", r"tree: unknown technology 45.9 in 'technologies'"),
    ("infinite_length", r"segment 'stub': 'length_um' must be finite, got inf"),
    ("huge_length", r"segment 'stub': 'length_um' = 1e\+300 lies outside 0.1 to 10000"),
    ("metre_length", r"segment 'stub': 'length_um' = 1000000.0 lies outside 0.1 to 10000"),
    ("wide_wire", r"segment 'stub': 'width_nm' = 1e\+07 lies outside 33.75 to 1350 nm"),
    ("root_sink", r"sink 'in': is the root, the driving point, which can't be a sink"),
])
def test_value_out_of_bounds_names_the_record(case, message):
    with pytest.raises(TreeError, match=f"{case}.json: {message}"):
        load_tree(CASES / "bad" / f"{case}.json")


def tree_data(technologies=(22, 45), length=100.0, width=None, taps=()):
    segment = {"name": "wire", "parent": "in", "child": "out", "length_um": length}
    if width is not None:
        segment["width_nm"] = width
    if taps:
        segment["taps"] = [{"node": f"t{k}", "at_um": at} for k, at in enumerate(taps)]
    return {"name": "wire", "root": "in", "technologies": list(technologies),
            "segments": [segment], "sinks": ["out"]}


@pytest.mark.parametrize("node", [45.9, 45.0, 21.9999, True, "45", None, 90])
def test_technology_that_is_not_exactly_a_node_fails(node):
    with pytest.raises(TreeError, match=f"tree: unknown technology {node!r}"):
        parse_tree(tree_data(technologies=(22, node)))


@pytest.mark.parametrize("length, good", [
    (0.1, True), (0.0999999, False), (10_000, True), (10_000.001, False),
    (float("nan"), False), (float("-inf"), False), (1e300, False)])
def test_length_bounds_just_inside_and_just_past(length, good):
    if good:
        assert parse_tree(tree_data(length=length)).segments[0].length == pytest.approx(length * 1e-6)
    else:
        with pytest.raises(TreeError, match="segment 'wire': 'length_um'"):
            parse_tree(tree_data(length=length))


# on a tree at 22 and 45 nm the width lies from half the 45 nm wire's to
# twenty times the 22 nm wire's: 33.75 to 660 nm
@pytest.mark.parametrize("width, good", [
    (33.75, True), (33.74, False), (660, True), (660.01, False), (float("inf"), False)])
def test_width_bounds_hold_at_every_listed_node(width, good):
    if good:
        assert parse_tree(tree_data(width=width)).segments[0].width == pytest.approx(width * 1e-9)
    else:
        with pytest.raises(TreeError, match="segment 'wire': 'width_nm'"):
            parse_tree(tree_data(width=width))


# taps are points on a segment, not lengths of their own, and the domain
# sweep places them a thousandth of a um apart; the ladder's count limit
# bounds what they cost
@pytest.mark.parametrize("taps, good", [
    ((1e-6,), True), ((99.999999,), True), ((50, 50.001), True), ((100,), False),
    ((float("inf"),), False), ((float("nan"),), False), ((-1e-6,), False)])
def test_taps_lie_inside_their_segment(taps, good):
    if good:
        assert len(parse_tree(tree_data(taps=taps)).graph.edges) == len(taps) + 1
    else:
        with pytest.raises(TreeError, match="segment 'wire' tap #1: "):
            parse_tree(tree_data(taps=taps))


@pytest.mark.parametrize("segment", [
    {"name": "east\nwest", "parent": "drv", "child": "end", "length_um": 10},
    {"name": "east", "parent": "drv", "child": "end", "length_um": 10, "odd\nkey": 1},
])
def test_a_line_break_in_a_name_or_key_stays_on_one_line(segment):
    data = {"name": "t", "root": "drv", "technologies": [22], "segments": [segment],
            "sinks": ["end"]}
    with pytest.raises(TreeError) as caught:
        parse_tree(data, "case.json")
    assert "\n" not in str(caught.value)
    assert "\\n" in str(caught.value)


def test_a_tree_file_that_is_not_utf8_fails_on_one_line(tmp_path):
    path = tmp_path / "latin.json"
    path.write_bytes(b'{"name": "caf\xe9"}')
    with pytest.raises(TreeError, match=r"latin\.json:\d+: not UTF-8 text$"):
        load_tree(path)
