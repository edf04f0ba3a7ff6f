# Capacitor bank

capbank6 is the tuning bank of the oscillator. It is a 6-bit binary-weighted array of 63 cap_mim_m3_1 units, each 1.5 um x 1.5 um, in a ring of dummy units, with one nfet_01v8 switch for each bit in a row below the array and a p-tap guard ring around it all. The top plates of every unit are joined on metal4 and form TOP, which goes to the ring node. The bottom plates of bit k share one net, and the switch of bit k ties that net to VSS when Bk is high.

## Call

```python
from akatune.bank import common_centroid_array

design = common_centroid_array("capbank6", unit_w=1.5, unit_l=1.5, bits=6, columns=9, rows=7,
                               switch_device="nfet_01v8", switch_w=0.84, switch_l=0.15)
design.layout      # the drawing, written out by akatune.magic
design.schematic   # the xschem schematic, written out by akatune.schematic
```

The catalogue cell is `cells.capbank6_design()`, and `make` builds its GDS, LEF and netlist with the rest of the catalogue. The call refuses, with a `LayoutError` and before anything is written, a bit count outside 1 to 8, an even number of columns or rows, an array too small for its units, a unit below the 1 um plate that capm.1 allows, a unit_w or unit_l that is not a multiple of 10 nm, and a switch width that does not split into two fingers of at least the kit's minimum width.

Every unit is centred on its site, and the metal4 straps meet at its centre, so half of each unit side must fall on the kit's 5 nm grid. A side such as `unit_w=1.005` is therefore refused with a message that names the argument and the 10 nm step, rather than drawn.

## Ports

| Port | Direction | Function |
|---|---|---|
| TOP | inout | top plates of all units, to the oscillator node |
| VSS | inout | ground, the guard ring and the dummy units |
| B0 to B5 | input | switch gates, 1.8 V logic, B5 is the MSB |

All ports are labelled on metal inside the guard ring: TOP on metal4, VSS on the ring's metal1, and B0 to B5 on the metal1 gate bus of each switch.

## Array

The LSB takes the centre site, and every other bit takes pairs of sites that are point-symmetric about it, so the plate centroid of every bit lies exactly on the array centre. The pairs are dealt out from the centre column outward, the smaller bits first, so that each bit fills a few neighbouring columns. This is the map of capbank6, top row first, as `python -m akatune map 6 9 7` prints it:

```
5 5 5 4 2 4 5 5 5
5 5 4 3 2 4 4 5 5
5 5 4 3 1 3 4 5 5
5 5 4 3 0 3 4 5 5
5 5 4 3 1 3 4 5 5
5 5 4 4 2 3 4 5 5
5 5 5 4 2 4 5 5 5
```

A ring of 36 dummy units surrounds the 63 units, 11 x 9 sites in all. Each dummy is the same unit with both plates tied to VSS. The dummy bottom plates are joined on metal3 round the ring and tied to the guard ring at the two top corners.

Each bottom plate reaches 0.6 um below its capm, and a via2 on that tab takes the plate down to its own metal1 route. Routes run straight down their column to a metal2 lane of their bit below the array, and one route of each bit continues down to the drain bus of its switch. Every unit therefore carries its own route, and because the sites of a bit come in point-symmetric pairs, the summed route length of a bit grows exactly with its weight. Routes of one bit sit 0.42 um apart and routes of different bits 2 um apart, and grounded metal2 shields run between the lanes, because capacitance between the bottom plates of two bits bends the code-to-capacitance curve. The columns are widened to hold those gaps, and mirrored columns have equal widths, so the array stays point-symmetric. Rows are 3.44 um apart. The top plates are joined by a metal4 mesh of half straps, so that a unit at the edge of the array sees the same straps as one in the middle.

## Switches

The switch of bit k is 2^k parallel 0.84/0.15 nfet_01v8 unit devices, drawn as one row of fingers with shared drains. The LSB switch is drawn as two 0.42 um fingers round one drain, so that its drain junction equals the half of a shared drain that each unit of a larger bit has. The switches sit in one row below the array, each under a route of its own bit where it can, and their sources share one metal1 line to the guard ring.

## Figures

The figures below were taken at commit a29ef6a after `make all`, each from the run named beside it. The bank bench ran on the extracted bank.

| Figure | Value | Run |
|---|---|---|
| Size | 59.875 um x 43.94 um | the LEF that `make all` builds |
| Area | 2657 um2 | `signoff run signoff/akatune.toml --only drc,lvs,pex,lef,rebuilt` |
| Wiring capacitance from extraction | 160 fF | the same sign-off run |
| Capacitance at TOP, code 0 (cmin_ff) | 109.56 fF | `signoff sim signoff/akatune.toml bank --corner tt` |
| Capacitance at TOP, code 63 (cmax_ff) | 391.19 fF | the same bank run |
| LSB, (C63 - C0)/63 | 4.470 fF | the same bank run |
| DNL, greatest and least | +0.291 LSB, -0.324 LSB | the same bank run |
| Centroid offset of every weight | 0 nm | `make checks` |
| Sites holding one plate each | 11 x 9, every dummy on its site | `make checks` |
| DRC, LVS with device sizes, extraction, LEF | pass | the sign-off run |

The bench drives TOP at 0.9 V with a 1 V AC source at 10 MHz and steps all 64 codes in one ngspice run. An off switch leaves its bottom plate floating, so an off unit adds its MIM in series with the load on its bottom plate, which is mostly drain junction and route.

By hand, one unit is 2 fF/um2 x (1.5 + 0.15) um x (1.5 + 0.15) um = 5.445 fF in the kit's model. With about 0.3 fF of drain junction and 20 um of metal1 route at 60 aF/um on its bottom plate (1.5 fF), an off unit adds 5.445 x 1.5 / 6.945 = 1.18 fF, so each unit adds 4.27 fF when it turns on and C63 - C0 is about 269 fF. The extracted bank gives 281.6 fF in the bank run above, 5% more. The hand figure leaves out the coupling of the metal4 mesh to the bottom plates. In the netlist that the sign-off run extracts, TOP couples 32.0 fF to the six bottom-plate nets, which is 0.51 fF a unit. The schematic netlist has no wiring and no junction areas, and in the same bench (`signoff sim signoff/akatune.toml bank --corner tt --schematic` at commit a29ef6a) its greatest and least DNL are +3.7e-10 LSB and -6.0e-12 LSB.
