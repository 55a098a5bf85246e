import json

import pytest

from jiffywire.drivers import report


def item(name, table, spice):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": [spice, spice]}


def write(folder, items, reference=()):
    (folder / "models").mkdir(parents=True)
    data = {"verdict": "PASS", "checks": {"arcs": {"items": items},
                                         "reference": {"items": list(reference)}}}
    (folder / "report.json").write_text(json.dumps(data))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_its_bound_in_either_order(tmp_path, order):
    # 4% of 100 ps is 0.8 of the bound; 1.9 ps on 10 ps is 0.95 of the 2 ps floor
    items = [item("INV/tt/delay/A-Y/rise", 104.0, 100.0), item("INV/tt/slew/A-Y/rise", 11.9, 10.0)][::order]
    write(tmp_path / "signoff" / "run", items)
    lines = report.drivers_report("run", build=tmp_path)
    row = next(line for line in lines if line.startswith("INV"))
    assert row.split()[3:6] == ["0.95", "+19.00", "+1.90"]
    assert "no kit tables" in row


def test_bound_share_just_inside_and_past():
    assert report.bound_share(5.0, 100.0) == pytest.approx(1.0)
    assert report.bound_share(-5.01, 100.0) > 1
    assert report.bound_share(1.99, 10.0) < 1
    assert report.bound_share(2.01, -10.0) > 1


def test_kit_median_by_hand(tmp_path):
    folder = tmp_path / "signoff" / "run"
    write(folder, [item("INV/tt/delay/A-Y/rise", 100.0, 100.0)],
          [{"name": "tt/plain", "text": "median"}])
    (folder / "models" / "reference.tt.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
        "INV,A-Y,combinational,cell_fall,0 0,110,100\n"
        "INV,A-Y,combinational,cell_fall,0 1,97,100\n"
        "INV,A-Y,combinational,cell_fall,0 2,100,100\n")
    assert report.kit_medians(folder, "tt") == {"INV": pytest.approx(3.0)}
    row = next(line for line in report.drivers_report("run", build=tmp_path) if line.startswith("INV"))
    assert row.split()[-1] == "3.00"


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no signoff report .*absent/report.json: it is "
                       "written by 'signoff run signoff/absent.toml', after 'jiffy-wire "
                       "characterise --configuration signoff/absent.toml'"):
        report.drivers_report("absent", build=tmp_path)
    folder = tmp_path / "signoff" / "bad"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text("{")
    with pytest.raises(report.ReportError, match="report.json"):
        report.drivers_report("bad", build=tmp_path)
    (folder / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(report.ReportError, match="no arcs check"):
        report.drivers_report("bad", build=tmp_path)
    (folder / "report.json").write_text(json.dumps(
        {"checks": {"arcs": {"items": [{"name": "INV/tt/delay", "table_ps": 1.0}]}}}))
    with pytest.raises(report.ReportError, match="no ngspice value"):
        report.drivers_report("bad", build=tmp_path)
    (folder / "report.json").write_text(json.dumps({"checks": {"arcs": {"items": []}}}))
    with pytest.raises(report.ReportError, match="compared no delay"):
        report.drivers_report("bad", build=tmp_path)


def test_missing_kit_comparison_fails(tmp_path):
    write(tmp_path / "signoff" / "run", [item("INV/tt/delay/A-Y/rise", 100.0, 100.0)],
          [{"name": "tt/plain", "text": "median"}])
    with pytest.raises(report.ReportError, match="no kit comparison"):
        report.drivers_report("run", build=tmp_path)
