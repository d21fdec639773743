/* Small latch library for the Liberty reader and specify tests */

library (latch_small) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  nom_voltage : 1.2 ;

  // Delays: input slew by load, 3 by 5
  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.02, 0.1, 0.4") ;
    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032") ;
  }

  // Constraints: data slew by enable slew
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("0.02, 0.1, 0.4") ;
    index_2 ("0.05, 0.2, 0.8") ;
  }

  cell (lat_1) {
    area : 30.845 ;
    cell_footprint : "lat" ;
    pin (D) {
      direction : input ;
      capacitance : 0.0012 ;
      timing () {
        related_pin : "G" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0412, 0.0388, 0.0335", \
            "0.0536, 0.051274, 0.0459", \
            "0.0911, 0.0887, 0.0834" \
          ) ;
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0634, 0.0610, 0.0557", \
            "0.0758, 0.073418, 0.0681", \
            "0.1133, 0.1109, 0.1056" \
          ) ;
        }
      }
      timing () {
        related_pin : "G" ;
        timing_type : hold_falling ;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.0206, -0.0231, -0.0290", \
            "-0.0329, -0.035561, -0.0413", \
            "-0.0702, -0.0727, -0.0786" \
          ) ;
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.0117, -0.0142, -0.0201", \
            "-0.0240, -0.026637, -0.0324", \
            "-0.0613, -0.0638, -0.0697" \
          ) ;
        }
      }
    }
    pin (DN) {
      direction : input ;
      capacitance : 0.0012 ;
    }
    pin (G) {
      direction : input ;
      clock : true ;
      capacitance : 0.0021 ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      max_capacitance : 0.032 ;
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x5) {
          index_1 ("0.02, 0.1, 0.4") ;
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.0811, 0.0902, 0.1084, 0.1448, 0.2176", \
            "0.0893, 0.0984, 0.116637, 0.1530, 0.2258", \
            "0.1131, 0.1222, 0.1404, 0.1768, 0.2496" \
          ) ;
        }
        cell_fall (delay_3x5) {
          index_1 ("0.02, 0.1, 0.4") ;
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032") ;
          values ( \
            "0.0702, 0.0771, 0.0909, 0.1185, 0.1737", \
            "0.0785, 0.0854, 0.099218, 0.1268, 0.1820", \
            "0.1027, 0.1096, 0.1234, 0.1510, 0.2062" \
          ) ;
        }
      }
      timing () {
        related_pin : "G" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        /* index_1 and index_2 from the template */
        cell_rise (delay_3x5) {
          values ( \
            "0.1012, 0.1103, 0.1285, 0.1649, 0.2377", \
            "0.1094, 0.1185, 0.136742, 0.1731, 0.2459", \
            "0.1332, 0.1423, 0.1605, 0.1969, 0.2697" \
          ) ;
        }
        cell_fall (delay_3x5) {
          values ( \
            "0.0923, 0.0992, 0.1130, 0.1406, 0.1958", \
            "0.1006, 0.1075, 0.121349, 0.1489, 0.2041", \
            "0.1248, 0.1317, 0.1455, 0.1731, 0.2283" \
          ) ;
        }
      }
    }
    latch (IQ, IQN) {
      enable : "G" ;
      data_in : "D" ;
    }
  }
}
