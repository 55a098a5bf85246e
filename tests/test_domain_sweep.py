import json
import re
from pathlib import Path

import numpy as np
import pytest

from jiffywire.domain_sweep import crossings, departures, edge, past_bound, with_taps
from jiffywire.statistics import DOMAIN_K
from jiffywire.technology import technology

CASES = Path(__file__).parent / "cases"


def row(q, mean_pct=0.0, sigma_pct=0.0, rule=7):
    return {"q": q, "d00": 100.0 * (1 + mean_pct / 100), "sigma": 10.0 * (1 + sigma_pct / 100),
            "rule": rule, "ref_d00": 100.0, "ref_sigma": 10.0}


@pytest.mark.parametrize("mean, sigma, past", [
    (7.49, 0.0, False), (7.51, 0.0, True), (-7.51, 0.0, True),
    (0.0, 14.99, False), (0.0, 15.01, True), (0.0, -15.01, True)])
def test_bounds_on_each_side(mean, sigma, past):
    assert past_bound(row(0.3, mean, sigma)) == past


def test_missing_or_broken_figures_are_past_the_bound():
    assert past_bound(row(0.3, rule=None)) and departures(row(0.3, rule=None)) is None
    broken = row(0.3)
    broken["d00"] = np.nan
    assert past_bound(broken)
    broken = row(0.3)
    broken["sigma"] = np.inf
    assert past_bound(broken)


def test_edge_is_the_smallest_failing_q_in_either_order():
    rows = [row(0.5, sigma_pct=40), row(0.2), row(0.3, mean_pct=9), row(0.25)]
    for ordered in (rows, rows[::-1]):
        first_fail, within = edge(ordered)
        assert first_fail == 0.3
        assert sorted(r["q"] for r in within) == [0.2, 0.25]
    assert edge([row(0.2)])[0] == np.inf


def test_short_line_crossing_at_22nm():
    data = json.loads((CASES / "short_line.json").read_text())
    found = crossings(data, technology(22))
    assert len(found) == 1
    segment, x = found[0]
    assert segment == "wire" and x == pytest.approx(220.19, abs=0.01)


def test_taps_are_added_inside_the_segment_only():
    data = json.loads((CASES / "short_line.json").read_text())
    tree, where = with_taps(data, "wire", [-1.0, 0.0, 100.0, 123.5, 400.0, 401.0])
    assert list(where.values()) == [123.5]
    assert "sweep3" in tree.nodes()


def smallest_failing_q(text):
    found = re.search(r"^smallest q past the bound: (\d+\.\d+) ", text, re.MULTILINE)
    if not found:
        raise ValueError("the report gives no smallest q past the bound")
    return float(found.group(1))


def test_domain_k_lies_inside_the_measured_edge():
    report = (Path(__file__).parent.parent / "doc" / "reports" / "statistical_domain.txt")
    q = smallest_failing_q(report.read_text())
    assert DOMAIN_K * q > 1
    with pytest.raises(ValueError):
        smallest_failing_q("smallest q past the bound: none")
