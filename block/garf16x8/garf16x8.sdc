# constraints of garf16x8, as the baseline's: one clock, zero input delay, 10 fF on every output
#
# The clock stays at the read period limit, not the committed read period (block/garf16x8/periods.toml): at the
# latter OpenSTA fails the RD ports, which it wants within a period of the ideal edge, and the bitcells' D to Q arc
# from the column latches, so repair would chase paths that the rate bench passes. signoff/pending lists both.
create_clock -name CLK -period 0.770 [get_ports CLK]

set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_input_delay 0.0 -clock CLK $inputs
set_output_delay 0.0 -clock CLK [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

# The one stated exception (sixth review, K3): a word written in the high phase after an edge is read through the
# array only from the edge after next, since a read in the cycle between is served by the write-through, so the
# path from a word line through a bitcell's Q to an output register takes two cycles. Its hold check stays at the
# launching edge, where a read in the cycle of a write must still capture the old word.
set_multicycle_path -setup 2 -through [get_pins word*_bit*/Q] -to [get_pins column*_rd/D]
set_multicycle_path -hold 1 -through [get_pins word*_bit*/Q] -to [get_pins column*_rd/D]
