import dataclasses
import gzip
from pathlib import Path

import pytest

from jiffywire.drivers import kit as kits
from jiffywire.drivers.liberty_header import (THRESHOLDS, UNITS, LibertyHeaderError, compare_headers,
                                              read_header)

SMALL = Path(__file__).parent / "cases" / "liberty_header.lib"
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
