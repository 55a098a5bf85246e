import dataclasses
import gzip
from pathlib import Path

import pytest

from jiffywire.drivers import kit as kits
from jiffywire.drivers.liberty_header import (THRESHOLDS, UNITS, LibertyHeaderError, compare_headers,
                                              read_header, read_pin_capacitance)

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "liberty_header.lib"
PINS = CASES / "pin_capacitance.lib"
PINS_PF = CASES / "pin_capacitance_pf.lib"
PINS_BAD = CASES / "pin_capacitance_bad.lib"
INDEX_1 = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
INDEX_2 = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)


@pytest.fixture(scope="module")
def kit():
    return kits.find_kit()


def _common(header, delay_template="delay_template_7x7_x1"):
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50
        assert getattr(header, f"output_threshold_pct_{edge}") == 50
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 10
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 90
    assert header.slew_derate_from_library == 1
    assert header.time_unit == "1ps"
    assert header.capacitive_load_unit == (1.0, "ff")
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1mA"
    assert header.pulling_resistance_unit == "1kohm"
    assert header.leakage_power_unit == "1pW"
    assert header.delay_model == "table_lookup"
    assert header.nom_process == 1
    template = header.templates[delay_template]
    assert template.variable_1 == "input_net_transition"
    assert template.variable_2 == "total_output_net_capacitance"
    assert template.index_1 == INDEX_1
    assert template.index_2 == INDEX_2


@pytest.mark.parametrize("group, flavour, process, voltage, temperature", [
    ("INVBUF", "R", "tt", 0.7, 25),
    ("INVBUF", "R", "ss", 0.63, 100),
    ("INVBUF", "R", "ff", 0.77, 0),
    ("SIMPLE", "SL", "ss", 0.63, 100),
    ("SIMPLE", "SL", "tt", 0.7, 25),
    ("SEQ", "R", "tt", 0.7, 25),
])
def test_kit_headers(kit, group, flavour, process, voltage, temperature):
    header = read_header(kit.liberty(group, flavour, process))
    # the plain SEQ file names its template without _x1
    _common(header, "delay_template_7x7" if group == "SEQ" else "delay_template_7x7_x1")
    assert header.nom_voltage == voltage
    assert header.nom_temperature == temperature
    assert dict(header.voltage_map)["VDD"] == voltage
    assert header.voltage("VSS") == 0
    assert header.library.startswith(f"asap7sc7p5t_{group}_{kits.FLAVOURS[flavour]}_{process.upper()}")


def test_invbuf_rvt_tt_in_full(kit):
    header = read_header(kit.liberty("INVBUF", "R", "tt"))
    # the file dated 220122 names its library 211120
    assert header.name == header.library == "asap7sc7p5t_INVBUF_RVT_TT_nldm_211120"
    assert header.voltage_map == (("VDD", 0.7), ("VSS", 0.0), ("GND", 0.0))
    assert [t.name for t in header.lu_table_template] == [
        "constraint_template_7x7", "delay_template_7x7_x1", "mpw_constraint_template_7x7",
        "waveform_template_name"]
    assert [t.name for t in header.power_lut_template] == [
        "passive_power_template_7x1_x1", "power_template_7x7_x1"]
    one_d = header.templates["mpw_constraint_template_7x7"]
    assert one_d.variable_2 is None and one_d.index_2 is None and one_d.index_1 == INDEX_1
    assert header.templates["power_template_7x7_x1"].index_2 == INDEX_2


def test_simple_rvt_ff_is_the_2025_file(kit):
    """On this install the 211120 name that config.mk lists is a link to the
    250407 file, whose header has other templates: no delay_template_7x7_x1
    and a load index twice the others'."""
    header = read_header(kit.liberty("SIMPLE", "R", "ff"))
    assert header.library == "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407"
    assert "delay_template_7x7_x1" not in header.templates
    assert header.templates["delay_template_7x7"].index_2 == tuple(2 * v for v in INDEX_2)
    assert (header.nom_voltage, header.nom_temperature) == (0.77, 0)


