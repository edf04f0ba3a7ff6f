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
L 4 60 -20 60 220 {}
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
L 4 60 120 80 120 {}
L 4 60 140 80 140 {}
L 4 60 160 80 160 {}
L 4 60 180 80 180 {}
L 4 60 200 80 200 {}
B 5 77.5 -2.5 82.5 2.5 {name=L_A dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=L_B dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=L_T1 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=L_T2 dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=L_T3 dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=R_A dir=inout}
B 5 77.5 137.5 82.5 142.5 {name=R_B dir=inout}
B 5 77.5 157.5 82.5 162.5 {name=R_T1 dir=inout}
B 5 77.5 177.5 82.5 182.5 {name=R_T2 dir=inout}
B 5 77.5 197.5 82.5 202.5 {name=R_T3 dir=inout}
T {L_A} 55 -6 0 1 0.2 0.2 {}
T {L_B} 55 14 0 1 0.2 0.2 {}
T {L_T1} 55 34 0 1 0.2 0.2 {}
T {L_T2} 55 54 0 1 0.2 0.2 {}
T {L_T3} 55 74 0 1 0.2 0.2 {}
T {VSS} 55 94 0 1 0.2 0.2 {}
T {R_A} 55 114 0 1 0.2 0.2 {}
T {R_B} 55 134 0 1 0.2 0.2 {}
T {R_T1} 55 154 0 1 0.2 0.2 {}
T {R_T2} 55 174 0 1 0.2 0.2 {}
T {R_T3} 55 194 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 60 -50 0 1 0.3 0.3 {}
