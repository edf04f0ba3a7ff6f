.subckt empty A VSS
.ends
