/* DHLx1 closes on CLK falling, so a setup_rising table has no trial: check constraints must fail. */
library (constraint_cases) {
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
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  default_max_transition : 320;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.3;
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_5x5) {
          index_1 ("5, 10, 20, 40, 80");
          index_2 ("5, 10, 20, 40, 80");
          values ( \
            "1, 2, 3, 4, 5",\
            "6, 7, 8, 9, 10",\
            "11, 12, 13, 14, 15",\
            "16, 17, 18, 19, 20",\
            "21, 22, 23, 24, 25" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "CLK";
    }
  }
}
