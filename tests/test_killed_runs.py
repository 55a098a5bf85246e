import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from jiffywire import folders, processes
from jiffywire.spice import runner
from jiffywire.spice.decks import Deck

ROOT = Path(__file__).parents[1]
POLLS = 600
POLL_S = 0.05

# about 10 s of ngspice at a 1 fs step, long enough to be killed in flight
SLOW_DECK = """slow rc {ohms}
vstep in 0 pwl(0 0 1f 1)
r1 in t_n1 {ohms}
c1 t_n1 0 1p
.control
set numdgt=15
tran 1f 4n 0 1f
meas tran d_t_n1 trig v(in) val=0.5 rise=1 targ v(t_n1) val=0.5 rise=1
print d_t_n1
.endc
.end
"""

QUICK_DECK = SLOW_DECK.replace("tran 1f 4n 0 1f", "tran 1p 5n 0 5p")

DECKS_RUN = """
import sys
from jiffywire.spice import runner
from jiffywire.spice.decks import Deck
text = open(sys.argv[2]).read()
decks = [Deck(f"slow{k}", text.format(ohms=1000 + k), "step", ("n1",)) for k in range(4)]
runner.run_decks(decks, sys.argv[1])
"""

# the command line with its run handler swapped for a long ngspice pool or
# a long OpenSTA run, so that a signal lands while a child runs
COMMAND_RUN = """
import sys
from jiffywire import cli, processes
from jiffywire.spice import runner
from jiffywire.spice.decks import Deck
from jiffywire.sta.reading import sta_path

build, deck_file, child = sys.argv[1:4]

def ngspice(args):
    text = open(deck_file).read()
    runner.run_decks([Deck(f"slow{k}", text.format(ohms=1000 + k), "step", ("n1",))
                      for k in range(4)], build)
    return 0

def opensta(args):
    processes.run([sta_path(), "-no_init", "-no_splash", "-exit", sys.argv[4]])
    return 0

cli.run = ngspice if child == "ngspice" else opensta
sys.exit(cli.main(["--build", build, "run"]))
"""


def descendants(pid):
    """Process ids below `pid`, from /proc."""
    parents = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        parents[int(entry.name)] = int(stat.rpartition(")")[2].split()[1])
    found, frontier = set(), {pid}
    while frontier:
        frontier = {child for child, parent in parents.items() if parent in frontier} - found
        found |= frontier
    return found


def command_name(pid):
    try:
        return Path(f"/proc/{pid}/comm").read_text().strip()
    except OSError:
        return None


def wait_for_children(process, name, count):
    for _ in range(POLLS):
        if process.poll() is not None:
            pytest.fail(f"the run ended before {count} {name} children were seen: "
                        + process.stderr.read())
        children = [pid for pid in descendants(process.pid) if command_name(pid) == name]
        if len(children) >= count:
            return descendants(process.pid)
        time.sleep(POLL_S)
    pytest.fail(f"fewer than {count} {name} children after {POLLS} polls")


def wait_until_gone(pids):
    for _ in range(POLLS):
        live = [pid for pid in pids if processes.alive(pid)]
        if not live:
            return []
        time.sleep(POLL_S)
    return [(pid, command_name(pid)) for pid in live]


def start(script, *args, tmp_path):
    path = tmp_path / "script.py"
    path.write_text(script)
    deck = tmp_path / "slow.sp"
    deck.write_text(SLOW_DECK)
    env = dict(os.environ, JIFFY_JOBS="2", PYTHONPATH=str(ROOT))
    return subprocess.Popen([sys.executable, str(path), str(tmp_path / "build"), str(deck), *args],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=env,
                            start_new_session=True)


def pool_folders(build):
    return sorted((build / "runs").glob("pool*"))


