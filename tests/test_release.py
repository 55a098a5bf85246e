import glob
import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jiffywire import processes
from jiffywire.cli import main
from jiffywire.drivers import characterise, corners, library, release
from jiffywire.drivers.library import Cost, LibraryError
from jiffywire.pending import Row

ROOT = Path(__file__).parents[1]
INV = "INVx1_ASAP7_75t_R"
NAND = "NAND2x2_ASAP7_75t_SL"
TT = "tt_0p70v_25c"
COLD = "tt_0p70v_m40c"
LIB = "build/lib/release/tt_0p70v_25c/jiffywire_asap7_release_tt_0p70v_25c.lib"


# library sets

def test_default_path_is_unchanged_and_a_set_has_its_own_folder_and_name():
    corner = corners.corner(TT)
    assert library.library_path("build", corner) == Path(
        "build/lib/tt_0p70v_25c/jiffywire_asap7_tt_0p70v_25c.lib")
    assert library.library_path("build", corner, "cells") == Path(
        "build/lib/cells/tt_0p70v_25c/jiffywire_asap7_cells_tt_0p70v_25c.lib")
    with pytest.raises(LibraryError, match="not letters, digits and underscores"):
        library.library_path("build", corner, "ce-lls")


@pytest.mark.parametrize("lib, found", [
    (["build/lib/tt_0p70v_25c/*.lib"], None),
    (["build/lib/cells/tt_0p70v_25c/*.lib"], "cells"),
    (["build/lib/release/tt_0p70v_25c/*.lib"], "release"),
])
def test_lib_glob_names_the_set(lib, found):
    assert library.corner_set("c.toml", {"name": TT, "lib": lib}) == found


@pytest.mark.parametrize("lib", [
    ["build/lib/cells/ss_0p63v_100c/*.lib"],
    ["build/lib/a/b/tt_0p70v_25c/*.lib"],
    ["build/libs/cells/tt_0p70v_25c/*.lib"],
    ["build/lib/cells/tt_0p70v_25c/*.db"],
    ["build/lib/ce-lls/tt_0p70v_25c/*.lib"],
    ["build/lib/cells/tt_0p70v_25c/*.lib", "build/lib/tt_0p70v_25c/*.lib"],
    "build/lib/cells/tt_0p70v_25c/*.lib",
    [],
])
def test_lib_glob_of_another_form_fails(lib):
    with pytest.raises(LibraryError, match="is not one glob of the form build/lib/tt_0p70v_25c/"
                                           r"\*\.lib or build/lib/SET/tt_0p70v_25c/\*\.lib"):
        library.corner_set("c.toml", {"name": TT, "lib": lib})


def test_the_configurations_name_their_sets(monkeypatch):
    monkeypatch.chdir(ROOT)
    cells, names, found = library.configuration_set("signoff/drivers-cells.toml")
    assert len(cells) == 6 and names == [TT] and found == "cells"
    cells, names, found = library.configuration_set("signoff/drivers-corners.toml")
    assert len(cells) == 3 and len(names) == 9 and found is None
    cells, names, found = library.configuration_set(release.CONFIGURATION)
    assert cells == library.configuration_cells("signoff/drivers-cells.toml")[0]
    assert names == library.configuration_cells("signoff/drivers-corners.toml")[1]
    assert found == "release"