def test_kit_headers_agree(kit):
    headers = [read_header(kit.liberty(group, flavour, process))
               for group in kits.LIBERTY_DATES for flavour in kits.FLAVOURS for process in kits.PROCESSES]
    assert all(compare_headers(headers[0], other) == [] for other in headers[1:])


def test_compare_headers_names_what_differs(kit):
    header = read_header(kit.liberty("INVBUF", "R", "tt"))
    other = dataclasses.replace(header, time_unit="1ns", slew_upper_threshold_pct_rise=80.0,
                                nom_voltage=0.63, library="other")
    assert compare_headers(header, other) == ["time_unit", "slew_upper_threshold_pct_rise"]
    assert compare_headers(header, header) == []
    assert set(UNITS + THRESHOLDS) <= {f.name for f in dataclasses.fields(header)}


# small files written for the tests

def test_small_header_reads(tmp_path):
    header = read_header(SMALL)
    assert header.library == "small_header"
    assert header.templates["delay_template_3x2"].index_2 == (0.72, 1.44)
    assert header.templates["passive_power_template_3x1"].index_2 is None
    packed = tmp_path / "small.lib.gz"
    packed.write_bytes(gzip.compress(SMALL.read_bytes()))
    assert dataclasses.replace(read_header(packed), path="") == dataclasses.replace(header, path="")


def _garbled(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("  slew_derate_from_library : 1;\n", "", "slew_derate_from_library is missing"),
    ("  time_unit : \"1ps\";\n", "", "time_unit is missing"),
    ("  voltage_map (VDD, 0.7);\n  voltage_map (VSS, 0);\n", "", "voltage_map is missing"),
    ("  delay_model : table_lookup;\n", "", "delay_model is missing"),
    ("  nom_temperature : 25;\n", "", "nom_temperature is missing"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 5O;",
     "input_threshold_pct_rise: '5O' is not a number"),
    ("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 190;",
     "slew_upper_threshold_pct_fall: 190.0 is not a percentage"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0;", "slew_derate_from_library"),
    ('index_2 ("0.72, 1.44");', 'index_2 ("1.44, 0.72");', "index_2: '1.44, 0.72' is not increasing"),
    ('index_1 ("5, 10, 20");', 'index_1 ("5, 10, 10");', "delay_template_3x2) index_1: '5, 10, 10' is not increasing"),
    ('index_1 ("5, 10, 20");', 'index_1 ("5, ten, 20");', "index_1: 'ten' is not a number"),
    ('    index_2 ("0.72, 1.44");\n  }\n', '    index_2 ("0.72, 1.44");\n',
     "group lu_table_template (delay_template_3x2) is never closed"),
    ("  }\n  default_operating_conditions", "  default_operating_conditions",
     "group operating_conditions (PVT_0P7V_25C) is never closed"),
    ("nom_voltage : 0.7;", "nom_voltage : 0.7;\n  nom_voltage : 0.77;", "nom_voltage given again"),
    ("time_unit : \"1ps\";", "time_unit : \"1ps\";\n  time_unit : \"1ns\";", "time_unit given again"),
    ("voltage_map (VSS, 0);", "voltage_map (VSS, 0);\n  voltage_map (VDD, 0.8);", "voltage_map VDD given again"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1);", "capacitive_load_unit"),
    ("time_unit : \"1ps\";", "time_unit : \"ps\";", "time_unit: 'ps' is not a unit"),
    ("    variable_1 : input_transition_time;\n", "", "variable_1 missing"),
    ("/* a comment inside the library */", "/* a comment never closed", "comment never closed"),
])
def test_garbled_headers_fail(tmp_path, old, new, message):
    path = _garbled(tmp_path, old, new)
    with pytest.raises(LibertyHeaderError) as error:
        read_header(path)
    assert message in str(error.value)
    assert str(path) in str(error.value) and "\n" not in str(error.value)


def test_attribute_repeated_alike_is_read(tmp_path):
    path = _garbled(tmp_path, "nom_voltage : 0.7;", "nom_voltage : 0.7;\n  nom_voltage : 0.70;")
    assert read_header(path).nom_voltage == 0.7


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyHeaderError, match="no such file"):
        read_header(tmp_path / "none.lib")


# pin capacitance

