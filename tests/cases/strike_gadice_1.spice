* DICE latch with the ports and storage nets of gadice_1
.subckt gadice_1 D DN G Q VDD VSS
MP1 X1 X4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 X1 X2 VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MA1 X1 G D VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP2 X2 X1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN2 X2 X3 VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MA2 X2 G DN VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP3 X3 X2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN3 X3 X4 VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MA3 X3 G D VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP4 X4 X3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN4 X4 X1 VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MA4 X4 G DN VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MPQ Q X4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MNQ Q X4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
