# capunit on and off capacitance

The deck capunit_onoff_tt.sp measures the capacitance at TOP of the extracted capunit at 10 MHz and tt. TOP is held at 0.9 V with a 1 V AC source, and the gate G is held at 1.8 V (switch on) and then at 0 V (switch off) in one ngspice run. The sources are ideal, and the study is not part of sign-off.

## Run

The figures below come from this run at commit 50e321e, from the top of the repository, with ngspice 45 on one thread. The deck ran in about 5 s.

```sh
make all
signoff extract signoff/akatune.toml capunit
ngspice -b benches/studies/capunit_onoff_tt.sp
```

## Result

| Gate | Capacitance at TOP |
|---|---|
| 1.8 V, switch on | 5.880 fF |
| 0 V, switch off | 1.489 fF |
| On minus off | 4.391 fF |

With the switch on, the unit is the MIM (5.445 fF in the kit's model) in parallel with the extracted 0.188 fF from TOP to VSS and 0.245 fF from TOP to the bottom plate. For comparison, the LSB of the extracted capbank6 is 4.470 fF (Capacitor bank, Figures).
