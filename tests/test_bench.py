import pytest

from jiffywire.benches.nominal import NodeResult, figures, node_table, suggested_rows
from jiffywire.benches.pending_rows import (pending_mismatches, statistics_mismatches,
                                            statistics_rows)
from jiffywire.benches.report import worst
from jiffywire.pending import PendingError, Row
from jiffywire.statistics import NodeStatistics


def node(name, delay_ps, spice_ps, m1=-1e-10, m1_spice=-1e-10, m2=4e-21, m2_spice=4e-21,
         tree="line", node_nm=22, finer_ps=None):
    delay = None if delay_ps is None else delay_ps * 1e-12
    return NodeResult(tree=tree, node_nm=node_nm, node=name, m1=m1, m2=m2, inductive=0.0,
                      b2=(m1 * m1 - m2), zeta=None if delay is None else 1.2, delay=delay,
                      m1_spice=m1_spice, m2_spice=m2_spice, delay_spice=spice_ps * 1e-12,
                      delay_spice_finer=(finer_ps or spice_ps) * 1e-12)


def test_worst_either_order():
    small, large = node("a", 101, 100), node("b", 90, 100)
    for order in ([small, large], [large, small]):
        value, result = worst(order, "delay_error_pct")
        assert result.node == "b" and value == pytest.approx(10.0)
    assert worst([], "delay_error_pct") is None


def test_delay_bound_just_past_each_limit():
    # 7.5% class: 100 ps, so 7.5 ps allowed
    assert node("a", 107.49, 100).passes
    assert not node("a", 107.51, 100).passes
    assert not node("a", 92.49, 100).passes
    # floor class: 7.5% of 20 ps is 1.5 ps, so 2 ps allowed
    assert node("b", 21.99, 20).floor_bound and node("b", 21.99, 20).passes
    assert not node("b", 22.01, 20).passes
    # the class edge: 7.5% of 26.67 ps is 2.0 ps
    assert node("c", 26.6, 26.6).floor_bound
    assert not node("c", 26.7, 26.7).floor_bound


def test_m2_error_is_on_the_scale_of_m1_squared():
    result = node("a", 100, 100, m2=1e-24, m2_spice=-1e-24, m1_spice=-1e-10)
    assert result.m2_error_pct == pytest.approx(100 * 2e-24 / 1e-20)


def test_figures_split_the_classes_and_count():
    results = [node("a", 105, 100), node("b", 21, 20), node("c", None, 50),
               node("d", 140, 100)]
    values, where = figures(results, {("line", 22, "d")}, [])
    assert values["delay_error_pct"] == pytest.approx(5.0)
    assert values["delay_error_ps"] == pytest.approx(1.0)
    assert where["delay_error_pct"] == "line/22nm/a"
    assert (values["nodes_in_domain"], values["nodes_out_of_domain"]) == (3, 1)
    assert values["nodes_within_5pct"] == 2
    assert values["nodes_left_out"] == 1


def test_figures_fail_with_nothing_to_judge():
    with pytest.raises(RuntimeError, match="judged no node"):
        figures([node("c", None, 50)], set(), [])
    with pytest.raises(RuntimeError, match="judged no node"):
        figures([], set(), [])


def test_floor_figure_absent_when_no_node_needs_it():
    values, _ = figures([node("a", 105, 100)], set(), [])
    assert "delay_error_ps" not in values


