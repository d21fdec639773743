library (flop_pf) {
  capacitive_load_unit (1, pf) ;
  cell (dff_1) {
    area : 48.0 ;
    pin (D) {
      direction : input ;
      capacitance : 0.00142 ;
    }
  }
}
