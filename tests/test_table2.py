import pytest

from jiffywire.benches.table2 import PAPER_DROP_PCT, Column, drop_pct, figures, summary, table
from jiffywire.tree import parse_tree

TREE = parse_tree({
    "name": "line", "root": "in", "technologies": [22, 45],
    "segments": [{"name": "wire", "parent": "in", "child": "n1000", "length_um": 1000,
                  "taps": [{"node": "n500", "at_um": 500}]}],
    "sinks": ["n1000"]})

# delays in ps at (n500, n1000) for each column; every value differs
DELAYS = {
    "full": ((None, 100.0), (60.0, 90.0)),
    "no_coupling": ((None, 20.0), (12.0, 18.5)),
    "no_mutual": ((None, 99.0), (59.0, 90.5)),
}


def columns(reading_shift=0.0, missing=None):
    found = {}
    for reading in ("table2", "printed"):
        for node_nm in (22, 45):
            for column, (model, spice) in DELAYS.items():
                scale = 1.0 + (reading_shift if reading == "printed" else 0.0) + node_nm / 1000
                model_ps = {n: None if v is None else v * scale for n, v in zip(("n500", "n1000"), model)}
                if (reading, node_nm, column) == missing:
                    model_ps["n1000"] = None
                found[reading, node_nm, column] = Column(
                    reading, node_nm, column,
                    model={n: None if v is None else v * 1e-12 for n, v in model_ps.items()},
                    spice={n: v * scale * 1e-12 for n, v in zip(("n500", "n1000"), spice)},
                    zeta={"n500": None, "n1000": 1.2},
                    inductive_share={"n500": None, "n1000": 0.04 if node_nm == 45 else 0.002})
    return found


def test_drop_pct():
    assert drop_pct(80.0, 100.0) == pytest.approx(-20.0, rel=1e-12, abs=0)
    assert drop_pct(100.0, 80.0) == pytest.approx(25.0, rel=1e-12, abs=0)
    assert drop_pct(None, 80.0) is None and drop_pct(80.0, None) is None


def test_figures_at_the_line_end():
    values = figures(TREE, columns())
    assert values["table2_22nm_no_coupling_model_pct"] == pytest.approx(-80.0, abs=1e-9)
    assert values["table2_22nm_no_mutual_model_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert values["table2_45nm_no_coupling_ngspice_pct"] == pytest.approx(100 * (18.5 / 90 - 1), abs=1e-9)
    assert values["printed_45nm_no_mutual_ngspice_pct"] == pytest.approx(100 * (90.5 / 90 - 1), abs=1e-9)
    assert len(values) == 2 * 2 * 2 * 2


def test_missing_delay_at_the_line_end_fails():
    with pytest.raises(RuntimeError, match="no model delay at line/45nm/n1000"):
        figures(TREE, columns(missing=("printed", 45, "no_mutual")))


def test_table_quotes_the_paper_and_marks_missing_delays():
    lines = table(TREE, columns())
    row = next(line for line in lines if line.startswith("table2   45 nm n1000"))
    assert f"{PAPER_DROP_PCT[45]['no_coupling']:.1f}" in row and f"{PAPER_DROP_PCT[45]['no_mutual']:.1f}" in row
    half = next(line for line in lines if line.startswith("table2   22 nm n500")).split()
    assert half[4] == "-" and half[6] == "-" and half[7] == "-80.00"


def test_summary_states_the_mutual_column_is_not_reproduced():
    found = columns()
    text = "\n".join(summary(TREE, found, figures(TREE, found)))
    assert "without mutual inductance: not reproduced" in text
    assert "0.2 to 4.0% of b2" in text
    assert "-10.5 to -10.7% in Table 2" in text
