# datasheet case: limits
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
cell = "ilro"
max = 25
unit = "uA"
about = "supply current at the worst code"

[[spec]]
name = "tuning_ratio"
figure = "tune.fratio"
cell = "ilro"
min = 1.3
about = "fmax/fmin over every code"

[[spec]]
name = "phase_monotonic"
figure = "lock.monotonic"
cell = "ilro"
samples = 40
statistic = "mean"
min = 0.95
corners = ["tt"]
reason = "mismatch samples are run at the typical corner"

[[spec]]
name = "area"
figure = "ilro.area_um2"
max = 12000
unit = "um2"

[[spec]]
name = "fit_residual"
figure = "lock.fit_residual_deg"
cell = "ilro"
max = 5
unit = "deg"
stretch = true
about = "largest residual of the arcsine fit"

[[spec]]
name = "pair_span"
figure = "pair.diff_span_deg"
cell = "ilro"
min = 240
unit = "deg"
stretch = true
about = "differential phase span of two oscillators"
