* capunit on and off capacitance at 10 MHz, extracted netlist, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* Run from the project root after `signoff extract signoff/akatune.toml capunit`,
* which writes this netlist.
.include build/extracted/capunit.spice
.param gate=1.8
.option reltol=1e-4

vtop top 0 dc 0.9 ac 1
vg g 0 {gate}
x1 top g 0 capunit

.control
set num_threads=1

* measure with the switch on, then off
foreach level 1.8 0
  alterparam gate = $level
  reset
  ac lin 1 10meg 10meg
  let c = -imag(i(vtop)) / (2*pi*10e6) * 1e15
  echo "gate=$level c_ff=$&c"
end
.endc
.end
