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
L 4 60 -20 60 100 {}
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
B 5 77.5 -2.5 82.5 2.5 {name=DA dir=out}
B 5 77.5 17.5 82.5 22.5 {name=DB dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=GA dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=GB dir=in}
B 5 77.5 37.5 82.5 42.5 {name=S dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {DA} 55 -6 0 1 0.2 0.2 {}
T {DB} 55 14 0 1 0.2 0.2 {}
T {GA} -55 -6 0 0 0.2 0.2 {}
T {GB} -55 14 0 0 0.2 0.2 {}
T {S} 55 34 0 1 0.2 0.2 {}
T {VDD} 55 54 0 1 0.2 0.2 {}
T {VSS} 55 74 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 60 -50 0 1 0.3 0.3 {}
