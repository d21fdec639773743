library (flop_ff) {
  capacitive_load_unit (1, ff) ;
  cell (dff_1) {
    area : 48.0 ;
    pin (D) {
      direction : input ;
      capacitance : 1.42 ;
    }
  }
}
