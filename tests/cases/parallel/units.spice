* mirror, bank and string units as Magic extracts them
.subckt units VDD VSS IN OUT TOP B0
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.145 ps=1.58 w=0.5 l=2
X1 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.0725 ps=0.79 w=0.5 l=2
X2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=2
X3 IN IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=2
X4 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X5 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=2
X6 TOP B0 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X7 TOP B0 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X8 B0 TOP sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X9 IN mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.88
X10 mid TOP VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.88
X11 B0 IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.13 as=0.1218 ps=1.13 w=0.84 l=0.15 m=2
X12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=2
X13 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
Cw0 OUT VSS 1.5e-16
Cw1 IN TOP 2.1e-17
.ends units
