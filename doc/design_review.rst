Design review
=============

The ilro is a three-stage current-starved ring with a 6-bit switched MIM bank
on node n1. It locks to a 10 MHz reference that enters node n2 through a
res_xhigh_po resistor, and its code sets the phase at which it locks. The
plan was reviewed twice before any cell was drawn, both times by reading and
hand calculation without simulation. The findings of the first review, the
design review of the plan, were checked against the kit's files and the
planning trial decks, and the plan was fixed. The three cases of the second
review were tested afterwards, one with a study deck and two by hand
calculation.

Every finding below names the test or run that covers it. Most of these run
on cells and benches that are not built yet, and each of them stands in
signoff/pending with its reason until it is. A test marked as not built yet
has not been run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With one switch for each unit capacitor, the shrunk-MSB fault cannot
       hide the MSB. Even the weakest nfet_01v8 the kit models (0.42/20,
       about 150 kohm) gives a unit an RC of 0.8 ns against edges of 33 to
       55 ns on n1, and the tuning ratio stays near 1.4.
     - high
     - Each bit has one switch of 2^k parallel unit devices, as in the
       thesis on outphasing time alignment, section 4.3. With one 0.42/20
       MSB switch, code 32 runs within about 1% of code 0 and the ratio falls to
       1.27 (planning trial msb_switch_shrunk_tt.sp at tt). The sizing code
       states the switch resistance that hides the MSB.
     - The msb_switch_shrunk fault, which must fail tuning_ratio. Its patch
       is written but not entered as a fault, because on the ilro schematic
       the hidden MSB still leaves a ratio of 1.545 to 1.667 (The
       oscillator free-running, section Faults). The sizing tests of the hiding
       resistance are built: in tests/test_sizing.py a tt run hides the MSB
       at twice the stated resistance and shows it at half of it.
   * - 2
     - A supply bench that searches for the trim that centres 10 MHz undoes
       a doubled tail mirror. The ring needs only about 11 uA, so the search
       picks a lower trim and the doubled copy draws 19 to 24 uA and passes.
     - high
     - The trim of each corner is chosen once on the clean design and
       committed as a table that every bench reads. The tail is sized to at
       least 12 uA with at most 5 uA elsewhere, so the doubled copy draws at
       least 29 uA.
     - The tail_ratio_doubled fault, which must fail supply_current, and the
       test that each committed trim centres 10 MHz at code 32 within half a
       trim step (tests/test_trims.py). Both are built. On the ilro
       schematic the fault draws 30.36 to 34.64 uA with the committed trims,
       and the sizing gives at least 32.04 uA with the ratio doubled at its
       own trim (make sizing).
   * - 3
     - Holding all 64 codes until they settle costs 65 to 75 s for each
       mismatch sample at the trial's speed. The 40 samples then take 22 to
       32 min on 2 cores, and CI runs to 63 to 70 min before the extracted
       netlist slows it further.
     - high
     - A coarse scan finds the lock window, and one transient steps only the
       window codes and two on each side, outward from the centre, with
       holds sized from ωL. Mismatch samples skip the fit's free-running
       sweep. A bench that is too slow is made faster, never skipped.
     - The lock bench, described under `Lock bench`_, runs on the merged
       extraction of the ilro, and its header records its runtimes. The
       40 samples at tt took 8 min 22 s on 6 cores (47 min of processor
       time) in ``signoff sim signoff/akatune.toml lock --corner tt
       --samples 40 -j 6`` after commit 568e62b, and the whole of CI is
       timed under `Review of the ilro composition`_.
   * - 4
     - The 120° phase span has little margin at an ωL of 4% of f0. With a
       code step of 0.16 ωL the outermost locked codes sit at sin ψ = ±0.88
       at worst (123°), and 5% less ωL gives 115°. The injection resistor is
       516 kohm in the kit's model, not the planned 400 kohm.
     - medium
     - The sizing targets an ωL of at least 6% and takes the resistor value
       from the kit's model. The planning trial ring_bank_lock_tt.sp at tt
       locked 7% away from the reference. Edge codes are held long enough to
       count out to 80°.
     - A tt lock run over all eight trims and with the injection resistor 5%
       high, which is not built yet, and the sizing tests of the code-grid
       arithmetic in tests/test_sizing.py, which are built.
   * - 5
     - A start-up time measured against the run's own final value passes a
       reference that never starts, because zero current is within 10% of a
       final value of zero. A fast supply ramp can also start a core that has
       no start-up circuit.
     - medium
     - The bias bench ramps the supply slowly and also starts from the
       zero-current state held by .ic. The plan measured startup_us against
       the design current, and finding 11 replaces that with the rule under
       `Start-up time`_, which still fails a reference that never starts.
     - The bias bench, which ramps the supply from 0 to 1.8 V over 10 us,
       once from the operating point at the start of the ramp and once from
       the zero-current state held by .ic, and the startup_removed fault,
       which removes the start-up device from the reference and must fail
       reference_startup at tt, ss and ff. Both are built. Without the
       device, neither run starts at any corner.
   * - 6
     - If Python writes the views straight into the committed folders, CI
       overwrites them before sign-off. The rebuilt check then compares each
       file with itself, and stale views pass.
     - medium
     - Every view is generated under build/, and the rebuilt check compares
       build/ with the committed xschem/, magic/ and lef/. ``make views``
       copies them over when you mean to commit them.
     - The stale_view fault in signoff/akatune.toml, a patch that changes a
       layout drawer without regenerating the committed views and must fail
       the rebuilt check. Built.
   * - 7
     - The wildcard row akatune:* in the locked open-items list lets any
       regression be parked, and rows under other names are never checked by
       sign-off, so they can go stale.
     - medium
     - The wildcard has been replaced by one row for each open item. A
       project test fails when an unbuilt row names a cell, bench or fault
       that the configuration already has.
     - The narrowed list, and tests/test_open_items.py, which fails when an
       unbuilt row names a cell, bench or fault of signoff/akatune.toml.
       Both are built.
   * - 8
     - A phase taken from rising edges alone differs from the FFT phase of
       the fundamental by (D - 0.5)·180°. At 55% duty that is 9°, close to
       the 10° limit of phase_method_gap on a correct design.
     - medium
     - The zero-crossing phase is taken at the centre of each high
       half-cycle, the mean of its rising and falling crossings, which
       matches the fundamental at any duty cycle.
     - The phase-measurement tests on synthetic waveforms of 40%, 50% and
       60% duty. Not built yet.

