library (gated_clock) {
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
  cell (tiny_lgcp) {
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      state_function : "CLK * int_GATE";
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
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
      capacitance : 3.0;
      internal_power () {
        rise_power (scalar) {
          values ("6");
        }
        fall_power (scalar) {
          values ("2");
        }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : input;
      capacitance : 0.5;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("50");
        }
        fall_power (scalar) {
          values ("50");
        }
      }
    }
  }
  cell (tiny_latch) {
    latch (IQ, IQN) {
      enable : "GATE_N'";
      data_in : "D";
      clear : "RESET_B'";
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 1.5;
      internal_power () {
        when : "(!D * RESET_B * !Q)";
        rise_power (scalar) {
          values ("1");
        }
        fall_power (scalar) {
          values ("3");
        }
      }
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (scalar) {
          values ("3");
        }
        fall_power (scalar) {
          values ("5");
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
        related_pin : "GATE_N";
        rise_power (scalar) {
          values ("100");
        }
        fall_power (scalar) {
          values ("100");
        }
      }
    }
  }
  cell (tiny_bit) {
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.75;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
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
