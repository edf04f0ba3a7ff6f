v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 140 {}
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
L 4 60 120 80 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=L_IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=L_OUT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=R_A dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=R_B dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=R_T1 dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=R_T2 dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=R_T3 dir=inout}
T {L_IN} -55 -6 0 0 0.2 0.2 {}
T {L_OUT} 55 -6 0 1 0.2 0.2 {}
T {VSS} 55 14 0 1 0.2 0.2 {}
T {R_A} 55 34 0 1 0.2 0.2 {}
T {R_B} 55 54 0 1 0.2 0.2 {}
T {R_T1} 55 74 0 1 0.2 0.2 {}
T {R_T2} 55 94 0 1 0.2 0.2 {}
T {R_T3} 55 114 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 60 -50 0 1 0.3 0.3 {}
