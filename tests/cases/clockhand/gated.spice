* gated_clock with its clock wiring

.subckt gated_clock CLK WE WD[0] WD[1] RD VDD VSS
C0 CLK VSS 5f
C1 clk_root VSS 4f
C2 clk_leaf VSS 2.5f
C3 VDD clk_leaf 0.5f
C4 word_line VSS 10f
C5 column VSS 1f
.ends
