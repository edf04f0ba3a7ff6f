# akatune

akatune is a Python library that draws SKY130 layout primitives and builds analog blocks from them. Its first block is a digitally tuned, injection-locked ring oscillator for an outphasing phase modulator. Every cell is described once in Python, which writes its Magic drawing script and its xschem schematic, and make builds the GDS, LEF and SPICE views from those.

## Quick start

On a fresh machine, two commands do all the set-up. The first builds every view of the catalogue, and the second runs the tests and the sign-off:

```sh
make
make test
```

`make` creates a Python environment in `.venv`, writes the sources of each cell under `build/`, and builds `build/gds`, `build/lef` and `build/spice` with Magic and xschem. It also merges the catalogue into one library of each view in `build/lib` (`akatune.gds`, `akatune.lef` and `akatune.spice`). `make extracted` then extracts every drawn cell with `signoff extract` into `build/extracted` and merges the extracted netlists into `build/lib/akatune_extracted.spice`. The extraction matches each layout against its schematic, so it is kept out of `make`, which must still build a design with a planted fault. `make test` runs pytest, the project's own layout checks, the extraction, and then `signoff run signoff/akatune.toml` whole.

## Tools

The build uses the sky130A PDK in `$PDK_ROOT` (default `/opt/pdk`) and these tools on `PATH`:

| Tool | Used for |
|---|---|
| Magic 8.3 | drawing each cell, GDS and LEF |
| xschem 3.4 | schematic netlists |
| netgen, ngspice, KLayout | sign-off checks and benches |
| OpenVAF | the Verilog-A phase model, compiled to `build/osdi/ilro_phase.osdi` (`doc/ilro_phase_model.md`) |
| `signoff` | the project's sign-off |

The project needs `signoff`, the machine's sign-off command. It runs the kit's DRC and LVS, extracts parasitics, runs the benches at every corner and compares the figures with the locked specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` passed everything except the items listed in `signoff/pending`, which CI prints.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| capunit | TOP, G, VSS | one 1.5 um x 1.5 um cap_mim_m3_1 unit on a 0.84/0.15 nfet_01v8 switch |
| bankswitch | D, G, VSS | the bank's MSB switch, 32 parallel 0.84/0.15 nfet_01v8 devices |
| capbank6 | TOP, VSS, B0 to B5 | the 6-bit common-centroid switched MIM bank, 9 x 7 units in a ring of dummies (`doc/capbank.md`) |
| betaref | VDD, NBIAS, VSS | the beta-multiplier reference of the oscillator, with its start-up device and bias testbench (`doc/betaref.md`) |
| ilro | VDD, VSS, REF, OUT, CODE0 to CODE5, TRIM0 to TRIM2 | the injection-locked ring oscillator, drawn whole inside one p-tap ring; its benches simulate its merged extracted netlist (`doc/ilro.md`, `doc/ilro_layout.md`, `doc/ilro_datasheet.md`, `doc/ilro_phase_model.md`) |
| mirrors, pairs, resistor strings, guard rings and abutments | | the primitive library (`doc/library.md`) |

Every cell sits inside a p-tap guard ring that is strapped on metal1 and labelled VSS. You can list the catalogue with `python -m akatune cells`, and print the bit map of a common-centroid array with `python -m akatune map BITS COLUMNS ROWS`.

## Views

Python writes each source under `build/`, and make builds the rest there. Sign-off reads the built views, and compares the Magic scripts, schematics, symbols and LEF with the committed copies in `magic/`, `xschem/` and `lef/`. After a change to a drawer, run `make views` to copy the new views over the committed ones, and commit them with the change.

The extracted netlist of each cell is the one that sign-off characterises, flat, with the schematic's port order and net names and the wiring capacitance as Cw elements. It is built, never committed.

The GDS of a cell is the same, byte for byte, on every build. Magic's `gds datestamp 0` fixes the creation date, and `akatune.gdsstamp` copies it over the modification date that Magic still takes from the clock.

## Other targets

| Target | Does |
|---|---|
| `make views` | copies the built views over the committed ones |
| `make extracted` | extracts every drawn cell into `build/extracted` and merges the extracted netlists |
| `make merged` | extracts the ilro alone and merges its identical parallel devices into `build/merged/ilro.spice`, the netlist that its benches simulate |
| `make pytest` | runs the tests only |
| `make checks` | runs the project's own layout checks on the built GDS: one closed tap ring round every cell, the centroid of every weight of the bank and one plate on every site of its array and dummy ring, and the centroid of every device (the fingers on one drain and one gate net) of the common-centroid mirrors and pairs. Each GDS must hold one top cell, named like the file |
| `make signoff` | runs the sign-off only |
| `make sizing` | sizes the oscillator from the specification and writes `akatune/sized.toml` (`doc/sizing.md`) |
| `make trims` | runs the oscillator's merged extracted netlist free at code 32 at every trim and corner, and writes the trim nearest 10 MHz of each corner to `akatune/trims.toml` (`doc/ilro.md`) |
| `make datasheet` | writes the oscillator's datasheet, `doc/ilro_datasheet.md`, and its plots beside it, from the sign-off run in `build/signoff/akatune` and the mismatch report `doc/ilro_mc.csv`. `DATASHEET_RUN` and `DATASHEET_MC` name other ones, and `DATASHEET_FLAGS` passes more options, such as a `--run-label` that names the commit of the run. It fails on a missing or garbled input and on a row of the limits file that the run lacks |
| `make mc` | runs the lock bench on 200 fixed-seed mismatch samples of the merged extracted ilro at tt, `MC_JOBS` samples at a time (default 2), and writes `doc/ilro_mc.md` and `doc/ilro_mc.csv` from them with `python -m akatune.mcreport build/mc`. It takes an estimated 1 h 43 min on 2 cores (`doc/ilro_mc.md`), so it is not part of `make test`. Set `MC_JOBS` to the cores you can give it |
| `make lock` | copies the locked specification from `../shared/lock` |
| `make clean` | removes `build/` |

## Documents

- `doc/design_review.rst` is the project's review table, with the rules that the lock and bias benches follow.
- `doc/ilro_mc.md` gives the lock bench's figures over 200 mismatch samples at tt, from the run of `make mc` that it names.
- `doc/ilro.md` covers the oscillator free-running: the committed trims, the tune and supply benches, their figures at every corner against the sizing, and the two faults of the ring.
- `benches/studies/` holds decks that were run once to settle a question, such as the reference drive. They use ideal sources and are not part of sign-off. Beside each deck, a record of the same name gives the command, the commit and the result of its run.
- `signoff/pending` lists every part of the plan that is not built or not met yet, with its reason.
