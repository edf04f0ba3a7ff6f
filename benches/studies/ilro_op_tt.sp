* ilro schematic operating point and free-running frequency at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* Run from the project root after `make all`, which writes this netlist.
.include build/spice/ilro.spice
.option method=gear reltol=1e-4

* supplies, REF held at half the supply, code 32 and trim 4
vdd vdd 0 1.8
vref ref 0 0.9
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 1.8
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 1.8
cload out 0 20f

x1 vdd 0 ref out code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 ilro

* branch currents
.save v(out) v(x1.n1) v(x1.n2) v(x1.n3) v(x1.nbias) v(x1.pbias) v(x1.nb) i(vdd)
.save @m.x1.xref_mp1.msky130_fd_pr__pfet_01v8[id] @m.x1.xref_mp2.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xbias_mpd.msky130_fd_pr__pfet_01v8[id] @m.x1.xbias_mpc.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xstage1_mps.msky130_fd_pr__pfet_01v8[id] @m.x1.xstage2_mps.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xstage3_mps.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xbuf_mps.msky130_fd_pr__pfet_01v8[id] @m.x1.xbuf_mpo.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1

* operating point
op
* The ring sits at its metastable point here, so its current is not the running one.
let iref1 = @m.x1.xref_mp1.msky130_fd_pr__pfet_01v8[id] * 1e6
let iref2 = @m.x1.xref_mp2.msky130_fd_pr__pfet_01v8[id] * 1e6
let ilegs = @m.x1.xbias_mpd.msky130_fd_pr__pfet_01v8[id] * 1e6
let icopy = @m.x1.xbias_mpc.msky130_fd_pr__pfet_01v8[id] * 1e6
let iring = (@m.x1.xstage1_mps.msky130_fd_pr__pfet_01v8[id] + @m.x1.xstage2_mps.msky130_fd_pr__pfet_01v8[id] + @m.x1.xstage3_mps.msky130_fd_pr__pfet_01v8[id]) * 1e6
let ibuf = (@m.x1.xbuf_mps.msky130_fd_pr__pfet_01v8[id] + @m.x1.xbuf_mpo.msky130_fd_pr__pfet_01v8[id]) * 1e6
let idd = -i(vdd) * 1e6
let nbias = v(x1.nbias)
let pbias = v(x1.pbias)
let nb = v(x1.nb)
let n1 = v(x1.n1)
echo "op: iref1_ua=$&iref1 iref2_ua=$&iref2 ilegs_ua=$&ilegs icopy_ua=$&icopy iring_ua=$&iring ibuf_ua=$&ibuf idd_ua=$&idd"
echo "op: nbias_v=$&nbias pbias_v=$&pbias nb_v=$&nb n1_v=$&n1"

* free-running transient
tran 0.5n 10u
* take 40 whole periods of OUT after 5 us
meas tran t1 when v(out)=0.9 rise=1 td=5u
meas tran t2 when v(out)=0.9 rise=41 td=5u
let f_mhz = 40 / (t2 - t1) / 1e6

* average the currents over the same periods
meas tran idd avg i(vdd) from=t1 to=t2
meas tran iref1 avg @m.x1.xref_mp1.msky130_fd_pr__pfet_01v8[id] from=t1 to=t2
meas tran iref2 avg @m.x1.xref_mp2.msky130_fd_pr__pfet_01v8[id] from=t1 to=t2
meas tran ilegs avg @m.x1.xbias_mpd.msky130_fd_pr__pfet_01v8[id] from=t1 to=t2
meas tran icopy avg @m.x1.xbias_mpc.msky130_fd_pr__pfet_01v8[id] from=t1 to=t2
meas tran iring1 avg @m.x1.xstage1_mps.msky130_fd_pr__pfet_01v8[id] from=t1 to=t2
meas tran iring2 avg @m.x1.xstage2_mps.msky130_fd_pr__pfet_01v8[id] from=t1 to=t2
meas tran iring3 avg @m.x1.xstage3_mps.msky130_fd_pr__pfet_01v8[id] from=t1 to=t2
meas tran ibuf1 avg @m.x1.xbuf_mps.msky130_fd_pr__pfet_01v8[id] from=t1 to=t2
meas tran ibuf2 avg @m.x1.xbuf_mpo.msky130_fd_pr__pfet_01v8[id] from=t1 to=t2
meas tran high max v(x1.n3) from=t1 to=t2
meas tran low min v(x1.n3) from=t1 to=t2
meas tran out_high max v(out) from=t1 to=t2
meas tran out_low min v(out) from=t1 to=t2

* report in uA
let idd_ua = -idd * 1e6
let iref1_ua = iref1 * 1e6
let iref2_ua = iref2 * 1e6
let ilegs_ua = ilegs * 1e6
let icopy_ua = icopy * 1e6
let iring_ua = (iring1 + iring2 + iring3) * 1e6
let ibuf_ua = (ibuf1 + ibuf2) * 1e6
echo "tran: f_mhz=$&f_mhz idd_ua=$&idd_ua iring_ua=$&iring_ua ibuf_ua=$&ibuf_ua"
echo "tran: iref1_ua=$&iref1_ua iref2_ua=$&iref2_ua ilegs_ua=$&ilegs_ua icopy_ua=$&icopy_ua n3_high_v=$&high n3_low_v=$&low out_high_v=$&out_high out_low_v=$&out_low"
.endc
.end
