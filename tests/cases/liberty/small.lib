/* Reader test library */
library (small_TT) {
  comment : "made-up cells for the reader tests";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  default_max_transition : 320;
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
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("1, 4");
  }
  normalized_driver_waveform (delay_template_3x2) {
    driver_waveform_name : "PreDriver:rise";
    index_1 ("5, 20, 80");
    index_2 ("0, 1");
    values ("0, 1", "0, 2", "0, 4");
  }
  cell (NAND2xp5_small) {
    /* no semicolon, as in the kit's INVBUF files */
    area : 0.08748
    leakage_power () {
      value : 12.5;
      when : "(A * B * !Y)";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B)";
      max_capacitance : 4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x2) {
          index_1 ("5, 20, 80");
          index_2 ("1, \
                    4");
          values ( \
            "10, 12", \
            "20, 25", \
            "40, 51" \
          );
        }
        cell_fall (delay_template_3x2) {
          values ("9, 11", "19, 23", "38, 50");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        rise_transition (delay_template_3x2) {
          index_1 ("5, 20, 80");
          index_2 ("1, 4");
          values ("7, 13", "9, 15", "21, 30");
        }
        fall_transition (delay_template_3x2) {
          index_1 ("5, 20, 80");
          index_2 ("1, 4");
          values ("6, 12", "8, 14", "20, 29");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_unknown) {
          values ("1, 2");
        }
      }
    }
  }
  cell (TIEHIx1_small) {
    area : 0.04374;
    pin (H) {
      direction : output;
      function : "1";
    }
  }
}
