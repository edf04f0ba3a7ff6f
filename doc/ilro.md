# The oscillator free-running

The ilro runs free whenever REF is held at 0.9 V. Its frequency then follows the code and the trim, and its supply current follows the trim. Three runs measure it that way: `make trims`, which chooses the trim of each corner once, and the tune and supply benches, which sign-off runs at every corner with that trim. All three drive the same bench around the ilro, on the model library that sign-off uses (the kit's libs.tech/combined).

| Bench net | Drive |
|---|---|
| VDD | the corner's supply, 1.8 V |
| REF | 0.9 V DC, pulled to 0 V from 10 ns to 40 ns so that the ring leaves its operating point at once |
| CODE0 to CODE5 | 0 V or VDD, each change over 1 ns |
| TRIM0 to TRIM2 | 0 V or VDD, the committed trim of the corner |
| OUT | a 20 fF load |

Every run is one ngspice transient on one thread, with the trapezoidal method, `reltol=1e-3` and a largest step of 2 ns. On the merged extracted ilro at tt the tune bench ran in 112 s with these settings against 200 s with `method=gear`, `reltol=1e-4` and 1 ns, and no code's frequency moved by more than 0.08%. Gear at 2 ns ran as fast but 0.39% low. The operating point is found by gmin stepping alone (`noopiter`), because the plain Newton start left the extracted ilro at ff with n2 at 3.6 V, twice the supply, and the transient never left that point. The frequency of a held code is the number of whole periods between the first and last rising 0.9 V crossings of its judging window, over the time between them. Each hold discards its first part, and its judging window must hold at least 6 whole periods. A hold counts as settled only when the mean period of the second half of its window is within 0.1% of the first half's, and a hold that has not settled fails the run. Any ngspice error, a missing or garbled waveform file and a code that never crosses 0.9 V also fail the run, and a bench that fails prints no figure.

## Committed trims

`make trims` runs the ilro's merged extracted netlist (`build/merged/ilro.spice`, see the layout guide) at code 32 at tt, ss and ff, one ngspice run for each corner, stepping the trim from 0 to 7 inside it. The first trim is held 2.4 us and judged after 1.4 us, and every later trim is held 2.0 us and judged after 0.8 us, long enough for 6 whole periods at trim 0. The trim that puts code 32 nearest 10 MHz is written to `akatune/trims.toml`, which says that it is generated, and you commit it. No bench searches the trim, so a fault in the tail mirror is never trimmed away.

`tests/test_trims.py` runs code 32 at each corner's committed trim and fails when it is off 10 MHz by half a trim step or more (3.571% at every corner, from the sizing). Rerun `make trims` after any change to the ilro's layout or netlist, and commit the table with the change.

| Code 32, `make trims` at commit d57de60 | tt | ss | ff |
|---|---|---|---|
| Committed trim | 5 | 6 | 4 |
| Frequency at that trim | 9.952 MHz | 9.787 MHz | 9.715 MHz |
| Error against 10 MHz | −0.48% | −2.13% | −2.85% |
| Trim 4, the sizing's trim | 9.380 MHz | 8.783 MHz | 9.715 MHz |
| Sizing's trim and its error | 4, +2.76% | 4, −0.61% | 4, +3.20% |

At trim 4 code 32 runs 6.2%, 12.2% and 2.8% below 10 MHz, so the extracted ilro takes trims one step, two steps and no step higher than the sizing. The schematic, whose devices carry no junctions and whose nodes carry no wiring, ran 13.3%, 6.4% and 17.0% above 10 MHz at trim 4 and took trims 2, 3 and 2 (`make trims` at commit 0b57fc7).

## Tune bench

The tune bench is `python3 -m akatune.benches.tune`. It steps all 64 codes in one transient, downward from code 63, because code 63 holds every bottom plate on its switch and settles at once. A plate that a later step lets go starts from ground and settles within a few periods, whereas a plate left floating at the operating point takes microseconds. Code 63 is held 2.4 us and judged after 1.4 us, and every other code is held 1.4 us and judged after 0.5 us, 90.6 us in all.

The bench prints these figures, and writes the frequency of every code, in Hz, to `frequencies.txt` in its run folder for the lock bench.

| Figure | Meaning |
|---|---|
| fratio | the highest frequency of any code over the lowest, which the row tuning_ratio holds to at least 1.3 |
| fmax_mhz, fmin_mhz | those two frequencies |
| fmax_code, fmin_code | their codes |
| step_max_lsb, step_min_lsb | the greatest and least step between adjacent codes, in units of the mean step from code 0 to code 63, so that a step against the overall direction is negative |
| step_max_code, step_min_code | the code that each of those steps goes into |
| step_mean_khz | the mean step, negative for a frequency that falls with the code |

## Supply bench

The supply bench is `python3 -m akatune.benches.supply`. It holds codes 63, 32 and 0 in one transient with the tune bench's holds, 5.2 us in all, and averages the current drawn from VDD over the whole periods of each judging window. The periods are counted on n3, the ring node that drives the buffer, and not on OUT. The buffer cannot follow the ring at the speed of the tail_ratio_doubled fault at code 0, and the current must still be measured there. It prints idd_ua, the greatest of the three currents, which the row supply_current holds to at most 25 uA, with idd_code, each code's current (idd_code0_ua and so on) and each code's frequency (f_code0_mhz and so on).

## Results

Every figure in this table comes from `taskset -c 0,1 signoff run signoff/akatune.toml --only spec,faults -v` at commit 0b57fc7, on the ilro schematic, because the ilro has no layout yet. The predictions are the sizing's (`akatune/sized.toml`), taken to the committed trim. The tail current and the bias branches scale with 10 + trim, and the reference and the buffer allowance do not. At ss and ff, where the sizing states no frequency, code 32 runs at 10 MHz × (1 + the sizing's centring error) × ΣC(31.5)/ΣC(32), as it does at tt, and codes 0 and 63 follow from the sizing's ΣC at codes 0, 32 and 63.

