v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=A}
C {iopin.sym} 0 40 0 0 {name=p2 lab=B}
C {iopin.sym} 0 80 0 0 {name=p3 lab=T1}
C {iopin.sym} 0 120 0 0 {name=p4 lab=T2}
C {iopin.sym} 0 160 0 0 {name=p5 lab=T3}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 220 40 0 0 {name=R1 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=A}
C {lab_pin.sym} 220 10 0 1 {name=l2 lab=T1}
C {lab_pin.sym} 200 40 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 40 0 0 {name=R2 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 1 {name=l4 lab=T1}
C {lab_pin.sym} 400 10 0 1 {name=l5 lab=T2}
C {lab_pin.sym} 380 40 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 580 40 0 0 {name=R3 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 580 70 0 1 {name=l7 lab=T2}
C {lab_pin.sym} 580 10 0 1 {name=l8 lab=T3}
C {lab_pin.sym} 560 40 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 760 40 0 0 {name=R4 L=2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 760 70 0 1 {name=l10 lab=T3}
C {lab_pin.sym} 760 10 0 1 {name=l11 lab=B}
C {lab_pin.sym} 740 40 0 0 {name=l12 lab=VSS}
