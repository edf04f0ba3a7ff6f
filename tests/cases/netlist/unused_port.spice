* port B reaches no device
.subckt unused_port A B G VSS
XM1 A G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
