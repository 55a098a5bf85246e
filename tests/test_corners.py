from pathlib import Path

import pytest

from jiffywire.drivers import kit as kits
from jiffywire.drivers.corners import (KIT_COMPARISON, MISSION, Corner, CornerError, corner,
                                       load_corners, role, spelled)

TABLE = Path(__file__).parent.parent / "signoff" / "corners" / "asap7.toml"
ORDER = [("tt_0p70v_m40c", "tt", 0.70, -40), ("tt_0p70v_125c", "tt", 0.70, 125),
         ("ss_0p63v_m40c", "ss", 0.63, -40), ("ss_0p63v_125c", "ss", 0.63, 125),
         ("ff_0p77v_m40c", "ff", 0.77, -40), ("ff_0p77v_125c", "ff", 0.77, 125),
         ("tt_0p70v_25c", "tt", 0.70, 25), ("ss_0p63v_100c", "ss", 0.63, 100),
         ("ff_0p77v_0c", "ff", 0.77, 0)]


def test_table_loads_in_order():
    corners = load_corners(TABLE)
    assert [(c.name, c.process, c.vdd, c.temp) for c in corners] == ORDER
    for item in corners:
        assert item.lib == (f"build/lib/{item.name}/*.lib",)


def test_default_path_is_the_table(monkeypatch):
    monkeypatch.chdir(TABLE.parent.parent.parent)
    assert len(load_corners()) == 9


def test_roles():
    kit = kits.find_kit()
    roles = {item.name: role(item, kit) for item in load_corners(TABLE)}
    assert [name for name, value in roles.items() if value == KIT_COMPARISON] == [
        "tt_0p70v_25c", "ss_0p63v_100c", "ff_0p77v_0c"]
    assert sum(value == MISSION for value in roles.values()) == 6


def test_pick_by_name():
    corners = load_corners(TABLE)
    assert corner("ss_0p63v_125c", corners) == Corner("ss_0p63v_125c", "ss", 0.63, 125, (
        "build/lib/ss_0p63v_125c/*.lib",))
    with pytest.raises(CornerError, match="unknown corner 'tt'.*tt_0p70v_m40c, tt_0p70v_125c"):
        corner("tt", corners)


def test_spelling():
    assert spelled("tt", 0.7, -40) == "tt_0p70v_m40c"
    assert spelled("ff", 0.77, 0) == "ff_0p77v_0c"
    assert spelled("ss", 0.63, 125.0) == "ss_0p63v_125c"


GOOD = """[[corner]]
name = "tt_0p70v_25c"
process = "tt"
vdd = 0.70
temp = 25
lib = ["build/lib/tt_0p70v_25c/*.lib"]

[[corner]]
name = "ss_0p63v_m40c"
process = "ss"
vdd = 0.63
temp = -40
lib = ["build/lib/ss_0p63v_m40c/*.lib"]
"""


def _table(tmp_path, old="", new=""):
    assert old in GOOD
    path = tmp_path / "corners.toml"
    path.write_text(GOOD.replace(old, new, 1))
    return path


def test_small_table(tmp_path):
    assert [c.name for c in load_corners(_table(tmp_path))] == ["tt_0p70v_25c", "ss_0p63v_m40c"]


@pytest.mark.parametrize("old, new, message", [
    ('name = "ss_0p63v_m40c"', 'name = "ss_0p63v_40c"', "does not spell its conditions"),
    ('name = "ss_0p63v_m40c"', 'name = "slow_cold"', "does not spell its conditions"),
    ("temp = -40", "temp = -45", "ss 0.63 V -45 C is ss_0p63v_m45c"),
    ('name = "ss_0p63v_m40c"\nprocess = "ss"\nvdd = 0.63\ntemp = -40',
     'name = "tt_0p70v_25c"\nprocess = "tt"\nvdd = 0.70\ntemp = 25', "corner tt_0p70v_25c is given twice"),
    ('process = "ss"', 'process = "ss"\nunlike_kit = "shifted"', "unknown key unlike_kit"),
    ('temp = -40\n', "", "missing key temp"),
    ('lib = ["build/lib/ss_0p63v_m40c/*.lib"]', 'lib = "build/lib/ss_0p63v_m40c/*.lib"', "is not a list of paths"),
    ('process = "ss"', 'process = "sf"', "process = 'sf' is not one of tt, ss, ff"),
    ("vdd = 0.63", 'vdd = "0.63"', "vdd = '0.63' is not a number"),
    ("[[corner]]\nname = \"tt", "[models]\nwaveform = 1\n[[corner]]\nname = \"tt", "unknown key models"),
    ("vdd = 0.63", "vdd = 0.63 0.7", "corners.toml"),
])
def test_bad_tables_fail(tmp_path, old, new, message):
    with pytest.raises(CornerError) as error:
        load_corners(_table(tmp_path, old, new))
    assert message in str(error.value) and "corners.toml" in str(error.value)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CornerError, match="no such corner table"):
        load_corners(tmp_path / "none.toml")