Finding 8 was found while the plan was being fixed, after the review itself.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - 9
     - REF has no stated waveform, amplitude, DC level or source resistance,
       so a bench and a user can drive it differently. The review expected a
       1.8 V logic clock to keep its stable phases within about 60°, against
       nearly 180° for a 0.9 V-peak sine.
     - medium
     - Holds in part. The clock does not lose span in ref_waveform_tt.sp at
       tt (173° against 144° for the sine), but it widens the lock window by
       about 30% and leaves a 39° gap in the phase curve, so a result
       taken with one waveform does not describe the other. REF at 0 V
       instead of 0.9 V moves the free-running frequency by -2.4%. The
       drive is stated under `Reference drive`_.
     - The lock, tune and trim benches, which drive REF as stated. All
       three are built. The tune and supply benches and make trims hold REF at
       0.9 V after a 30 ns dip that starts the ring. The study deck
       ref_waveform_tt.sp is built and is not part of sign-off.
   * - 10
     - The plan scores monotonic as 1 when the phase moves one way over a
       contiguous window of at least 3 locked codes, and any such window
       meets that wording. With codes 23 to 41 locked and an MSB worth
       30 LSB, the phase steps back about 6° from code 31 to 32, yet codes
       23 to 31 still qualify and the sample scores 1.
     - medium
     - Holds. One LSB of 4 fF in 0.67 pF moves f0 by 0.60%, which is
       0.10 ωL at an ωL of 6%, and arcsin(0.10) is 5.7° at the window
       centre. The sine run of ref_waveform_tt.sp at tt agrees, with 4.7° to
       6.1° per code near the centre (codes 13 to 20). The figure is
       defined under `Monotonic figure`_.
     - The lock bench's monotonic figure, and a measurement test on a
       synthetic phase curve that steps back 6° at code 32 and must score 0
       (tests/test_measure_lock.py). Both are built.
   * - 11
     - The plan measures startup_us to 90% of the design current, but the
       row reference_startup of the specification measures to within 10% of
       the final current. On a 30 us ramp, an ff reference settling at 1.2
       times design reaches 0.9 of design at 1.10 V (18.3 us, a pass) but
       90% of its own final value only at 1.25 V (20.8 us, a miss). An ss
       reference settling at 0.88 of design never reaches 0.9 of it and
       fails however fast it starts.
     - medium
     - Holds. The ramp rises by 0.06 V/us, so it reaches 1.10 V at 18.3 us
       and 1.25 V at 20.8 us, and 90% of 1.2 is 1.08 of design. The locked
       row, not the plan, defines the figure. It is now defined under
       `Start-up time`_, whose floor at half the design current keeps the
       fix of finding 5.
     - The bias bench's startup_us, the startup_removed fault, and the
       measurement tests in tests/test_measure_bias.py on hand-made current
       traces of the three examples above and of a reference that never
       starts. All are built. The ff trace gives 20.83 us, a miss, the ss
       trace 9.0 us, a pass, and the dead reference the run's full length.

