/* Input pins that read_pin_capacitance must refuse, one fault to a cell. */
library (pin_capacitance_bad) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("0.72, 1.44");
  }
  cell (NO_CAPACITANCE) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
  }
  cell (REVERSED_RANGE) {
    pin (A) {
      direction : input;
      capacitance : 0.5;
      rise_capacitance_range (0.4, 0.3999);
    }
  }
  cell (SHORT_RANGE) {
    pin (A) {
      direction : input;
      capacitance : 0.5;
      fall_capacitance_range (0.4);
    }
  }
  cell (GARBLED_VALUE) {
    pin (A) {
      direction : input;
      capacitance : 0.5x;
    }
  }
  cell (GARBLED_FORM) {
    pin (A) {
      direction : input;
      capacitance (0.5);
    }
  }
  cell (NEGATIVE_VALUE) {
    pin (A) {
      direction : input;
      capacitance : 0.5;
      fall_capacitance : -0.0001;
    }
  }
  cell (TWO_VALUES) {
    pin (A) {
      direction : input;
      capacitance : 0.5;
      capacitance : 0.6;
    }
  }
  cell (PIN_TWICE) {
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
  }
}
