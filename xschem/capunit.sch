v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=TOP}
C {ipin.sym} 0 40 0 0 {name=p2 lab=G}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 40 0 0 {name=C1 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l1 lab=TOP}
C {lab_pin.sym} 220 70 0 1 {name=l2 lab=BOTTOM}
C {sky130_fd_pr/nfet_01v8.sym} 420 40 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 10 0 1 {name=l3 lab=BOTTOM}
C {lab_pin.sym} 400 40 0 0 {name=l4 lab=G}
C {lab_pin.sym} 440 70 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 440 40 0 1 {name=l6 lab=VSS}
