/* Two-output cell for tests/opensta_outputs.rs: Y is timed from the output Z. The numbers are
   made up. */
library (output_arc) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (delay_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 100");
    index_2 ("1, 10");
  }
  cell (CHAINED) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2) { values ("10, 20", "10, 20"); }
        rise_transition (delay_2) { values ("10, 20", "10, 20"); }
        cell_fall (delay_2) { values ("10, 20", "10, 20"); }
        fall_transition (delay_2) { values ("10, 20", "10, 20"); }
      }
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "Z";
        timing_sense : positive_unate;
        cell_rise (delay_2) { values ("100, 200", "100, 200"); }
        rise_transition (delay_2) { values ("10, 20", "10, 20"); }
        cell_fall (delay_2) { values ("100, 200", "100, 200"); }
        fall_transition (delay_2) { values ("10, 20", "10, 20"); }
      }
    }
  }
}
