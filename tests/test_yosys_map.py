import shutil
from pathlib import Path

import pytest

from jiffywire.drivers import yosys_map
from jiffywire.drivers.yosys_map import (MapError, check_cells, design_top, liberty_cells,
                                         map_libraries, map_library, prove_equivalent)

CASES = Path(__file__).parent / "cases"
THREE_CELLS = CASES / "map_three_cells.lib"
NO_NAND2 = CASES / "map_no_nand2.lib"
PARITY = CASES / "parity4.v"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return map_library(THREE_CELLS, PARITY, tmp_path_factory.mktemp("three_cells"))


def test_three_cells_map_and_prove(mapped):
    assert mapped.passed and mapped.proof == "proven"
    assert set(mapped.cells) <= set(liberty_cells(THREE_CELLS))
    assert mapped.cells.get("NAND2x2_ASAP7_75t_SL", 0) >= 1
    assert (mapped.work / "map.log").is_file() and (mapped.work / "prove.log").is_file()


def test_library_without_nand2_fails(tmp_path):
    with pytest.raises(MapError, match=r"map_no_nand2\.lib: .*cell classes"):
        map_library(NO_NAND2, PARITY, tmp_path)
    assert (tmp_path / "map.log").is_file()


def test_planted_difference_fails_proof(mapped, tmp_path):
    inverted = write(tmp_path, "parity4.v", PARITY.read_text().replace(
        "data[0] ^ data[1]", "~data[0] ^ data[1]"))
    with pytest.raises(MapError, match=r"map_three_cells\.lib: .*is not equivalent"):
        prove_equivalent(inverted, mapped.work / "mapped.v", THREE_CELLS, tmp_path)


def test_cell_without_function_fails_proof(mapped, tmp_path):
    bare = write(tmp_path, "bare.lib", THREE_CELLS.read_text().replace('function : "!(A B)";', ""))
    with pytest.raises(MapError, match=r"bare\.lib: yosys prove failed: Missing function"):
        prove_equivalent(PARITY, mapped.work / "mapped.v", bare, tmp_path)


def test_cell_outside_library_fails(tmp_path):
    netlist = write(tmp_path, "mapped.v", """module parity4 (input [3:0] data, output odd);
  wire low, high;
  NAND2x2_ASAP7_75t_SL u0 (.A(data[0]), .B(data[1]), .Y(low));
  XOR2xp5_nokit u1 (.A(data[2]), .B(data[3]), .Y(high));
  NAND2x2_ASAP7_75t_SL u2 (.A(low), .B(high), .Y(odd));
endmodule
""")
    with pytest.raises(MapError, match=r"not in the library: XOR2xp5_nokit$"):
        check_cells(netlist, THREE_CELLS, tmp_path)


def test_logic_outside_cells_fails(tmp_path):
    netlist = write(tmp_path, "mapped.v", """module parity4 (input [3:0] data, output odd);
  wire low;
  NAND2x2_ASAP7_75t_SL u0 (.A(data[0]), .B(data[1]), .Y(low));
  assign odd = low ^ data[2] ^ data[3];
endmodule
""")
    with pytest.raises(MapError, match=r"not in the library: \$xor"):
        check_cells(netlist, THREE_CELLS, tmp_path)


def test_empty_map_fails(tmp_path):
    design = write(tmp_path, "wire_through.v",
                   "module wire_through (input a, output y);\n  assign y = a;\nendmodule\n")
    with pytest.raises(MapError, match=r"map_three_cells\.lib: .*holds no cell instance"):
        map_library(THREE_CELLS, design, tmp_path / "work")


@pytest.mark.parametrize("text, message", [
    ("library (cut) {\n  cell (INVx1_ASAP7_75t_R) {\n    pin (A) {\n",
     r"cut\.lib: yosys map failed"),
    ("/* cell (INVx1_ASAP7_75t_R) */\nlibrary (empty) { }\n", r"cut\.lib: declares no cell"),
])
def test_garbled_liberty_fails(tmp_path, text, message):
    with pytest.raises(MapError, match=message):
        map_library(write(tmp_path, "cut.lib", text), PARITY, tmp_path / "work")


@pytest.mark.parametrize("text, message", [
    ("// module commented_out\n", "declares 0 modules"),
    ("module one (); endmodule\nmodule two (); endmodule\n", "declares 2 modules"),
])
def test_top_must_be_single_module(tmp_path, text, message):
    assert design_top(PARITY) == "parity4"
    with pytest.raises(MapError, match=r"design\.v: " + message):
        design_top(write(tmp_path, "design.v", text))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MapError, match=r"absent\.lib: Liberty file not found"):
        map_library(tmp_path / "absent.lib", PARITY, tmp_path)
    with pytest.raises(MapError, match=r"absent\.v: design not found"):
        map_library(THREE_CELLS, tmp_path / "absent.v", tmp_path)
    with pytest.raises(MapError, match=r"mapped netlist .*absent\.v not found"):
        check_cells(tmp_path / "absent.v", THREE_CELLS, tmp_path)


def test_one_run_per_liberty(tmp_path):
    folder = tmp_path / "lib"
    for corner in ("fast", "slow", "typical"):
        (folder / corner).mkdir(parents=True)
        shutil.copy(THREE_CELLS, folder / corner / "drivers.lib")
    results = map_libraries(folder, PARITY, tmp_path / "work")
    assert len(results) == 3
    assert [result.liberty.parent.name for result in results] == ["fast", "slow", "typical"]
    assert all(result.passed for result in results)
    folders = [path for path in (tmp_path / "work").rglob("*") if path.is_dir()
               and (path / "map.ys").is_file()]
    assert len(folders) == 3


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MapError, match="no Liberty file"):
        map_libraries(tmp_path, PARITY, tmp_path / "work")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MapError, match="yosys is not on PATH"):
        map_library(THREE_CELLS, PARITY, tmp_path / "work")
    with pytest.raises(MapError, match="yosys is not on PATH"):
        map_libraries(CASES, PARITY, tmp_path / "work")


def test_command_line(tmp_path, capsys):
    folder = tmp_path / "lib"
    folder.mkdir()
    shutil.copy(THREE_CELLS, folder)
    arguments = [str(folder), "--design", str(PARITY), "--work", str(tmp_path / "work")]
    assert yosys_map.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "NAND2x2_ASAP7_75t_SL" in lines[0] and lines[0].endswith("proven")
    assert lines[-1] == "1 of 1 libraries map and prove"

    shutil.copy(NO_NAND2, folder)
    assert yosys_map.main(arguments) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("FAIL ") and "map_no_nand2.lib" in lines[0]
    assert lines[-1] == "1 of 2 libraries map and prove"

    with pytest.raises(SystemExit) as usage:
        yosys_map.main(["--work"])
    assert usage.value.code == 2
