# Sizing of the oscillator

The ilro is a three-stage current-starved ring with the 6-bit bank capbank6 on node n1, a fixed MIM on each of nodes n1, n2 and n3, and a 10 MHz reference that enters n2 through a res_xhigh_po string. Each stage is an inverter of a 0.84/0.15 pfet_01v8 and a 0.42/0.15 nfet_01v8 between two starving devices. Every starving device is 18 units of its bias diode, a 1/2 um pfet or a 0.5/2 um nfet. The pfet diode is fed by the trim legs, and a pfet copy of it feeds the nfet diode. The legs are nfet units that share the gate of the diode of a beta-multiplier reference, 9 units always on and legs of 1, 2 and 4 units switched by TRIM0 to TRIM2. The reference is built on pfet units of 2/4 um, and its degenerated device sits in an n-well of its own tied to its source, so that the square law holds without body effect.

`akatune.sizing` computes these sizes from the specification and the kit's models before any cell is drawn. It writes every value, with its unit, to `akatune/sized.toml`, which the cell calls read. You regenerate that file with `make sizing`, which runs `python -m akatune.sizing --write` in about 30 s. Without `--write` the command prints the headline figures and any shortfalls. A test fails when the committed file differs from a fresh one, so you commit the file together with any change to the sizing. Every figure on this page that is taken from the sizing is the one in `akatune/sized.toml` as `make sizing` wrote it on the working tree of 2026-12-20 after commit 37d1a2b. The test run under "Check against simulation" found a fresh sizing equal to that file.

The limits come from the specification's locked limits file, which the sizing never edits. It reads the greatest supply current from the row supply_current, the least tuning ratio from tuning_ratio, the least phase span from phase_span, the greatest area from area and the spread of the reference current from reference_spread. The supply is the vdd of the corners tt, ss and ff, which must agree. A missing row, a missing bound, a unit other than the one expected or an unreadable file stops the sizing with a `SizingError`. The limits hold no row for the reference, so its frequency of 10 MHz is stated in the sizing.

```python
from akatune.sizing import Specification, Targets, size

sizing = size(Specification(reference_mhz=10.0), Targets(lock_fraction=0.06))
sizing.value("ring", "sum_capacitance")     # fF
sizing.shortfalls                            # empty when every limit and margin holds
```

`size` raises a `SizingError` for a reference frequency of zero or below, a tuning ratio of 1 or less, a phase span of 180 degrees or more, and a supply that does not exceed the greatest threshold of the ring's devices over tt, ss and ff (0.980 V, the ring's pfet unit at ss). Where a limit or a margin cannot be met, the result lists a shortfall with the bound and the sized value, and no bound is eased.

## Sized values

Every figure in this table comes from that run of `make sizing`. The targets are those of the plan, in the architecture's section "Budgets".

| Quantity | Sized | Plan target | Limit |
|---|---|---|---|
| ΣC at mid code | 740.6 fF | 0.67 pF | |
| Fixed MIM on n2 and on n3 | 246.9 fF, 10.96 um square | | |
| Fixed MIM on n1 | 38.31 fF, 4.225 um square | | |
| Bank step, effective | 4.269 fF | 4 fF | |
| Tuning ratio at tt | 1.444 | 1.4 | at least 1.3 |
| Ring tail current after trim, least corner | 13.94 uA (ss) | at least 12 uA | |
| Reference, bias branches and buffer, greatest corner | 4.59 uA (ss) | at most 5 uA | |
| Supply current, greatest corner | 19.74 uA (ff) | 17 uA | 25 uA |
| Supply current with the tail doubled, least corner | 32.46 uA (ss) | at least 29 uA | above 25 uA |
| Injection resistor | 412.3 kohm, 7 x 0.35 x 8.015 um | about 500 kohm | |
| ωL/ω0, least corner | 6.00% (ss) | at least 6% | |
| Worst phase span, least corner | 130.2 deg (ss) | | at least 120 deg |
| MSB switch resistance that hides the MSB | 51.95 kohm | stated | |
| Reference branch current | 1.00 uA at tt | 1 uA | |
| Area of the parts | 4648 um2 | 5000 um2 | 12000 um2 |

There is no shortfall. The catalogue cell resinject, 10 segments of 6.8 um and 499.4 kohm, would give ωL/ω0 of only 5.30% at tt and 4.95% at ss, so the injection string needs 7 segments of 8.015 um. Both strings are drawn with few long segments, because the kit's res_xhigh_po model is a behavioural resistor that costs most of every Newton iteration of the ilro's benches. In a 5 us run of the extracted ilro with 20 segments, the segments took 3.8 s of the 5.2 s, and the same run with 2 and 7 segments took 2.5 s (runs of a 5 us deck on the merged extraction, made on 2026-12-20 before the reference took its third segment). Seven is the fewest injection segments whose string still fits beside the fixed loads, and three the fewest reference segments that keep the reference within the row above the trim legs. The catalogue cell resinject_sized reads them from `akatune/sized.toml` and draws that string. The area counts the parts only, before the wiring between them.

