* the drain of XM2 reaches nothing else
.subckt lone A G VSS
XM1 A G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 DANGLE G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
