import shutil
from pathlib import Path

import pytest

from jiffywire.cli import main
from jiffywire.drivers import corners, library
from jiffywire.drivers import kit as kits
from jiffywire.drivers.corners import CornerError
from jiffywire.drivers.kit import KitError
from jiffywire.drivers.liberty_header import read_pin_capacitance

ROOT = Path(__file__).parents[1]


def test_configuration_names_its_cells_and_the_table_corners(monkeypatch):
    monkeypatch.chdir(ROOT)
    cells, corners = library.configuration_cells("signoff/drivers-corners.toml")
    assert cells == ["INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "NAND2x2_ASAP7_75t_SL"]
    assert len(corners) == 9 and corners[0] == "tt_0p70v_m40c" and corners[-1] == "ff_0p77v_0c"


def test_configuration_without_cells_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(library.LibraryError, match="no \\[library\\] cells or no corners"):
        library.configuration_cells(path)


def test_committed_grid_points_read(monkeypatch):
    points = library.extra_points()
    assert all(set(entry) <= {"slews_ps", "loads_ff", "reason"} for entry in points.values())


def test_unknown_grid_key_fails(tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text('[cell.INVx1_ASAP7_75t_R]\nslews = [7.5]\n')
    with pytest.raises(library.LibraryError, match="cell INVx1_ASAP7_75t_R: unknown key slews"):
        library.extra_points(path)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(KitError, match="kit nokit: no folder"):
        library.build_libraries(["INVx1_ASAP7_75t_R"], ["tt_0p70v_25c"], build=tmp_path, progress=None,
                                kit_name="nokit")


def test_command_line_errors(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["--build", str(tmp_path), "characterise", "INVx1_ASAP7_75t_R"]) == 2
    assert "name cells and --corner" in capsys.readouterr().err
    assert main(["--build", str(tmp_path), "characterise", "INVx1_ASAP7_75t_R", "--corner", "tt_0p70v_20c"]) == 2
    assert "unknown corner 'tt_0p70v_20c'" in capsys.readouterr().err
    assert main(["--build", str(tmp_path), "characterise", "NOCELLx1_ASAP7_75t_R",
                 "--corner", "tt_0p70v_25c"]) == 1
    assert "NOCELLx1_ASAP7_75t_R" in capsys.readouterr().err


# the project's Liberty of one corner, built where it lacks a cell

INV = "INVx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"


def copied_build(tmp_path, liberty):
    build = tmp_path / "build"
    path = library.library_path(build, corners.corner(CORNER))
    path.parent.mkdir(parents=True)
    shutil.copy2(liberty, path)
    return build, path


def test_library_that_holds_the_cells_is_left_alone(tmp_path, project_liberty):
    build, path = copied_build(tmp_path, project_liberty)
    before = path.stat().st_mtime_ns
    said = []
    assert library.ensure_library([INV, INV], CORNER, build, said.append) == path
    assert path.stat().st_mtime_ns == before
    assert said == []
    assert not (build / "cache").exists()


def test_missing_cell_is_characterised_beside_the_held_ones(tmp_path, project_liberty):
    build, path = copied_build(tmp_path, project_liberty)
    said = []
    assert library.ensure_library(["BUFx8_ASAP7_75t_R"], CORNER, build, said.append) == path
    assert said[0] == f"{path}: has no BUFx8_ASAP7_75t_R; characterising at {CORNER}"
    assert kits.liberty_cells(path) == {INV: 1, "BUFx8_ASAP7_75t_R": 1}
    assert read_pin_capacitance(path, INV, "A") == read_pin_capacitance(project_liberty, INV, "A")
    assert sorted(p.name for p in path.parent.iterdir()) == [path.name]


def test_unknown_corner_fails_before_any_work(tmp_path):
    with pytest.raises(CornerError, match="unknown corner 'nosuch_corner'"):
        library.ensure_library([INV], "nosuch_corner", tmp_path, None)
    assert list(tmp_path.iterdir()) == []
