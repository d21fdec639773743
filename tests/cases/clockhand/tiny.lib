library (tiny_clock) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  nom_voltage : 2.0;
  power_lut_template (energy_slew_load) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("50, 150");
    index_2 ("0, 20");
  }
  power_lut_template (energy_slew) {
    variable_1 : input_transition_time;
    index_1 ("50, 150");
  }
  cell (tiny_buf) {
    pin (A) {
      direction : input;
      capacitance : 2.0;
    }
    pin (X) {
      direction : output;
      function : "A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_slew_load) {
          values ("4, 8", "6, 10");
        }
        fall_power (energy_slew_load) {
          values ("2, 4", "2, 4");
        }
      }
    }
  }
  cell (tiny_dff) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "RESET_B'";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 1.0;
      internal_power () {
        when : "(!D * RESET_B * !Q)";
        rise_power (energy_slew) {
          values ("2, 4");
        }
        fall_power (scalar) {
          values ("1");
        }
      }
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (scalar) {
          values ("5");
        }
        fall_power (scalar) {
          values ("7");
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("9");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("20");
        }
        fall_power (scalar) {
          values ("20");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ("100");
        }
        fall_power (scalar) {
          values ("100");
        }
      }
    }
  }
  cell (tiny_tiehi) {
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
}
