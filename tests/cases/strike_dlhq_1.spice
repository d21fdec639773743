* stand-in with the ports and storage nets of sg13g2_dlhq_1
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
MPASS qint GATE D VSS sg13_lv_nmos w=0.42u l=0.13u
MPF qint_b qint VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MNF qint_b qint VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPB qint qint_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MNB qint qint_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MPQ Q qint_b VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MNQ Q qint_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
