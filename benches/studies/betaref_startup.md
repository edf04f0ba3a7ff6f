# betaref start-up device once started

The deck betaref_startup.sp finds the operating point of the betaref schematic at 1.8 V with the bias bench's load, a copy of 19 nfet units with its drain at 0.7 V. A .nodeset guides it to the started state, because the zero-current state is a solution too. It prints the branch current, the drain current of the start-up device MS, and V(PG) - V(NBIAS), which is the gate-source voltage of MS. The schematic netlist is used because the extracted netlist renumbers its devices. The study is not part of sign-off.

## Run

The figures below come from this run at commit a5e8744, from the top of the repository, with ngspice 45 on one thread. Each corner ran in 6 to 8 s. The .spiceinit sets the compatibility mode that sign-off sets for the kit, without which ss and ff read about 0.4% off the bench.

```sh
make all
home=$(mktemp -d)
echo "set ngbehavior=hsa" > "$home/.spiceinit"
for corner in tt ss ff; do
  sed "s/ tt\$/ $corner/" benches/studies/betaref_startup.sp > build/betaref_startup_$corner.sp
  HOME=$home ngspice -b build/betaref_startup_$corner.sp
done
rm -f bsim4v5.out
```

ngspice writes its model-parameter check to bsim4v5.out in the current folder, which the last line removes.

## Result

| Corner | Branch current | V(PG) - V(NBIAS) | Current in MS |
|---|---|---|---|
| tt | 1.0318 uA | 40.4 mV | 0.83 fA |
| ss | 1.0462 uA | -2.2 mV | 0.011 fA |
| ff | 1.0128 uA | 83.8 mV | 7.8 fA |

The source of MS sits on NBIAS, about 0.55 V above its body, so its threshold is raised well above the 84 mV that it sees at ff. At ss, PG sits slightly below NBIAS and MS conducts from source to drain. Either way the device carries under 10 fA once the reference has started, which is below 1e-8 of the branch current.
