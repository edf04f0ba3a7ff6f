# Beta-multiplier reference

betaref is the current reference of the ilro. Every current of the oscillator is mirrored from its output NBIAS, the gate of an nfet diode of 17 units of 0.5/2 um nfet_01v8, which the trim legs copy. The reference is a beta multiplier on 2/4 um pfet_01v8 units. The diode pfet MP1 is one unit, and the degenerated pfet MP2 is four units (K = 4) in an n-well of its own tied to its source RS, so that it has no body effect. A string of three res_xhigh_po segments of 0.35 um x 6.21 um (136.8 kohm at tt) runs from VDD to RS. The nfet MN1 (17 units, drain PG) and the diode MN2 (17 units, drain NBIAS) force equal currents into the two branches, and each branch carries 1.0 uA by design (1.000 uA by the square law at tt). The sizes are read from the sizing's [reference] and [tail] tables when the cell is drawn.

The pfet units have four times the area of the ring's 1/2 um unit at the same W/L, because the threshold mismatch of MP1 and MP2 sets most of the spread of the reference current. The spreads measured with both units are given in Sizing of the oscillator, section "Equations".

## Call

```python
from akatune.blocks import betaref_layout, betaref_schematic

layout = betaref_layout()          # the drawing, written out by akatune.magic
schematic = betaref_schematic()    # the xschem schematic, written out by akatune.schematic
```

betaref is a catalogue cell, so `make all` builds its GDS, LEF and netlist with the rest of the catalogue. Both calls raise a `LayoutError` when the sizing is missing or lacks one of the values they read.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | inout | supply, the diode pfet's source and well, and the top of the string |
| NBIAS | output | gate of the nfet diode, to be mirrored by nfet_01v8 units of 0.5/2 um |
| VSS | inout | ground, the p-tap ring and the nfet sources |

