v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 -230 260 -280 {lab=VDD}
N 260 -170 260 -30 {lab=X1}
N 260 30 260 80 {lab=VSS}
N 260 -100 320 -100 {lab=X1}
N 260 -200 300 -200 {lab=VDD}
N 260 0 300 0 {lab=VSS}
N 220 -200 180 -200 {lab=X4}
N 220 0 180 0 {lab=X2}
N 260 190 260 150 {lab=X1}
N 260 250 260 290 {lab=D}
N 220 220 180 220 {lab=G}
N 260 220 300 220 {lab=VSS}
N 500 -230 500 -280 {lab=VDD}
N 500 -170 500 -30 {lab=X2}
N 500 30 500 80 {lab=VSS}
N 500 -100 560 -100 {lab=X2}
N 500 -200 540 -200 {lab=VDD}
N 500 0 540 0 {lab=VSS}
N 460 -200 420 -200 {lab=X1}
N 460 0 420 0 {lab=X3}
N 500 190 500 150 {lab=X2}
N 500 250 500 290 {lab=DN}
N 460 220 420 220 {lab=G}
N 500 220 540 220 {lab=VSS}
N 740 -230 740 -280 {lab=VDD}
N 740 -170 740 -30 {lab=X3}
N 740 30 740 80 {lab=VSS}
N 740 -100 800 -100 {lab=X3}
N 740 -200 780 -200 {lab=VDD}
N 740 0 780 0 {lab=VSS}
N 700 -200 660 -200 {lab=X2}
N 700 0 660 0 {lab=X4}
N 740 190 740 150 {lab=X3}
N 740 250 740 290 {lab=D}
N 700 220 660 220 {lab=G}
N 740 220 780 220 {lab=VSS}
N 980 -230 980 -280 {lab=VDD}
N 980 -170 980 -30 {lab=X4}
N 980 30 980 80 {lab=VSS}
N 980 -100 1040 -100 {lab=X4}
N 980 -200 1020 -200 {lab=VDD}
N 980 0 1020 0 {lab=VSS}
N 940 -200 900 -200 {lab=X3}
N 940 0 900 0 {lab=X1}
N 980 190 980 150 {lab=X4}
N 980 250 980 290 {lab=DN}
N 940 220 900 220 {lab=G}
N 980 220 1020 220 {lab=VSS}
N 260 -280 1220 -280 {lab=VDD}
N 260 80 1220 80 {lab=VSS}
N 1220 -220 1220 -190 {lab=PSTACK}
N 1220 -130 1220 -70 {lab=Q}
N 1220 -10 1220 20 {lab=NSTACK}
N 1220 -250 1260 -250 {lab=VDD}
N 1220 -160 1260 -160 {lab=VDD}
N 1220 -40 1260 -40 {lab=VSS}
N 1220 50 1260 50 {lab=VSS}
N 1220 -100 1300 -100 {lab=Q}
N 200 -280 260 -280 {lab=VDD}
N 200 80 260 80 {lab=VSS}
N -40 -200 20 -200 {lab=D}
N -40 -160 20 -160 {lab=DN}
N -40 -120 20 -120 {lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=P1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=N1
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 220 0 0 {name=A1
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=P2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=N2
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 220 0 0 {name=A2
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=P3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=N3
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=A3
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=P4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=N4
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=A4
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=PQ2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=PQ4
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -40 0 0 {name=NQ2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=NQ4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -40 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -40 -160 0 0 {name=p2 lab=DN}
C {ipin.sym} -40 -120 0 0 {name=p3 lab=G}
C {opin.sym} 1300 -100 0 0 {name=p4 lab=Q}
C {iopin.sym} 200 -280 0 1 {name=p5 lab=VDD}
C {iopin.sym} 200 80 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l1 sig_type=std_logic lab=X1}
C {lab_pin.sym} 300 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -200 0 0 {name=l4 sig_type=std_logic lab=X4}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=X2}
C {lab_pin.sym} 260 150 0 1 {name=l6 sig_type=std_logic lab=X1}
C {lab_pin.sym} 260 290 0 1 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} 180 220 0 0 {name=l8 sig_type=std_logic lab=G}
C {lab_pin.sym} 300 220 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -100 0 1 {name=l10 sig_type=std_logic lab=X2}
C {lab_pin.sym} 540 -200 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=l13 sig_type=std_logic lab=X1}
C {lab_pin.sym} 420 0 0 0 {name=l14 sig_type=std_logic lab=X3}
C {lab_pin.sym} 500 150 0 1 {name=l15 sig_type=std_logic lab=X2}
C {lab_pin.sym} 500 290 0 1 {name=l16 sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 220 0 0 {name=l17 sig_type=std_logic lab=G}
C {lab_pin.sym} 540 220 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -100 0 1 {name=l19 sig_type=std_logic lab=X3}
C {lab_pin.sym} 780 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -200 0 0 {name=l22 sig_type=std_logic lab=X2}
C {lab_pin.sym} 660 0 0 0 {name=l23 sig_type=std_logic lab=X4}
C {lab_pin.sym} 740 150 0 1 {name=l24 sig_type=std_logic lab=X3}
C {lab_pin.sym} 740 290 0 1 {name=l25 sig_type=std_logic lab=D}
C {lab_pin.sym} 660 220 0 0 {name=l26 sig_type=std_logic lab=G}
C {lab_pin.sym} 780 220 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -100 0 1 {name=l28 sig_type=std_logic lab=X4}
C {lab_pin.sym} 1020 -200 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -200 0 0 {name=l31 sig_type=std_logic lab=X3}
C {lab_pin.sym} 900 0 0 0 {name=l32 sig_type=std_logic lab=X1}
C {lab_pin.sym} 980 150 0 1 {name=l33 sig_type=std_logic lab=X4}
C {lab_pin.sym} 980 290 0 1 {name=l34 sig_type=std_logic lab=DN}
C {lab_pin.sym} 900 220 0 0 {name=l35 sig_type=std_logic lab=G}
C {lab_pin.sym} 1020 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -250 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -40 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -160 0 0 {name=l39 sig_type=std_logic lab=X4}
C {lab_pin.sym} 1180 -250 0 0 {name=l43 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1180 -40 0 0 {name=l44 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1180 50 0 0 {name=l45 sig_type=std_logic lab=X4}
C {lab_pin.sym} 1260 -160 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 50 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -220 0 1 {name=l48 sig_type=std_logic lab=PSTACK}
C {lab_pin.sym} 1220 20 0 1 {name=l49 sig_type=std_logic lab=NSTACK}
C {lab_pin.sym} 20 -200 0 1 {name=l40 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -160 0 1 {name=l41 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 -120 0 1 {name=l42 sig_type=std_logic lab=G}
