# constraints of the baseline, as garf16x8 has them: one clock, zero input delay, 10 fF on every output
create_clock -name CLK -period 0.806 [get_ports CLK]

set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_input_delay 0.0 -clock CLK $inputs
set_output_delay 0.0 -clock CLK [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]
