# Reference waveform study

The deck ref_waveform_tt.sp runs a three-stage current-starved ring with the 6-bit bank on n1, ideal bias and code sources, and a 0.35 x 70 um res_xhigh_po injection resistor (516 kohm at tt, as `string_resistance` gives it), at tt. It compares a 10 MHz sine on REF (0.9 V DC, 0.9 V peak) with a 0 to 1.8 V clock of 1 ns edges. The sources are ideal, and the study is not part of sign-off. The ideal bias is 1.70 uA, below the 10 MHz centring value of 1.86 uA, because at 1.86 uA the slow-side lock edge lies beyond code 63 and neither span can be measured. That case is not part of the run below.

Two free-running transients step every code with REF held at 0.9 V and at 0 V. Four locked transients then step the code every 8 us, upward from code 24 and downward from code 23 for each waveform. The script ref_waveform.py reads the six raw files that the deck writes and prints one row for each code and then the summary.

A code is locked when its period over the last 20 cycles of its hold is within 0.1% of 100 ns and its phase drifts by less than 1 degree. Phase is taken at the centre of each high half-cycle of n3 against the rising 0.9 V crossing of REF. The centre code, the one that runs free nearest 10 MHz, must pass the same test before the locked run around it is counted, and an unlocked centre code gives no locked run.

## Run

The figures below come from this run at commit 50e321e, with ngspice 45 on one thread. The deck ran in 139 s, and the script needs only numpy. Run it from a scratch folder, because the deck writes its raw files into the folder it runs in.

```sh
repo=$PWD
cd "$(mktemp -d)"
ngspice -b "$repo/benches/studies/ref_waveform_tt.sp"
"$repo/.venv/bin/python" "$repo/benches/studies/ref_waveform.py" .
```

## Result

Code 17 runs free nearest 10 MHz, at 9.967 MHz with REF at 0.9 V and at 9.726 MHz with REF at 0 V (-2.42%). It passes the lock test with both waveforms, with a period of 100.0000 ns and a drift of 0.00 degrees. No code outside the run around code 17 locks.

| REF drive | Locked codes | Free-running offset of the outermost locked codes | Free-running offset of the first unlocked codes | Phase span | Step near the centre (codes 13 to 20) | Largest step |
|---|---|---|---|---|---|---|
| sine, 0.9 V DC, 0.9 V peak | 8 to 30 (23) | +7.21%, -7.94% | +8.22%, -8.49% | 144.1 deg | 4.7 to 6.1 deg | 13.96 deg (codes 11 to 12) |
| clock, 0 to 1.8 V, 1 ns edges | 6 to 36 (31) | +9.11%, -10.61% | +10.14%, -11.05% | 173.4 deg | 2.9 to 3.7 deg | 38.86 deg (codes 33 to 34) |

The least step in the locked run is 4.35 degrees for the sine and 2.63 degrees for the clock. The steps near the centre are taken from the phases that the script prints for codes 13 to 20. These figures are the same as those quoted in the design review (Reference waveform study).
