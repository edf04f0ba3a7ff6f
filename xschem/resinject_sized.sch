v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=A}
C {iopin.sym} 0 40 0 0 {name=p2 lab=B}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 220 40 0 0 {name=R1 L=5.61 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=A}
C {lab_pin.sym} 220 10 0 1 {name=l2 lab=N1}
C {lab_pin.sym} 200 40 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 40 0 0 {name=R2 L=5.61 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 1 {name=l4 lab=N1}
C {lab_pin.sym} 400 10 0 1 {name=l5 lab=N2}
C {lab_pin.sym} 380 40 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 40 0 0 {name=R3 L=5.61 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 70 0 1 {name=l7 lab=N2}
C {lab_pin.sym} 580 10 0 1 {name=l8 lab=N3}
C {lab_pin.sym} 560 40 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 760 40 0 0 {name=R4 L=5.61 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 70 0 1 {name=l10 lab=N3}
C {lab_pin.sym} 760 10 0 1 {name=l11 lab=N4}
C {lab_pin.sym} 740 40 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 940 40 0 0 {name=R5 L=5.61 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 70 0 1 {name=l13 lab=N4}
C {lab_pin.sym} 940 10 0 1 {name=l14 lab=N5}
C {lab_pin.sym} 920 40 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 40 0 0 {name=R6 L=5.61 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 70 0 1 {name=l16 lab=N5}
C {lab_pin.sym} 1120 10 0 1 {name=l17 lab=N6}
C {lab_pin.sym} 1100 40 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 40 0 0 {name=R7 L=5.61 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 70 0 1 {name=l19 lab=N6}
C {lab_pin.sym} 1300 10 0 1 {name=l20 lab=N7}
C {lab_pin.sym} 1280 40 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 40 0 0 {name=R8 L=5.61 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 70 0 1 {name=l22 lab=N7}
C {lab_pin.sym} 1480 10 0 1 {name=l23 lab=N8}
C {lab_pin.sym} 1460 40 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 220 260 0 0 {name=R9 L=5.61 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=N8}
C {lab_pin.sym} 220 230 0 1 {name=l26 lab=N9}
C {lab_pin.sym} 200 260 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 260 0 0 {name=R10 L=5.61 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 290 0 1 {name=l28 lab=N9}
C {lab_pin.sym} 400 230 0 1 {name=l29 lab=B}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=VSS}
