v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=L_IN}
C {opin.sym} 0 40 0 0 {name=p2 lab=L_OUT}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} 0 120 0 0 {name=p4 lab=R_IN}
C {opin.sym} 0 160 0 0 {name=p5 lab=R_OUT}
C {iopin.sym} 0 200 0 0 {name=p6 lab=R_VDD}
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
C {sky130_fd_pr/pfet_01v8.sym} 620 40 0 0 {name=R_M1 L=1 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=R_IN}
C {lab_pin.sym} 600 40 0 0 {name=l10 lab=R_IN}
C {lab_pin.sym} 640 10 0 1 {name=l11 lab=R_VDD}
C {lab_pin.sym} 640 40 0 1 {name=l12 lab=R_VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 40 0 0 {name=R_M2 L=1 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 0 1 {name=l13 lab=R_OUT}
C {lab_pin.sym} 800 40 0 0 {name=l14 lab=R_IN}
C {lab_pin.sym} 840 10 0 1 {name=l15 lab=R_VDD}
C {lab_pin.sym} 840 40 0 1 {name=l16 lab=R_VDD}
