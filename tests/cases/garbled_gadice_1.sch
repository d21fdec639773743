v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 -230 260 -280 {lab=VDD}
N 260 -170 260 -30 {lab=X1}
N 260 30 260 80 {{lab=VSS}
N 260 -100 320 -100 {lab=X1}}}
N 220 -200 180 -200 {lab=X4
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=P1
l=0.13u
w=0.3u
ng=1
}}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {{name=N1
l=0.13u
w=0.5
C {ipin.sym} -40 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -40 -160 0 0 {name=p2 la
