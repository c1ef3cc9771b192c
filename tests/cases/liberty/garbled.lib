library (garbled) {
  time_unit : "1ps";
  cell (BUFx1_garbled) {
    pin (A {
      direction : input;
    }
  }
}
