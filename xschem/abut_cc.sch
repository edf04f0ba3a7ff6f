v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=L_TOP}
C {ipin.sym} 0 40 0 0 {name=p2 lab=L_G}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VSS}
C {iopin.sym} 0 120 0 0 {name=p4 lab=R_TOP}
C {ipin.sym} 0 160 0 0 {name=p5 lab=R_G}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 40 0 0 {name=L_C1 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l1 lab=L_TOP}
C {lab_pin.sym} 220 70 0 1 {name=l2 lab=L_BOTTOM}
C {sky130_fd_pr/nfet_01v8.sym} 420 40 0 0 {name=L_M1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 10 0 1 {name=l3 lab=L_BOTTOM}
C {lab_pin.sym} 400 40 0 0 {name=l4 lab=L_G}
C {lab_pin.sym} 440 70 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 440 40 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 40 0 0 {name=R_C1 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l7 lab=R_TOP}
C {lab_pin.sym} 620 70 0 1 {name=l8 lab=R_BOTTOM}
C {sky130_fd_pr/nfet_01v8.sym} 820 40 0 0 {name=R_M1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 10 0 1 {name=l9 lab=R_BOTTOM}
C {lab_pin.sym} 800 40 0 0 {name=l10 lab=R_G}
C {lab_pin.sym} 840 70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 840 40 0 1 {name=l12 lab=VSS}