| Figure | tt | ss | ff |
|---|---|---|---|
| Committed trim | 2 | 3 | 2 |
| fmax_mhz (code 0), predicted | 15.409, 10.77 | 15.000, 11.28 | 15.845, 10.81 |
| Code 32 in MHz, predicted | 9.894, 8.786 | 10.049, 9.202 | 10.060, 8.820 |
| fmin_mhz (code 63), predicted | 8.294, 7.451 | 8.382, 7.806 | 8.420, 7.482 |
| fratio, predicted | 1.858, 1.445 | 1.790, 1.445 | 1.882, 1.445 |
| step_max_lsb, into code | 4.13, 1 | 3.47, 1 | 4.61, 1 |
| step_min_lsb, into code | 0.280, 63 | 0.345, 63 | 0.280, 63 |
| Supply current at code 0 | 18.92 uA | 18.30 uA | 20.61 uA |
| Supply current at code 32, predicted | 17.87 uA, 16.91 uA | 17.57 uA, 17.24 uA | 19.20 uA, 17.74 uA |
| Supply current at code 63 | 17.95 uA | 17.60 uA | 19.26 uA |
| idd_ua | 18.92 uA | 18.30 uA | 20.61 uA |

tuning_ratio is met on the schematic at every corner, the least being 1.790 at ss, and supply_current is met on the schematic at every corner, the greatest being 20.61 uA at ff. The frequency falls with every step of the code at every corner, since step_min_lsb is positive.

## Against the sizing

`tests/test_ilro_sizing.py` runs the supply bench at tt through `signoff sim` and holds three figures to the sizing's predictions at the committed trim, with the tolerances of the sizing document's check against simulation.

| Figure at tt, `tests/test_ilro_sizing.py` at commit 0b57fc7 | Predicted | Schematic | Tolerance | Result |
|---|---|---|---|---|
| Frequency at code 32, trim 2 | 8.786 MHz | 9.893 MHz (+12.6%) | 15% | pass |
| f(0)/f(63) | 1.445 | 1.858 (+28.6%) | 15% | fail, a listed miss |
| Supply current at code 32, trim 2 | 16.91 uA | 17.87 uA (+5.7%) | 15% | pass |

The supply current is close. The ring itself draws more than the sizing's tail, because the reference runs 3.5% above its design current and the ring draws 1.136 bias branches for each unit of its starving devices against the characterised 1.109 (the study record "ilro schematic at tt", section Result).

