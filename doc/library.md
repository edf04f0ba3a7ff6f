# Primitive library

The primitives are the parts that every block of akatune is built from: guard rings, current mirrors, matched pairs and resistor strings. Each is a Python call that returns a drawing and its schematic, and each catalogue cell built from one gets every view of the library and its own sign-off. Every cell sits inside a closed p-tap ring strapped on metal1 and labelled VSS, and every n-well sits inside a closed n-tap ring labelled VDD.

## Current mirror

```python
from akatune.transistors import mirror

layout, schematic = mirror("nfet_mirror_tail", device="nfet_01v8", w=1.0, l=2.0, fingers=2, ratio=4,
                           pattern="common-centroid", dummies=2)
```

The reference device is diode-connected (IN is its drain and the common gate) and the output device OUT has `ratio` times its fingers. All fingers share one diffusion row, and a drain strip is shared only by two fingers of one device, so every run of one device has an even number of fingers. `interdigitated` repeats the reference from the left, and `common-centroid` lays the row out as a palindrome, so that both devices have their centroid at the centre of the row. `dummies` fingers at each end have gate, source and drain on the source rail.

| Port | nfet_01v8 | pfet_01v8 |
|---|---|---|
| IN | reference drain and gate | reference drain and gate |
| OUT | output drain | output drain |
| VDD | | sources, body and n-tap ring |
| VSS | sources, body and p-tap ring | p-tap ring |

## Matched pair

```python
from akatune.transistors import pair

layout, schematic = pair("nfet_pair_long", device="nfet_01v8", w=2.0, l=1.0, fingers=4,
                         pattern="common-centroid", dummies=2)
```

Devices A and B share the source S and have their own gates (GA, GB) and drains (DA, DB). `ABBA` draws one symmetric row, and `common-centroid` draws two rows, A B over B A. The fingers of each device must be a multiple of 4. The ports of a pfet pair add VDD for its n-well and body.

## Gate bars

In a mirror or pair row, the fingers of each run on one gate net are joined by a poly bar below the row, and neighbouring bars are 0.29 um apart. The poly contact of a bar stops 0.09 um short of a side that faces another bar, so that the contacts of neighbouring bars end at least 0.47 um apart. Magic grows NPC 0.1 um round each poly cut and merges only gaps under 0.26 um, and closer contacts would leave an NPC gap under the 0.27 um of npc.2 at some gate lengths. A bar at an end of the row is widened outward when its run is too short to hold its contact.

## Resistor string

```python
from akatune.resistors import resistor_string, string_resistance

layout = resistor_string("resladder", width=0.69, segment_length=2.0, segments=4, taps=(1, 2, 3))
ohms = string_resistance(width=0.69, segment_length=2.0, segments=4, corner="tt")
```

The string is a meander of equal straight res_xhigh_po segments joined at their ends by metal1, with one dummy segment at each end tied to VSS. The width must be one of the kit's: 0.35, 0.69, 1.41, 2.85 or 5.73 um. `segment_length` is the kit's L, at least 0.51 um, so that the drawn body stays at the 0.35 um that Magic's rules ask for. The ports are A and B at the ends and T1 to Tn at the taps, T1 nearest A. `string_resistance` evaluates the kit's own model of res_xhigh_po at zero bias for a corner, and `tests/test_resistors.py` compares it with an ngspice operating point of every catalogue string. At commit a29ef6a, `.venv/bin/python -m pytest -s tests/test_resistors.py -k agrees_with_ngspice` printed a difference of +0.0002% for each string.

## Guard rings

`devices.ptap_ring` draws the p-tap ring round a box, and `transistors.ntap_ring` draws the n-tap ring with its n-well. `devices.ring_around` and `transistors.well_around` draw them round a drawing with a 0.5 um margin. The ring cells of the catalogue are the rings alone round an empty box.

