import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from jiffywire import folders
from jiffywire.drivers import kit as kits
from jiffywire.drivers import library

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
INV = "INVx1_ASAP7_75t_R"
BUF = "BUFx8_ASAP7_75t_R"
WRITE = ["write", str(CASES / "branch.json"), "--technology", "45", "--driver", INV,
         "--load", INV]
POLLS = 1200
POLL_S = 0.05


def start(build, args, log):
    env = dict(os.environ, JIFFY_JOBS="2", PYTHONPATH=str(ROOT))
    return subprocess.Popen([sys.executable, "-m", "jiffywire", "--build", str(build), *args],
                            stdout=subprocess.DEVNULL, stderr=open(log, "w"), env=env, cwd=ROOT,
                            start_new_session=True)


def wait_for_line(paths, text):
    for _ in range(POLLS):
        if all(text in Path(path).read_text() for path in paths):
            return
        time.sleep(POLL_S)
    pytest.fail(f"'{text}' not in every one of {', '.join(map(str, paths))} after {POLLS} polls")


def finish(process):
    try:
        return process.wait(timeout=600)
    finally:
        if process.poll() is None:
            process.kill()


def sets(build, module="branch_45nm"):
    return sorted(path.name for path in (build / "nets" / module / INV).iterdir())


def test_two_writes_of_one_module_started_together_both_end_well(liberty_build, tmp_path):
    logs = [tmp_path / f"write{k}.log" for k in range(2)]
    runs = [start(liberty_build, WRITE, log) for log in logs]
    assert [finish(run) for run in runs] == [0, 0], [log.read_text() for log in logs]
    assert sets(liberty_build) == ["tt_0p70v_25c"]


def test_a_write_waits_for_the_module_and_says_so(liberty_build, tmp_path):
    logs = [tmp_path / f"write{k}.log" for k in range(2)]
    lock = folders.lock_path(liberty_build, "nets", "branch_45nm")
    with folders.lock(lock, "test's hold"):
        runs = [start(liberty_build, WRITE, log) for log in logs]
        wait_for_line(logs, "jiffy-wire: waiting for another run's write of branch_45nm to end")
    assert [finish(run) for run in runs] == [0, 0], [log.read_text() for log in logs]
    assert sets(liberty_build) == ["tt_0p70v_25c"]
    good = liberty_build / "nets" / "branch_45nm" / INV / "tt_0p70v_25c"
    assert (good / "branch_45nm.tt_0p70v_25c.sta.tcl").is_file()


def test_two_characterise_runs_of_different_cells_at_one_corner_keep_both(tmp_path):
    build = tmp_path / "build"
    corner = "ff_0p77v_0c"
    logs = [tmp_path / f"characterise{k}.log" for k in range(2)]
    lock = folders.lock_path(build, "lib", corner)

    # the half-written library of a run killed while writing it
    ended = subprocess.Popen(["true"])
    ended.wait()
    name = f"{library.LIBRARY_PREFIX}_{corner}.lib"
    (build / "lib" / corner).mkdir(parents=True)
    (build / "lib" / corner / f"{name}.{ended.pid}.1.partial").write_text("library (cut")

    # both wait on the corner's lock, so that each would read the library
    # at the same moment without it
    with folders.lock(lock, "test's hold"):
        runs = [start(build, ["characterise", cell, "--corner", corner], log)
                for cell, log in zip((INV, BUF), logs)]
        wait_for_line(logs, f"jiffy-wire: waiting for another run's library of {corner} to end")
    assert [finish(run) for run in runs] == [0, 0], [log.read_text() for log in logs]

    path = build / "lib" / corner / f"{library.LIBRARY_PREFIX}_{corner}.lib"
    assert sorted(kits.liberty_cells(path)) == sorted([BUF, INV])
    assert [entry.name for entry in path.parent.iterdir()] == [path.name]


def test_a_lock_held_elsewhere_is_waited_for_with_one_line(tmp_path, capsys):
    path = tmp_path / "locks" / "nets.branch.lock"
    order = []
    with folders.lock(path, "write of branch"):
        def second():
            with folders.lock(path, "write of branch"):
                order.append("second")
        thread = threading.Thread(target=second)
        thread.start()
        for _ in range(POLLS):
            if "waiting" in capsys.readouterr().err:
                break
            time.sleep(POLL_S)
        else:
            pytest.fail("no waiting line")
        order.append("first")
    thread.join(timeout=POLLS * POLL_S)
    assert order == ["first", "second"]


def test_a_free_lock_is_taken_without_a_line(tmp_path, capsys):
    with folders.lock(tmp_path / "locks" / "lib.tt.lock", "library of tt"):
        pass
    assert capsys.readouterr().err == ""


def test_locks_are_taken_in_path_order_and_once_each(tmp_path, monkeypatch):
    taken = []
    real = folders.lock

    def record(path, what):
        taken.append(Path(path).name)
        return real(path, what)
    monkeypatch.setattr(folders, "lock", record)
    paths = [(tmp_path / name, name) for name in ("b.lock", "a.lock", "c.lock", "a.lock")]
    with folders.locks(paths):
        pass
    assert taken == ["a.lock", "b.lock", "c.lock"]


def test_a_lock_in_a_folder_that_is_a_file_fails(tmp_path):
    (tmp_path / "locks").write_text("")
    with pytest.raises(folders.FolderError, match="locks: is not a folder"):
        with folders.lock(tmp_path / "locks" / "x.lock", "x"):
            pass
