v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=L_IN}
C {opin.sym} 0 40 0 0 {name=p2 lab=L_OUT}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VSS}
C {iopin.sym} 0 120 0 0 {name=p4 lab=R_A}
C {iopin.sym} 0 160 0 0 {name=p5 lab=R_B}
C {iopin.sym} 0 200 0 0 {name=p6 lab=R_T1}
C {iopin.sym} 0 240 0 0 {name=p7 lab=R_T2}
C {iopin.sym} 0 280 0 0 {name=p8 lab=R_T3}
C {sky130_fd_pr/nfet_01v8.sym} 220 40 0 0 {name=L_M1 L=0.5 W=0.84 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 10 0 1 {name=l1 lab=L_IN}
C {lab_pin.sym} 200 40 0 0 {name=l2 lab=L_IN}
C {lab_pin.sym} 240 70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 240 40 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 40 0 0 {name=L_M2 L=0.5 W=0.84 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 10 0 1 {name=l5 lab=L_OUT}
C {lab_pin.sym} 400 40 0 0 {name=l6 lab=L_IN}
C {lab_pin.sym} 440 70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 40 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 620 40 0 0 {name=R_R1 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=R_A}
C {lab_pin.sym} 620 10 0 1 {name=l10 lab=R_T1}
C {lab_pin.sym} 600 40 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 820 40 0 0 {name=R_R2 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 820 70 0 1 {name=l12 lab=R_T1}
C {lab_pin.sym} 820 10 0 1 {name=l13 lab=R_T2}
C {lab_pin.sym} 800 40 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1020 40 0 0 {name=R_R3 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 70 0 1 {name=l15 lab=R_T2}
C {lab_pin.sym} 1020 10 0 1 {name=l16 lab=R_T3}
C {lab_pin.sym} 1000 40 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1220 40 0 0 {name=R_R4 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 70 0 1 {name=l18 lab=R_T3}
C {lab_pin.sym} 1220 10 0 1 {name=l19 lab=R_B}
C {lab_pin.sym} 1200 40 0 0 {name=l20 lab=VSS}
