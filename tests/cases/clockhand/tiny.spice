* tiny_clock with its clock wiring

.subckt tiny_clock CLK WD[0] WD[1] RD[0] RD[1] VDD VSS
X0 clknet_0_CLK a_10_20# VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 CLK VSS 5f
C1 CLK clknet_0_CLK 1f
C2 clknet_0_CLK VSS 3e-15
C3 clknet_0_CLK clknet_1_0__leaf_CLK 0.001p
C4 clknet_1_0__leaf_CLK VSS 2f $ **FLOATING
C5 VDD clknet_1_0__leaf_CLK 0.5f
C6 words[0].data[0] VSS 0.25f
.ends
