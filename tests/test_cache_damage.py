import hashlib
import json
import math
import re
import threading

import pytest

from jiffywire.spice import runner
from jiffywire.spice.runner import Cache, SpiceError
from tests.test_runner import rc_deck

KEY = "a" * 64
OTHER_KEY = "b" * 64
VALUES = {"delay": {"n1": 6.931471805599453e-10, "n2": 1.2345678901234567e-11}}


@pytest.fixture(autouse=True)
def two_jobs(monkeypatch):
    monkeypatch.setenv("JIFFY_JOBS", "2")


def _digest(values):
    return hashlib.sha256(json.dumps(values, sort_keys=True, separators=(",", ":")).encode()).hexdigest()


def _entry_path(build):
    paths = list((build / "cache").glob("*.json"))
    assert len(paths) == 1
    return paths[0]


def _damage_line(capsys, path):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"jiffy-wire: cache entry {path} is damaged (")
    assert lines[0].endswith("); its deck runs again")
    return lines[0]


# checksum text

def test_canonical_text_gives_back_every_digit_of_a_float():
    values = {"delay": {"n2": 0.1 + 0.2, "n1": 1 / 3}, "m1": {"n1": -6.931471805599453e-10}}
    text = runner.canonical_text(values)
    assert text == '{"delay":{"n1":0.3333333333333333,"n2":0.30000000000000004},' \
                   '"m1":{"n1":-6.931471805599453e-10}}'
    written = json.dumps({"values": values}, indent=1, sort_keys=True)
    assert runner.canonical_text(json.loads(written)["values"]) == text


def test_checksum_tells_apart_floats_one_step_apart():
    nearby = {"delay": {"n1": math.nextafter(VALUES["delay"]["n1"], 1.0), "n2": VALUES["delay"]["n2"]}}
    assert runner.values_digest(nearby) != runner.values_digest(VALUES)


# whole entries and plain misses

def test_good_entry_is_read_with_no_line(tmp_path, capsys):
    cache = Cache(tmp_path)
    cache.put(KEY, VALUES)
    entry = json.loads((tmp_path / f"{KEY}.json").read_text())
    assert entry == {"key": KEY, "sha256": _digest(VALUES), "values": VALUES}
    assert cache.get(KEY) == VALUES
    assert capsys.readouterr().err == ""


def test_missing_entry_is_a_plain_miss(tmp_path, capsys):
    assert Cache(tmp_path).get(KEY) is None
    assert capsys.readouterr().err == ""


def test_good_entry_runs_no_deck(tmp_path, capsys):
    values, fresh = runner.run_decks([rc_deck()], tmp_path)
    assert fresh == 1
    again, fresh = runner.run_decks([rc_deck()], tmp_path)
    assert fresh == 0
    assert again == values
    assert capsys.readouterr().err == ""


def test_entry_that_cannot_be_read_fails(tmp_path):
    (tmp_path / f"{KEY}.json").mkdir()
    with pytest.raises(SpiceError, match=rf"^{re.escape(str(tmp_path / KEY))}\.json: cannot read: "):
        Cache(tmp_path).get(KEY)


# damaged entries after a real run

def _truncate(path):
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


def _garble(path):
    path.write_bytes(bytes(range(7, 127)) * 3)


def _shift_value(path):
    entry = json.loads(path.read_text())
    entry.get("values", entry)["delay"]["n1"] *= 1.00045
    path.write_text(json.dumps(entry, indent=1, sort_keys=True))


@pytest.mark.parametrize("damage, reason", [
    (_truncate, "invalid JSON at line"),
    (_garble, "invalid JSON at line 1 column 1"),
    (_shift_value, "checksum does not match its values"),
], ids=["truncated", "garbage", "value_shifted"])
def test_damaged_entry_runs_its_deck_again(tmp_path, capsys, damage, reason):
    clean, fresh = runner.run_decks([rc_deck()], tmp_path)
    assert fresh == 1
    path = _entry_path(tmp_path)
    whole = path.read_text()
    damage(path)
    assert path.read_text() != whole
    capsys.readouterr()

    values, fresh = runner.run_decks([rc_deck()], tmp_path)
    assert fresh == 1
    assert values == clean
    assert reason in _damage_line(capsys, path)

    assert path.read_text() == whole
    assert Cache(path.parent).get(path.stem) == clean[0]
    assert capsys.readouterr().err == ""


# damaged entries read directly

def _entry_text(key=KEY, values=VALUES, **fields):
    entry = {"key": key, "sha256": _digest(values), "values": values, **fields}
    return json.dumps(entry, indent=1, sort_keys=True)


@pytest.mark.parametrize("text, reason", [
    (lambda: "{}", "fields 'key', 'sha256', 'values' missing"),
    (lambda: json.dumps(VALUES), "fields 'key', 'sha256', 'values' missing, field 'delay' not expected"),
    (lambda: _entry_text(key=OTHER_KEY), "its key is not the file's own"),
    (lambda: _entry_text(note="kept"), "field 'note' not expected"),
    (lambda: '{"key": "%s", "values": {}}' % KEY, "field 'sha256' missing"),
    (lambda: json.dumps([VALUES]), "not a JSON object"),
    (lambda: "", "invalid JSON at line 1 column 1: Expecting value"),
    (lambda: _entry_text().replace('"n2": ', '"n1": 1e-12,\n   "n2": '),
     "key 'n1' given twice at line 7 column 4"),
    (lambda: "[" * 100000, "nested too deeply to read"),
], ids=["empty_object", "old_format", "other_key", "extra_field", "no_checksum", "list", "empty_file",
        "repeated_key", "deep_nesting"])
def test_damaged_entry_is_a_miss_with_one_line(tmp_path, capsys, text, reason):
    path = tmp_path / f"{KEY}.json"
    path.write_text(text())
    cache = Cache(tmp_path)
    assert cache.get(KEY) is None
    assert _damage_line(capsys, path) == \
        f"jiffy-wire: cache entry {path} is damaged ({reason}); its deck runs again"

    cache.put(KEY, VALUES)
    assert cache.get(KEY) == VALUES
    assert capsys.readouterr().err == ""


def test_entry_copied_under_another_name_is_damaged(tmp_path, capsys):
    cache = Cache(tmp_path)
    cache.put(KEY, VALUES)
    copy = tmp_path / f"{OTHER_KEY}.json"
    copy.write_bytes((tmp_path / f"{KEY}.json").read_bytes())
    assert cache.get(OTHER_KEY) is None
    assert "(its key is not the file's own)" in _damage_line(capsys, copy)
    assert cache.get(KEY) == VALUES
    assert capsys.readouterr().err == ""


def test_entry_that_is_not_utf8_is_damaged(tmp_path, capsys):
    path = tmp_path / f"{KEY}.json"
    path.write_bytes(_entry_text().encode().replace(b'"n1"', b'"n\xff1"'))
    assert Cache(tmp_path).get(KEY) is None
    assert "(not UTF-8 text at line 6)" in _damage_line(capsys, path)


# writes

def test_threads_writing_one_key_leave_a_whole_entry(tmp_path, capsys):
    cache = Cache(tmp_path)
    failures = []

    def write(thread):
        try:
            for count in range(40):
                cache.put(KEY, {"delay": {"n1": thread + count / 100}})
        except OSError as failure:
            failures.append(failure)

    threads = [threading.Thread(target=write, args=(thread,)) for thread in range(8)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    assert failures == []
    assert [path.name for path in tmp_path.iterdir()] == [f"{KEY}.json"]
    assert cache.get(KEY)["delay"]["n1"] in {thread + 0.39 for thread in range(8)}
    assert capsys.readouterr().err == ""
