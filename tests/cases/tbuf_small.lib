/* Small three-state buffer library for the specify tests */

library (tbuf_small) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  capacitive_load_unit (1, ff) ;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 400") ;
    index_2 ("2, 32") ;
  }

  cell (tbuf_1) {
    area : 9.072 ;
    pin (A) {
      direction : input ;
      capacitance : 1.9 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 1.9 ;
    }
    pin (E) {
      direction : input ;
      capacitance : 2.4 ;
    }
    pin (Y) {
      direction : output ;
      function : "A" ;
      three_state : "!E" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        when : "E B' + E*!(A^B)" ;
        cell_rise (delay_2x2) {
          values ("41.2, 88.4", "63.5, 110.2") ;
        }
        cell_fall (delay_2x2) {
          values ("37.3, 79.6", "58.1, 99.7") ;
        }
      }
      timing () {
        related_pin : "E" ;
        timing_type : three_state_enable ;
        cell_rise (scalar) {
          values ("52.46") ;
        }
        cell_fall (scalar) {
          values ("47.74") ;
        }
      }
      timing () {
        related_pin : "E" ;
        timing_type : three_state_disable ;
        cell_rise (delay_2x2) {
          values ("30.1, 30.9", "44.0, 44.8") ;
        }
        cell_fall (delay_2x2) {
          values ("28.2, 29.0", "41.9, 42.7") ;
        }
      }
    }
  }
}
