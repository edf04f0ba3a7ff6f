* capbank6 capacitance against code at 10 MHz
* Every code is stepped in one run, because loading the models takes most of
* the time. The capacitance of each code is written to caps.txt in fF, and the
* bench's post line reads it for the LSB and DNL.
* Runtime at tt on the extracted bank: about 5 s of ngspice on one core, most of
* it loading the models, and 6 to 7 s for the whole signoff sim.
.param code=0
.option reltol=1e-4

vtop top 0 dc {vdd/2} ac 1
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*floor(code/32)}
xbank top 0 b0 b1 b2 b3 b4 b5 capbank6

.control
set num_threads=1

* measure every code
let codes = vector(64)
let caps = vector(64)
setscale codes
let step = 0
while step < 64
  alterparam code = $&step
  reset
  ac lin 1 10meg 10meg
  let cap = -imag(i(vtop)) / (2*pi*10e6) * 1e15
  set acplot = $curplot
  setplot const
  let caps[step] = {$acplot}.cap
  let step = step + 1
end

* write code and capacitance
* Wrdata stops at the length of the plot's scale, so the codes are made the
* scale of the const plot above.
wrdata caps.txt caps
.endc
.end
