v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 0 0 0 0 {name=p1 lab=DA}
C {opin.sym} 0 40 0 0 {name=p2 lab=DB}
C {ipin.sym} 0 80 0 0 {name=p3 lab=GA}
C {ipin.sym} 0 120 0 0 {name=p4 lab=GB}
C {iopin.sym} 0 160 0 0 {name=p5 lab=S}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 220 40 0 0 {name=MA L=1 W=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 70 0 1 {name=l1 lab=DA}
C {lab_pin.sym} 200 40 0 0 {name=l2 lab=GA}
C {lab_pin.sym} 240 10 0 1 {name=l3 lab=S}
C {lab_pin.sym} 240 40 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 40 0 0 {name=MB L=1 W=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=l5 lab=DB}
C {lab_pin.sym} 400 40 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 440 10 0 1 {name=l7 lab=S}
C {lab_pin.sym} 440 40 0 1 {name=l8 lab=VDD}
