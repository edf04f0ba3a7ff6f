v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=B0}
C {ipin.sym} 0 120 0 0 {name=p4 lab=B1}
C {ipin.sym} 0 160 0 0 {name=p5 lab=B2}
C {ipin.sym} 0 200 0 0 {name=p6 lab=B3}
C {ipin.sym} 0 240 0 0 {name=p7 lab=B4}
C {ipin.sym} 0 280 0 0 {name=p8 lab=B5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 40 0 0 {name=C0 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l1 lab=TOP}
C {lab_pin.sym} 220 70 0 1 {name=l2 lab=PLATE0}
C {sky130_fd_pr/nfet_01v8.sym} 420 40 0 0 {name=M0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 10 0 1 {name=l3 lab=PLATE0}
C {lab_pin.sym} 400 40 0 0 {name=l4 lab=B0}
C {lab_pin.sym} 440 70 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 440 40 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 40 0 0 {name=C1 W=1.5 L=1.5 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l7 lab=TOP}
C {lab_pin.sym} 620 70 0 1 {name=l8 lab=PLATE1}
C {sky130_fd_pr/nfet_01v8.sym} 820 40 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 10 0 1 {name=l9 lab=PLATE1}
C {lab_pin.sym} 800 40 0 0 {name=l10 lab=B1}
C {lab_pin.sym} 840 70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 840 40 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 40 0 0 {name=C2 W=1.5 L=1.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l13 lab=TOP}
C {lab_pin.sym} 1020 70 0 1 {name=l14 lab=PLATE2}
C {sky130_fd_pr/nfet_01v8.sym} 1220 40 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 10 0 1 {name=l15 lab=PLATE2}
C {lab_pin.sym} 1200 40 0 0 {name=l16 lab=B2}
C {lab_pin.sym} 1240 70 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1240 40 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 40 0 0 {name=C3 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l19 lab=TOP}
C {lab_pin.sym} 1420 70 0 1 {name=l20 lab=PLATE3}
C {sky130_fd_pr/nfet_01v8.sym} 1620 40 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 10 0 1 {name=l21 lab=PLATE3}
C {lab_pin.sym} 1600 40 0 0 {name=l22 lab=B3}
C {lab_pin.sym} 1640 70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1640 40 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 260 0 0 {name=C4 W=1.5 L=1.5 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=TOP}
C {lab_pin.sym} 220 290 0 1 {name=l26 lab=PLATE4}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l27 lab=PLATE4}
C {lab_pin.sym} 400 260 0 0 {name=l28 lab=B4}
C {lab_pin.sym} 440 290 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 440 260 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 260 0 0 {name=C5 W=1.5 L=1.5 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=TOP}
C {lab_pin.sym} 620 290 0 1 {name=l32 lab=PLATE5}
C {sky130_fd_pr/nfet_01v8.sym} 820 260 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 230 0 1 {name=l33 lab=PLATE5}
C {lab_pin.sym} 800 260 0 0 {name=l34 lab=B5}
C {lab_pin.sym} 840 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 840 260 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 260 0 0 {name=CD W=1.5 L=1.5 MF=36 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1020 290 0 1 {name=l38 lab=VSS}
