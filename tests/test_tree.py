from pathlib import Path

import pytest

from jiffywire.tree import TreeError, load_tree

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
