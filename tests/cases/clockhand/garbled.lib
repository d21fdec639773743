library (tiny_clock) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  nom_voltage : 2.0;
  cell (tiny_buf) {
    pin (A {
      direction : input;
      capacitance : 2.0;
    }
  }
}