def test_sigkill_during_decks_leaves_no_live_child_and_the_next_run_removes_its_pool(tmp_path):
    process = start(DECKS_RUN, tmp_path=tmp_path)
    children = wait_for_children(process, "ngspice", 2)
    process.kill()
    process.wait()

    assert wait_until_gone(children) == []
    build = tmp_path / "build"
    left = pool_folders(build)
    assert len(left) == 1 and left[0].name.startswith(f"pool{process.pid}-")

    deck = Deck("quick", QUICK_DECK.format(ohms=1000), "step", ("n1",))
    (values,), fresh = runner.run_decks([deck], build)
    assert fresh == 1
    assert values["delay"]["n1"] == pytest.approx(0.693147e-9, rel=1e-4, abs=0)
    assert pool_folders(build) == []


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM])
def test_signal_during_ngspice_ends_in_one_line_and_cleans_up(tmp_path, number):
    process = start(COMMAND_RUN, "ngspice", tmp_path=tmp_path)
    children = wait_for_children(process, "ngspice", 2)
    process.send_signal(number)
    _, err = process.communicate(timeout=POLLS * POLL_S)

    assert process.returncode == 128 + number
    assert err.splitlines() == [f"jiffy-wire: stopped by {signal.Signals(number).name}"]
    assert wait_until_gone(children) == []
    assert pool_folders(tmp_path / "build") == []
    assert not list((tmp_path / "build").glob("cache/*.json"))


def test_sigint_during_opensta_ends_in_one_line(tmp_path):
    script = tmp_path / "wait.tcl"
    script.write_text("after 60000\n")
    process = start(COMMAND_RUN, "opensta", str(script), tmp_path=tmp_path)
    children = wait_for_children(process, "sta", 1)
    process.send_signal(signal.SIGINT)
    _, err = process.communicate(timeout=POLLS * POLL_S)

    assert process.returncode == 130
    assert err.splitlines() == ["jiffy-wire: stopped by SIGINT"]
    assert wait_until_gone(children) == []


def test_a_child_dies_with_the_process_that_started_it(tmp_path):
    script = tmp_path / "parent.py"
    script.write_text("import sys\nfrom jiffywire import processes\n"
                      "processes.run(['sleep', '600'])\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    parent = subprocess.Popen([sys.executable, str(script)], env=env, start_new_session=True)
    children = wait_for_children_named(parent, "sleep")
    parent.kill()
    parent.wait()
    assert wait_until_gone(children) == []


def wait_for_children_named(process, name):
    for _ in range(POLLS):
        found = [pid for pid in descendants(process.pid) if command_name(pid) == name]
        if found:
            return found
        time.sleep(POLL_S)
    pytest.fail(f"no {name} child after {POLLS} polls")


def test_a_stopped_group_kills_its_children_and_starts_no_more():
    import threading

    group = processes.Group()
    results = []
    thread = threading.Thread(target=lambda: results.append(group.run(["sleep", "600"])))
    thread.start()
    for _ in range(POLLS):
        if group._live:
            break
        time.sleep(POLL_S)
    group.stop()
    thread.join(timeout=POLLS * POLL_S)
    assert not thread.is_alive()
    assert results[0].returncode == -signal.SIGKILL
    with pytest.raises(processes.ProcessError, match="sleep not started: the run is stopping"):
        group.run(["sleep", "1"])


def test_a_missing_setpriv_stops_the_run(monkeypatch):
    monkeypatch.setattr(processes.shutil, "which", lambda name: None)
    with pytest.raises(processes.ProcessError, match="setpriv .* is not on PATH"):
        processes.Group().run(["true"])


def test_alive_tells_a_zombie_from_a_live_process():
    child = subprocess.Popen(["true"])
    for _ in range(POLLS):
        state = Path(f"/proc/{child.pid}/stat").read_text().rpartition(")")[2].split()[0]
        if state == "Z":
            break
        time.sleep(POLL_S)
    assert not processes.alive(child.pid)
    assert processes.alive(os.getpid())
    child.wait()
    assert not processes.alive(child.pid)


def finished_pid():
    child = subprocess.Popen(["true"])
    child.wait()
    return child.pid


def test_remove_stale_takes_only_folders_of_ended_processes(tmp_path):
    gone = finished_pid()
    names = [f"pool{os.getpid()}-live", f"pool{gone}-dead", "poolabc-x", f"pool{gone}", "other"]
    for name in names:
        (tmp_path / name).mkdir()
        (tmp_path / name / "worker1").mkdir()
        (tmp_path / name / "worker1" / "deck.log").write_text("log\n")

    removed = folders.remove_stale(tmp_path, runner.POOL_NAME,
                                   lambda name: f"pool{os.getpid()}-stale-{name}")
    assert removed == [f"pool{gone}-dead"]
    assert sorted(entry.name for entry in tmp_path.iterdir()) == sorted(
        name for name in names if name != f"pool{gone}-dead")


def test_remove_stale_on_a_missing_folder_removes_nothing(tmp_path):
    assert folders.remove_stale(tmp_path / "absent", runner.POOL_NAME, str) == []
