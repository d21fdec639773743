v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=PI
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NI
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -320 0 0 {name=PA
l=0.13u
w=1.24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=PE
l=0.13u
w=1.24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=NE
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 120 0 0 {name=NA
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=E}
C {opin.sym} -100 -120 0 0 {name=p3 lab=Z}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=E}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=E}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -350 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -320 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 170 -290 0 1 {name=l11 sig_type=std_logic lab=PS}
C {lab_pin.sym} 170 -320 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 -230 0 1 {name=l13 sig_type=std_logic lab=PS}
C {lab_pin.sym} 130 -200 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 170 -170 0 1 {name=l15 sig_type=std_logic lab=Z}
C {lab_pin.sym} 170 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 -30 0 1 {name=l17 sig_type=std_logic lab=Z}
C {lab_pin.sym} 130 0 0 0 {name=l18 sig_type=std_logic lab=E}
C {lab_pin.sym} 170 30 0 1 {name=l19 sig_type=std_logic lab=NS}
C {lab_pin.sym} 170 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 90 0 1 {name=l21 sig_type=std_logic lab=NS}
C {lab_pin.sym} 130 120 0 0 {name=l22 sig_type=std_logic lab=A}
C {lab_pin.sym} 170 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 120 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 -200 0 1 {name=l25 sig_type=std_logic lab=A}
C {lab_pin.sym} -200 -160 0 1 {name=l26 sig_type=std_logic lab=E}
C {lab_pin.sym} -100 -120 0 0 {name=l27 sig_type=std_logic lab=Z}
C {lab_pin.sym} -200 -80 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 -40 0 1 {name=l29 sig_type=std_logic lab=VSS}
