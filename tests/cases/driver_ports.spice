* the ports of garbuf_1 around a resistor, for benches that never reach ngspice
.subckt garbuf_1 A E Z VDD VSS
R1 A Z 1k
.ends
