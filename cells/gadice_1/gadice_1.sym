v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=DN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=G dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {D} -55 -47 0 0 0.2 0.2 {}
T {DN} -55 -7 0 0 0.2 0.2 {}
T {G} -55 33 0 0 0.2 0.2 {}
T {Q} 55 -7 0 1 0.2 0.2 {}
T {VDD} -12 -55 0 0 0.2 0.2 {}
T {VSS} -12 40 0 0 0.2 0.2 {}
T {@symname} -30 -25 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
