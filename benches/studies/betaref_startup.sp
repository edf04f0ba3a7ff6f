* betaref start-up device once started, schematic netlist, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* Run from the project root after `make all`, which writes this netlist, with
* ngbehavior=hsa in .spiceinit as sign-off sets it for the kit.
.include build/spice/betaref.spice

vdd vdd 0 1.8
xdut vdd nbias 0 betaref
vload load 0 0.7
xload load nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=0.5 nf=1 m=19

* Guide the operating point to the started state, because the zero-current
* state is a solution too.
.nodeset v(xdut.pg)=0.6 v(nbias)=0.55

.control
set num_threads=1
op
let branch = -i(vdd) / 2 * 1e6
let startup = @m.xdut.xms.msky130_fd_pr__nfet_01v8[id]
let gate_source = v(xdut.pg) - v(nbias)
echo "branch_ua=$&branch startup_a=$&startup pg_minus_nbias_v=$&gate_source"
.endc
.end
