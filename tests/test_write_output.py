import os
import subprocess
from pathlib import Path

import pytest

from jiffywire import nets
from jiffywire.cli import main
from jiffywire.spice.runner import SpiceError

CASES = Path(__file__).parent / "cases"
INV = "INVx1_ASAP7_75t_R"
WRITE = ["write", str(CASES / "branch.json"), "--technology", "45", "--driver", INV,
         "--load", INV]
NAMES = ["branch_45nm.v", "branch_45nm.detailed.spef", "branch_45nm.detailed_rc.spef",
         "branch_45nm.reduced.spef", "branch_45nm_pi.sp", "branch_45nm.tt_0p70v_25c.pi.tcl",
         "branch_45nm.summary.txt"]
# written once the read is chosen, after every other check
READY = ["jiffywire_asap7_tt_0p70v_25c.lib", "branch_45nm.tt_0p70v_25c.sta.tcl"]


def sets(build):
    """The folders under the module's driver, one per corner and state."""
    return sorted(path.name for path in (build / "nets" / "branch_45nm" / INV).iterdir())


def corner_folder(build, state=""):
    return build / "nets" / "branch_45nm" / INV / f"tt_0p70v_25c{state}"


def stop_after_the_verilog(monkeypatch):
    def stop(*args, **kwargs):
        raise KeyboardInterrupt
    monkeypatch.setattr(nets, "detailed_spef", stop)


def test_run_stopped_after_the_first_file_leaves_nothing_under_the_module(
        liberty_build, monkeypatch):
    stop_after_the_verilog(monkeypatch)
    assert main(["--build", str(liberty_build)] + WRITE) == 130
    assert sets(liberty_build) == ["tt_0p70v_25c.failed"]
    failed = corner_folder(liberty_build, ".failed")
    assert sorted(path.name for path in failed.iterdir()) == ["FAILED.txt", "branch_45nm.v"]
    assert "stopped before every check had run: KeyboardInterrupt" in (
        failed / "FAILED.txt").read_text()


def test_failed_run_takes_away_an_earlier_good_output(liberty_build, monkeypatch, capsys):
    assert main(["--build", str(liberty_build)] + WRITE) == 0
    good = corner_folder(liberty_build)
    assert sets(liberty_build) == ["tt_0p70v_25c"]
    assert sorted(path.name for path in good.iterdir()) == sorted(NAMES + READY + ["sta"])
    capsys.readouterr()

    # the played-back SPEF moved by 1% fails the real check of every sink
    played = nets.run_decks

    def shifted(decks, build):
        values, fresh = played(decks, build)
        return [{key: value * 1.01 for key, value in found.items()}
                if deck.name.startswith("playback_spef_") else found
                for deck, found in zip(decks, values)], fresh
    monkeypatch.setattr(nets, "run_decks", shifted)
    assert main(["--build", str(liberty_build)] + WRITE) == 1
    out = capsys.readouterr().out
    assert sets(liberty_build) == ["tt_0p70v_25c.failed"]
    failed = corner_folder(liberty_build, ".failed")
    reasons = (failed / "FAILED.txt").read_text().splitlines()
    assert reasons[0] == "these files failed their checks and are not a model to use:"
    assert len(reasons) == 3 and all("sinks past 0.1% or 0.01 ps" in line for line in reasons[1:])
    assert (failed / "branch_45nm.summary.txt").read_text() == out
    assert out.startswith(f"jiffy-wire write: tree branch at 45 nm, driver {INV}, loads {INV}, "
                          f"corner tt_0p70v_25c, into {failed}\n")

    # a good run again takes the failed files away
    monkeypatch.setattr(nets, "run_decks", played)
    assert main(["--build", str(liberty_build)] + WRITE) == 0
    assert sets(liberty_build) == ["tt_0p70v_25c"]


def test_stopped_run_takes_away_an_earlier_good_output(liberty_build, monkeypatch):
    assert main(["--build", str(liberty_build)] + WRITE) == 0
    stop_after_the_verilog(monkeypatch)
    assert main(["--build", str(liberty_build)] + WRITE) == 130
    assert sets(liberty_build) == ["tt_0p70v_25c.failed"]


def test_staging_folder_of_a_killed_run_is_cleared(liberty_build):
    # a staging folder names the process that made it, and only one whose
    # process no longer exists is cleared
    ended = subprocess.Popen(["true"])
    ended.wait()
    staging = corner_folder(liberty_build, f".partial.{ended.pid}.abc123")
    live = corner_folder(liberty_build, f".partial.{os.getpid()}.def456")
    for folder in (staging, live):
        folder.mkdir(parents=True)
        (folder / "branch_45nm.v").write_text("// cut\n")
    assert main(["--build", str(liberty_build)] + WRITE) == 0
    assert sets(liberty_build) == ["tt_0p70v_25c", live.name]


def test_headers_name_the_tree_file_and_not_its_path(liberty_build):
    assert main(["--build", str(liberty_build)] + WRITE) == 0
    folder = corner_folder(liberty_build)
    command = (f"jiffy-wire write branch.json --technology 45 --driver {INV} --load {INV} "
               "--corner tt_0p70v_25c --slew 30")
    spef = (folder / "branch_45nm.detailed_rc.spef").read_text().splitlines()
    assert spef[0] == '*SPEF "IEEE 1481-1998"'
    assert f'*PROGRAM "{command}"' in spef
    for name in ("branch_45nm.v", "branch_45nm_pi.sp", "branch_45nm.tt_0p70v_25c.pi.tcl",
                 "branch_45nm.tt_0p70v_25c.sta.tcl"):
        first = (folder / name).read_text().splitlines()[0]
        assert f"generated by {command} at commit " in first, name
    assert str(CASES) not in "".join(path.read_text() for path in folder.iterdir()
                                     if path.is_file())


def test_time_out_of_the_playback_leaves_the_files_under_the_failed_name(
        liberty_build, monkeypatch, capsys):
    def time_out(decks, build):
        raise SpiceError("deck playback_tree_branch_45nm_rlc_64: no result after 600 s")
    monkeypatch.setattr(nets, "run_decks", time_out)
    assert main(["--build", str(liberty_build)] + WRITE) == 1
    assert capsys.readouterr().err.splitlines() == [
        "jiffy-wire: deck playback_tree_branch_45nm_rlc_64: no result after 600 s"]
    assert sets(liberty_build) == ["tt_0p70v_25c.failed"]
    failed = corner_folder(liberty_build, ".failed")
    assert (failed / "FAILED.txt").read_text().splitlines()[1] == (
        "  stopped before every check had run: SpiceError: deck "
        "playback_tree_branch_45nm_rlc_64: no result after 600 s")
    assert sorted(path.name for path in failed.iterdir()) == sorted(
        ["FAILED.txt"] + [name for name in NAMES if name != "branch_45nm.summary.txt"])
