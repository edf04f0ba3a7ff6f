* two kit devices and a port on every net
.subckt good A B G VSS
XM1 A G MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 MID G B VSS sky130_fd_pr__nfet_01v8
+ L=0.15 W=0.42 nf=1 m=1
.ends
