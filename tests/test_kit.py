import gzip
import os
import re
import subprocess
from pathlib import Path

import pytest

from jiffywire.drivers import kit as kits
from jiffywire.drivers.kit import Kit, KitError

# lines 1-31 (the licence) and 95013-95156 (INVx1_ASAP7_75t_R and its two
# PM_ subckts) of the kit's netlist/asap7sc7p5t_28_R.sp, unchanged
FIXTURE = Path(__file__).parent / "fixtures" / "asap7sc7p5t_28_R_INVx1.sp"
INV = "INVx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def kit():
    return kits.find_kit()


# finding the kit

def test_find_kit_gives_existing_folders(kit):
    assert kit.name == "asap7"
    assert kit.root == Path(os.environ["PDK_ROOT"]) / "asap7"
    assert kit.platform == Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7"


def test_missing_kit_folder_stops_with_one_line():
    with pytest.raises(KitError, match=r"^kit nokit: no folder .*nokit$"):
        kits.find_kit("nokit")


@pytest.mark.parametrize("environ, missing", [
    ({}, "PDK_ROOT"),
    ({"PDK_ROOT": "/opt/pdk"}, "FLOW_HOME"),
    ({"FLOW_HOME": "/opt/orfs/flow", "PDK_ROOT": ""}, "PDK_ROOT"),
])
def test_missing_variable_is_named(environ, missing):
    with pytest.raises(KitError, match=f"kit asap7: {missing} is not set"):
        kits.find_kit(environ=environ)


def test_kit_paths(kit):
    assert kit.netlist("R").name == "asap7sc7p5t_28_R.sp"
    assert kit.netlist("SL").name == "asap7sc7p5t_28_SL.sp"
    assert kit.models("tt") == kit.root / "models" / "ngspice" / "7nm_TT.pm"
    assert kit.models("SS").name == "7nm_SS.pm"
    assert kit.models("Ff").name == "7nm_FF.pm"
    assert kit.osdi() == kit.root / "models" / "osdi" / "bsimcmg.osdi"
    assert kit.lef("SL") == kit.platform / "lef" / "asap7sc7p5t_28_SL_1x_220121a.lef"
    nldm = kit.platform / "lib" / "NLDM"
    assert kit.liberty("INVBUF", "R", "tt") == nldm / "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"
    assert kit.liberty("SIMPLE", "SL", "ss") == nldm / "asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120.lib.gz"
    assert kit.liberty("SIMPLE", "R", "ff").name == "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz"
    assert kit.liberty("AO", "L", "ff").name == "asap7sc7p5t_AO_LVT_FF_nldm_211120.lib.gz"
    assert kit.liberty("OA", "R", "tt").name == "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz"
    assert kit.liberty("SEQ", "R", "tt").name == "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
    for group in kits.LIBERTY_DATES:
        for flavour in kits.FLAVOURS:
            for process in kits.PROCESSES:
                assert kit.liberty(group, flavour, process).is_file()


@pytest.mark.parametrize("call", [
    lambda k: k.netlist("SRAM"),
    lambda k: k.models("sf"),
    lambda k: k.liberty("XOR", "R", "tt"),
    lambda k: k.liberty("INVBUF", "RVT", "tt"),
    lambda k: k.lef("X"),
])
def test_unknown_choices_raise(kit, call):
    with pytest.raises(KitError, match="unknown"):
        call(kit)


def test_missing_kit_file_is_named(tmp_path):
    empty = Kit("asap7", tmp_path / "pdk", tmp_path / "platform")
    cases = [(lambda: empty.netlist("R"), "netlist/asap7sc7p5t_28_R.sp"),
             (lambda: empty.models("tt"), "models/ngspice/7nm_TT.pm"),
             (empty.osdi, "models/osdi/bsimcmg.osdi"),
             (lambda: empty.liberty("INVBUF", "R", "tt"), "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"),
             (lambda: empty.lef("R"), "asap7sc7p5t_28_R_1x_220121a.lef")]
    for call, name in cases:
        with pytest.raises(KitError) as error:
            call()
        assert str(error.value).endswith(name) and "\n" not in str(error.value)


# Liberty group of a cell

