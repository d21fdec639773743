** like diffusions of A with B and of C with D, a known distance apart
.subckt tpair A B C D G VDD VSS
MNA A G VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MPA A G VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNB B G VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MPB B G VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MNC C G VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MPC C G VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MND D G VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MPD D G VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
.ends
