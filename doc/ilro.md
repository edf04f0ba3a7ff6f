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

On a chip, choose the trim once for each die: with REF held at 0.9 V and code 32, keep the trim that puts OUT nearest 10 MHz. The committed trims are that choice at the simulated corners.

`tests/test_trims.py` runs code 32 at each corner's committed trim and fails when it is off 10 MHz by half a trim step or more (4.167% at tt and ff and 3.846% at ss, from the sizing). Rerun `make trims` after any change to the ilro's layout or netlist, and commit the table with the change.

| Code 32, `make trims` at commit aef213a | tt | ss | ff |
|---|---|---|---|
| Committed trim | 5 | 6 | 4 |
| Frequency at that trim | 10.112 MHz | 9.861 MHz | 9.959 MHz |
| Error against 10 MHz | +1.12% | −1.39% | −0.41% |
| The sizing's trim, and code 32 there | 3, 8.856 MHz | 4, 8.783 MHz | 3, 9.240 MHz |
| The sizing's centring error at its trim | −2.05% | +0.69% | −0.10% |

At the sizing's trims code 32 runs 11.4%, 12.2% and 7.6% below 10 MHz, so the extracted ilro takes trims two steps higher than the sizing at every corner. The schematic, whose devices carry no junctions and whose nodes carry no wiring, ran well above 10 MHz at the sizing's trims and took trims 2, 3 and 2 (`make trims` at commit 0b57fc7, with the 1/2 um reference units of that commit).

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

Every figure in this table comes from the run of `taskset -c 2-5 signoff sim signoff/akatune.toml tune supply lock --corner tt,ss,ff --samples 0 -j 4 --out build/signoff/nominal` on the working tree of 2026-12-20 after commit 37d1a2b, on the ilro's merged extracted netlist.

| Figure | tt | ss | ff |
|---|---|---|---|
| Committed trim | 5 | 6 | 4 |
| fmax_mhz (code 0) | 12.493 | 12.064 | 12.383 |
| Code 32 in MHz, from the supply bench | 10.116 | 9.866 | 9.950 |
| fmin_mhz (code 63) | 9.016 | 8.740 | 8.879 |
| fratio, at least 1.3 | 1.386 | 1.380 | 1.395 |
| step_max_lsb, into code | 2.17, 1 | 1.97, 1 | 2.31, 1 |
| step_min_lsb, into code | 0.356, 63 | 0.398, 63 | 0.330, 63 |
| idd_ua, at most 25 uA, at code 0 | 22.01 uA | 20.96 uA | 22.93 uA |

tuning_ratio is met at every corner, the least being 1.380 at ss, and supply_current is met at every corner, the greatest being 22.93 uA at ff. The frequency falls with every step of the code at every corner, since step_min_lsb is positive.

## Against the sizing

`tests/test_ilro_sizing.py` runs the supply bench at tt through `signoff sim` on the merged extracted netlist and holds the frequency at code 32, f(0)/f(63) and the supply current at code 32 to the sizing's predictions at the committed trim, with the tolerances of the sizing document's check against simulation (15%). All three pass. The extracted ring carries the junctions and wiring that the schematic lacked, so the tuning ratio, which missed its tolerance on the schematic (1.858 against 1.445), now lies within 5% of the sizing's.

## Faults

| Fault | Patch | Must fail |
|---|---|---|
| tail_ratio_doubled | every ring stage's starving devices 36 units instead of 18, in the layout and the schematic of ringstage | spec:supply_current |
| msb_switch_shrunk | the bank's MSB switch one 0.42/15 nfet in layout and schematic, so capbank6 still matches | spec:tuning_ratio |

Both build with `make all merged`, so sign-off simulates their extracted ilro. Before the strings and the reference took their present sizes, `signoff sim signoff/akatune.toml supply --corner tt,ss,ff` on a copy with the tail fault gave 35.89, 34.21 and 37.44 uA, and `signoff sim signoff/akatune.toml tune --corner tt,ss,ff` on a copy with the MSB fault gave fratio 1.257, 1.237 and 1.267 (both on 2026-12-20 after commit 9ce2f9e). On the schematic the MSB fault was not caught (1.545 to 1.667), because the schematic's off units carried no junction or route load. Sign-off's fault check runs both faults on every CI run.

## Runtime

Each bench states its runtime in its header. In the run of the Results section, held to 4 cores with four runs at a time, the tune bench took about 60 s at each corner, the supply bench about 15 s and the lock bench about 100 s. `make trims` runs its three corners in about 40 s on 2 cores.