Review of the ilro composition
------------------------------

The composition of the ilro, the benches that follow the corner and the CI
budget were reviewed once more, with short ngspice decks where a number
decided the case. The table gives each finding with the run or test that now
covers it on the drawn ilro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - 8
     - Magic's extraction keeps every unit device apart, so the ilro's
       benches on the extracted netlist would not fit the CI budget.
     - high
     - Holds, and it was worse than the review found. The ilro's benches
       run on ``build/merged/ilro.spice``, Magic's extraction with identical
       parallel devices merged with m = N and mult = N and shorted dummies
       dropped (423 devices into 58 instances). A 10 us run took 69 s on
       Magic's netlist and 24 s merged. Most of what remained was the kit's
       res_xhigh_po model, a behavioural resistor evaluated at every Newton
       iteration: 20 string segments took 3.8 s of a 5.2 s run of 5 us. The
       reference and injection strings now have 3 and 7 long segments, and
       the same run takes 2.5 s. The benches use trapezoidal steps of 2 ns
       with reltol 1e-3, which halved the tune bench's time with every
       code's frequency within 0.08% of gear at 1 ns.
     - tests/test_parallel.py (device count and width of every group, every
       net and capacitor, the free-running frequency of the merged against
       Magic's netlist within 0.1%), the runtimes in each bench's header,
       and the CI time below.
   * - 9
     - A code just outside the lock window can pass as locked, adding about
       24° of false span.
     - medium
     - Holds. The outermost locked code on each side must show a settling
       phase, its drift over the judging window less than half that over
       the window before. On the extraction a settled code wanders by up
       to 0.25° at 2 ns steps, so drifts under 0.4° count as settled.
     - tests/test_measure_lock.py, whose synthetic Adler traces hold a code
       at Δω = 1.002 ωL unlocked and one at sin ψ = 0.985 locked, and a
       code just past the window edge over the floor.
   * - 10
     - A 0.42/20 fault switch stops ngspice at ss, so the catch of
       msb_switch_shrunk would rest on tt alone.
     - medium
     - Holds. The fault switch is one 0.42/15 nfet. On the extracted ilro
       the fault gives fratio 1.257 at tt, 1.237 at ss and 1.267 at ff, so
       it is caught at every corner.
     - tests/test_device_sizes.py, an operating point of every distinct
       MOS size of the ilro and of the fault switch at tt, ss and ff, and a
       0.42/20 device at ss that must fail.
   * - 11
     - The sizing's trim can leave code 32 near the window's edge at ss.
     - medium
     - Holds, and the extraction moves the trims further. ``make trims``
       runs the merged extraction at code 32 and chose trims 5, 6 and 4 at
       tt, ss and ff, against 2, 3 and 2 on the schematic and 4 from the
       sizing.
     - tests/test_trims.py, which holds each committed trim within half a
       trim step of 10 MHz at code 32.
   * - 12
     - The kit's two model libraries disagree by 21% on res_xhigh_po.
     - low
     - Holds. Every simulation of the project uses libs.tech/combined.
     - tests/test_model_library.py, which fails on any deck or source that
       names the older library.
   * - 13
     - The documents fixed one trim per corner, set no temperature bound
       and overstated the trim's reach.
     - medium
     - Holds. The datasheet and guides now give the rule for each die,
       27 °C only, and the reach.
     - tests/test_datasheet.py (datasheet only)

CI on 2 cores
~~~~~~~~~~~~~

``.ci/run`` on a clean clone of commit 8f8715b with an empty HOME and held to
2 cores (``taskset -c 0,1``) ran 45 min 14 s, while other jobs used five of
the machine's other six cores. pytest took 7 min 12 s. In ``signoff run``,
DRC, LVS, extraction, LEF and the rebuilt views took under a minute each,
the specification check 1,596 s (26.6 min, the 40 lock samples included,
all ten rows met and phase_monotonic at 39 of 40), and the faults 498 s
(8.3 min, 7 of 8). The eighth, msb_switch_shrunk, failed to build in that
run, because its narrower bank left n2 no trunk 1.5 um from the other
nodes. The node now takes the least spacing when it must, and the fault
then builds and fails tuning_ratio at every corner (fratio 1.237, 1.222 and
1.247 at tt, ss and ff). Because sign-off failed there, ``make edges`` did
not run in that CI run, and the closing run is timed in the closing note of
the issue.

Rules for the lock and bias benches
-----------------------------------

Reference drive
~~~~~~~~~~~~~~~

Every bench and every user drives REF as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - Waveform
     - sine, 10 MHz
   * - DC level
     - 0.9 V
   * - Amplitude
     - 0.9 V peak
   * - Source resistance
     - below 5 kohm, which moves ωL by less than 1% (benches use an ideal
       source)
   * - In free-running runs
     - held at 0.9 V DC
   * - Phase reference
     - the rising 0.9 V crossing of REF

A logic clock is not a specified input. If one is to be allowed, the lock
bench must run phase_span a second time with a 0 to 1.8 V clock of 1 ns
edges, and the arcsine fit must be judged on that curve as well, because its
window and shape differ from those of the sine.

Monotonic figure
~~~~~~~~~~~~~~~~

The monotonic figure is 1 when the locked codes among those the lock bench
steps form one contiguous run of at least 3 codes, and every phase step
between adjacent codes of that run, wrapped into (-180°, 180°], is nonzero
and has the same sign. Otherwise it is 0, so a stray locked code outside the
run, an unlocked code inside it or one reversed step each give 0.

Start-up time
~~~~~~~~~~~~~

startup_us is the time from the start of the supply ramp, or from the start
of the run held at zero current by .ic, after which the reference current
stays within ±10% of its settled value. The settled value is the mean over
the last 5 us of a run that holds 1.8 V for at least 20 us after the ramp.
If the settled value is below half the design current from the sizing code,
the reference has not started, and startup_us is the full length of the run,
which is longer than 20 us. The figure is the larger of the two runs. Half
the design current lies far outside the ±15% of reference_spread, so no
working corner is caught by the floor.

Lock bench
----------

The lock bench (``.venv/bin/python -m akatune.benches.lock``, the bench lock
of the sign-off configuration) runs once for each corner and each mismatch
sample, at the corner's committed trim. All of its simulation is one ngspice
process in pipe mode (``ngspice -p``), so the models load once. The bench
writes a plain deck around sign-off's header and netlist, whose control block
runs the oscillator free with REF held at 0.9 V over codes 54 down to 10,
1.0 us each with the first 0.3 us discarded, and it predicts the lock window
from those frequencies. The period settles within two cycles of a code step.
The prediction takes ωL/ω0 as 0.945 times the sizing's value at the corner
and centres the window on the code that runs free 0.37% above the reference,
both from the fit at tt on the merged extraction. ``alter`` commands then put
REF on the sine and the code sources on the window's codes and two more on
each side, from the centre up and then from the centre down, and a second
transient runs in the same process. The bench reads the code bits back from
that transient and fails when a hold shows another code than the planned one.
An ngspice error, a batch whose end marker never comes, a time-out or a
non-zero exit also fails it. Every code is judged as described under
`Monotonic figure`_ and by the measurement's lock rules, and the arcsine fit
frees ψ0, ωL/ω0 and the centre.

Each hold lasts until Adler's equation, run 1.6 times slower than the
predicted ωL gives, drifts by no more than 0.2° over the 10 judging cycles.
The ring settles more slowly near the window's edges than the equation says.
The target is half the measurement's settled floor of 0.4°, so that a settled
edge code stays under the floor with most of the simulator's wander added. No
hold is shorter than 2.3 us, which leaves room for the judging window and the
one before it. The first code and the first code below the centre lock from a
phase 170° away. Codes predicted outside the window are held for 4 us.

Codes deep inside the window need no window before the judging one, and were
tried with holds of 2.0 us, the judging window and 1 us to settle, on codes at
least 3 inside both predicted edges. The settling after a step of one code
takes about as long as a window, so this changed the verdicts. In samples 2, 3
and 4 at tt, whose holds the budget had cut to the least, codes up to 3 inside
the predicted edge still drifted by 1.0° to 2.0°, which shrank the window of
sample 2 to codes 19 to 31 (19 to 38 with 2.3 us holds) and made sample 4 not
monotonic. Every code therefore keeps two windows.

A mismatch sample skips the fit. Its scan holds only codes 60, 48, 36, 24 and
12, and the period of every other code is interpolated linearly in code. It
holds the codes predicted outside the window for 2.3 us and caps the others
at 4 us. When the scan and the sweep would run past 60 us of transient, the
holds are shortened in proportion, except those of the centre code and the
first code below it, which lock from a slipping phase. Judged after 2.3 us,
that second code was still drifting in two samples and broke their locked
run. A window of more than about 20 codes needs more than 60 us even so,
because no hold can be shorter than 2.3 us, and such a sample runs past the
budget. On the merged extraction every one of samples 1 to 8 at tt runs past
it, with 23 to 33 codes and 62.4 to 85.4 us of transient.

The operating point is found by gmin stepping alone (``.option noopiter``).
The plain Newton start of mismatch sample 21 drove the injection resistor's
model out of range, and ngspice reported an error, which voids a run, although
gmin stepping then converged.

Both transients use trapezoidal integration, reltol 1e-3 and a largest step
of 2 ns, which has half the points of a 1 ns step. The bench was calibrated
with gear at 1 ns, and the study ``benches/studies/lock_step.py`` compares the
two on the merged extraction at tt. It runs the ring free at code 32 for
8 us, and holds codes 32, 27, 24, 22, 21, 37, 40, 42 and 43 locked for 8 to
14 us each, taking the largest drift over the last seven windows of 10 cycles
of each hold as its wander.

.. list-table:: Integration and step on the merged extraction at tt
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - Method and step
     - Code 32 free-running
     - Wander over 10 cycles
     - Locked codes
     - Phase span
   * - gear, 0.5 ns
     - 9.9671 MHz
     - free-running only
     -
     -
   * - gear, 1 ns
     - -0.07%
     - 0.021° to 0.044°
     - 21 to 43
     - 125.5°
   * - gear, 2 ns
     - -0.47%
     - 0.21° to 0.29°, code 43 slips
     - 20 to 42
     - 140.8°
   * - trap, 1 ns
     - +0.06%
     - free-running only
     -
     -
   * - trap, 2 ns
     - -0.11%
     - 0.001° to 0.25°
     - 21 to 43
     - 126.3°

The free-running column is relative to gear at 0.5 ns, and the wander column
is the range over the nine held codes. Gear at 0.5 ns and trap at 1 ns serve
as references for the frequency only, so the study holds no locked codes with
them. The locked codes and spans come from
``signoff sim signoff/akatune.toml lock --corner tt --samples 0``: with gear at
1 ns from the bench as it stood before (commit 9ce2f9e), with gear at 2 ns
from this bench with ``method=gear`` in its options, and with trap at 2 ns
from this bench.

Gear at 2 ns runs the ring slow enough to move the window by about a code,
which adds 15° to the span at tt, while trapezoidal integration at 2 ns keeps
the window and the span of gear at 1 ns. At either step the extraction wanders
more than the schematic did (0.001° to 0.011° with gear at 1 ns), so the
measurement's settled floor is 0.4°. On Adler's equation a code just past the
window's edge, stepped from the phase of its locked neighbour 0.05 to 0.09 ωL
inside, still drifts by at least 0.61° over the last 10 cycles of a 6 us
hold, the longest that the bench gives, so the floor lets no such code count
as locked.

.. list-table:: Lock bench on the merged extraction
   :header-rows: 1
   :widths: 10 8 14 12 12 14 14 12

   * - Corner
     - Trim
     - Locked codes
     - Phase span
     - Phase gap
     - Fitted ωL/ω0
     - Fitted centre
     - Fit residual
   * - tt
     - 5
     - 21 to 43
     - 126.3°
     - 1.06°
     - 6.09%
     - +0.37%
     - 1.24°
   * - ss
     - 6
     - 19 to 39
     - 132.1°
     - 0.93°
     - 5.62%
     - +0.42%
     - 0.99°
   * - ff
     - 4
     - 16 to 37
     - 124.4°
     - 1.10°
     - 6.72%
     - +0.70%
     - 1.39°

Every corner is monotonic. The fitted ωL/ω0 is 0.945, 0.936 and 0.983 times
the sizing's at tt, ss and ff. Code 20 at tt (sin ψ of 0.97) and code 38 at
ff (-1.00) are steady but not settling, with drifts of 0.84° after 1.27° and
0.61° after 0.87°, so they are left out. Of
mismatch samples 1 to 8 at tt, 6 are monotonic, with 17 to 25 codes locked and
a phase span of 97° to 115°. In sample 3 code 40, and in sample 5 code 32,
drift by 1.10° and 1.22° after holds of 2.3 us, the least the budget leaves,
and they break the locked run. The bench as it stood before, with two ngspice
runs and gear at 1 ns, gives the same two samples 0 (code 40 at 1.01°, code 32
at 1.32°) and the same locked codes in samples 1, 3, 4 and 5, and codes 20 to
38 in sample 2 against 19 to 38.

The figures at tt and of the samples come from ``taskset -c 4,5 signoff sim
signoff/akatune.toml lock --corner tt --samples 8 -j 2``, and those at ss and
ff from ``taskset -c 4,5 signoff sim signoff/akatune.toml lock --corner ss,ff
--samples 0 -j 2``. The earlier bench ran with ``--samples 5 -j 2`` on a copy
of the same tree.

Before the layout, the bench, then at a 1 ns gear step and with its prediction
calibrated on the schematic, gave the following on the schematic.

.. list-table:: Lock bench on the ilro schematic
   :header-rows: 1
   :widths: 10 8 14 12 12 14 14 12

   * - Corner
     - Trim
     - Locked codes
     - Phase span
     - Phase gap
     - Fitted ωL/ω0
     - Fitted centre
     - Fit residual
   * - tt
     - 2
     - 23 to 39
     - 134.4°
     - 0.33°
     - 7.12%
     - +0.86%
     - 1.34°
   * - ss
     - 3
     - 25 to 41
     - 138.1°
     - 0.17°
     - 6.61%
     - +0.76%
     - 1.00°
   * - ff
     - 2
     - 25 to 42
     - 130.4°
     - 0.43°
     - 7.38%
     - +0.96%
     - 1.26°

Every corner is monotonic, and the zero-crossing and FFT phases agree within
0.5°. The fitted ωL/ω0 is 1.10 times the sizing's at tt and ss and 1.08 times
at ff. Adler's equation over the same holds, with the fitted ωL and the
measured free-running frequencies, locks the same codes at tt and ss, and
also code 24 at ff, where the bench finds the ring slipping. The window is
not symmetric about its fitted centre at ff, because codes at sin ψ = +0.93
slip while codes at -0.96 still lock.

Of the 40 mismatch samples at tt, 30 are monotonic, a mean of 0.75 against
the 0.95 that phase_monotonic needs. Every sample that locks 3 codes or more
is monotonic, with a phase span of 16° to 120°. The other 10 lock no code or
only codes 1 and 2, because the reference's mismatch moves the free-running
frequency so far that their window lies beyond code 0 or code 63 at the
committed trim. Code 36 runs free at 5.56 to 17.77 MHz over the 40 samples,
against 9.61 MHz without mismatch. Of the samples, 12 need more than the
60 us budget, up to 79 us.

The figures at tt and of the samples come from ``taskset -c 0,1,2 signoff sim
signoff/akatune.toml lock --corner tt --schematic --samples 40 -j 3``, and
those at ss and ff from ``taskset -c 5 signoff sim signoff/akatune.toml lock
--corner ss,ff --schematic --samples 0``, both at commit 4848716.

The bench's runtimes are taken on one core of this machine while other jobs
shared it, in the runs named above. A nominal corner took 192 to 194 s, of
which about 60 s went to the 45.8 us free-running sweep and 128 to 132 s to the
locked sweep of 92.6 to 96.7 us. Samples 1 to 8 took 80 to 114 s, 96 s on
average, and the widest, sample 8, ran 85.4 us over 33 codes in 101 s. The 40
samples then need about 3,900 s of processor time, which is 32 min with
sign-off held to 2 cores, against the 20 min that the CI budget gives them.
The earlier bench took 331 s at tt and 132 to 202 s for samples 1 to 5 in the
same conditions. On the schematic it took 138 s at tt and 94 s for its widest
sample, at about 1.12 s per microsecond after 9 s of model loading for each
of its two ngspice runs.

Reference waveform study
------------------------

The study deck benches/studies/ref_waveform_tt.sp is the ring of the
planning trial ring_bank_lock_tt.sp, with its ideal bias and code sources
and the 516 kohm res_xhigh_po injection resistor. A counter of pulse sources
steps the code every 8 us, in one transient upward from code 24 and in
another downward from code 23, after a first hold of 12 us. A code counts as
locked when its period over the last 20 cycles is within 0.1% of 100 ns and
its phase drifts by less than 1°. Phase is taken at the centre of each high
half-cycle of n3 against the rising 0.9 V crossing of REF.

The ideal bias is 1.70 uA. At 1.86 uA, where codes 31 and 32 run free at
10.0 MHz, the sine still locked at code 63, 9.1% below the reference, so the
slow-side edge lay beyond the code range (the same deck with the sweeps
started at codes 32 and 31).

.. list-table:: ref_waveform_tt.sp at tt
   :header-rows: 1
   :widths: 24 12 18 10 18 18

   * - REF drive
     - Locked codes
     - Free-running offset of the outermost locked codes
     - Phase span
     - Step near the centre (codes 13 to 20)
     - Largest step
   * - sine, 0.9 V DC, 0.9 V peak
     - 8 to 30
     - +7.2%, -7.9%
     - 144°
     - 4.7° to 6.1°
     - 14.0° (codes 11 to 12)
   * - clock, 0 to 1.8 V, 1 ns edges
     - 6 to 36
     - +9.1%, -10.6%
     - 173°
     - 2.9° to 3.7°
     - 38.9° (codes 33 to 34)

The first unlocked codes run free at +8.2% and -8.5% for the sine and at
+10.1% and -11.1% for the clock. With REF held at 0 V instead of 0.9 V, code
17 runs free at 9.726 MHz instead of 9.967 MHz.

The deck writes six binary raw files into its working folder. Run it from a
scratch folder, starting at the top of the repository:

.. code-block:: sh

   repo=$PWD
   cd "$(mktemp -d)"
   ngspice -b "$repo/benches/studies/ref_waveform_tt.sp"
   python3 "$repo/benches/studies/ref_waveform.py" .

The deck runs in 160 s on one thread, and the script needs only numpy.
