import re
from pathlib import Path

import pytest

from jiffywire.cli import main
from jiffywire.drivers.liberty_header import read_pin_capacitance
from jiffywire.parasitics import per_unit_length
from jiffywire.technology import technology, with_width
from jiffywire.tree import load_tree

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
FORK = str(CASES / "fork.json")
INV = "INVx1_ASAP7_75t_R"
CELLS = ["--driver", INV, "--load", INV]


def test_run_writes_every_node(tmp_path, capsys):
    assert main(["--cases", str(CASES), "--build", str(tmp_path), "run"]) == 0
    text = (tmp_path / "reports" / "run.txt").read_text()
    assert "line/22nm/n1000" in text and "stubs/45nm/e20" in text
    rows = [line.split() for line in text.splitlines()]
    assert sum(row[6:7] == ["outside"] for row in rows) == 48


def test_run_on_a_tree_file_narrowed_to_one_technology(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "run", FORK, "--technology", "45"]) == 0
    labels = [line.split()[0] for line in capsys.readouterr().out.splitlines()
              if line.startswith("fork/")]
    # once in the moments table and once in the statistics table
    assert labels == ["fork/45nm/mid", "fork/45nm/split", "fork/45nm/far", "fork/45nm/near"] * 2


def test_run_prints_the_statistics_of_every_node(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "run", FORK, "--linear-forms", "projection",
                 "--three-sigma", "30,30,15"]) == 0
    out = capsys.readouterr().out
    assert "linear forms by projection (the reading in use), the derivative reading beside them" in out
    assert "3 sigma of W, T, H = 30%, 30%, 15% of nominal" in out
    table = out[out.index("statistics:"):]
    rows = {line.split()[0]: line.split() for line in table.splitlines()
            if line.startswith("fork/")}
    assert len(rows) == 8
    assert rows["fork/22nm/mid"][1] == "out-nominal" and len(rows["fork/22nm/mid"]) == 4
    far = rows["fork/45nm/far"]
    assert far[1] == "in" and len(far) == 14
    sigma = (float(far[4]) ** 2 + float(far[5]) ** 2 + float(far[6]) ** 2) ** 0.5
    assert float(far[7]) == pytest.approx(sigma, abs=2e-3)
    assert "closed forms against the numerical Galerkin solver" in out


def test_compare_on_a_tree_file(tmp_path, capsys):
    pending = tmp_path / "pending"
    assert main(["--build", str(tmp_path), "--pending", str(pending), "compare", FORK]) == 0
    out = capsys.readouterr().out
    rows = {line.split()[0]: line.split()[1] for line in out.splitlines()
            if line.startswith("fork/")}
    assert rows == {f"fork/{nm}nm/{node}": status for nm in (22, 45)
                    for node, status in (("mid", "out"), ("split", "in"), ("far", "in"),
                                         ("near", "in"))}
    assert "6 nodes in the domain, 2 outside it" in out
    assert not pending.exists()