def test_pending_mismatches():
    results = [node("a", 105, 100), node("c", None, 50), node("d", 140, 100)]
    good = [Row("nodes:domain:line/22nm/c", "outside; ngspice step delay 50.000 ps", 1),
            Row("nodes:miss:line/22nm/d", "model 140 ps, +40.00% (+40 ps)", 2)]
    problems, left_out = pending_mismatches(results, good, "nodes")
    assert problems == [] and left_out == {("line", 22, "d")}

    bad = [Row("nodes:domain:line/22nm/a", "x", 1), Row("nodes:miss:line/22nm/a", "x", 2),
           Row("nodes:miss:line/45nm/zz", "x", 3)]
    problems, _ = pending_mismatches(results, bad, "nodes")
    text = "\n".join(problems)
    assert "line/22nm/c is outside the domain but has no nodes:domain row" in text
    assert "nodes:domain:line/22nm/a is listed outside the domain but is inside it" in text
    assert "nodes:miss:line/22nm/a is listed as a miss but now passes" in text
    assert "nodes:miss:line/45nm/zz names no node" in text

    close = [Row("nodes:domain:line/22nm/c", "outside; ngspice step delay 50.0019 ps", 1),
             Row("nodes:miss:line/22nm/d", "model 140 ps, +39.981% (+40 ps)", 2)]
    assert pending_mismatches(results, close, "nodes")[0] == []
    stale = [Row("nodes:domain:line/22nm/c", "outside; ngspice step delay 50.0021 ps", 1),
             Row("nodes:miss:line/22nm/d", "model 140 ps, +39.979% (+40 ps)", 2)]
    problems, _ = pending_mismatches(results, stale, "nodes")
    assert problems == ["nodes:domain:line/22nm/c quotes ngspice delay 50.0021, measured 50.000",
                        "nodes:miss:line/22nm/d quotes error % +39.979, measured +40.000"]
    bare = [Row("nodes:domain:line/22nm/c", "outside", 1), Row("nodes:miss:line/22nm/d", "miss", 2)]
    problems, _ = pending_mismatches(results, bare, "nodes")
    assert problems == ["nodes:domain:line/22nm/c quotes no ngspice delay",
                        "nodes:miss:line/22nm/d quotes no error %"]


def test_suggested_rows():
    rows = suggested_rows([node("c", None, 50), node("d", 140, 100), node("a", 105, 100)], "nodes")
    assert rows[0].startswith("nodes:domain:line/22nm/c  outside the two-pole domain")
    assert rows[1].startswith("nodes:miss:line/22nm/d  model 140.000 ps against ngspice 100.000 ps")
    assert len(rows) == 2


def test_node_table_status():
    results = [node("a", 105, 100), node("c", None, 50), node("d", 140, 100), node("e", 110, 100)]
    table = node_table(results, {("line", 22, "d")})
    status = {line.split()[0]: line.split()[1] for line in table[1:]}
    assert status == {"line/22nm/a": "in", "line/22nm/c": "out", "line/22nm/d": "left",
                      "line/22nm/e": "miss"}


def stat(name, b2, inside):
    return NodeStatistics("line", 22, name, b2, (abs(b2), 0.5 * abs(b2), 0.0, 0.0), "derivative",
                          (1e-10, -1e-11, 0.0, 0.0) if inside else None, None, None)


def test_statistics_pending_mismatches():
    results = [stat("a", 1e-20, True), stat("c", -2.5e-21, False), stat("e", 3e-22, False)]
    rows = statistics_rows(results)
    assert [r.split()[0] for r in rows] == ["statistics:domain:line/22nm/c",
                                            "statistics:domain:line/22nm/e"]
    assert "outside the two-pole domain too (b2 = m1^2 - m2 = -2.500e-21 s^2" in rows[0]
    assert "past sqrt(sum Kj^2) <= K0 / 4" in rows[1]
    listed = [Row(*r.split(None, 1), n) for n, r in enumerate(rows, 1)]
    assert statistics_mismatches(results, listed) == []

    wrong = [Row("statistics:domain:line/22nm/a", "b2 = m1^2 - m2 = 1.000e-20 s^2", 1),
             Row("statistics:domain:line/22nm/c", "b2 = m1^2 - m2 = -2.506e-21 s^2", 2),
             Row("statistics:domain:line/22nm/e", "no figure", 3),
             Row("statistics:domain:line/45nm/zz", "b2 = m1^2 - m2 = 1e-20 s^2", 4)]
    assert statistics_mismatches(results, wrong) == [
        "statistics:domain:line/22nm/a is listed outside the statistical domain but is inside it",
        "statistics:domain:line/22nm/c quotes b2 -2.506e-21, measured -2.500e-21",
        "statistics:domain:line/22nm/e quotes no b2",
        "statistics:domain:line/45nm/zz names no node of the bench"]
    close = [Row("statistics:domain:line/22nm/c", "b2 = m1^2 - m2 = -2.504e-21 s^2", 1),
             Row("statistics:domain:line/22nm/e", "b2 = m1^2 - m2 = 3.000e-22 s^2", 2)]
    assert statistics_mismatches(results, close) == []
    assert statistics_mismatches(results, close[:1]) == [
        "line/22nm/e is outside the statistical domain but has no statistics:domain row"]
    with pytest.raises(PendingError):
        statistics_mismatches(results, [Row("statistics:domain:line/e", "x", 1)])
