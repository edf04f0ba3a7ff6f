* an ideal resistor, an ideal source and a call of a cell that is not a kit device
.subckt ideal A B G VSS
XM1 A G MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
R1 MID B 10k
V1 G VSS 1.8
X2 A B VSS buffer
.ends
