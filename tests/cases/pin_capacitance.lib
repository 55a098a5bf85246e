/* Input pins whose capacitance, rise and fall values and ranges differ,
   for the tests of read_pin_capacitance. */
library (pin_capacitance) {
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
  cell (EARLY_LEAST) {
    pin (A) {
      direction : input;
      rise_capacitance_range (0.41, 0.63);
      capacitance : 0.52;
      rise_capacitance : 0.55;
      fall_capacitance : 0.5;
      fall_capacitance_range (0.45, 0.69);
    }
    pin (Y) {
      direction : output;
      max_capacitance : 46.08;
    }
  }
  cell (LATE_LEAST) {
    pin (A) {
      direction : input;
      fall_capacitance_range (0.47, 0.71);
      capacitance : 0.53;
      rise_capacitance : 0.56;
      fall_capacitance : 0.49;
      rise_capacitance_range (0.43, 0.6);
    }
    pin (Y) {
      direction : output;
    }
  }
  cell (TWO_INPUTS) {
    pin (A) {
      direction : input;
      capacitance : 0.61;
    }
    pin (B) {
      direction : input;
      capacitance : 0.93;
    }
    pin (Y) {
      direction : output;
    }
  }
  cell (EDGE_VALUES) {
    pin (A) {
      direction : input;
      capacitance : 0;
      rise_capacitance_range (0.3, 0.3);
    }
  }
}