The frequency at code 32 is 12.6% high at tt, 9.2% at ss and 14.1% at ff. The higher ring current accounts for part of it. The schematic's devices also carry no drain or source junction, because the schematic netlist gives no area or perimeter and the kit's device subcircuits then take zero, so every ring node is lighter than in the sizing's probe ring and in the layout.

The tuning ratio misses its tolerance, and the miss stands in the test as `miss:test:ilro_tuning_ratio_against_sizing`. There are two reasons. The sizing gives each off unit 1.176 fF, its MIM in series with a drain junction and 1.2 fF of route on its bottom plate. The schematic has neither, so an off unit adds only its switch's gate overlap, and code 0 loads n1 far less than the sizing's 74.09 fF. With off units of no load at all, the sizing's ΣC gives a ratio of 872.9 fF / 529.9 fF = 1.647, and the schematic's ratio exceeds even that. The rest is in the ring, whose period is not proportional to ΣC over the code range. At tt the step into code 1 is 4.13 mean steps and the step into code 63 is 0.280, a ratio of 14.7. Each code adds the same capacitance, so f = κ·I/(V·ΣC) with one κ would give a ratio of (fmax/fmin)² = 3.45. The lightly loaded n1 of the low codes costs more period for each femtofarad than the heavy n1 of the high codes. The extracted bank, with 109.6 fF at code 0, loads n1 more at the low codes and should lower the ratio on the layout, but the bend of the period belongs to the ring and not to the bank's model.

## Faults

| Fault | Patch | Must fail | Result on the schematic |
|---|---|---|---|
| tail_ratio_doubled | every ring stage's starving devices 36 units instead of 18 | spec:supply_current | caught: 31.06 uA at tt, 30.36 uA at ss and 34.64 uA at ff, each at code 0 |
| msb_switch_shrunk | the bank's MSB switch one 0.42/15 nfet in layout and schematic, so capbank6 still matches | spec:tuning_ratio | not caught, and not entered in `signoff/akatune.toml` |

The tail_ratio_doubled figures come from the same sign-off run as the results above. The sizing predicts 29.55 uA at tt, 29.97 uA at ss and 31.35 uA at ff at code 32 with the committed trims, against 30.16 uA, 29.29 uA and 33.05 uA on the schematic. With this fault OUT stops toggling at code 0 at tt and ff, because the buffer cannot follow the ring, and that is why the supply bench counts its periods on n3.

The shrunk MSB switch does hide the MSB. On the schematic, code 32 then runs near code 0 and the frequency rises by about 52 mean steps from code 31 to 32. The lower half of the bank alone still spans far more than 1.3, for the reasons of the last section, so fmax/fmin stays well above the limit. `signoff run signoff/msbprobe.toml --only faults -v` at commit 0b57fc7, on a copy of `signoff/akatune.toml` whose only fault is the entry below, measured these on the faulty schematic.

| msb_switch_shrunk on the schematic | tt | ss | ff |
|---|---|---|---|
| fratio | 1.640 | 1.545 | 1.667 |
| fmin, at code 31 | 10.10 MHz | 10.26 MHz | 10.26 MHz |
| step_min_lsb, into code 32 | −52.5 | −53.3 | −52.1 |

```toml
[[fault]]
name = "msb_switch_shrunk"
patch = "tests/faults/msb_switch_shrunk.patch"
build = "make all"
fails = "spec:tuning_ratio"
```

Whether the extracted ilro, with the bank's route and junction loads, brings the faulty ratio below 1.3 is open. The fault waits for it, and stands as unbuilt:fault:msb_switch_shrunk in `signoff/pending` until then.

## Runtime

Each bench states its runtime at tt in its header, measured on the ilro schematic with the run held to one core.

| Run | Runtime at tt, one core |
|---|---|
| tune bench, `signoff sim signoff/akatune.toml tune --corner tt --schematic` | 144 s |
| supply bench, `signoff sim signoff/akatune.toml supply --corner tt --schematic` | 14 s |
| `make trims`, all three corners | 84 s |

The whole `signoff run --only spec,faults` above took 463 s held to two cores, of which the tune bench took 132 s to 172 s at each corner.
