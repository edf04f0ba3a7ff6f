v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=L_A}
C {iopin.sym} 0 40 0 0 {name=p2 lab=L_B}
C {iopin.sym} 0 80 0 0 {name=p3 lab=L_T1}
C {iopin.sym} 0 120 0 0 {name=p4 lab=L_T2}
C {iopin.sym} 0 160 0 0 {name=p5 lab=L_T3}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {iopin.sym} 0 240 0 0 {name=p7 lab=R_A}
C {iopin.sym} 0 280 0 0 {name=p8 lab=R_B}
C {iopin.sym} 0 320 0 0 {name=p9 lab=R_T1}
C {iopin.sym} 0 360 0 0 {name=p10 lab=R_T2}
C {iopin.sym} 0 400 0 0 {name=p11 lab=R_T3}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 220 40 0 0 {name=L_R1 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=L_A}
C {lab_pin.sym} 220 10 0 1 {name=l2 lab=L_T1}
C {lab_pin.sym} 200 40 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 40 0 0 {name=L_R2 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 1 {name=l4 lab=L_T1}
C {lab_pin.sym} 400 10 0 1 {name=l5 lab=L_T2}
C {lab_pin.sym} 380 40 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 580 40 0 0 {name=L_R3 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 580 70 0 1 {name=l7 lab=L_T2}
C {lab_pin.sym} 580 10 0 1 {name=l8 lab=L_T3}
C {lab_pin.sym} 560 40 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 760 40 0 0 {name=L_R4 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 760 70 0 1 {name=l10 lab=L_T3}
C {lab_pin.sym} 760 10 0 1 {name=l11 lab=L_B}
C {lab_pin.sym} 740 40 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 940 40 0 0 {name=R_R1 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 940 70 0 1 {name=l13 lab=R_A}
C {lab_pin.sym} 940 10 0 1 {name=l14 lab=R_T1}
C {lab_pin.sym} 920 40 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1120 40 0 0 {name=R_R2 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 70 0 1 {name=l16 lab=R_T1}
C {lab_pin.sym} 1120 10 0 1 {name=l17 lab=R_T2}
C {lab_pin.sym} 1100 40 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1300 40 0 0 {name=R_R3 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 70 0 1 {name=l19 lab=R_T2}
C {lab_pin.sym} 1300 10 0 1 {name=l20 lab=R_T3}
C {lab_pin.sym} 1280 40 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1480 40 0 0 {name=R_R4 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 70 0 1 {name=l22 lab=R_T3}
C {lab_pin.sym} 1480 10 0 1 {name=l23 lab=R_B}
C {lab_pin.sym} 1460 40 0 0 {name=l24 lab=VSS}
