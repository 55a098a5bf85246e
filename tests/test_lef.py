import pytest

from jiffywire.drivers import kit as kits
from jiffywire.drivers.lef import LefError, cell_size, pin_directions

# SIZE lines read by hand from the kit's LEF files
# (asap7sc7p5t_28_R_1x_220121a.lef and asap7sc7p5t_28_SL_1x_220121a.lef):
#   INVx1_ASAP7_75t_R     SIZE 0.162 BY 0.27 ;
#   BUFx8_ASAP7_75t_R     SIZE 0.648 BY 0.27 ;
#   NAND2x2_ASAP7_75t_SL  SIZE 0.54 BY 0.27 ;
SIZES = {
    "INVx1_ASAP7_75t_R": ("R", 0.162, 0.27),
    "BUFx8_ASAP7_75t_R": ("R", 0.648, 0.27),
    "NAND2x2_ASAP7_75t_SL": ("SL", 0.54, 0.27),
}


@pytest.fixture(scope="module")
def kit():
    return kits.find_kit()


@pytest.mark.parametrize("cell", list(SIZES))
def test_kit_sizes(kit, cell):
    flavour, width, height = SIZES[cell]
    found = cell_size(kit.lef(flavour), cell)
    assert found == (width, height)
    assert abs(found[0] * found[1] - width * height) < 1e-9


def test_areas(kit):
    # 0.162 * 0.27, 0.648 * 0.27, 0.54 * 0.27 by hand
    for cell, area in [("INVx1_ASAP7_75t_R", 0.04374), ("BUFx8_ASAP7_75t_R", 0.17496),
                       ("NAND2x2_ASAP7_75t_SL", 0.1458)]:
        width, height = cell_size(kit.lef(SIZES[cell][0]), cell)
        assert abs(width * height - area) < 1e-9


def test_pin_directions(kit):
    assert pin_directions(kit.lef("SL"), "NAND2x2_ASAP7_75t_SL") == {
        "A": "INPUT", "B": "INPUT", "VDD": "INOUT", "VSS": "INOUT", "Y": "OUTPUT"}
    assert pin_directions(kit.lef("R"), "INVx1_ASAP7_75t_R") == {
        "A": "INPUT", "VDD": "INOUT", "VSS": "INOUT", "Y": "OUTPUT"}


def test_flavour_is_in_the_name(kit):
    with pytest.raises(LefError, match="no MACRO INVx1_ASAP7_75t_R"):
        cell_size(kit.lef("SL"), "INVx1_ASAP7_75t_R")


SMALL = """VERSION 5.8 ;
MACRO INVx1_SMALL
  CLASS CORE ;
  SIZE 0.162 BY 0.27 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END INVx1_SMALL

MACRO INVx11_SMALL
  CLASS CORE ;
  SIZE 1.0 BY 0.27 ;
END INVx11_SMALL

END LIBRARY
"""


def _lef(tmp_path, old="", new=""):
    path = tmp_path / "small.lef"
    assert old in SMALL
    path.write_text(SMALL.replace(old, new, 1))
    return path


def test_small_lef(tmp_path):
    path = _lef(tmp_path)
    assert cell_size(path, "INVx1_SMALL") == (0.162, 0.27)
    assert cell_size(path, "INVx11_SMALL") == (1.0, 0.27)
    assert pin_directions(path, "INVx1_SMALL") == {"A": "INPUT", "Y": "OUTPUT"}


@pytest.mark.parametrize("old, new, cell, message", [
    ("", "", "INVx2_SMALL", "no MACRO INVx2_SMALL"),
    ("  SIZE 0.162 BY 0.27 ;\n", "", "INVx1_SMALL", "MACRO INVx1_SMALL has no SIZE"),
    ("SIZE 0.162 BY 0.27 ;", "SIZE 0.162 0.27 ;", "INVx1_SMALL", "is not 'SIZE w BY h ;'"),
    ("SIZE 0.162 BY 0.27 ;", "SIZE 0.162 BY ;", "INVx1_SMALL", "is not 'SIZE w BY h ;'"),
    ("SIZE 0.162 BY 0.27 ;", "SIZE 0.1b2 BY 0.27 ;", "INVx1_SMALL", "SIZE '0.1b2' is not a positive number"),
    ("SIZE 0.162 BY 0.27 ;", "SIZE 0.162 BY -0.27 ;", "INVx1_SMALL", "SIZE '-0.27' is not a positive number"),
    ("SIZE 0.162 BY 0.27 ;", "SIZE 0.162 BY 0.27", "INVx1_SMALL", "is not 'SIZE w BY h ;'"),
    ("SIZE 0.162 BY 0.27 ;", "SIZE 0.162 BY 0.27 ;\n  SIZE 0.2 BY 0.27 ;", "INVx1_SMALL", "2 SIZE lines"),
    ("END INVx1_SMALL\n", "", "INVx1_SMALL", "has no END INVx1_SMALL"),
])
def test_garbled_lef_fails(tmp_path, old, new, cell, message):
    path = _lef(tmp_path, old, new)
    with pytest.raises(LefError) as error:
        cell_size(path, cell)
    assert message in str(error.value) and str(path) in str(error.value)


def test_garbled_direction_fails(tmp_path):
    path = _lef(tmp_path, "DIRECTION INPUT ;", "DIRECTION IN ;")
    with pytest.raises(LefError, match="DIRECTION line 'DIRECTION IN ;' is garbled"):
        pin_directions(path, "INVx1_SMALL")
