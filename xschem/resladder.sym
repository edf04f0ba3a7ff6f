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
L 4 60 -20 60 120 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
B 5 77.5 -2.5 82.5 2.5 {name=A dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=T1 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=T2 dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=T3 dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
T {A} 55 -6 0 1 0.2 0.2 {}
T {B} 55 14 0 1 0.2 0.2 {}
T {T1} 55 34 0 1 0.2 0.2 {}
T {T2} 55 54 0 1 0.2 0.2 {}
T {T3} 55 74 0 1 0.2 0.2 {}
T {VSS} 55 94 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 60 -50 0 1 0.3 0.3 {}