BAD = [
    (["run", str(CASES / "absent.json")], "absent.json: cannot read"),
    (["compare", str(CASES / "bad" / "invalid_json.json")], "invalid_json.json: invalid JSON at line"),
    (["run", str(CASES / "bad" / "cycle.json")], "cycle.json: segment 'loop1', 'loop2': segments form a cycle"),
    (["compare", str(CASES / "bad" / "unknown_technology.json")],
     "unknown_technology.json: tree: unknown technology 65"),
    (["run", FORK, "--technology", "90"], "--technology 90: unknown technology '90'"),
    (["compare", FORK, "--technology", "32"], "fork.json: tree: runs at 22 nm, 45 nm only"),
    (["run", FORK, str(CASES / "bad" / "two_parents.json")], "two_parents.json: segment"),
    (["run", FORK, "--three-sigma", "30,30"], "--three-sigma 30,30: variation '30,30'"),
    (["run", FORK, "--three-sigma", "30,abc,30"], "--three-sigma 30,abc,30: variation"),
    (["run", FORK, "--three-sigma", "30,130,30"], "3 sigma of T must lie in [0, 1)"),
    (["write", str(CASES / "bad" / "cycle.json"), "--technology", "22"] + CELLS,
     "cycle.json: segment 'loop1', 'loop2': segments form a cycle"),
    (["write", FORK, "--technology", "32"] + CELLS, "fork.json: tree: runs at 22 nm, 45 nm only"),
    (["write", FORK, "--technology", "90"] + CELLS, "unknown technology '90'"),
    (["write", FORK, "--technology", "45", "--driver", "INVx9_ASAP7_75t_R", "--load", INV],
     "--driver INVx9_ASAP7_75t_R: "),
    (["write", FORK, "--technology", "45", "--driver", INV, "--load", "INVx1_nokit"],
     "--load INVx1_nokit: "),
    (["write", FORK, "--technology", "45", "--driver", INV, "--load", "NAND2x2_ASAP7_75t_SL"],
     "a load must have one input"),
    (["write", FORK, "--technology", "45"] + CELLS + ["--corner", "nosuch_corner"],
     "unknown corner 'nosuch_corner'"),
    (["write", FORK, "--technology", "45.0"] + CELLS, "--technology 45.0: unknown technology"),
    (["write", FORK, "--technology", "45.9"] + CELLS, "--technology 45.9: unknown technology"),
    (["write", str(CASES / "bad" / "fractional_technology.json"), "--technology", "22"] + CELLS,
     "fractional_technology.json: tree: unknown technology 45.9"),
    (["write", str(CASES / "bad" / "infinite_length.json"), "--technology", "45"] + CELLS,
     "infinite_length.json: segment 'stub': 'length_um' must be finite, got inf"),
    (["write", str(CASES / "bad" / "huge_length.json"), "--technology", "45"] + CELLS,
     "huge_length.json: segment 'stub': 'length_um' = 1e+300 lies outside"),
    (["write", str(CASES / "bad" / "metre_length.json"), "--technology", "45"] + CELLS,
     "metre_length.json: segment 'stub': 'length_um' = 1000000.0 lies outside"),
    (["write", str(CASES / "bad" / "wide_wire.json"), "--technology", "45"] + CELLS,
     "wide_wire.json: segment 'stub': 'width_nm' = 1e+07 lies outside"),
    (["write", str(CASES / "bad" / "root_sink.json"), "--technology", "45"] + CELLS,
     "root_sink.json: sink 'in': is the root"),
    (["run", str(CASES / "bad" / "fractional_technology.json")],
     "fractional_technology.json: tree: unknown technology 45.9"),
    (["characterise", "nokit_INVx1", "--corner", "tt_0p70v_25c"], "characterise nokit_INVx1: "),
    (["characterise", "--configuration", str(CASES / "bad" / "no_such.toml")],
     "no_such.toml: cannot read: No such file or directory"),
    (["characterise", "--configuration", str(CASES / "bad" / "broken.toml")],
     "broken.toml: not TOML: "),
    (["characterise", "--configuration", str(CASES / "bad" / "unnamed_corner.toml")],
     "unnamed_corner.toml: [[corner]] #2 has no name"),
]


@pytest.mark.parametrize("args, message", BAD, ids=[" ".join(a[:1] + a[-1:]) for a, _ in BAD])
def test_bad_input_is_one_line_and_writes_nothing(args, message, refused):
    refused(args, message)