def test_liberty_group_on_the_kit(kit):
    assert kit.liberty_group(INV, "R", "tt") == "INVBUF"
    assert kit.liberty_group("NAND2x2_ASAP7_75t_SL", "SL", "ss") == "SIMPLE"
    with pytest.raises(KitError, match="in 0 RVT TT Liberty groups"):
        kit.liberty_group("NOSUCHx1_ASAP7_75t_R", "R", "tt")


def _fake_platform(tmp_path, cells_by_group):
    nldm = tmp_path / "platform" / "lib" / "NLDM"
    nldm.mkdir(parents=True)
    for group, (date, ending) in kits.LIBERTY_DATES.items():
        text = "library (x) {\n" + "".join(
            f"  cell ({name}) {{\n  }}\n" for name in cells_by_group.get(group, ())) + "}\n"
        path = nldm / f"asap7sc7p5t_{group}_RVT_TT_nldm_{date}{ending}"
        if ending.endswith(".gz"):
            path.write_bytes(gzip.compress(text.encode()))
        else:
            path.write_text(text)
    return Kit("asap7", tmp_path / "pdk", tmp_path / "platform")


def test_liberty_group_needs_exactly_one(tmp_path):
    fake = _fake_platform(tmp_path, {"INVBUF": ["INVx1_ASAP7_75t_R", "INVx11_ASAP7_75t_R"],
                                     "SIMPLE": ["INVx2_ASAP7_75t_R"],
                                     "AO": ["INVx2_ASAP7_75t_R"],
                                     "SEQ": ['"DFFx1_ASAP7_75t_R"']})
    assert fake.liberty_group("INVx1_ASAP7_75t_R", "R", "tt") == "INVBUF"
    assert fake.liberty_group("DFFx1_ASAP7_75t_R", "R", "tt") == "SEQ"
    with pytest.raises(KitError, match=r"in 2 .*\(AO, SIMPLE\)"):
        fake.liberty_group("INVx2_ASAP7_75t_R", "R", "tt")
    with pytest.raises(KitError, match="in 0"):
        fake.liberty_group("INVx3_ASAP7_75t_R", "R", "tt")


# names

@pytest.mark.parametrize("cell, flavour", [
    ("INVx1_ASAP7_75t_R", "R"), ("BUFx8_ASAP7_75t_L", "L"), ("NAND2x2_ASAP7_75t_SL", "SL")])
def test_cell_flavour(cell, flavour):
    assert kits.cell_flavour(cell) == flavour


@pytest.mark.parametrize("cell", ["INVx1", "INVx1_ASAP7_75t_SRAM", "INVx1_ASAP7_75t_R_", "INVx1_ASAP7_75t_r"])
def test_cell_flavour_rejects(cell):
    with pytest.raises(KitError):
        kits.cell_flavour(cell)


@pytest.mark.parametrize("cell, drive", [
    ("INVx1_ASAP7_75t_R", 1), ("BUFx8_ASAP7_75t_R", 8), ("NAND2x2_ASAP7_75t_SL", 2),
    ("AOI22xp5_ASAP7_75t_R", 0.5), ("NAND2xp33_ASAP7_75t_L", 0.33), ("XOR2xp5", 0.5),
    ("MAJx2", 2), ("NAND2x1p5_ASAP7_75t_R", 1.5), ("BUFx12f_ASAP7_75t_R", 12),
    ("ICGx2p67DC_ASAP7_75t_R", 2.67), ("INVx13_ASAP7_75t_R", 13)])
def test_drive_strength(cell, drive):
    assert kits.drive_strength(cell) == pytest.approx(drive, abs=1e-12)


@pytest.mark.parametrize("cell", ["TAPCELL_ASAP7_75t_R", "FILLER_ASAP7_75t_R", "x1", "INVx_ASAP7_75t_R",
                                  "INVx0_ASAP7_75t_R", "INV"])
def test_drive_strength_rejects(cell):
    with pytest.raises(KitError):
        kits.drive_strength(cell)


# conversion

def _blocks(text):
    """{subckt name: its lines from .subckt to .ends}."""
    blocks, current = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            current = line.split()[1]
            blocks[current] = []
        if current:
            blocks[current].append(line)
        if line.startswith(".ends"):
            current = None
    return blocks