def test_ci_loop_leaves_the_release_configuration_out(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert "for file in signoff/*.toml; do" in Path("scripts/test.sh").read_text()
    looped = glob.glob("signoff/*.toml")
    assert "signoff/drivers-cells.toml" in looped
    assert release.CONFIGURATION not in looped and Path(release.CONFIGURATION).is_file()


def corner_text(name, process, vdd, temp, lib):
    return (f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'lib = ["{lib}"]\n')


def configuration(tmp_path, *corner_texts, cells=(INV,)):
    path = tmp_path / "sample.toml"
    listed = ", ".join(f'"{cell}"' for cell in cells)
    path.write_text(f'kind = "models"\n[library]\ncells = [{listed}]\n' + "".join(corner_texts))
    return path


def test_corners_in_two_sets_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = configuration(tmp_path, corner_text(TT, "tt", 0.70, 25, f"build/lib/one/{TT}/*.lib"),
                         corner_text(COLD, "tt", 0.70, -40, f"build/lib/two/{COLD}/*.lib"))
    with pytest.raises(LibraryError, match="the corners name different library folders "
                                           f"\\({TT} in one, {COLD} in two\\)"):
        library.configuration_set(path)


def test_corner_whose_conditions_differ_from_the_table_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = configuration(tmp_path, corner_text(TT, "ss", 0.70, 25, f"build/lib/one/{TT}/*.lib"))
    with pytest.raises(LibraryError, match=f"corner {TT}: process = 'ss', where the corner table "
                                           "has 'tt'"):
        library.configuration_set(path)


def test_characterise_with_a_wrong_glob_stops_with_one_line(tmp_path, monkeypatch, refused):
    monkeypatch.chdir(ROOT)
    path = configuration(tmp_path, corner_text(TT, "tt", 0.70, 25, f"lib/{TT}/*.lib"))
    refused(["characterise", "--configuration", str(path)],
            f"{path}: corner {TT}: lib = ['lib/{TT}/*.lib'] is not one glob of the form")


def test_characterise_writes_a_set_into_its_own_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = configuration(tmp_path, corner_text(TT, "tt", 0.70, 25, f"build/lib/sample/{TT}/*.lib"))
    build = tmp_path / "build"
    assert main(["--build", str(build), "characterise", "--configuration", str(path)]) == 0
    written = build / "lib" / "sample" / TT / f"jiffywire_asap7_sample_{TT}.lib"
    assert sorted(p.relative_to(build / "lib").as_posix() for p in (build / "lib").rglob("*")
                  if p.is_file()) == [f"sample/{TT}/jiffywire_asap7_sample_{TT}.lib"]
    text = written.read_text()
    assert text.startswith(f"library (jiffywire_asap7_sample_{TT}) {{")
    assert f'comment : "generated by jiffy-wire characterise --configuration {path}, ' in text
    assert (build / "locks" / f"lib.sample.{TT}.lock").is_file()
    assert f"wrote {written} with {INV}" in capsys.readouterr().out


# cost

def test_cost_is_the_cpu_time_of_each_pair_children(tmp_path, monkeypatch):
    # the first pair's child spins for 0.4 s of CPU and adds two cache
    # entries, the second's does neither; the order is flipped as well
    spin = [sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                                  "while time.process_time() < end: pass"]
    quiet = [sys.executable, "-c", "pass"]

    def fake(kit, cells, chosen, build, progress, points):
        busy = cells[0] == INV
        processes.run(spin if busy else quiet)
        if busy:
            for number in (1, 2):
                (Path(build) / "cache" / f"{chosen[0].name}{number}.json").write_text("{}")
        return {chosen[0].name: [cells[0]]}

    monkeypatch.setattr(characterise, "characterise", fake)
    monkeypatch.setattr(library, "extra_points", lambda: {})
    (tmp_path / "cache").mkdir()
    for order in (1, -1):
        costs, said = {}, []
        results = library._characterise_each(None, {(INV, NAND)[::order]: [corners.corner(TT)]},
                                             tmp_path, said.append, costs)
        assert results == {TT: [INV, NAND][::order]}
        assert costs[(INV, TT)].core_seconds >= 0.35 and costs[(INV, TT)].runs == 2
        assert costs[(NAND, TT)].core_seconds < 0.2 and costs[(NAND, TT)].runs == 0
        assert said == [f"cell 1 of 2: {[INV, NAND][::order][0]} at {TT}",
                        f"cell 2 of 2: {[INV, NAND][::order][1]} at {TT}"]
        shutil.rmtree(tmp_path / "cache")
        (tmp_path / "cache").mkdir()


def test_cost_table_totals_and_mean():
    lines = release.cost_table({(INV, TT): Cost(12.25, 98), (NAND, TT): Cost(30.0, 200)})
    assert lines[1].split() == [INV, TT, "12.2", "98"]
    assert lines[2].split() == [NAND, TT, "30.0", "200"]
    assert lines[3].split() == ["total", "42.2", "298"]
    assert lines[4].split() == ["mean", "per", "cell", "and", "corner", "21.1", "149"]


# the release report

def item(name, table, spice, status="pass"):
    return {"name": name, "status": status, "text": "compared", "table_ps": table,
            "ngspice_ps": [spice, spice]}


def signoff_report(build, name="drivers", items=(), verdict="PASS", libraries=None, notes=(),
                   **changes):
    folder = Path(build) / "signoff" / name
    (folder / "models").mkdir(parents=True, exist_ok=True)
    (folder / "models" / f"reference.{TT}.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
        f"{INV},A-Y,combinational,cell_fall,0 0,110,100\n"
        f"{INV},A-Y,combinational,cell_fall,0 1,104,100\n"
        f"{INV},A-Y,combinational,cell_fall,0 2,100,100\n")
    report = {"name": name, "verdict": verdict, "release": True, "not_run": [],
              "inputs": dict(libraries or {}),
              "checks": {"arcs": {"status": "pass", "items": list(items), "notes": list(notes)},
                         "reference": {"status": "pass", "notes": [],
                                       "items": [{"name": f"{TT}/plain", "status": "pass",
                                                  "text": "4 % (at most 25)"}]}}}
    report.update(changes)
    (folder / "report.json").write_text(json.dumps(report))
    return folder / "report.json"


def lines_of(build, rows=(), verdict_line="SIGNOFF PASS drivers: 4 passed"):
    return release.release_lines("drivers", build, {(INV, TT): Cost(10.0, 98)}, "cache: cold",
                                 list(rows), [INV], verdict_line, "signoff/pending")


@pytest.mark.parametrize("order", [1, -1])
def test_report_picks_the_error_nearest_its_bound_in_either_order(tmp_path, order):
    # 4% of 100 ps is 0.8 of the bound; 1.9 ps on 10 ps is 0.95 of the 2 ps floor
    items = [item(f"{INV}/{TT}/delay/A-Y/rise", 104.0, 100.0),
             item(f"{INV}/{TT}/slew/A-Y/rise", 11.9, 10.0)][::order]
    signoff_report(tmp_path, items=items)
    lines, status = lines_of(tmp_path)
    rows = [line.split() for line in lines if line.split()[:2] == [INV, TT]]
    assert rows == [[INV, TT, "2", "0.95", "+19.00", "+1.90", "4.00"], [INV, TT, "10.0", "98"]]
    assert lines[:2] == ["cache: cold", "signoff: SIGNOFF PASS drivers: 4 passed"]
    assert lines[-3:] == ["  nothing", "",
                          "release: the library passes signoff --release and signoff/pending "
                          "is empty"]
    assert status == 0


def test_default_arc_is_read_against_its_slowest_side_state(tmp_path):
    cell = "AOI22xp5_ASAP7_75t_L"
    signoff_report(tmp_path, items=[{
        "name": f"{cell}/{TT}/delay/A1-Y/rise", "status": "pass", "text": "ngspice 135.5 to 167.3 ps",
        "table_ps": 166.708, "ngspice_ps": [135.48308974369482, 167.32729586335418]}])
    lines, _ = lines_of(tmp_path)
    row = next(line.split() for line in lines if line.split()[:2] == [cell, TT])
    assert float(row[3]) < 1, row


def test_report_lists_failed_items_notes_and_the_rows_of_the_drivers(tmp_path):
    items = [item(f"{INV}/{TT}/delay/A-Y/rise", 100.0, 100.0),
             item(f"{INV}/{TT}/slew/A-Y/fall", 130.0, 100.0, "fail")]
    signoff_report(tmp_path, items=items, verdict="FAIL", notes=["capacitance compared roughly"],
                   not_run=["faults"])
    rows = [Row("drivers:liberty:INVx1_ASAP7_75t_R/tt_0p70v_25c/present", "left out", 3),
            Row("unbuilt:drivers:power", "not characterised", 4),
            Row("drivers-cells:arcs", "pending", 5),
            Row("nodes:miss:line/45nm/n350", "model 7% high", 6),
            Row("unbuilt:nets:side_states", "INVx1 and others", 7),
            Row("unbuilt:nets:sdf", "INVx10 is not a cell here", 8)]
    lines, status = lines_of(tmp_path, rows, "SIGNOFF FAIL drivers: arcs failed")
    listed = lines[lines.index("left out:") + 1:]
    assert listed[:3] == [f"  arcs fail: {INV}/{TT}/slew/A-Y/fall: compared",
                          "  arcs pass, note: capacitance compared roughly",
                          "  not run: faults"]
    keys = [line.split()[1] for line in listed if line.startswith("  signoff/pending")]
    assert keys == [rows[0].key, rows[1].key, rows[2].key, rows[4].key]
    assert lines[-2:] == ["signoff's verdict is not SIGNOFF PASS: SIGNOFF FAIL drivers: arcs failed",
                          "no release is cut because signoff/pending holds 6 rows"]
    assert status == 1


def test_verdict_other_than_pass_refuses_with_an_empty_list(tmp_path):
    signoff_report(tmp_path, items=[item(f"{INV}/{TT}/delay/A-Y/rise", 100.0, 100.0)],
                   verdict="OPEN")
    lines, status = lines_of(tmp_path, verdict_line="SIGNOFF OPEN drivers: 1 pending")
    assert lines[-1] == "no release is cut" and status == 1


@pytest.mark.parametrize("rows, status", [(0, 0), (1, 1)])
def test_one_pending_row_refuses_the_release(tmp_path, rows, status):
    signoff_report(tmp_path, items=[item(f"{INV}/{TT}/delay/A-Y/rise", 100.0, 100.0)])
    lines, found = lines_of(tmp_path, [Row("wires:crosstalk", "not built", 1)][:rows])
    assert found == status
    if rows:
        assert lines[-1] == "no release is cut because signoff/pending holds 1 rows"


@pytest.mark.parametrize("change, message", [
    (None, "no signoff report .*signoff/drivers/report.json"),
    ("{", "report.json: invalid JSON at line 1"),
    ([], "not a JSON object"),
    ({"verdict": "PASS"}, "the report of None, not of 'drivers'"),
    ({"name": "drivers", "release": True, "checks": {}}, "no verdict"),
    ({"name": "drivers", "verdict": "PASS", "release": False, "checks": {}},
     "not a --release run"),
    ({"name": "drivers", "verdict": "PASS", "release": True}, "no checks"),
    ({"name": "drivers", "verdict": "PASS", "release": True,
      "checks": {"arcs": {"status": "pass", "items": []}}}, "no reference check"),
    ({"name": "drivers", "verdict": "PASS", "release": True,
      "checks": {"reference": {"status": "pass", "items": []}}}, "no arcs check"),
])
def test_missing_or_garbled_report_fails_with_one_line(tmp_path, change, message):
    path = tmp_path / "signoff" / "drivers" / "report.json"
    if change is not None:
        path.parent.mkdir(parents=True)
        path.write_text(change if isinstance(change, str) else json.dumps(change))
    with pytest.raises(release.ReleaseError, match=message) as raised:
        lines_of(tmp_path)
    assert "\n" not in str(raised.value)


@pytest.mark.parametrize("changes, message", [
    ({"inputs": {}}, f"signoff did not judge the {LIB} that this run wrote"),
    ({"inputs": {LIB: "0" * 64}}, f"signoff did not judge the {LIB}"),
    ({"not_run": []}, None),
])
def test_report_of_another_library_fails(tmp_path, changes, message):
    signoff_report(tmp_path, items=[item(f"{INV}/{TT}/delay/A-Y/rise", 100.0, 100.0)],
                   libraries={LIB: "a" * 64}, **changes)
    call = lambda: release.release_lines("drivers", tmp_path, {}, "cache: cold", [], [INV],
                                         "SIGNOFF PASS", "signoff/pending",
                                         libraries={LIB: "a" * 64})
    if message is None:
        assert call()[1] == 0
    else:
        with pytest.raises(release.ReleaseError, match=message):
            call()


@pytest.mark.parametrize("bad, message", [
    ({"name": f"{INV}/{TT}/delay/A-Y/rise", "status": "pass", "table_ps": 1.0},
     "is not CELL/CORNER/... with a table value and a list of non-zero ngspice values"),
    ({"name": f"{INV}/{TT}/delay", "status": "pass", "table_ps": 1.0, "ngspice_ps": [0.0]},
     "non-zero ngspice values"),
    ({"name": f"{INV}/{TT}/delay", "status": "pass", "table_ps": "1", "ngspice_ps": [1.0]},
     "non-zero ngspice values"),
    ({"status": "pass"}, "check arcs has an item without a name or status"),
])
def test_garbled_arcs_item_fails(tmp_path, bad, message):
    signoff_report(tmp_path, items=[bad])
    with pytest.raises(release.ReleaseError, match=message):
        lines_of(tmp_path)


def test_missing_kit_comparison_fails(tmp_path):
    path = signoff_report(tmp_path, items=[item(f"{INV}/{TT}/delay/A-Y/rise", 100.0, 100.0)])
    (path.parent / "models" / f"reference.{TT}.csv").unlink()
    with pytest.raises(release.ReleaseError, match="no kit comparison"):
        lines_of(tmp_path)


# the command, with the characterisation and signoff stood in for

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with the corner table, a one-corner release
    configuration and a pending list, where characterise writes a dummy
    Liberty and signoff writes a report of it."""
    (tmp_path / "signoff" / "corners").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "corners" / "asap7.toml", tmp_path / "signoff" / "corners")
    configuration(tmp_path, corner_text(TT, "tt", 0.70, 25, f"build/lib/release/{TT}/*.lib"))
    (tmp_path / "signoff" / "pending").write_text("# open items\n")
    (tmp_path / "build").mkdir()
    monkeypatch.chdir(tmp_path)
    verdict = {"line": "SIGNOFF PASS sample: 4 passed", "code": 0}

    def build_libraries(cells, names, build, progress, library_set, command, costs, replace,
                        left_out=()):
        assert (library_set, replace) == ("release", True)
        path = library.library_path(build, corners.corner(TT), library_set)
        path.parent.mkdir(parents=True)
        path.write_text(f"library ({path.stem}) {{ }}\n")
        costs.update({(cell, TT): Cost(5.0, 10) for cell in cells})
        return [path], {}

    def run(args, stdout=None, **_):
        assert args[1:] == ["run", "sample.toml", "--release"]
        digest = hashlib.sha256(Path(LIB).read_bytes()).hexdigest()
        signoff_report("build", "sample", [item(f"{INV}/{TT}/delay/A-Y/rise", 100.0, 100.0)],
                       verdict.get("verdict", "PASS"), {LIB: digest})
        stdout.write(f"PASS  arcs\n{verdict['line']}\n")
        return subprocess.CompletedProcess(args, verdict["code"], None, "")

    monkeypatch.setattr(library, "build_libraries", build_libraries)
    monkeypatch.setattr(processes, "run", run)
    return verdict


def release_args(*more):
    return ["--build", "build", "release", "--configuration", "sample.toml", "--report",
            "doc/reports/release.txt", *more]


def test_release_passes_with_an_empty_pending_list(project, capsys):
    assert main(release_args()) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "release: the library passes signoff --release and signoff/pending is empty"
    written = Path("doc/reports/release.txt").read_text().splitlines()
    assert written[0].startswith("# generated by jiffy-wire release --configuration sample.toml")
    assert "cache: cold, build/cache held no entry at the start" in written
    assert written[-1] == out[-1]


def test_release_is_refused_while_pending_holds_a_row(project, capsys):
    Path("signoff/pending").write_text("unbuilt:sample:power  not characterised yet\n")
    assert main(release_args()) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "no release is cut because signoff/pending holds 1 rows"
    assert "  signoff/pending unbuilt:sample:power  not characterised yet" in out


def test_release_is_refused_when_signoff_fails(project, capsys):
    project.update(line="SIGNOFF FAIL sample: arcs", code=1, verdict="FAIL")
    assert main(release_args()) == 1
    assert capsys.readouterr().out.splitlines()[-2:] == [
        "signoff's verdict is not SIGNOFF PASS: SIGNOFF FAIL sample: arcs", "no release is cut"]


@pytest.mark.parametrize("line, code, message", [
    ("Traceback (most recent call last):", 1, "signoff exited 1 without a verdict line; its last "
                                              "line is 'Traceback (most recent call last):'"),
    ("SIGNOFF ERROR sample: unknown key", 2, "signoff exited 2: SIGNOFF ERROR sample: unknown key"),
])
def test_signoff_without_a_verdict_fails_with_one_line(project, capsys, line, code, message):
    project.update(line=line, code=code)
    assert main(release_args()) == 1
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1 and message in err[0]


def test_garbled_pending_list_stops_before_any_work(project, capsys):
    Path("signoff/pending").write_text("not a row\n")
    assert main(release_args()) == 2
    assert "signoff/pending:1: not a 'KEY reason' row" in capsys.readouterr().err
    assert not Path("build/lib").exists()


def test_release_outside_the_project_build_folder_is_refused(project, tmp_path, capsys):
    other = tmp_path / "other"
    other.mkdir()
    assert main(["--build", str(other)] + release_args()[2:]) == 2
    assert "signoff reads the libraries under ./build" in capsys.readouterr().err


def test_release_of_the_shared_libraries_is_refused(project, capsys):
    configuration(Path.cwd(), corner_text(TT, "tt", 0.70, 25, f"build/lib/{TT}/*.lib"))
    assert main(release_args()) == 2
    assert "the release needs build/lib/SET/CORNER/*.lib" in capsys.readouterr().err


def test_a_default_delay_is_read_against_its_slowest_state_and_a_slew_its_nearest():
    from jiffywire.drivers.report import arc_errors
    cell = "AOI22xp5_ASAP7_75t_L"
    items = [{"name": f"{cell}/{TT}/delay/A1-Y/rise", "table_ps": 166.708,
              "ngspice_ps": [135.48308974369482, 167.32729586335418]},
             {"name": f"{cell}/{TT}/delay/A1-Y/fall", "table_ps": 60.0, "ngspice_ps": [62.0, 58.0]},
             {"name": f"{cell}/{TT}/slew/A2-Y/fall/between", "table_ps": 50.2488,
              "ngspice_ps": [51.293719979889936, 53.22556476290352]},
             {"name": f"{cell}/{TT}/slew/A2-Y/rise", "table_ps": 53.0,
              "ngspice_ps": [51.29, 53.22]},
             {"name": f"{cell}/{TT}/delay/A1-Y@A2&!B1&!B2/rise", "table_ps": 27.545,
              "ngspice_ps": [27.527681918381287, 27.527681918381287]}]
    found = {name.split("/", 2)[2]: spice for _, _, name, _, spice, _, _ in
             arc_errors({"checks": {"arcs": {"items": items}}})}
    assert found == {"delay/A1-Y/rise": 167.32729586335418, "delay/A1-Y/fall": 62.0,
                     "slew/A2-Y/fall/between": 51.293719979889936, "slew/A2-Y/rise": 53.22,
                     "delay/A1-Y@A2&!B1&!B2/rise": 27.527681918381287}


def test_pending_rows_of_the_liberty_form_name_the_pairs_left_out():
    from jiffywire.pending import Row
    cells = ["INVx1_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R"]
    corners = ["tt_0p70v_m40c", "tt_0p70v_25c"]
    rows = [Row("drivers:liberty:XOR2xp5_ASAP7_75t_R/tt_0p70v_m40c/present", "no DC point", 3),
            Row("drivers-cells:liberty:INVx1_ASAP7_75t_R/tt_0p70v_25c/present", "other list", 4),
            Row("unbuilt:drivers:release_library", "not run", 5)]
    assert release.left_out_pairs(rows, "drivers", cells, corners) == {
        ("XOR2xp5_ASAP7_75t_R", "tt_0p70v_m40c")}
    for key in ("drivers:liberty:MAJx2_ASAP7_75t_SL/tt_0p70v_m40c/present",
                "drivers:liberty:XOR2xp5_ASAP7_75t_R/ff_0p77v_0c/present",
                "drivers:liberty:XOR2xp5_ASAP7_75t_R/tt_0p70v_m40c/absent",
                "drivers:liberty:XOR2xp5_ASAP7_75t_R"):
        with pytest.raises(release.ReleaseError, match=f"pending row {key} \\(line 9\\)"):
            release.left_out_pairs([Row(key, "x", 9)], "drivers", cells, corners)


def test_a_pair_left_out_is_not_characterised_and_a_corner_left_empty_fails(monkeypatch):
    asked = []

    def fake(kit, cells, corners_, build, progress, points):
        asked.append((cells[0], corners_[0].name))
        return {corners_[0].name: [cells[0]]}
    monkeypatch.setattr(characterise, "characterise", fake)
    monkeypatch.setattr(library, "extra_points", lambda: {})
    tt, cold = (corners.corner(name) for name in ("tt_0p70v_25c", "tt_0p70v_m40c"))
    groups = {("INVx1_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R"): [tt, cold]}
    costs = {}
    found = library._characterise_each(None, groups, "/nonexistent", None, costs,
                                       {("XOR2xp5_ASAP7_75t_R", "tt_0p70v_m40c")})
    assert asked == [("INVx1_ASAP7_75t_R", "tt_0p70v_25c"), ("XOR2xp5_ASAP7_75t_R", "tt_0p70v_25c"),
                     ("INVx1_ASAP7_75t_R", "tt_0p70v_m40c")]
    assert found == {"tt_0p70v_25c": ["INVx1_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R"],
                     "tt_0p70v_m40c": ["INVx1_ASAP7_75t_R"]}
    with pytest.raises(LibraryError, match="every cell is left out at tt_0p70v_m40c"):
        library._characterise_each(None, {("XOR2xp5_ASAP7_75t_R",): [tt, cold]}, "/nonexistent",
                                   None, {}, {("XOR2xp5_ASAP7_75t_R", "tt_0p70v_m40c")})
