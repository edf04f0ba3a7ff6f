* betaref reference current and start-up on a supply ramp
* The supply ramps from 0 to {vdd} in 10 us and then holds for 20 us. Two
* copies of the reference share the ramp: xop starts from the operating
* point at the start of the ramp, and xzero starts with uic from the
* zero-current state that the .ic line holds. The first transient is kept for
* xop and the second for xzero, because .ic also pins its nodes during the
* operating point of a run without uic.
* Each copy feeds a load of 17 nfet units, a copy of its own diode, whose
* drain is held at 0.7 V, near the drain of the biaschain's pfet diode at
* 1.8 V, because the load carries about 24% more at tt with its drain at 1.8 V.
* The branch current is half the supply current of the reference.
* Each run writes time, branch current and load current in uA to bias_op.txt
* and bias_zero.txt, which the bench's post line reads.
* Runtime at tt on the extracted reference: about 5 s of ngspice on one core,
* and about 8 s for the whole signoff sim.
.param tramp=10u

vsupply supply 0 pwl(0 0 {tramp} {vdd})

* reference from its operating point
vop supply vddop 0
xop vddop nbiasop 0 betaref
vloadop loadop 0 0.7
xloadop loadop nbiasop 0 0 sky130_fd_pr__nfet_01v8 l=2 w=0.5 nf=1 m=17

* reference from the zero-current state
vzero supply vddzero 0
xzero vddzero nbiaszero 0 betaref
vloadzero loadzero 0 0.7
xloadzero loadzero nbiaszero 0 0 sky130_fd_pr__nfet_01v8 l=2 w=0.5 nf=1 m=17
.ic v(xzero.pg)=0 v(xzero.rs)=0 v(nbiaszero)=0
+ v(xzero.rn1)=0 v(xzero.rn2)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ramp from the operating point
tran 10n 30u 0 20n
let iref = i(vop) / 2 * 1e6
let load = -i(vloadop) * 1e6
wrdata bias_op.txt iref load

* ramp from the zero state
tran 10n 30u 0 20n uic
let iref = i(vzero) / 2 * 1e6
let load = -i(vloadzero) * 1e6
wrdata bias_zero.txt iref load
.endc
.end
