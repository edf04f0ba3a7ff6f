v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=D}
C {ipin.sym} 0 40 0 0 {name=p2 lab=G}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 40 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 10 0 1 {name=l1 lab=D}
C {lab_pin.sym} 200 40 0 0 {name=l2 lab=G}
C {lab_pin.sym} 240 70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 240 40 0 1 {name=l4 lab=VSS}
