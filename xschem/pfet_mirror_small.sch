v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {opin.sym} 0 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 220 40 0 0 {name=M1 L=1 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 70 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 200 40 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 240 10 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 240 40 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 40 0 0 {name=M2 L=1 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 400 40 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 440 10 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 40 0 1 {name=l8 lab=VDD}
