* capbank6 capacitance against code at 10 MHz
* TOP is driven at half the supply with a 1 V AC source and every code is
* stepped in one run, because loading the models takes most of the time.
* Runtime at tt on the extracted bank: about 6 s, most of it loading the models.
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

* capacitance at TOP for each code, in fF
let caps = vector(64)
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

* LSB from the end points, then DNL of every step
let cmin = caps[0]
let cmax = caps[63]
let lsb = (cmax - cmin) / 63
let dnl = (caps[1,63] - caps[0,62]) / lsb - 1
let dnlmax = vecmax(dnl)
let dnlmin = vecmin(dnl)
echo "cmin_ff = $&cmin"
echo "cmax_ff = $&cmax"
echo "lsb_ff = $&lsb"
echo "dnl_max_lsb = $&dnlmax"
echo "dnl_min_lsb = $&dnlmin"
wrdata caps.txt caps
.endc
.end
