* tpair as Magic writes it: MOS models as subcircuit calls, with coupling capacitors
.subckt tpair A B C D G VDD VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0
X1 A G VDD VDD sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0
X2 VSS G B VSS sg13_lv_nmos ad=0.36p pd=2.6u as=0.36p ps=2.6u w=0.9u l=0.13u pre_layout=0
X3 VDD G B VDD sg13_lv_pmos ad=0.36p pd=2.6u as=0.36p ps=2.6u w=0.9u l=0.13u pre_layout=0
X4 C G VSS VSS sg13_lv_nmos ad=0.32p pd=2.4u as=0.32p ps=2.4u w=0.8u l=0.13u pre_layout=0
X5 C G VDD VDD sg13_lv_pmos ad=0.32p pd=2.4u as=0.32p ps=2.4u w=0.8u l=0.13u pre_layout=0
X6 VSS G D VSS sg13_lv_nmos ad=0.28p pd=2.2u as=0.28p ps=2.2u w=0.7u l=0.13u pre_layout=0
X7 VDD G D VDD sg13_lv_pmos ad=0.28p pd=2.2u as=0.28p ps=2.2u w=0.7u l=0.13u pre_layout=0
Cw0 A G 2.1e-17
Cw1 A B 3.4e-18
Cw2 C D 2.9e-18
Cw3 VDD VSS 1.2e-16
.ends tpair
