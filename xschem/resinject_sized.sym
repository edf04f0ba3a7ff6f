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
L 4 60 -20 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 77.5 -2.5 82.5 2.5 {name=A dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {A} 55 -6 0 1 0.2 0.2 {}
T {B} 55 14 0 1 0.2 0.2 {}
T {VSS} 55 34 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 60 -50 0 1 0.3 0.3 {}
