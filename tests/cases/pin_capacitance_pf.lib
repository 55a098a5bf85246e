/* The cell EARLY_LEAST of pin_capacitance.lib with its values in pF. */
library (pin_capacitance_pf) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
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
      rise_capacitance_range (0.00041, 0.00063);
      capacitance : 0.00052;
      rise_capacitance : 0.00055;
      fall_capacitance : 0.0005;
      fall_capacitance_range (0.00045, 0.00069);
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.04608;
    }
  }
}
