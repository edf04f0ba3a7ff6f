# ilro schematic at tt

The deck ilro_op_tt.sp runs the ilro schematic netlist at tt with REF held at 0.9 V, code 32 (CODE5 high) and trim 4 (TRIM2 high), and a 20 fF load on OUT. It first finds the operating point and then runs a 10 us free-running transient. The frequency is taken over 40 whole periods of OUT after 5 us, and the currents are averaged over the same periods. The supplies, codes and the load are ideal bench elements, and the ilro itself holds only kit devices. The study is not part of sign-off.

## Run

The figures below come from this run at commit bed0ab4, from the top of the repository, with ngspice 45 on one thread. The deck ran in 34 s.

```sh
make all
ngspice -b benches/studies/ilro_op_tt.sp
```

## Result

The ring oscillates at 11.35 MHz at code 32 and trim 4. Node n3 swings from 0.016 V to 1.778 V, and OUT swings rail to rail.

| Current | Operating point | Transient average | Sizing at tt |
|---|---|---|---|
| Reference, diode branch (betaref MP1) | 1.037 uA | 1.037 uA | 1.002 uA |
| Reference, degenerated branch (betaref MP2) | 1.027 uA | 1.027 uA | 1.002 uA |
| Trim legs, the pfet diode of biaschain | 0.7705 uA | 0.7706 uA | 0.7387 uA |
| Bias copy, the pfet copy of biaschain | 0.7699 uA | 0.7700 uA | 0.7387 uA |
| Ring, the three starving pfets | 18.73 uA | 15.74 uA | 14.74 uA |
| Output buffer, both pfets to VDD | 0.691 uA | 0.695 uA | 1 uA allowed |
| VDD | 23.02 uA | 19.98 uA | 19.23 uA |

At the operating point the ring sits at its metastable point, with every node near 0.89 V, so its current there is not the running current. The bias nodes are NBIAS 0.561 V, PBIAS 0.638 V and NB 0.721 V.

The frequency is 13.5% above 10 MHz and 10.7% above the sizing's 10.25 MHz for code 32 at tt. The ring current is 6.8% above the sizing's tail of 14.74 uA. The reference runs 3.5% above its square-law design current, the legs carry 0.9% more than 14/19 of it with their drains 77 mV above the diode's (PBIAS against NBIAS), and the ring draws 1.136 times 18 bias branches against the characterised mirror gain of 1.109. The remaining 3.7% is in the frequency for a given ring current, which the sizing takes from its probe ring, and this study does not separate it further. The trim of 4 is the sizing's, and it is not centred here. One trim step is 7.4% at mid trim, so trim 3 would bring code 32 near 10.5 MHz. The committed trims come from `make trims`, not from this study.

The same deck with `tran 0.1n 10u` gave 11.349 MHz, 0.04% above this run's 11.345 MHz with a 0.5 ns step.
