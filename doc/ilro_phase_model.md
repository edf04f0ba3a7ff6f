# Phase model of the ilro

The phase model is a Verilog-A module, `ilro_phase` in `veriloga/ilro_phase.va`, that stands in for the ilro wherever only the phase of its output against REF matters. It solves Adler's equation for the phase ψ of the oscillator against the reference,

dψ/dt = Δω(code) − ωL·sin ψ, with Δω(code) = 2π·(f_free(code) − (1 + c)·f_ref),

where f_ref is 10 MHz and c is the fitted centre of the lock window. The output PHASE is the reference's phase plus ψ0 + ψ, so that with REF at 0 it reads as the lock bench's phase, the lead of the centre of OUT's high half-cycle over REF's rising crossing. A code with |Δω| ≤ ωL settles at ψ = arcsin(Δω/ωL), and any other code keeps slipping by whole turns. The model is cheap, and 64 instances run 50 us in about 1 s of ngspice.

The window's centre sits a fraction of a percent above the reference because the lock bench measures the free-running frequencies with REF held at 0.9 V, so the model keeps the fit's centre c rather than comparing f_free with f_ref alone.

## Pins and parameters

| Pin | Direction | Meaning |
|---|---|---|
| CODE0 to CODE5 | input | the tuning code, one bit a pin, 0 V or VDD like the ilro's, a bit being set above `vth` |
| REF | input | the reference's phase in radians, against an ideal 10 MHz carrier (0 V for the plain reference) |
| PHASE | output | the oscillator's phase in radians against the same carrier, unwrapped, so a slipping code ramps without limit |

PHASE is driven as a voltage, so a load on it does not disturb the phase.

| Parameter | Default | Meaning |
|---|---|---|
| corner | 0 | the row of the table: 0 for tt, 1 for ss, 2 for ff |
| vth | 0.9 | the threshold of the code bits in V |
| start | 0 | the phase in radians, from ψ0, at which the operating point holds PHASE |

An operating point has no solution for a code that slips, so the operating point of a DC analysis, and that of a transient at time 0, holds PHASE at REF + ψ0 + start. The transient then follows Adler's equation from there. Do not run the model with `uic`, which skips that operating point and starts the phase near 0 instead.

## The parameter table

ωL, c, ψ0 and the free-running frequency of every code at each corner come from `veriloga/ilro_phase_table.vams`, which `python3 -m akatune.phasemodel RUN --run-name NAME` writes from the run folder of a `signoff sim ... tune lock --samples 0`. OpenVAF takes no array parameters, so the table is a set of Verilog-A functions built from case statements. ωL/ω0, c and ψ0 are the lock bench's fit figures (fit_lock_ratio_pct, fit_centre_pct and fit_psi0_deg in its log). A code's free-running frequency is taken from the lock bench's own scan (free.txt, codes 10 to 54), because that is what its fit used, and from the tune bench's frequencies.txt for the codes outside the scan. On the codes that both cover, the two differ by 0.019% at most at tt, 0.094% at ss and 0.037% at ff. The writer fails on a missing or unreadable file, a code missing from the tune bench or given twice, and a log without its fit or from another corner.

The committed table comes from the run of `signoff sim signoff/akatune.toml tune supply lock --corner tt,ss,ff --samples 0` in build/signoff/nominal of main, on the working tree of 2026-12-20 after commit 37d1a2b, the run of the Results section of the free-running guide.

| Corner | ωL/ω0 | Centre c | ψ0 |
|---|---|---|---|
| tt (0) | 5.988% | +0.241% | −70.15° |
| ss (1) | 5.576% | +0.410% | −65.21° |
| ff (2) | 6.491% | +0.423% | −78.26° |

After a new sign-off run of the lock bench, write the table again and commit it with the change.

## Building and loading

`make all` compiles the model with OpenVAF into `build/osdi/ilro_phase.osdi`, and fails on any OpenVAF error, with its warnings taken as errors. In ngspice, load the library before the circuit is read, either with `pre_osdi build/osdi/ilro_phase.osdi` in the deck's `.control` block or with `osdi build/osdi/ilro_phase.osdi` in a `.spiceinit` in the working folder. An instance takes the N prefix:

```spice
.model phase ilro_phase corner=0
vhigh high 0 1.8
vref ref 0 0
nosc 0 0 0 0 0 high ref out phase
```

This instance holds code 32 against a plain reference, and `v(out)*180/pi` settles at −61.8°. A step of 0.5 rad on REF moves the settled phase by 28.6°, the same step.

## Against the lock bench at tt

`tests/test_phase_model.py` runs all 64 codes at tt, each as its own instance started at ψ0, for 50 us with steps of at most 10 ns. A code counts as locked when its phase moves by less than 1° over the last 10 us. Every slipping code moves by at least 375° there, and every locked code by less than 0.001°. The test compares the model with the table of holds of the lock bench at tt in the run named above, copied with the run's other inputs to `tests/fixtures/signoff_nominal`.

| Figure at tt | Value |
|---|---|
| Codes locked in both | 24 to 48 (25 codes) |
| Largest phase difference, model less bench | −1.09° at code 24 |
| Median absolute difference | 0.29° |
| Limit of the test | 3° |
| Codes the bench stepped | 21 to 50 |
| Codes the model calls slipping among them | 21, 22, 49, 50 |
| Codes the bench calls unlocked | 21, 22, 23, 49, 50 |

The phases agree to the fit's own residual (1.09°), because the model settles exactly on the fitted arcsine, within 0.001°. The test also runs two planted faults on a copy of the model, and both exceed the limit by far: wL doubled (`phase_model_lock_doubled`) differs by up to 45.6°, and the detuning's sign swapped (`phase_model_sign_swapped`) by up to 148.2°.

The model and the bench judge code 23 differently. The model locks it at sin ψ = 0.94 and +0.3°, but the bench judged it unlocked, because its phase was still rising by 1.46° over the last 10 cycles of its 4.5 us hold, past the 1° limit. Over the last 3 us of that hold the drift fell from 7.2° to 1.46° per 10 cycles and the phase rose from −1.8° to +7.6°, so the ring was most likely still settling, with a time constant of about 1.9 us against Adler's 0.79 us, towards a phase some 10° above the arcsine. The lock bench's own comparison with Adler's equation over its holds reports the same code (adler_disagree_count 1). The ring settles more slowly near the window's edges than Adler's equation with the fitted ωL says, and at code 23 it seems to settle well above the arcsine. Near the edges the model is therefore faster than the extracted ring, and under the bench's holds its window reaches one code further on the side of the low codes. The test keeps this check as a strict xfail, listed as miss:test:phase_model_unlocked_codes.

The phase is unwrapped, and ngspice's tolerance is relative to a node's value, so a code that slips for a long run loses phase accuracy as its phase grows. A locked code is not affected.
