import os
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jiffywire import folders
from jiffywire.cli import main

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
INV = "INVx1_ASAP7_75t_R"
WRITE = ["write", str(CASES / "branch.json"), "--technology", "45", "--driver", INV,
         "--load", INV]
# root ignores the mode bits; without these three capabilities it keeps them
DROPPED = "cap_dac_override,cap_dac_read_search,cap_fowner"


def without_override(args):
    """The command line run by root without the capabilities that bypass
    the mode bits, as an ordinary user would run it."""
    capsh = shutil.which("capsh")
    assert capsh, "capsh (libcap2-bin) is not on PATH, so no folder can be made unwritable for root"
    command = shlex.join([sys.executable, "-m", "jiffywire", *map(str, args)])
    env = dict(os.environ, JIFFY_JOBS="2", PYTHONPATH=str(ROOT))
    return subprocess.run([capsh, f"--drop={DROPPED}", "--", "-c", f"exec {command}"],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=600)


def read_only(path):
    path.chmod(0o555)


def tree_listing(path):
    return sorted(str(entry.relative_to(path)) for entry in path.rglob("*"))


def test_a_read_only_build_folder_stops_write_and_run_in_one_line(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    read_only(build)
    for args in (WRITE, ["run", str(CASES / "branch.json")]):
        result = without_override(["--build", build, *args])
        assert result.returncode == 2, result.stderr
        assert result.stderr.splitlines() == [f"jiffy-wire: --build {build}: is not writable"]
        assert result.stdout == ""


def test_a_read_only_cache_stops_compare_at_its_start(tmp_path):
    build = tmp_path / "build"
    (build / "cache").mkdir(parents=True)
    read_only(build / "cache")
    result = without_override(["--build", build, "compare", CASES / "branch.json",
                               "--technology", "45"])
    assert result.returncode == 2, result.stderr
    assert result.stderr.splitlines() == [
        f"jiffy-wire: --build {build}: {build / 'cache'} is not writable"]
    assert not (build / "runs").exists()


@pytest.fixture
def written(liberty_build):
    """A build folder that holds a good set of branch_45nm behind INVx1."""
    assert main(["--build", str(liberty_build)] + WRITE) == 0
    return liberty_build


@pytest.mark.parametrize("folder", [f"nets/branch_45nm/{INV}", f"nets/branch_45nm/{INV}/tt_0p70v_25c"],
                         ids=["driver", "set"])
def test_a_read_only_driver_folder_or_set_stops_write_before_any_work(written, folder):
    folder = written / folder
    before = tree_listing(written)
    read_only(folder)
    result = without_override(["--build", written, *WRITE])
    assert result.returncode == 2, result.stderr
    assert result.stderr.splitlines() == [
        f"jiffy-wire: {folder}: cannot be written (Permission denied)"]
    assert tree_listing(written) == before


def test_a_read_only_module_folder_stops_a_first_write_of_another_driver(written):
    module = written / "nets" / "branch_45nm"
    read_only(module)
    args = [*WRITE[:-4], "--driver", "BUFx8_ASAP7_75t_R", "--load", INV]
    result = without_override(["--build", written, *args])
    assert result.returncode == 2, result.stderr
    assert result.stderr.splitlines() == [
        f"jiffy-wire: {module / 'BUFx8_ASAP7_75t_R'}: cannot be made (Permission denied)"]


def test_a_module_folder_that_is_a_file_stops_write(liberty_build, capsys):
    (liberty_build / "nets").mkdir()
    (liberty_build / "nets" / "branch_45nm").write_text("")
    assert main(["--build", str(liberty_build)] + WRITE) == 2
    err = capsys.readouterr().err
    assert err.splitlines() == [
        f"jiffy-wire: {liberty_build / 'nets' / 'branch_45nm' / INV}: cannot be made (Not a directory)"]


def test_a_set_that_is_a_file_is_removed_like_a_folder(liberty_build):
    good = liberty_build / "nets" / "branch_45nm" / INV / "tt_0p70v_25c"
    good.parent.mkdir(parents=True)
    good.write_text("not a set\n")
    assert main(["--build", str(liberty_build)] + WRITE) == 0
    assert good.is_dir()


def test_a_nets_folder_that_is_a_file_stops_every_command(liberty_build, capsys):
    (liberty_build / "nets").write_text("")
    assert main(["--build", str(liberty_build), "run", str(CASES / "branch.json")]) == 2
    assert capsys.readouterr().err.splitlines() == [
        f"jiffy-wire: --build {liberty_build}: {liberty_build / 'nets'} is not a folder"]


def test_writable_makes_a_missing_folder_and_fails_on_a_file(tmp_path):
    assert folders.writable(tmp_path / "a" / "b") == tmp_path / "a" / "b"
    (tmp_path / "file").write_text("")
    with pytest.raises(folders.FolderError, match="file: is not a folder"):
        folders.writable(tmp_path / "file")
    with pytest.raises(folders.FolderError, match=r"cannot be made \(Not a directory\)"):
        folders.writable(tmp_path / "file" / "inner")


def test_remove_takes_a_folder_a_file_and_nothing(tmp_path):
    (tmp_path / "set" / "sta").mkdir(parents=True)
    (tmp_path / "set" / "sta" / "x.log").write_text("log\n")
    (tmp_path / "lone").write_text("")
    for name in ("set", "lone", "absent"):
        folders.remove(tmp_path / name)
    assert list(tmp_path.iterdir()) == []


REMOVE = """
import sys
from jiffywire import folders
try:
    folders.{function}(sys.argv[1])
except folders.FolderError as error:
    print(error)
    sys.exit(3)
"""


@pytest.mark.parametrize("function", ["remove", "removable"])
def test_a_folder_that_cannot_be_removed_raises_and_names_it(tmp_path, function):
    inner = tmp_path / "set" / "sta"
    inner.mkdir(parents=True)
    (inner / "x.log").write_text("log\n")
    read_only(inner)
    script = tmp_path / "remove.py"
    script.write_text(REMOVE.format(function=function))
    capsh = shutil.which("capsh")
    assert capsh, "capsh (libcap2-bin) is not on PATH"
    command = shlex.join([sys.executable, str(script), str(tmp_path / "set")])
    result = subprocess.run([capsh, f"--drop={DROPPED}", "--", "-c", command], capture_output=True,
                            text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 3, result.stderr
    what = "cannot be removed" if function == "remove" else "cannot be written"
    assert result.stdout.startswith(f"{inner / 'x.log' if function == 'remove' else inner}: {what}")
    assert (inner / "x.log").is_file()


def test_a_read_only_corner_folder_stops_characterise_before_any_run(tmp_path):
    build = tmp_path / "build"
    corner = build / "lib" / "tt_0p70v_25c"
    corner.mkdir(parents=True)
    read_only(corner)
    result = without_override(["--build", build, "characterise", INV, "--corner", "tt_0p70v_25c"])
    assert result.returncode == 2, result.stderr
    assert result.stderr.splitlines() == [f"jiffy-wire: {corner}: cannot be written (Permission denied)"]
    assert list(corner.iterdir()) == []
    assert not (build / "runs").exists()