def test_convert_fixture(tmp_path):
    destination = tmp_path / "build" / "kit" / f"{INV}.sp"
    result = kits.convert_cell(FIXTURE, INV, destination)
    assert result.ports == ("VSS", "VDD", "A", "Y")
    assert result.transistors_renamed == 2
    assert result.widths_dropped == 2
    assert result.parasitic_subcircuits == 2
    # PM_...%A is 47 lines, PM_...%Y 42 and the cell 26
    assert result.lines_copied == 47 + 42 + 26

    text = destination.read_text()
    source = FIXTURE.read_text()
    # the licence header stays at the top
    assert text.startswith("".join(source.splitlines(keepends=True)[:30]))
    copied, original = _blocks(text), _blocks(source)
    assert list(copied) == [f"PM_{INV}%A", f"PM_{INV}%Y", INV]
    for name in (f"PM_{INV}%A", f"PM_{INV}%Y"):
        assert copied[name] == original[name]
    cell = copied[INV]
    assert not [line for line in cell if line.startswith(("M", "m"))]
    assert [line for line in cell if line.startswith("NM")] == [
        "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027",
        "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.162"]
    assert not re.search(r"(^|\s)W=", text, re.MULTILINE)
    # the rest of the cell is as it was
    others = [line for line in original[INV] if not line.startswith("M")]
    assert [line for line in cell if not line.startswith("NM")] == others


def _garble(tmp_path, old, new, count=1):
    text = FIXTURE.read_text()
    assert text.count(old) >= 1
    path = tmp_path / "garbled.sp"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027", "L=2e-08 nfin=3 $X=0.071 $Y=0.027",
     "with 0 W="),
    ("L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162", "L=2e-08 W=8.1e-08 $X=0.071 $Y=0.162",
     "with 0 nfin="),
    ("cc_2 N_Y_8 N_A_3", "l2 N_Y_8 N_A_3", "element 'l' is not one of m, r, c, x"),
    ("c3 4 vss 0.00717846f", "d3 4 vss 0.00717846f", "element 'd' is not one of m, r, c, x"),
    ("+ PM_INVx1_ASAP7_75t_R%Y", "+ PM_INVx1_ASAP7_75t_R%Z", "PM_INVx1_ASAP7_75t_R%Z, which is not defined"),
    (".subckt INVx1_ASAP7_75t_R VSS", ".subckt INVx2_ASAP7_75t_R VSS", "no subckt INVx1_ASAP7_75t_R"),
    ("* A A\n", "+ A A\n", "continuation line in the wrong place"),
    ("r19 10 3 14.6259", "* r19 10 3 14.6259", "continuation line in the wrong place"),
])
def test_garbled_copies_fail(tmp_path, old, new, message):
    path = _garble(tmp_path, old, new)
    with pytest.raises(KitError) as error:
        kits.convert_cell(path, INV, tmp_path / "out.sp")
    assert message in str(error.value)
    assert str(path) in str(error.value) and "\n" not in str(error.value)
    assert not (tmp_path / "out.sp").exists()


def test_failure_names_line_number_and_text(tmp_path):
    path = _garble(tmp_path, "cc_2 N_Y_8 N_A_3", "l2 N_Y_8 N_A_3")
    number = next(i for i, line in enumerate(path.read_text().splitlines(), 1) if line.startswith("l2 "))
    with pytest.raises(KitError, match=rf"line {number}: .*: l2 N_Y_8 N_A_3 0.0149941f"):
        kits.convert_cell(path, INV, tmp_path / "out.sp")


def test_unclosed_subckt_fails(tmp_path):
    text = FIXTURE.read_text()
    cut = text.rindex(".ends")
    path = tmp_path / "unclosed.sp"
    path.write_text(text[:cut])
    with pytest.raises(KitError, match="subckt INVx1_ASAP7_75t_R is never closed"):
        kits.convert_cell(path, INV, tmp_path / "out.sp")
    # nor may a parasitic subckt run into the next one
    path.write_text(text.replace(".ends\n\n.subckt PM_INVx1_ASAP7_75t_R%Y", "\n.subckt PM_INVx1_ASAP7_75t_R%Y", 1))
    with pytest.raises(KitError, match=r"subckt PM_INVx1_ASAP7_75t_R%A is never closed"):
        kits.convert_cell(path, INV, tmp_path / "out.sp")