VDD and VSS are labelled on metal1 and NBIAS on metal2. The inner nets PG (the pfet gates), RS (the degenerated source) and RN1 and RN2 (the string's taps) are labelled too, so that a testbench can reach them as `xdut.pg` in the extracted netlist.

## Start-up

The reference has a second, stable state in which no current flows. The start-up device MS is one nfet_01v8 of 0.42/4 um, diode-connected from PG (drain and gate) to NBIAS (source), with its body on VSS. In the zero-current state PG sits a few hundred millivolts below VDD and NBIAS near 0 V, so MS conducts and lifts NBIAS, and MN1 then pulls PG down and turns the pfets on. Once the reference has started, PG sits within 41 mV of NBIAS at every corner, and the source of MS sits on NBIAS, 0.54 V to 0.59 V above its body. MS then carries under 2 fA, which the budget of the ilro can leave out. It steers current between the two branches and draws nothing from the supply of its own.

With the supply ramped from 0 to 1.8 V over 10 us, the branch current stays below 0.035 uA until the end of the ramp at every corner. It builds up only once the supply holds at 1.8 V, and it settles between 11.2 us (ff) and 12.7 us (ss), 1.2 us to 2.7 us after the end of the ramp (Figures). These times hold at 27 °C. At −40 °C the reference takes longer than 20 us at tt and ss: the bias bench's deck, run outside sign-off at −40 °C for 300 us on the extracted cell at commit 8f21a75, settled after 26.2 us at tt and 36.0 us at ss, 25% and 26% below the design current.

## Layout

The cell measures 57.80 um x 21.57 um in its LEF, inside one p-tap ring. The run of `taskset -c 0,1 signoff run signoff/akatune.toml --only drc,lvs,pex,lef -j 2 --out build/signoff/phys_doc` on the working tree of 2026-12-20 after commit 37d1a2b gives an area of 1266.7 um2 (betaref.area_um2). That is the bounding box of the GDS, 58.05 um x 21.82 um, because the p+ implant of the tap ring reaches 0.125 um past the ring on every side. The nfet diode and its copy MN1 are split into two interdigitated rows of 9 and 8 units each, stacked at the bottom. The top row holds MS, MP1, MP2 in its own well, and the string. Every part sits in its own ring, and the parts abut along their rings. PG, NBIAS, RS and VDD are routed on metal3 and metal4.

## Bias testbench

The bias testbench runs on the extracted betaref with a load of 17 nfet units on NBIAS, a copy of its diode, whose drain is held at 0.7 V, near the drain of the biaschain's pfet diode. The supply ramps from 0 to 1.8 V in 10 us and holds for 20 us. One copy of the reference starts from the operating point at the start of the ramp, and a second starts with uic from the zero-current state held by .ic on PG, RS, RN1, RN2 and NBIAS. The branch current is half the reference's supply current, read through a 0 V source in its VDD.

The settled current of a run is its mean over the last 5 us. startup_us is the time from the start of the ramp after which the branch current stays within 10% of the run's own settled current. A run that settles below half the design current (0.5 uA) has not started, and the bench gives it the full 30 us. The bench prints the larger time of the two runs as startup_us, which the specification's reference_startup holds to at most 20 us at tt, ss and ff.

| Figure | Meaning |
|---|---|
| iref_ua | settled branch current, from the operating-point run |
| iref_dev_pct | iref_ua against the design current of 1.0 uA, the stretch row reference_spread (±15%) |
| load_ua | settled load current at 0.7 V, from the operating-point run |
| iref_zero_ua | settled branch current of the zero-state run |
| startup_op_us, startup_zero_us | start-up time of each run |
| startup_us | the larger of the two |

You can run the testbench alone at one corner, on the extracted or the schematic netlist:

```sh
make all
signoff extract signoff/akatune.toml betaref
signoff sim signoff/akatune.toml bias --corner tt
signoff sim signoff/akatune.toml bias --corner tt --schematic
```

A run at tt takes about 5 s of ngspice on one core and about 8 s in all.

## Figures

The figures below come from the run of `taskset -c 2,3 signoff sim signoff/akatune.toml bias --corner tt,ss,ff -j 2 --out build/signoff/bias_doc` on the working tree of 2026-12-20 after commit 37d1a2b, with the load of 17 units, on the netlist that the run extracted from the build of `make all`. The current in MS comes from the study deck betaref_startup.sp, run on the schematic netlist of the same working tree as its record describes, in a temporary folder and with V(NBIAS) printed as well. The square-law currents come from the sizing's [reference] table.

| Figure | tt | ss | ff |
|---|---|---|---|
| Branch current (iref_ua) | 1.0069 uA | 1.0028 uA | 1.0053 uA |
| Against the design current (iref_dev_pct) | +0.69% | +0.28% | +0.53% |
| Square law, from the sizing | 1.000 uA | 1.017 uA | 0.978 uA |
| Load current at 0.7 V (load_ua) | 1.0390 uA | 1.0394 uA | 1.0325 uA |
| Start-up from the operating point (startup_op_us) | 11.816 us | 12.690 us | 11.189 us |
| Start-up from the zero state (startup_zero_us) | 11.816 us | 12.690 us | 11.189 us |
| startup_us, limit 20 us | 11.816 us | 12.690 us | 11.189 us |
| Current in MS once started | 0.033 fA | 0.15 fA | 1.5 fA |

Both runs settle on the same current at each corner. The run of `taskset -c 0,1 signoff sim signoff/akatune.toml bias --corner tt,ss,ff --schematic -j 2 --out build/signoff/bias_doc_schematic` on the same working tree gives the same currents within 0.01% and starts 0.40 us to 0.83 us earlier (11.249 us, 11.859 us and 10.788 us, with the load of 17 units), because the schematic has no wiring capacitance. The test tests/test_bias_bench.py holds the extracted and schematic currents at tt within 10% of the square law, which fails a factor of 2 either way and a string one segment short. Its run with `taskset -c 0,1 .venv/bin/python -m pytest -q -s tests/test_bias_bench.py` on the same working tree passed, with 1.0069 uA on both netlists against 1.000 uA by the square law.

## Without the start-up device

The planted fault startup_removed removes MS from the drawer, in the layout and the schematic alike, and must fail reference_startup. On the extracted netlist of a copy with the patch applied (`signoff sim signoff/akatune.toml bias --corner CORNER` at commit a5e8744, with the 1/2 um pfet units and the diode of 19 units of that commit), neither run starts at tt or ss, where the branch current stays below 5 nA and the bench prints 30 us. At ff the reference starts on junction leakage alone, at 25.9 us from the zero state and 27.1 us from the operating point, so its last 5 us still hold the step and the bench again prints 30 us. These runs have not been repeated with the 2/4 um units and the diode of 17 units.
