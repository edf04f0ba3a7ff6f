.subckt no_model A VSS
XM1 L=0.15 W=0.42
.ends
