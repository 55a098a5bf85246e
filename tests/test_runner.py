import shutil
from pathlib import Path

import pytest

from jiffywire.spice import measure, runner
from jiffywire.spice.decks import Deck

OSDI = Path("/opt/pdk/asap7/models/osdi/bsimcmg.osdi")

RC_DECK = """rc step probe
{include}
vstep in 0 pwl(0 0 1f 1)
r1 in t_n1 1k
c1 t_n1 0 1p
.control
set numdgt=15
tran 1p 5n 0 5p
meas tran d_t_n1 trig v(in) val=0.5 rise=1 targ v(t_n1) val=0.5 rise=1
print d_t_n1
.endc
.end
"""


def rc_deck(include="", name="rc"):
    return Deck(name, RC_DECK.format(include=include), "step", ("n1",))


def test_rc_delay_is_ln2_rc(tmp_path):
    values = runner.run_in_folder(rc_deck(), tmp_path / "run")
    assert values["delay"]["n1"] == pytest.approx(0.693147e-9, rel=1e-4, abs=0)
    assert (tmp_path / "run" / ".spiceinit").read_text() == runner.SPICEINIT


def test_failed_run_names_the_deck_and_is_not_cached(tmp_path):
    broken = Deck("broken", RC_DECK.format(include="").replace("val=0.5 rise=1 targ", "val=0.5 rise=9 targ"),
                  "step", ("n1",))
    with pytest.raises(runner.SpiceError, match="deck broken: ngspice reported"):
        runner.run_decks([broken], tmp_path)
    assert not list((tmp_path / "cache").glob("*.json"))


def test_missing_include_fails(tmp_path):
    deck = rc_deck(include=f".include {tmp_path / 'absent.inc'}")
    with pytest.raises(runner.SpiceError, match="deck rc: included file .* does not exist"):
        runner.cache_key(deck)


def _fresh(decks, build):
    _, fresh = runner.run_decks(decks, build)
    return fresh


def test_every_input_of_the_key_forces_a_fresh_run(tmp_path, monkeypatch):
    build = tmp_path / "build"
    include = tmp_path / "models.inc"
    include.write_text("* models\n")
    osdi = tmp_path / "model.osdi"
    shutil.copy(OSDI, osdi)
    spinit = tmp_path / "spinit"
    shutil.copy(runner.system_spinit(), spinit)
    monkeypatch.setattr(runner, "system_spinit", lambda: spinit)
    monkeypatch.setattr(runner, "SPICEINIT", f"set num_threads=1\nosdi {osdi}\n")
    monkeypatch.setenv("JIFFY_JOBS", "1")
    deck = rc_deck(include=f".include {include}")

    assert _fresh([deck], build) == 1
    assert _fresh([deck], build) == 0

    changes = {
        "deck text": lambda: rc_deck(include=f".include {include}\n* another line"),
        "included file": lambda: include.write_text("* models, edited\n"),
        "OSDI file": lambda: osdi.write_bytes(osdi.read_bytes() + b"\0"),
        "system spinit": lambda: spinit.write_text(spinit.read_text() + "\n* edited\n"),
        "run folder init": lambda: monkeypatch.setattr(
            runner, "SPICEINIT", runner.SPICEINIT + "set filetype=ascii\n"),
        "ngspice version": lambda: monkeypatch.setattr(
            runner, "ngspice_version", lambda: "ngspice-99 : another build"),
        "parser version": lambda: monkeypatch.setattr(measure, "PARSER_VERSION", 999),
        "parser source": lambda: monkeypatch.setattr(
            runner, "parser_source", lambda: "AC_TARGET = 1e-6\n"),
    }
    for what, change in changes.items():
        changed = change()
        decks = [changed] if isinstance(changed, Deck) else [deck]
        assert _fresh(decks, build) == 1, what
        assert _fresh(decks, build) == 0, what


def test_key_covers_init_file_texts():
    deck = rc_deck()
    plain = runner.cache_key(deck)
    assert runner.cache_key(deck, spiceinit=runner.SPICEINIT + "* more\n") != plain
    assert runner.cache_key(deck, version="ngspice-0") != plain


def test_worker_count_follows_jobs(monkeypatch):
    monkeypatch.setenv("JIFFY_JOBS", "3")
    assert runner.worker_count(10) == 3
    assert runner.worker_count(2) == 2


def test_ac_moments_of_one_rlc_node_match_the_closed_form(tmp_path):
    # m1 = -RC = -1e-12 s, m2 = (RC)^2 - LC = 1e-24 - 5e-25 = 5e-25 s^2
    sweeps = "\n".join(f"ac lin 1 {1e8 * 2 ** k!r} {1e8 * 2 ** k!r}\nprint frequency vr(t_n1) vi(t_n1)"
                       for k in range(12))
    text = (f"rlc moment probe\nvac in 0 dc 0 ac 1\nr1 in m 1k\nl1 m t_n1 5e-10\nc1 t_n1 0 1f\n"
            f".control\nset numdgt=15\n{sweeps}\n.endc\n.end\n")
    values = runner.run_in_folder(Deck("rlc", text, "moments", ("n1",)), tmp_path)
    assert values["m1"]["n1"] == pytest.approx(-1e-12, rel=1e-6, abs=0)
    assert values["m2"]["n1"] == pytest.approx(5e-25, rel=1e-4, abs=0)


CONCURRENT = """
import json, sys
from jiffywire.spice import runner
from jiffywire.spice.decks import Deck
text = open(sys.argv[2]).read()
decks = [Deck("rc", text.replace("r1 in t_n1 1k", f"r1 in t_n1 {ohms}"), "step", ("n1",))
         for ohms in json.loads(sys.argv[3])]
values, fresh = runner.run_decks(decks, sys.argv[1])
print(json.dumps([value["delay"]["n1"] for value in values]))
"""


def test_two_processes_share_one_build_folder(tmp_path):
    # each process runs decks of the same name; the resistances differ, so
    # a deck run in another process's folder gives a wrong delay
    import json
    import subprocess
    import sys

    deck_text = tmp_path / "rc.sp"
    deck_text.write_text(RC_DECK.format(include=""))
    script = tmp_path / "run.py"
    script.write_text(CONCURRENT)
    build = tmp_path / "build"
    plans = [[1000 + 10 * k for k in range(12)], [2000 + 10 * k for k in range(12)]]
    env = dict(__import__("os").environ, JIFFY_JOBS="2", PYTHONPATH=str(Path(__file__).parents[1]))
    processes = [subprocess.Popen([sys.executable, str(script), str(build), str(deck_text), json.dumps(plan)],
                                  stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=env)
                 for plan in plans]
    for process, plan in zip(processes, plans):
        out, err = process.communicate(timeout=300)
        assert process.returncode == 0, err
        delays = json.loads(out)
        assert len(delays) == len(plan)
        for ohms, delay in zip(plan, delays):
            assert delay == pytest.approx(0.693147 * ohms * 1e-12, rel=1e-4, abs=0)

    # every pool took a folder of its own and removed it after success
    assert list((build / "runs").iterdir()) == []


def test_failed_pool_keeps_its_run_folder(tmp_path):
    broken = Deck("broken", RC_DECK.format(include="").replace("val=0.5 rise=1 targ", "val=0.5 rise=9 targ"),
                  "step", ("n1",))
    with pytest.raises(runner.SpiceError):
        runner.run_decks([broken], tmp_path)
    logs = list((tmp_path / "runs").glob("pool*/worker*/broken.log"))
    assert len(logs) == 1