The guard-ring check of `make checks` reads each built GDS and holds it to what these drawers promise. Every device must lie inside one closed p-tap ring, each hole of the ring must be a rectangle, and the metal1 over the ring must close round each hole and carry the VSS label and no other. Every n-well must lie inside the p-tap ring, in a closed n-tap ring whose metal1 is closed and labelled VDD, and must reach no more than 0.18 um (the n-well's enclosure of an n-tap) past that ring. An abutment, named to the check with `--abutments`, must keep one hole of its ring for each of its two cells. A gap in a shared side therefore fails the check even where the outer loop still encloses every device.

## Abutment

```python
from akatune.abutment import abut

layout, schematic = abut("abut_np", left_layout, left_schematic, right_layout, right_schematic)
```

Two cells abut along their p-tap rings: the right cell is placed so that its ring's left side lies on the left cell's ring's right side. The cells share VSS, and every other port and net takes an `L_` or `R_` prefix. The left cell's ring contacts are kept in the shared side and the right cell's are cut back from it. The call refuses a cell that does not start at the origin or has no ring side to abut. What lies beside the shared side can be an nfet row, a pfet n-well, a resistor body or a MIM unit, and the catalogue holds one abutment cell for each pair of these.

## Catalogue

The tables below were taken at commit a29ef6a. The sizes are those of each cell's LEF that `make all` builds, and the areas are those that `signoff run signoff/akatune.toml --only drc,lvs,pex,lef,rebuilt` reports. In that run every cell passed DRC, LVS with device sizes, extraction, LEF and the rebuilt check, except the four ring cells, which sign-off's LVS refuses because a ring alone holds no device. Their LVS stays open. In `make checks` at the same commit, every cell passed the project's guard-ring check, each ring cell was held to one closed ring round an empty box, and the finger-centroid check found an offset of 0 nm for every device of the common-centroid mirrors and of every pair. The resistances are those that `string_resistance` gives at tt.

### Mirrors

| Cell | Size (um) | Area (um2) | Contents |
|---|---|---|---|
| nfet_mirror_tail | 34.03 x 5.6 | 201 | nfet_01v8 tail mirror 1:4, W 1 um L 2 um, 2 reference and 8 output fingers, common-centroid, 2 dummies at each end |
| nfet_mirror_small | 8.29 x 5.44 | 49 | nfet_01v8 mirror 1:2, W 0.84 um L 0.5 um, 2 reference and 4 output fingers, interdigitated, 1 dummy at each end |
| pfet_mirror_long | 36.07 x 8.64 | 323 | pfet_01v8 mirror 1:4, W 2 um L 2 um, 2 reference and 8 output fingers, common-centroid, 2 dummies at each end |
| pfet_mirror_small | 16.91 x 7.64 | 135 | pfet_01v8 mirror 1:1, W 1 um L 1 um, 4 fingers each, interdigitated, 1 dummy at each end |

### Pairs

| Cell | Size (um) | Area (um2) | Contents |
|---|---|---|---|
| nfet_pair_small | 6.37 x 6.02 | 42 | nfet_01v8 matched pair, W 0.84 um L 0.15 um, 4 fingers each, ABBA, 1 dummy at each end |
| nfet_pair_long | 14.81 x 12.35 | 190 | nfet_01v8 matched pair, W 2 um L 1 um, 4 fingers each, common-centroid in two rows, 2 dummies at each end |
| pfet_pair_small | 9.29 x 8.06 | 79 | pfet_01v8 matched pair, W 0.84 um L 0.15 um, 4 fingers each, ABBA, 2 dummies at each end |
| pfet_pair_long | 22.01 x 14.39 | 326 | pfet_01v8 matched pair, W 2 um L 1 um, 8 fingers each, common-centroid in two rows, 2 dummies at each end |

### Resistor strings

| Cell | Size (um) | Area (um2) | Contents |
|---|---|---|---|
| resinject | 11.16 x 12.64 | 147 | the oscillator's injection resistor, 10 segments of 0.35 x 6.8 um res_xhigh_po between two dummies, 499.4 kohm at tt |
| resladder | 8.22 x 7.84 | 69 | a tapped string, 4 segments of 0.69 x 2 um res_xhigh_po with taps T1 to T3 between two dummies, 25.2 kohm at tt |

### Guard rings

| Cell | Size (um) | Area (um2) | Contents |
|---|---|---|---|
| ptap_ring | 5.68 x 5.68 | 35 | the p-tap guard ring round an empty 5 um x 5 um box, alone |
| ptap_ring_long | 20.68 x 3.68 | 82 | the p-tap guard ring round an empty 20 um x 3 um box, alone |
| ntap_ring | 7.72 x 7.72 | 64 | the n-tap guard ring round an empty 5 um x 5 um box, in a p-tap ring |
| ntap_ring_long | 22.72 x 5.72 | 137 | the n-tap guard ring round an empty 20 um x 3 um box, in a p-tap ring |

### Abutments

| Cell | Size (um) | Area (um2) | Contents |
|---|---|---|---|
| abut_nn | 16.24 x 5.44 | 94 | nfet_mirror_small and nfet_mirror_small side by side on one shared p-tap ring side |
| abut_np | 24.86 x 7.64 | 198 | nfet_mirror_small and pfet_mirror_small side by side on one shared p-tap ring side |
| abut_nr | 16.17 x 7.84 | 133 | nfet_mirror_small and resladder side by side on one shared p-tap ring side |
| abut_nc | 11.41 x 6.495 | 79 | nfet_mirror_small and capunit side by side on one shared p-tap ring side |
| abut_pp | 33.48 x 7.64 | 266 | pfet_mirror_small and pfet_mirror_small side by side on one shared p-tap ring side |
| abut_pr | 24.79 x 7.84 | 203 | pfet_mirror_small and resladder side by side on one shared p-tap ring side |
| abut_pc | 20.03 x 7.64 | 160 | pfet_mirror_small and capunit side by side on one shared p-tap ring side |
| abut_rr | 16.1 x 7.84 | 132 | resladder and resladder side by side on one shared p-tap ring side |
| abut_rc | 11.34 x 7.84 | 94 | resladder and capunit side by side on one shared p-tap ring side |
| abut_cc | 6.58 x 6.495 | 46 | capunit and capunit side by side on one shared p-tap ring side |

## Edge cells

The catalogue holds two sizes of each primitive, so the edge list adds calls at the edges of the rules that the drawers depend on. The list is fixed in `akatune/edges.py`, and `python -m akatune edges --calls` prints each cell's name and call. The cells are test cells, not library cells. `make edges` builds them with the catalogue's own rules into build/edges, which the catalogue's rebuilt comparison never reads, and no view of them is committed.

| Cells | Count | Calls |
|---|---|---|
| edge_npair_abba_l150 to l315, edge_ppair_abba_l150 to l315 | 68 | nfet_01v8 and pfet_01v8 ABBA pairs, W 0.42 um, 4 fingers each, no dummies, L from 0.15 um to 0.315 um in 5 nm steps |
| edge_nmirror_inter_l150 to l315, edge_pmirror_inter_l150 to l315 | 68 | nfet_01v8 and pfet_01v8 interdigitated 1:1 mirrors, W 0.42 um, 2 fingers each, 2 dummies at each end, the same lengths |
| edge_npair_cc_wmin, edge_ppair_cc_wmin, edge_nmirror_cc_wmin, edge_pmirror_cc_wmin | 4 | common-centroid pairs of 4 fingers and 1:2 mirrors of 2 reference fingers, W 0.42 um, L 0.15 um, 1 dummy at each end |
| edge_npair_abba_most, edge_nmirror_cc_most, edge_ppair_cc_most, edge_pmirror_inter_most | 4 | each pattern once with 128 device fingers (pairs of 64 fingers each, 1:7 mirrors of 16 reference fingers), W 0.42 um, L 0.15 um, 8 dummies at each end |
| edge_array_1bit, edge_array_1bit_bare | 2 | a 1-bit array of 1 um x 1 um units, with and without its dummy ring |
| edge_array_8bit | 1 | an 8-bit array of 1 um x 1 um units on 17 x 15 sites, 255 units and 68 dummies |
| edge_res_narrow, edge_res_wide | 2 | 0.35 um and 5.73 um res_xhigh_po strings of 0.51 um segments, one segment without dummies and three segments with two taps and a dummy at each end |
| edge_ptap_ring_min, edge_ntap_ring_min | 2 | the p-tap and n-tap rings round the smallest box that the ring drawers draw round, 0.34 um x 0.405 um |

Magic fills a gate bar's contact area with cuts at a 0.34 um pitch, so the contacts of a two-finger bar end at the same places again after 0.17 um of L. The four sweeps therefore meet every contact position that a bar of two or four fingers can take, and they hold the three calls of the npc.2 repair. They make up 136 of the 151 cells, which is why the list is slightly longer than 150. The drawers set no upper bound on fingers or dummies, so the longest rows take 128 device fingers, the MSB switch of the 8-bit bank and the longest row of the plan. The 8-bit array has the most bits that the array drawer allows, on the fewest sites that hold them.

`make edges` runs the guard-ring check on every edge cell, with the two rings as rings alone, the finger-centroid check on every pair and every common-centroid mirror, and the centroid check on the three arrays. It then runs `signoff run signoff/edges.toml --only drc,lvs,pex,lef`. That configuration includes the project's limits file and lists the edge cells in the order of `python -m akatune edges`. It ends in SIGNOFF PARTIAL when everything that it ran passed or is open, and in SIGNOFF FAIL, which fails `make edges` and `make test`, when any cell fails DRC, LVS, extraction or LEF. The two rings are open in LVS on tool: rows in signoff/pending, for the reason that holds the catalogue's rings open.

At commit c468c7c, `rm -rf build/edges && time taskset -c 0,1 make edges` took 2 min 27 s on 2 cores of a machine that other jobs shared, at a load of about 4. Every one of the 151 cells passed the guard-ring check, DRC, extraction and LEF, 149 passed LVS with device sizes, and the two rings stayed open. The sign-off part took 60 s of that time.