## Characterisation

Two ngspice decks run at each of tt, ss and ff, three at once. Both read the thresholds of the ring's devices at a 0.9 V gate and a 0.1 V drain, the on-resistance of the drawn MSB switch at a full gate, and the square law of the reference's 2/4 um pfet unit, by fitting √I against Vsg between 0.25 and 1 uA. The first deck also measures the switch of the shrunk-MSB fault, one 0.42/15 nfet. That switch is kept out of the second deck, because any device added beside the probe ring changes the ring's time steps and with them Γ1 in its third digit. Because the square-law sweep runs in the second deck too, the change of its device from 1/2 um to 2/4 um moved Γ1 at ss from 1.529 to 1.535. The second deck runs the first-pass ring, which has a plain MIM of 245 fF on every node, 0.735 uA in each bias branch and REF held at 0.9 V through one res_xhigh_po device as long as resinject. The ring runs once free and once with 48 charge kicks into n2, each 2% of C_n2·VDD and three periods apart. The shift that each kick leaves on the later edges of n1 gives the impulse sensitivity Γ(x) of n2, and Γ1 is its first Fourier coefficient.

| Figure, from `make sizing` | tt | ss | ff |
|---|---|---|---|
| κ = f·V·ΣC/I of the first-pass ring | 0.926 | 0.963 | 0.865 |
| g, ring supply current over the starving devices' nominal current | 1.109 | 0.996 | 1.240 |
| Γ1 of n2 | 1.641 | 1.535 | 1.741 |
| µCox of the reference's 2/4 um pfet unit | 53.4 uA/V2 | 52.6 uA/V2 | 54.7 uA/V2 |
| Threshold of the 0.84/0.15 switch | 0.766 V | 0.789 V | 0.745 V |
| On-resistance of the drawn MSB switch, 32 x 0.84/0.15 | 31.8 ohm | 36.7 ohm | 27.6 ohm |
| On-resistance of the fault switch, 0.42/15 | 144.7 kohm | 165.9 kohm | 127.7 kohm |

Every multiplied device in these decks and in the test decks is written with `m=`, because on an instance of a kit device `mult=` does not multiply.

## Equations

The numbers in this section come from the same run of `make sizing`. The bank is taken as built, from the kit's MIM formula and the off-state load estimate of the capacitor bank's section "Figures", a load C_l of 1.5 fF on each off unit's bottom plate. One unit is C_u = 2 fF/um2 × (1.5 + 0.15) um × (1.5 + 0.15) um = 5.445 fF, an off unit adds C_u·C_l/(C_u + C_l) = 1.176 fF, and the effective step is s = C_u − 1.176 fF = 4.269 fF. Code k then loads n1 with 63 · 1.176 fF + k·s, from C0 = 74.09 fF to C63 = 343.0 fF. The extracted bank of the same section has C0 = 109.56 fF and a step of 4.470 fF, so the hand figures are 32% and 4.5% low, because they leave out the top-plate wiring and the mesh's coupling to the bottom plates. The same fixed MIMs on the extracted bank give a tuning ratio of 1.439.

The ring's frequency and power follow

f = κ·I / (V·ΣC),   P = ΣC·V²·f,

where I is the ring's supply current, which is its tail current, and κ is the characterised factor above. The tuning ratio is r = (ΣC + 31.5·s) / (ΣC − 31.5·s). A ratio of at least 1.4 needs ΣC at most 806.8 fF, and a tail of at least 12 uA at every corner after trim needs ΣC at least 679.8 fF, with the worst κ and half a trim step lost. The sizing takes their geometric mean, 740.6 fF, for which P is 24.0 uW and the tail that centres 10 MHz is 14.39 uA at tt, 13.84 uA at ss and 15.42 uA at ff. Each of n2 and n3 carries ΣC/3 = 246.9 fF, the load of n1 at mid code, and n1 carries the remaining 38.31 fF beside the bank.

The locking range is Adler's, recast for a ring through the impulse sensitivity of n2:

ωL = Γ1·Iinj / (2·q_max),   q_max = C_n2·VDD = 444.4 fC,   Iinj = 0.9 V / R.

With the least Γ1, 1.535 at ss, an ωL of 6% of ω0 needs Iinj of 2.183 uA and R of at most 412.3 kohm. Seven 0.35 um segments of 8.015 um give 412.3 kohm in the kit's model, and ωL/ω0 of 6.41% at tt, 6.00% at ss and 6.80% at ff.

