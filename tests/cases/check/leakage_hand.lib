/* Leakage states run by hand with ngspice -b (TT, R-merged extraction, KLU, power from all
   sources), for ibra check leakage. Only the groups that the test compares are written. */
library (leakage_hand) {
  leakage_power_unit : "1pW";
  nom_voltage : 0.7;
  nom_temperature : 25;
  cell (INVx1_ASAP7_75t_R) {
    leakage_power () {
      when : "!A";
      value : 35.4;
    }
    leakage_power () {
      when : "A";
      value : 38.9;
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (AOI211xp5_ASAP7_75t_R) {
    leakage_power () {
      when : "(!A1 * !A2 * !B * !C)";
      value : 62.3;
    }
    leakage_power () {
      when : "(A1 * !A2 * !B * !C)";
      value : 71.7;
    }
    leakage_power () {
      when : "(A1 * A2 * !B * !C)";
      value : 77.9;
    }
    leakage_power () {
      when : "(A1 * A2 * !B * C)";
      value : 16.4;
    }
    leakage_power () {
      when : "(A1 * A2 * B * C)";
      value : 11.0;
    }
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(!A1 * !B * !C) + (!A2 * !B * !C)";
    }
  }
}
