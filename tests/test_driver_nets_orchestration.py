import io
import json
import re
import shutil
from pathlib import Path

import pytest

from jiffywire import read_rule
from jiffywire.benches import driver_nets as bench
from jiffywire.drivers import characterise, library
from jiffywire.drivers import corners as corner_table
from jiffywire.drivers import kit as kits
from jiffywire.drivers.characterise import Arc
from jiffywire.sta.reading import Reading

ROOT = Path(__file__).parent.parent
INV = "INVx1_ASAP7_75t_R"
CORNER = "tt_0p70v_m40c"
LIBERTY = f"jiffywire_asap7_{CORNER}.lib"
SAMPLE = ROOT / "doc" / "samples" / f"{INV}_{CORNER}.lib"
CONFIGURATION = ROOT / "signoff" / "drivers-corners.toml"
# ngspice's delay to the k-th sink by the output's edge, in ps, and the
# share by which each OpenSTA read is late against it
SPICE_PS = {"rise": 60.0, "fall": 50.0}
SINK_STEP_PS = 5.0
HALF_STEP_PS = 0.1
LATE = {("pi_tcl", "dmp_ceff_elmore"): 0.01, ("detailed_rc", "dmp_ceff_elmore"): 0.01,
        ("detailed_rc", "dmp_ceff_two_pole"): 0.04, ("detailed_rc", "arnoldi"): 0.03,
        ("detailed_rc", "prima"): 0.01}
PIN_PS = {"inv_fork": 60.0}


def spice_ps(sink_index, output_edge, form):
    return (SPICE_PS[output_edge] + SINK_STEP_PS * sink_index
            + (HALF_STEP_PS if form == "half" else 0.0))


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """A build with the committed INVx1 sample as the corner's Liberty, the
    INVx1 nets of the bench's list, and ngspice, OpenSTA and the DC run of
    the arcs stubbed out. Records every deck and OpenSTA run."""
    build = tmp_path / "build"
    corner = corner_table.corner(CORNER)
    liberty = library.library_path(build, corner)
    liberty.parent.mkdir(parents=True)
    shutil.copy(SAMPLE, liberty)

    listed = json.loads((ROOT / "tests" / "cases" / "driver_nets.json").read_text())
    listed["nets"] = [net for net in listed["nets"]
                      if net["name"] in ("inv_fork", "inv_branch", "inv_line")]
    nets_file = tmp_path / "nets.json"
    nets_file.write_text(json.dumps(listed))
    pending = tmp_path / "pending"
    pending.write_text("")
    rule_path = tmp_path / "rule.toml"
    rule_path.write_text(read_rule.rule_text({(INV, CORNER): 0.5}, "rule.json", "a test rule"))

    decks, readings = [], []

    def run_decks(batch, build_folder, spiceinit=None):
        values = []
        for deck in batch:
            decks.append(deck.name)
            form = "half" if deck.name.endswith("_h0p5") else deck.name.split("_")[-2]
            edge = "rise" if "_rise_" in deck.name else "fall"
            output = "fall" if edge == "rise" else "rise"
            sinks = [name for name in deck.nodes if name.startswith("d_") and name != "d_t_drv"]
            found = {name: spice_ps(k, output, form) * 1e-12 for k, name in enumerate(sinks)}
            found.update({name.replace("d_", "s_", 1): 30e-12 for name in sinks})
            found.update(d_t_drv=10e-12, end_time=1e-9)
            values.append(found)
        return values, len(batch)

    def check_reading(liberties, verilog, parasitics, folder, case):
        form = "pi_tcl" if str(parasitics).endswith(".pi.tcl") else "detailed_rc"
        net = case.module.rsplit("_", 1)[0]
        readings.append((net, Path(liberties[0]).name, form, case.calculator, case.slew_ps))
        late = LATE[form, case.calculator]
        arrivals = {"/".join(case.driver_pin): {(edge, analysis): PIN_PS.get(net, 20.0)
                                                for edge in ("rise", "fall")
                                                for analysis in ("min", "max")}}
        for k, pin in enumerate(case.load_pins):
            arrivals["/".join(pin)] = {(edge, analysis): spice_ps(k, edge, "rlc") * (1 + late)
                                       for edge in ("rise", "fall")
                                       for analysis in ("min", "max")}
        return Reading(arrivals=arrivals)

    monkeypatch.setattr(bench, "run_decks", run_decks)
    monkeypatch.setattr(bench, "check_reading", check_reading)
    monkeypatch.setattr(bench, "driver_arcs",
                        lambda kit, cell, corner, build: [Arc("A", "negative_unate", ())])
    monkeypatch.setattr(bench.report, "commit", lambda: "abc1234")

    netlist = characterise.convert(kits.find_kit(), INV, build).destination
    header = bench.write_header(corner, kits.find_kit(), tmp_path / "signoff")
    for name, value in (("SIGNOFF_CORNER", CORNER), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path / "signoff")):
        monkeypatch.setenv(name, str(value))
    return dict(build=build, nets_file=nets_file, pending=pending, rule_path=rule_path,
                decks=decks, readings=readings, tmp_path=tmp_path)