The MSB vanishes when its shared switch cannot sink the displacement current of its plates during an edge of n1. The node slews at I/C_n1, so the 32 plates of 174.2 fF draw I_d = I·174.2/246.9 = 9.95 uA at tt. A switch whose square-law saturation current (VDD − Vth)/(2·R_on) is below that lets the bottom plate follow the top plate, which gives

R_hide = (VDD − Vth) / (2·I_d) = 51.95 kohm.

The drawn MSB switch has 31.8 ohm, 1635 times less. The shrunk switch of the planned fault, one 0.42/15 nfet, has 144.7 kohm at tt, 165.9 kohm at ss and 127.7 kohm at ff, which is 2.8, 3.2 and 2.5 times more. A 0.42/20 nfet is not used, because the kit's ss model of it stops ngspice with "Pclm = -0.00432268 is not positive" (`test_longer_fault_switch_stops_ngspice_at_ss`).

The tail is I = g·18·I_ref·(9 + t)/17, where t is the trim code and 17 is the number of units in the reference's nfet diode. Its 3-bit trim spans −28.0% to +28.0% of mid trim in steps of 8.0%. That range covers a reference current 15% off its design value at the sizing's trims, as the specification's stretch row reference_spread allows. On the extracted ilro, whose trims sit two steps higher, trim 7 brings code 32 to 10 MHz only with the tail current at most about 12% low at tt and 4% low at ss (the committed trim table), so a die with a lower current cannot centre code 32. At the kit's hh corner (tt devices, high resistance and high capacitance) trim 7 leaves code 32 at 8.33 MHz, whereas at hl (high resistance, low capacitance) trim 6 brings it to 10.27 MHz (the trim sweep of `make trims`, run outside sign-off at those corners at commit 8f21a75). Each switched leg reaches the legs' drain through one 0.42/0.15 nfet switch. The largest leg carries 4/17 of the reference current, so the switch drops under a millivolt and the leg stays in saturation beside the base.

| Trim, from `make sizing` | tt | ss | ff |
|---|---|---|---|
| Trim code that centres 10 MHz, before rounding | 3.25 | 3.91 | 3.01 |
| Committed trim | 3 | 4 | 3 |
| Tail current after trim | 14.09 uA | 13.94 uA | 15.40 uA |
| Free-running error at mid code | −2.05% | +0.69% | −0.10% |
| Reference current | 1.000 uA | 1.017 uA | 0.978 uA |

The reference follows the square law

I = 2 / (µCox·(W/L)·R²) · (1 − 1/√K)²,

with K = 4, W/L = 2/4 and µCox = 53.4 uA/V2 at tt. A branch current of 1 uA needs R = 136.8 kohm, and three 0.35 um segments of 6.21 um give 136.8 kohm. The diode pfet then has an overdrive of 0.274 V and a gate-source voltage of 1.238 V.

The reference's pfet units are 2/4 um, four times the area of the ring's 1/2 um unit at the same W/L, to cut the threshold mismatch of the diode and degenerated pfets. That mismatch sets most of the spread of the reference current, because a threshold offset ΔVth between the two pfets shifts the current by the fraction 2·ΔVth / 137 mV, where 137 mV is the drop across the string. In the runs of `signoff sim signoff/akatune.toml lock --corner tt --samples 40` on 2026-12-20, the free-running frequency of the 40 mismatch samples spread by 9.5% (one sigma) with 1/2 um units and by 7.5% with 2/4 um units. The ring's own pfet units stay 1/2 um.

On the code grid, code k runs free at f_k, and the trim leaves a centring error e of up to half a trim step at the committed trim, 4.17% at tt and ff and 3.85% at ss. A code locks when x_k = ((1 + e)·f_k/f_32 − 1) / (ωL/ω0) lies within ±1, and it settles at ψ_k = arcsin(x_k). The span is the difference of ψ between the outermost locked codes, and the sizing takes the worst over e. One code is 0.090 ωL at tt, and the worst span is 131.4 deg at tt, 130.2 deg at ss and 132.6 deg at ff. On a uniform grid the same arithmetic gives the plan's example, sin ψ = ±0.880 and 123.3 deg for a step of 0.16 ωL, and 114.7 deg with 5% less ωL (`test_plans_example_of_the_code_grid` and `test_five_percent_less_lock_loses_span`).

The supply current is the tail plus two reference branches, two bias branches and an allowance of 1 uA for the output buffer with its 20 fF load. That gives 18.51 uA at tt, 18.53 uA at ss and 19.74 uA at ff, and with the tail doubled 32.60 uA, 32.46 uA and 35.14 uA.

The buffer's devices are stated but its current is not computed here. Its first stage is a ring inverter starved by one unit on each side, so it draws at most about one bias branch while n3 slews. Its output edges are then slow, so the second stage is a plain inverter of 0.42/1 devices, long enough to keep its crowbar current small. The run of `ngspice -b benches/studies/ilro_op_tt.sp` at commit bed0ab4 averaged 0.695 uA in the buffer at tt, code 32 and trim 4 (ilro schematic at tt, with the sizing of that commit).

