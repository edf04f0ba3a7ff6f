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
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
B 5 77.5 -2.5 82.5 2.5 {name=TOP dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=B0 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=B1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=B2 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=B3 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=B4 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=B5 dir=in}
T {TOP} 55 -6 0 1 0.2 0.2 {}
T {VSS} 55 14 0 1 0.2 0.2 {}
T {B0} -55 -6 0 0 0.2 0.2 {}
T {B1} -55 14 0 0 0.2 0.2 {}
T {B2} -55 34 0 0 0.2 0.2 {}
T {B3} -55 54 0 0 0.2 0.2 {}
T {B4} -55 74 0 0 0.2 0.2 {}
T {B5} -55 94 0 0 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 60 -50 0 1 0.3 0.3 {}