def test_pending_fails_when_an_accuracy_row_stands(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("nodes:domain:line/22nm/n250  outside\n")
    config = str(ROOT / "signoff" / "wires.toml")
    assert main(["--pending", str(pending), "pending", config]) == 0
    for row in ("wires:spec:delay_pct", "wires:spec:pending_list"):
        pending.write_text(f"{row}  not met\n")
        assert main(["--pending", str(pending), "pending", config]) == 1
        assert "rows of the specification stand" in capsys.readouterr().err


def test_bad_tree_folder_fails(tmp_path, capsys):
    assert main(["--cases", str(tmp_path), "--build", str(tmp_path / "build"), "run"]) == 2
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_unknown_bench_fails(capsys):
    assert main(["bench", "statistics"]) == 2
    assert "known: nominal, sensitivity, montecarlo, nets, table2" in capsys.readouterr().err


def write(build, tree, node_nm, capsys):
    status = main(["--build", str(build), "write", str(CASES / f"{tree}.json"),
                   "--technology", str(node_nm)] + CELLS)
    return status, capsys.readouterr().out


def test_write_a_tree_file(liberty_build, capsys):
    status, out = write(liberty_build, "fork", 45, capsys)
    assert status == 0
    folder = liberty_build / "nets" / "fork_45nm" / CELLS[1] / "tt_0p70v_25c"
    names = ["fork_45nm.v", "fork_45nm.detailed.spef", "fork_45nm.detailed_rc.spef",
             "fork_45nm.reduced.spef", "fork_45nm_pi.sp", "fork_45nm.tt_0p70v_25c.pi.tcl",
             "fork_45nm.summary.txt"]
    assert all((folder / name).is_file() for name in names)

    # the Liberty was there already, so only the summary is printed
    assert (folder / "fork_45nm.summary.txt").read_text() == out
    assert out.startswith(f"jiffy-wire write: tree fork at 45 nm, driver {CELLS[1]}, loads "
                          f"{CELLS[3]}, corner tt_0p70v_25c, into {folder}\n")
    for line in ("  OpenSTA used fork_45nm.detailed_rc.spef whole: ",
                 "  OpenSTA used fork_45nm.tt_0p70v_25c.pi.tcl whole: "):
        assert line in out
    timed = re.search("^  " + re.escape(
        "fork_45nm.tt_0p70v_25c.pi.tcl against fork_45nm.detailed_rc.spef in OpenSTA "
        "(dmp_ceff_elmore, 30 ps input slew): worst arrival ")
        + r"([+-]\d+\.\d+)% at \S+ (rise|fall) (min|max), within 1%$", out, re.M)
    assert timed and abs(float(timed.group(1))) <= 1.0

    tcl = (folder / "fork_45nm.tt_0p70v_25c.pi.tcl").read_text()
    commands = [line for line in tcl.splitlines() if not line.startswith("#")]
    assert commands[0] == "set_cmd_units -time ps -capacitance fF -resistance kohm"
    assert commands[1].startswith("sta::set_pi_model drv/Y ")
    assert sorted(line.split()[2] for line in commands[2:]) == ["load_far/A", "load_near/A"]


def test_write_withholds_a_pi_model_that_misses(liberty_build, capsys):
    status, out = write(liberty_build, "line", 22, capsys)
    assert status == 1
    assert "no reduced SPEF or pi model: at the driving point the pi model is -10.818% in delay" in out
    # a withheld model is a failed check, so the files stand under the failed name
    driver = liberty_build / "nets" / "line_22nm" / CELLS[1]
    assert not (driver / "tt_0p70v_25c").exists()
    folder = driver / "tt_0p70v_25c.failed"
    assert (folder / "line_22nm.detailed.spef").is_file()
    assert (folder / "line_22nm.summary.txt").read_text() == out
    assert "no reduced SPEF or pi model: at the driving point" in (folder / "FAILED.txt").read_text()
    for name in ("line_22nm.reduced.spef", "line_22nm_pi.sp", "line_22nm.tt_0p70v_25c.pi.tcl"):
        assert not (folder / name).exists(), name
    assert "OpenSTA used line_22nm.detailed_rc.spef whole" in out
    assert "pi.tcl against" not in out


def test_write_within_the_limits_prints_no_violation(liberty_build, capsys):
    status, out = write(liberty_build, "branch", 45, capsys)
    assert status == 0
    assert "  limits at tt_0p70v_25c: no max_capacitance or max_transition violated" in out
    assert "past its max_" not in out


def test_write_prints_the_drivers_max_capacitance_violation(liberty_build, capsys, project_liberty):
    # the wire and both INVx1 pins load drv/Y past its 46.08 fF. The violation
    # is printed but does not fail the write
    status, out = write(liberty_build, "fork", 45, capsys)
    assert status == 0
    found = re.search(r"^    drv/Y capacitance (\S+) fF past its max_capacitance of (\S+) fF$",
                      out, re.M)
    assert found, out
    tree, tech = load_tree(CASES / "fork.json"), technology(45)
    wire = sum(per_unit_length(tech if s.width is None else with_width(tech, s.width),
                               s.length).capacitance * s.length for s in tree.segments)
    pin = read_pin_capacitance(project_liberty, INV, "A").capacitance
    assert float(found.group(1)) == pytest.approx((wire + 2 * pin) * 1e15, abs=0.01)
    assert float(found.group(2)) == 46.08
    assert re.search(r"^  limits at tt_0p70v_25c: \d+ violated, so OpenSTA times this net by "
                     "extrapolating", out, re.M)
