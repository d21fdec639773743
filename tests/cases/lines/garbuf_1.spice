* stand-in of garbuf_1 for the bench's netlist handling
.subckt garbuf_1 A E Z VDD VSS
MPI EN E VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MNI EN E VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPA PS A VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1
MPE Z EN PS VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1
MNE Z E NS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNA NS A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