def run_ci(stubbed):
    out = io.StringIO()
    values = bench.run(INV, build=stubbed["build"], pending=stubbed["pending"],
                       nets_file=stubbed["nets_file"], configuration=CONFIGURATION, out=out,
                       log=io.StringIO(), rule_path=stubbed["rule_path"])
    return values, out.getvalue()


def test_ci_run_takes_the_first_slew_of_its_ci_nets(stubbed):
    values, printed = run_ci(stubbed)
    assert sorted(stubbed["decks"]) == sorted(
        f"drvnet_{net}_{CORNER}_{edge}_s30_{form}".replace(".", "p")
        for net in ("inv_fork", "inv_branch") for edge in ("rise", "fall")
        for form in ("rlc_h1", "rlc_h0p5"))
    assert sorted(stubbed["readings"]) == sorted([
        ("inv_branch", LIBERTY, "detailed_rc", "dmp_ceff_elmore", 30),
        ("inv_fork", LIBERTY, "detailed_rc", "dmp_ceff_elmore", 30),
        ("inv_branch", LIBERTY, "detailed_rc", "arnoldi", 30),
        ("inv_fork", LIBERTY, "pi_tcl", "dmp_ceff_elmore", 30)])
    assert values["points"] == 16
    assert values["files_read"] == 4
    assert values["files_failed"] == 0
    assert values["pending_mismatches"] == 0
    # arnoldi's 3% on the wire-dominated net, the pi Tcl form's 1% beside it
    assert values["error_over_bound"] == pytest.approx(0.6)
    assert values["worst_error_pct"] == pytest.approx(3.0)
    assert values["step_pair_share"] == pytest.approx(HALF_STEP_PS / 2.5)
    assert "error_over_bound = 0.6\n" in printed


def test_ci_run_reads_a_net_by_its_class_at_the_corner(stubbed):
    PIN_PS["inv_branch"] = 60.0
    try:
        values, _ = run_ci(stubbed)
    finally:
        del PIN_PS["inv_branch"]
    assert ("inv_branch", LIBERTY, "pi_tcl", "dmp_ceff_elmore",
            30) in stubbed["readings"]
    assert values["error_over_bound"] == pytest.approx(0.2)
    text = (stubbed["build"] / "reports" / f"driver_nets_{INV}_{CORNER}.txt").read_text()
    assert re.search(r"inv_branch +east_end +rise +30 +.* pi Tcl ", text)


def test_ci_run_without_the_rule_file_fails(stubbed):
    stubbed["rule_path"].unlink()
    with pytest.raises(read_rule.RuleError, match="cannot read the read rule"):
        run_ci(stubbed)


def run_full(stubbed, set_rule=False):
    destination = stubbed["tmp_path"] / "report.txt"
    nets_file = stubbed["nets_file"]
    if set_rule:
        listed = json.loads(nets_file.read_text())
        for net in listed["nets"]:
            del net["class"], net["ci"]
        nets_file = stubbed["tmp_path"] / "rule.json"
        nets_file.write_text(json.dumps(listed))
    runs = bench.run_full(build=stubbed["build"], pending=stubbed["pending"],
                          nets_file=str(nets_file), configuration=CONFIGURATION,
                          out=io.StringIO(), log=io.StringIO(), destination=destination,
                          cells=[INV], corners=[CORNER], set_rule=set_rule,
                          rule_path=stubbed["rule_path"])
    return runs, destination.read_text()


