* Reference waveform study at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* Set ibias below the 10 MHz centring value (1.86u), because the slow-side lock
* edge then lies beyond code 63 and the span of neither waveform can be measured.
.param ibias=1.70u cfix=75 inj=1 wave=0
.param start=32 dir=1 first=12u hold=8u
.option method=gear reltol=1e-3

* ideal bias
vdd vdd 0 1.8
ib vdd nb {ibias}
xmnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
xmnp pb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2

* ring
.subckt stage in out vdd nb pb
xps sp pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2
xpi out in sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xni out in sn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xns sn nb 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2
.ends

x1 n1 n2 vdd nb pb stage
x2 n2 n3 vdd nb pb stage
x3 n3 n1 vdd nb pb stage

* fixed loads
xf1 n1 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cfix)} l={sqrt(cfix)}
xf2 n2 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cfix)} l={sqrt(cfix)}
xf3 n3 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(cfix)} l={sqrt(cfix)}

* bank on n1
xc0 n1 b0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1
xs0 b0 g0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
xc1 n1 b1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2
xs1 b1 g1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
xc2 n1 b2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4
xs2 b2 g2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
xc3 n1 b3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8
xs3 b3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8
xc4 n1 b4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16
xs4 b4 g4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16
xc5 n1 b5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=32
xs5 b5 g5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=32

* code counter
* Each bit is a pulse train, so one transient steps the code by dir every hold after
* the first. A down count is an up count from 63-start with every bit inverted.
.param up={(dir+1)/2}
.param count={up*start+(1-up)*(63-start)}
.func bit(k) {floor(count/2**k)-2*floor(count/2**(k+1))}
.func level(k) {1.8*(up*bit(k)+(1-up)*(1-bit(k)))}
.func delay(k) {first+(2**k-(count-2**k*floor(count/2**k))-1)*hold}
vg0 g0 0 pulse({level(0)} {1.8-level(0)} {delay(0)} 1n 1n {1*hold-1n} {2*hold})
vg1 g1 0 pulse({level(1)} {1.8-level(1)} {delay(1)} 1n 1n {2*hold-1n} {4*hold})
vg2 g2 0 pulse({level(2)} {1.8-level(2)} {delay(2)} 1n 1n {4*hold-1n} {8*hold})
vg3 g3 0 pulse({level(3)} {1.8-level(3)} {delay(3)} 1n 1n {8*hold-1n} {16*hold})
vg4 g4 0 pulse({level(4)} {1.8-level(4)} {delay(4)} 1n 1n {16*hold-1n} {32*hold})
vg5 g5 0 pulse({level(5)} {1.8-level(5)} {delay(5)} 1n 1n {32*hold-1n} {64*hold})
bcode code 0 v={(v(g0)+2*v(g1)+4*v(g2)+8*v(g3)+16*v(g4)+32*v(g5))/1.8}

* reference, sine (wave=0) or 0 to 1.8 V clock (wave=1)
vsine ref mid sin(0 {0.9*inj*(1-wave)} 10meg)
vclock mid 0 pulse({0.9*(1-wave)} {0.9*(1-wave)+1.8*wave*inj} 0 1n 1n 49n 100n)
xrinj ref n2 0 sky130_fd_pr__res_xhigh_po_0p35 l=70

.ic v(n1)=0 v(n2)=1.8 v(n3)=0
.control
set num_threads=1
set filetype=binary
save v(n3) v(ref) v(code)

* run free with REF at 0.9 V and at 0 V
alterparam inj=0
alterparam start=0
alterparam dir=1
alterparam first=4u
alterparam hold=2u
foreach wave 0 1
  alterparam wave=$wave
  reset
  tran 2n 130u uic
  write ref_free_{$wave}.raw v(n3) v(ref) v(code)
  echo "wave $wave free done"
  destroy all
end

* step locked codes outward from the centre
alterparam inj=1
alterparam first=12u
alterparam hold=8u
foreach wave 0 1
  alterparam wave=$wave
  alterparam start=24
  alterparam dir=1
  reset
  tran 2n 324u uic
  write ref_lock_{$wave}_up.raw v(n3) v(ref) v(code)
  echo "wave $wave up done"
  destroy all

  alterparam start=23
  alterparam dir=-1
  reset
  tran 2n 196u uic
  write ref_lock_{$wave}_down.raw v(n3) v(ref) v(code)
  echo "wave $wave down done"
  destroy all
end
.endc
.end