def test_other_cells_lines_are_not_read(tmp_path):
    """Garbage inside another cell's blocks is skipped, not judged."""
    text = FIXTURE.read_text()
    other = ".subckt PM_INVx2_ASAP7_75t_R%A vss 1\nq1 a b c\n+ junk\n.ends\n"
    path = tmp_path / "two.sp"
    path.write_text(text + other)
    assert kits.convert_cell(path, INV, tmp_path / "out.sp").lines_copied == 115


EXPECTED = {
    # cell: (flavour, ports, transistors, parasitic subckts, lines), counted
    # by hand in the kit file (the cell's lines plus its PM_ subckts' lines)
    "NAND2x2_ASAP7_75t_SL": ("SL", ("VSS", "VDD", "B", "A", "Y"), 12, 4, 140 + 422),
    "BUFx8_ASAP7_75t_R": ("R", ("VSS", "VDD", "A", "Y"), 20, 3, 103 + 464),
    INV: ("R", ("VSS", "VDD", "A", "Y"), 2, 2, 26 + 89),
}


@pytest.fixture(scope="module")
def converted(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("build") / "kit"
    results = {name: kits.convert_cell(kit.netlist(flavour), name, folder / f"{name}.sp")
               for name, (flavour, *_) in EXPECTED.items()}
    results["fixture"] = kits.convert_cell(FIXTURE, INV, folder / f"{INV}.fixture.sp")
    return results


@pytest.mark.parametrize("name", list(EXPECTED))
def test_convert_on_the_kit(converted, name):
    _, ports, transistors, parasitics, lines = EXPECTED[name]
    result = converted[name]
    assert result.ports == ports
    assert result.transistors_renamed == result.widths_dropped == transistors
    assert result.parasitic_subcircuits == parasitics
    assert result.lines_copied == lines
    text = result.destination.read_text()
    assert not re.search(r"^M", text, re.MULTILINE)
    assert len(re.findall(r"^NM\S+ .* nfin=\d+ ", text, re.MULTILINE)) == transistors
    assert not re.search(r"(^|\s)W=", text, re.MULTILINE)
    assert len(re.findall(r"^\.subckt ", text, re.MULTILINE)) == parasitics + 1


def test_fixture_and_kit_copies_agree(converted):
    """The fixture is the kit's own text: both copies match below the
    provenance lines."""
    def body(text):
        return text[text.index(".subckt"):]
    assert body(converted["fixture"].destination.read_text()) == \
        body(converted[INV].destination.read_text())


# the copies load in ngspice

LOAD_DECK = """* {cell} loads in ngspice
.include {models}
.include {netlist}
vdd vdd 0 {vdd}
{sources}
xdut {ports} {cell}
.op
.control
set numdgt=10
run
print v(y)
.endc
.end
"""


def _run_op(kit, folder, cell, netlist, ports, vdd=0.7):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.osdi()}\n")
    nodes = {"VSS": "0", "VDD": "vdd"}
    inputs = [port for port in ports if port not in nodes and port != "Y"]
    sources = "\n".join(f"v{port.lower()} {port.lower()} 0 0" for port in inputs)
    deck = LOAD_DECK.format(cell=cell, models=kit.models("tt"), netlist=netlist, vdd=vdd,
                            sources=sources,
                            ports=" ".join(nodes.get(port, port.lower()) for port in ports))
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env={**os.environ, "HOME": str(folder)},
                            timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"\berror\b", output, re.IGNORECASE), output
    match = re.search(r"^v\(y\) = (\S+)", output, re.MULTILINE)
    assert match, output
    return float(match.group(1))


@pytest.mark.parametrize("which, cell, high", [
    ("fixture", INV, True), (INV, INV, True),
    ("BUFx8_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", False),
    ("NAND2x2_ASAP7_75t_SL", "NAND2x2_ASAP7_75t_SL", True)])
def test_copies_load_in_ngspice(kit, converted, tmp_path, which, cell, high):
    """Inputs held at 0: the inverter and the NAND give VDD, the buffer 0."""
    result = converted[which]
    vdd = 0.7
    level = _run_op(kit, tmp_path / "run", cell, result.destination, result.ports, vdd)
    assert abs(level - (vdd if high else 0.0)) <= 0.01 * vdd
