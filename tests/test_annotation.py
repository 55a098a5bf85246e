import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from jiffywire.drivers.kit import find_kit
from jiffywire.moments import build_ladder, tree_moments
from jiffywire.nets import kit_liberties
from jiffywire.reduce import PiModel, pi_model, rc_admittance
from jiffywire.sta.annotation import StaError, check_annotation, read_annotation_log
from jiffywire.technology import technology
from jiffywire.tree import parse_tree
from jiffywire.writers.netlist import Instance, tree_netlist, write_verilog
from jiffywire.writers.spef import detailed_spef, reduced_spef

LOGS = Path(__file__).parent / "cases" / "sta"
INV = "INVx1_ASAP7_75t_R"
INV_PINS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
DATE = "2000-01-01 00:00:00 UTC"

# one arm from drv to each sink
PAIR = {
    "name": "pair", "root": "drv", "technologies": [45],
    "segments": [{"name": "arm1", "parent": "drv", "child": "s1", "length_um": 30},
                 {"name": "arm2", "parent": "drv", "child": "s2", "length_um": 50}],
    "sinks": ["s1", "s2"],
}


def pair_netlist():
    return tree_netlist(parse_tree(PAIR), 45, INV, INV_PINS, INV, INV_PINS)


WRITTEN = {"drv/Y"}


# log reading

def read_case(name):
    return read_annotation_log((LOGS / name).read_text(), pair_netlist().unwired_drivers(),
                               WRITTEN)


def test_expected_set_is_the_input_port_and_each_load_output():
    # design-review finding E1
    assert pair_netlist().unwired_drivers() == {"a", "load_s1/Y", "load_s2/Y"}


def test_whole_report_passes():
    found = read_case("whole.txt")
    assert found.whole, found.problems
    assert found.unannotated == ["a", "load_s1/Y", "load_s2/Y"]
    assert found.partial == {}


def test_partly_annotated_driver_fails_with_its_loads():
    # design-review finding R6 (no *RC line for load_s2)
    found = read_case("partial.txt")
    assert not found.whole
    assert found.partial == {"drv/Y": ["load_s2/A"]}
    assert found.problems == ["driver drv/Y is partly annotated, loads without a wire: load_s2/A"]


@pytest.mark.parametrize("name, problems", [
    ("extra_driver.txt", [r"^unannotated driver b is outside the expected set$",
                          r"^unannotated driver extra/Y is outside the expected set$"]),
    ("missing_driver.txt", [r"^expected unannotated driver load_s2/Y is not named$"]),
    ("written_driver.txt", [r"^driver drv/Y of a written net is unannotated$"]),
    ("warning.txt", [r"^line 1: Warning: .*load_s3:A not found"]),
    ("error.txt", [r"^line 1: Error: 1670 .*syntax error$"]),
    ("unparsed.txt", [r"^line 6: not read: Annotated 1 of 1 nets\.$"]),
    ("cut.txt", [r"^the annotation report is missing or cut short$",
                 r"^the report counts 3 unannotated drivers and lists 2$",
                 r"^no 'partially unannotated' section in the report$",
                 r"^expected unannotated driver load_s2/Y is not named$"]),
    ("no_partial_section.txt", [r"^no 'partially unannotated' section in the report$"]),
    ("count_mismatch.txt", [r"^the report counts 4 unannotated drivers and lists 3$"]),
])
def test_bad_log_fails_and_says_why(name, problems):
    found = read_case(name)
    assert not found.whole
    assert len(found.problems) == len(problems), found.problems
    for problem, pattern in zip(found.problems, problems):
        assert re.search(pattern, problem), (problem, pattern)


# OpenSTA runs

@dataclasses.dataclass
class PairFiles:
    folder: Path
    netlist: object
    liberties: list
    verilog: Path
    detailed_rc: Path
    detailed_rlc: Path
    reduced: Path

    def check(self, spef, expected=None, verilog=None, folder="sta"):
        expected = self.netlist.unwired_drivers() if expected is None else expected
        return check_annotation(self.liberties, verilog or self.verilog, self.netlist.module,
                                spef, self.folder / folder, expected, WRITTEN)


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    tree, tech = parse_tree(PAIR), technology(45)
    netlist = tree_netlist(tree, 45, INV, INV_PINS, INV, INV_PINS)
    verilog = folder / f"{netlist.module}.v"
    verilog.write_text(write_verilog(netlist, ["test_annotation"]))

    moments = tree_moments(tree, tech)
    ladder = build_ladder(tree, tech, moments.sections)
    elmore = {sink: -moments.m1[sink] for sink in tree.sinks}
    admittance = rc_admittance(tree, tech)
    pi = pi_model(admittance.y1, admittance.y2, admittance.y3)

    paths = {}
    for name, text in (
            ("detailed_rc", detailed_spef(netlist, ladder, ["RC"], DATE, inductance=False)),
            ("detailed_rlc", detailed_spef(netlist, ladder, ["RLC"], DATE, inductance=True)),
            ("reduced", reduced_spef(netlist, pi, elmore, ["reduced"], DATE))):
        paths[name] = folder / f"{netlist.module}.{name}.spef"
        paths[name].write_text(text)
    # a missing kit must fail the test, not skip it
    liberties = kit_liberties(find_kit(), [INV])
    return PairFiles(folder, netlist, liberties, verilog, **paths)