## Check against simulation

`tests/test_sizing.py` writes a tt deck of the sized ring with an ideal tail of the tt bias branch after trim, 0.7062 uA. Its bank is made of kit devices, 2^k units and 2^k switch devices for bit k, with the route part of the off-state load, 1.2 fF a unit, on each bottom plate. REF drives n2 through one res_xhigh_po device of the sized string's resistance, held at 0.9 V in free-running runs and a 0.9 V-peak sine on 0.9 V otherwise. One transient steps the free-running codes, and two step the codes outward from the predicted centre of the lock window with the sine on, holding each code for 3 us. A code counts as locked under the lock bench's rule. The run of `taskset -c 0,1 .venv/bin/python -m pytest -q -s tests/test_sizing.py` on the working tree of 2026-12-20 after commit 37d1a2b took 255 s on two cores of a shared machine, of which 112 s is the sizing and 76 s the three decks, which shared the two cores. It predicted the lock window round code 28 and swept codes 10 to 46. It ended with 122 passed and 1 xfailed.

| Figure, from that run | Predicted | Simulated | Tolerance | Test | Result |
|---|---|---|---|---|---|
| Free-running frequency at code 32 | 9.767 MHz | 10.025 MHz (+2.6%) | 15% | `test_frequency_at_code_32` | pass |
| Free-running error at mid code after trim | −2.05% | +0.54% | same sign, within half a trim step (4.17%) | `test_trim_centring_has_the_sign_of_the_simulation` | fail, held as a strict xfail |
| Tuning ratio, f(0)/f(63) | 1.444 | 1.485 (+2.8%) | 15% | `test_tuning_ratio` | pass |
| Supply current at code 32, ring and two bias branches | 15.50 uA | 15.98 uA (+3.1%) | 15% | `test_supply_current` | pass |
| ωL/ω0, arcsine fit over the 19 locked codes | 0.0641 | 0.0683 (+6.5%) | 25% | `test_lock_window` | pass |
| MSB step left with a 104.4 kohm switch, 2.01 R_hide | below 10% | none (−3%) | | `test_msb_hidden_at_twice_the_hiding_resistance` | pass |
| MSB step left with a 26.8 kohm switch, 0.52 R_hide | above 50% | 62% | | `test_msb_shown_at_half_the_hiding_resistance` | pass |

The centring check fails. The sizing puts the free-running frequency at mid code 2.05% below 10 MHz after trim 3 at tt, and the simulated ring runs 0.54% above it. The two are 2.6% apart, within half a trim step, but of opposite sign. The test is kept as a strict xfail and listed as the miss miss:test:sizing_trim_centring_sign.

The simulated error at mid code is taken from code 32, half a step above it. The same test also holds the sized f(32) to the one that the sized centring error gives, within 0.1%, so a centring error of the wrong sign fails both checks.

The codes that locked within their 3 us holds run free from +5.42% to −4.93% of the reference, and their phases lie 99 deg apart. These offsets bound the window only from below, because the phase settles with τ = 1/(ωL cos ψ), which grows without limit towards the edges, so the arcsine fit is the figure that the test holds against the prediction. The lock bench's longer holds at the edges set the span that sign-off judges.

The same file holds the committed file against a fresh sizing, refuses each bad input, and puts one case on each side of every point where a limit or margin decides. Those points are the greatest tuning ratio with no MIM on n1 (1.5475), the greatest tail that a ratio target of 1.447 allows (13.938 uA, worked out by the test from the characterised figures with the equations above), and the greatest ωL/ω0 that the shortest string allows (0.996). The others are the budget outside the ring, the doubled supply against its target and against the limit, the supply limit, the worst span and the area.

Every pick of a worst corner is tested on values made by hand, with the worst corner at ss and then at ff. These are the greatest threshold, the greater of the ratio limit and the ratio target, the greatest κ for the least ΣC, the extreme corners that set the trim base, the trim code held within its legs, the least Γ1 and each shortfall's worst corner (least tail, greatest current outside the ring, least ωL/ω0, greatest supply, least doubled supply, least span and worst centring). The worst span is also tested on a skewed code grid and its mirror image. The readers of the characterisation are tested on the device-deck output and the square-law sweep in `tests/cases/sizing`, which `tests/cases/sizing/make_sizing_cases.py` writes, and on the committed LEF of capbank6. A missing file or output, a garbled line, a value that is not a finite number and a figure printed twice each fail, as do a square-law sweep out of order and a LEF with no SIZE, two SIZEs or a garbled one. The locked limits are tested with another limits file in the same folder and with each of its rows removed or garbled.
