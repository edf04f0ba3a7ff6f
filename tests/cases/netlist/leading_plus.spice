+ L=0.15
.subckt leading_plus A VSS
.ends
