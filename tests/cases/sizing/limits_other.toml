# Limits of another specification, for the sizing's reading of the locked limits
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.7
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.7
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.7
temp = 27

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
cell = "ilro"
max = 30
unit = "uA"

[[spec]]
name = "tuning_ratio"
figure = "tune.fratio"
cell = "ilro"
min = 1.25

[[spec]]
name = "phase_span"
figure = "lock.phase_span_deg"
cell = "ilro"
min = 110
unit = "deg"

[[spec]]
name = "area"
figure = "ilro.area_um2"
max = 15000
unit = "um2"

[[spec]]
name = "reference_spread"
figure = "bias.iref_dev_pct"
cell = "betaref"
min = -10
max = 10
unit = "%"
stretch = true
