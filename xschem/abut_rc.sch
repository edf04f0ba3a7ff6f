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
C {iopin.sym} 0 240 0 0 {name=p7 lab=R_TOP}
C {ipin.sym} 0 280 0 0 {name=p8 lab=R_G}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 220 40 0 0 {name=L_R1 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=L_A}
C {lab_pin.sym} 220 10 0 1 {name=l2 lab=L_T1}
C {lab_pin.sym} 200 40 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 420 40 0 0 {name=L_R2 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 70 0 1 {name=l4 lab=L_T1}
C {lab_pin.sym} 420 10 0 1 {name=l5 lab=L_T2}
C {lab_pin.sym} 400 40 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 620 40 0 0 {name=L_R3 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 620 70 0 1 {name=l7 lab=L_T2}
C {lab_pin.sym} 620 10 0 1 {name=l8 lab=L_T3}
C {lab_pin.sym} 600 40 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 820 40 0 0 {name=L_R4 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 820 70 0 1 {name=l10 lab=L_T3}
C {lab_pin.sym} 820 10 0 1 {name=l11 lab=L_B}
C {lab_pin.sym} 800 40 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 40 0 0 {name=R_C1 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l13 lab=R_TOP}
C {lab_pin.sym} 1020 70 0 1 {name=l14 lab=R_BOTTOM}
C {sky130_fd_pr/nfet_01v8.sym} 1220 40 0 0 {name=R_M1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 10 0 1 {name=l15 lab=R_BOTTOM}
C {lab_pin.sym} 1200 40 0 0 {name=l16 lab=R_G}
C {lab_pin.sym} 1240 70 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1240 40 0 1 {name=l18 lab=VSS}