def edited(pair, name, source, keep):
    path = pair.folder / name
    lines = source.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if keep(line)))
    assert len(path.read_text().splitlines()) == len(lines) - 1
    return path


@pytest.mark.parametrize("form", ["detailed_rc", "reduced"])
def test_opensta_reads_written_spef_whole(pair, form):
    spef = getattr(pair, form)
    found = pair.check(spef)
    assert found.whole, found.problems
    assert sorted(found.unannotated) == ["a", "load_s1/Y", "load_s2/Y"]
    assert found.partial == {}
    # script and log kept
    assert (pair.folder / "sta" / f"{spef.name}.tcl").is_file()
    assert "jiffy-wire: end of report" in (pair.folder / "sta" / f"{spef.name}.log").read_text()


def test_reduced_spef_without_l_unit_fails(pair):
    spef = edited(pair, "no_l_unit.spef", pair.reduced, lambda line: not line.startswith("*L_UNIT"))
    found = pair.check(spef)
    assert not found.whole
    assert "the annotation report is missing or cut short" in found.problems
    assert any(re.search(r"Error: 1670 .*no_l_unit\.spef line \d+, syntax error", p)
               for p in found.problems)
    assert any(re.match(r"OpenSTA exited with status [1-9]", p) for p in found.problems)
    log = (pair.folder / "sta" / "no_l_unit.spef.log").read_text()
    assert re.search(r"Error: 1670 .*no_l_unit\.spef line \d+, syntax error", log)


def test_reduced_spef_without_one_rc_line_fails(pair):
    spef = edited(pair, "no_rc_s2.spef", pair.reduced,
                  lambda line: not line.startswith("*RC load_s2:A "))
    found = pair.check(spef)
    assert not found.whole
    assert list(found.partial) == ["drv/Y"]
    assert any(p.startswith("driver drv/Y is partly annotated") for p in found.problems)


def test_extra_driver_in_the_netlist_fails(pair):
    # add input b through instance extra to output y_b
    netlist = pair.netlist
    extended = dataclasses.replace(
        netlist, inputs=netlist.inputs + ("b",), outputs=netlist.outputs + ("y_b",),
        instances=netlist.instances + (Instance("extra", INV, (("A", "b"), ("Y", "y_b"))),))
    verilog = pair.folder / "extra.v"
    verilog.write_text(write_verilog(extended, ["test_annotation: one more driver-free path"]))
    found = pair.check(pair.reduced, verilog=verilog, folder="sta_extra")
    assert not found.whole
    assert set(found.unannotated) == {"a", "b", "extra/Y", "load_s1/Y", "load_s2/Y"}
    assert found.problems == ["unannotated driver b is outside the expected set",
                              "unannotated driver extra/Y is outside the expected set"]


def test_expected_set_without_a_load_output_fails(pair):
    expected = pair.netlist.unwired_drivers() - {"load_s2/Y"}
    found = pair.check(pair.detailed_rc, expected=expected, folder="sta_short_expected")
    assert not found.whole
    assert found.problems == ["unannotated driver load_s2/Y is outside the expected set"]


def test_detailed_rlc_spef_leaves_loads_on_an_open_branch(pair):
    # OpenSTA ignores *INDUC and leaves every series inductor open, so no load
    # is reached. This is why OpenSTA is given the RC form
    found = pair.check(pair.detailed_rlc)
    assert not found.whole
    assert found.partial == {"drv/Y": ["load_s1/A", "load_s2/A"]}
    assert found.problems == ["driver drv/Y is partly annotated, loads without a wire: "
                              "load_s1/A, load_s2/A"]


def test_missing_sta_raises(pair, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(StaError, match="OpenSTA \\(sta\\) is not on PATH"):
        pair.check(pair.reduced, folder="sta_missing")


def driver_delay_ps(pair, spef, folder):
    """OpenSTA's delay of drv from a 20 ps input ramp, read from its path report."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "delay.tcl"
    script.write_text("".join(f"read_liberty {{{path}}}\n" for path in pair.liberties)
                      + f"read_verilog {{{pair.verilog}}}\nlink_design {pair.netlist.module}\n"
                      f"read_spef {{{spef}}}\nset_input_transition 20 [get_ports a]\n"
                      "report_checks -unconstrained -through drv/Y -digits 3\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.findall(r"^\s+(\d+\.\d+)\s+\d+\.\d+ [v^] drv/Y ", run.stdout, re.M)
    assert len(found) == 1, run.stdout
    return float(found[0])


def test_opensta_reads_the_near_capacitor_first(pair):
    # 40 fF at the driver loads it at once, 40 fF behind 5 kohm hardly at all
    tree = parse_tree(PAIR)
    elmore = {sink: 1e-12 for sink in tree.sinks}
    delays = {}
    for name, pi in (("near", PiModel(c2=40e-15, rpi=5e3, c1=1e-15)),
                     ("far", PiModel(c2=1e-15, rpi=5e3, c1=40e-15))):
        spef = pair.folder / f"pi_{name}.spef"
        spef.write_text(reduced_spef(pair.netlist, pi, elmore, [name], DATE))
        delays[name] = driver_delay_ps(pair, spef, pair.folder / f"delay_{name}")
    assert delays["near"] > 3 * delays["far"], delays