def test_full_run_takes_every_net_slew_form_and_calculator(stubbed):
    runs, text = run_full(stubbed)
    assert len(stubbed["decks"]) == 3 * 2 * 2 * 3
    for slew in ("s30", "s250"):
        assert sum(f"_{slew}_" in name for name in stubbed["decks"]) == 18
    assert len(stubbed["readings"]) == len(set(stubbed["readings"])) == 3 * (2 * 5)
    for net in ("inv_fork", "inv_branch", "inv_line"):
        assert {(c, s) for n, _, form, c, s in stubbed["readings"]
                if n == net and form == "detailed_rc"} == {
            (c, s) for c in bench.CALCULATORS for s in (30, 250)}
    assert [run.read for run in runs] == [read_rule.DRIVER_READ, read_rule.STRONG_WIRE_READ,
                                          read_rule.STRONG_WIRE_READ]

    assert text.startswith("generated by jiffy-wire bench driver-nets --full at commit abc1234")
    summary = [line for line in text.splitlines() if line.startswith(f"{INV:<21} {CORNER:<14} ")]
    # the summary line, then one line per net in the calculator table
    assert summary[0].split()[2:7] == ["0.5000", "48", "0.600", "+3.00", "-"]
    assert summary[0].split()[7:] == ["0.200", "0.800", "0.600", "none"]
    table = {line.split()[2]: line.split()[3:] for line in summary[1:4]}
    assert table["inv_fork"][:2] == ["driver", "driver"]
    assert table["inv_branch"][:2] == ["wire", "wire"]
    assert table["inv_branch"][2:] == ["0.70", "0.200", "0.800", "0.600*", "0.200", "0.200"]
    assert "rows for signoff/pending:\n  none" in text
    assert "pending list problems:\n  none" in text


def test_full_run_sets_the_rule_on_its_list(stubbed):
    runs, text = run_full(stubbed, set_rule=True)
    written = read_rule.load_rule(stubbed["rule_path"])
    # dmp_ceff_elmore holds every net within 0.2 of the bound, so arnoldi
    # is chosen nowhere
    assert written.threshold(INV, CORNER) is None
    assert written.source.endswith("rule.json")
    assert [run.read for run in runs] == [read_rule.DRIVER_READ, read_rule.WIRE_READ,
                                          read_rule.WIRE_READ]
    assert text.startswith("generated by jiffy-wire bench driver-nets --full --set-rule at "
                           "commit abc1234")
    assert "rows for signoff/pending:\n  none" in text
    assert "pending list problems:\n  none" in text
    # no read chosen while the rule is set, so the kit's Liberty is never run
    assert all(liberty.startswith("jiffywire_") for _, liberty, *_ in stubbed["readings"])


@pytest.mark.parametrize("argv, message", [
    (["bench", "nominal", "--set-rule"],
     "--cell, --configuration, --full and --set-rule belong to driver-nets"),
    (["bench", "nominal", "--configuration", "signoff/drivers-cells.toml"], "belong to driver-nets"),
    (["bench", "driver-nets", "--full", "--configuration", "signoff/nokit.toml"],
     "--configuration signoff/nokit.toml: not one of signoff/drivers-corners.toml, "
     "signoff/drivers-cells.toml"),
    (["bench", "driver-nets", "--full", "--set-rule", "--configuration",
      "signoff/drivers-cells.toml"], "--set-rule runs on signoff/drivers-corners.toml only"),
    (["bench", "driver-nets", "--set-rule"], "give --cell CELL"),
    (["bench", "driver-nets", "--cell", INV, "--set-rule"], "--set-rule needs --full"),
    (["bench", "driver-nets", "--cell", INV, "--full"], "give --cell CELL"),
])
def test_bench_options_out_of_place_fail_in_one_line(argv, message, capsys):
    from jiffywire.cli import main
    assert main(argv) == 2
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1
