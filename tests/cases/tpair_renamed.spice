** tpair with its drain nets named apart from the layout labels
.subckt tpair P1 P2 C D G VDD VSS
MNA P1 G VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MPA P1 G VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNB P2 G VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MPB P2 G VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MNC C G VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MPC C G VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MND D G VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MPD D G VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
.ends
