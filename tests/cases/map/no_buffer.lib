/* Inverter and NAND2 with made-up numbers. Without a buffer ABC (&nf) cannot map. */
library (no_buffer) {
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
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.08748;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("20, 30", "25, 35");
        }
        cell_fall (delay_template_2x2) {
          values ("20, 30", "25, 35");
        }
        rise_transition (delay_template_2x2) {
          values ("10, 20", "15, 25");
        }
        fall_transition (delay_template_2x2) {
          values ("10, 20", "15, 25");
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.08748;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("20, 30", "25, 35");
        }
        cell_fall (delay_template_2x2) {
          values ("20, 30", "25, 35");
        }
        rise_transition (delay_template_2x2) {
          values ("10, 20", "15, 25");
        }
        fall_transition (delay_template_2x2) {
          values ("10, 20", "15, 25");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("20, 30", "25, 35");
        }
        cell_fall (delay_template_2x2) {
          values ("20, 30", "25, 35");
        }
        rise_transition (delay_template_2x2) {
          values ("10, 20", "15, 25");
        }
        fall_transition (delay_template_2x2) {
          values ("10, 20", "15, 25");
        }
      }
    }
  }
}