def _farads(value_ff):
    return pytest.approx(value_ff * 1e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("cell, capacitance, least, greatest", [
    # least in the first statement, greatest in the last
    ("EARLY_LEAST", 0.52, 0.41, 0.69),
    # greatest in the first statement, least in the last
    ("LATE_LEAST", 0.53, 0.43, 0.71),
])
def test_pin_capacitance_least_and_greatest(cell, capacitance, least, greatest):
    pin = read_pin_capacitance(PINS, cell, "A")
    assert (pin.cell, pin.pin) == (cell, "A")
    assert pin.capacitance == _farads(capacitance)
    assert pin.least == _farads(least)
    assert pin.greatest == _farads(greatest)


def test_pin_capacitance_at_its_limits():
    # zero and a range of one value are the last accepted
    pin = read_pin_capacitance(PINS, "EDGE_VALUES", "A")
    assert (pin.capacitance, pin.least, pin.greatest) == (0.0, 0.0, _farads(0.3))


def test_pin_capacitance_of_the_named_pin():
    assert read_pin_capacitance(PINS, "TWO_INPUTS", "A").capacitance == _farads(0.61)
    pin = read_pin_capacitance(PINS, "TWO_INPUTS", "B")
    assert (pin.capacitance, pin.least, pin.greatest) == (_farads(0.93),) * 3


def test_pin_capacitance_in_pf_and_gzipped(tmp_path):
    femto = read_pin_capacitance(PINS, "EARLY_LEAST", "A")
    pico = read_pin_capacitance(PINS_PF, "EARLY_LEAST", "A")
    for name in ("capacitance", "least", "greatest"):
        assert getattr(pico, name) == pytest.approx(getattr(femto, name), rel=1e-12, abs=0), name
    packed = tmp_path / "pins.lib.gz"
    packed.write_bytes(gzip.compress(PINS.read_bytes()))
    assert read_pin_capacitance(packed, "EARLY_LEAST", "A") == femto


BAD_PINS = [
    (PINS, "NOCELL", "A", "no cell NOCELL"),
    (PINS, "EARLY_LEAST", "B", "cell EARLY_LEAST has 0 groups pin (B)"),
    (PINS_BAD, "PIN_TWICE", "A", "cell PIN_TWICE has 2 groups pin (A)"),
    (PINS_BAD, "NO_CAPACITANCE", "A", "cell NO_CAPACITANCE pin A: capacitance is missing"),
    (PINS_BAD, "REVERSED_RANGE", "A", "rise_capacitance_range runs from 0.4 down to 0.3999"),
    (PINS_BAD, "SHORT_RANGE", "A", "fall_capacitance_range is not (low, high)"),
    (PINS_BAD, "GARBLED_VALUE", "A", "capacitance: '0.5x' is not a number"),
    (PINS_BAD, "GARBLED_FORM", "A", "cell GARBLED_FORM pin A: capacitance garbled"),
    (PINS_BAD, "NEGATIVE_VALUE", "A", "fall_capacitance: -0.0001 is outside 0"),
    (PINS_BAD, "TWO_VALUES", "A", "capacitance given again as 0.6"),
]


@pytest.mark.parametrize("path, cell, pin, message", BAD_PINS,
                         ids=[f"{cell}/{pin}" for _, cell, pin, _ in BAD_PINS])
def test_bad_pin_capacitance_fails(path, cell, pin, message):
    with pytest.raises(LibertyHeaderError) as error:
        read_pin_capacitance(path, cell, pin)
    assert message in str(error.value)
    assert str(path) in str(error.value)


def test_pin_capacitance_unit_other_than_ff_or_pf_fails(tmp_path):
    text = PINS_PF.read_text()
    assert "capacitive_load_unit (1,pf);" in text
    path = tmp_path / "nf.lib"
    path.write_text(text.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,nf);"))
    with pytest.raises(LibertyHeaderError, match="capacitive_load_unit nf is not ff or pf"):
        read_pin_capacitance(path, "EARLY_LEAST", "A")


def test_pin_capacitance_of_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyHeaderError, match="no such file"):
        read_pin_capacitance(tmp_path / "none.lib", "EARLY_LEAST", "A")
