# ntap_ring_long
box 1.020um 1.020um 21.700um 1.360um
paint nsubdiff
box 1.020um 4.360um 21.700um 4.700um
paint nsubdiff
box 1.020um 1.360um 1.360um 4.360um
paint nsubdiff
box 21.360um 1.360um 21.700um 4.360um
paint nsubdiff
box 1.150um 1.105um 21.570um 1.275um
paint nsc
box 1.150um 1.105um 21.570um 1.275um
paint mcon
box 1.150um 4.445um 21.570um 4.615um
paint nsc
box 1.150um 4.445um 21.570um 4.615um
paint mcon
box 1.105um 1.560um 1.275um 4.160um
paint nsc
box 1.105um 1.560um 1.275um 4.160um
paint mcon
box 21.445um 1.560um 21.615um 4.160um
paint nsc
box 21.445um 1.560um 21.615um 4.160um
paint mcon
box 1.060um 1.060um 21.660um 1.320um
paint locali
box 1.060um 4.400um 21.660um 4.660um
paint locali
box 1.060um 1.320um 1.320um 4.400um
paint locali
box 21.400um 1.320um 21.660um 4.400um
paint locali
box 1.045um 1.045um 21.675um 1.335um
paint metal1
box 1.045um 4.385um 21.675um 4.675um
paint metal1
box 1.045um 1.335um 1.335um 4.385um
paint metal1
box 21.385um 1.335um 21.675um 4.385um
paint metal1
box 0.840um 0.840um 21.880um 4.880um
paint nwell
box 0.000um 0.000um 22.720um 0.340um
paint psubdiff
box 0.000um 5.380um 22.720um 5.720um
paint psubdiff
box 0.000um 0.340um 0.340um 5.380um
paint psubdiff
box 22.380um 0.340um 22.720um 5.380um
paint psubdiff
box 0.130um 0.085um 22.590um 0.255um
paint psc
box 0.130um 0.085um 22.590um 0.255um
paint mcon
box 0.130um 5.465um 22.590um 5.635um
paint psc
box 0.130um 5.465um 22.590um 5.635um
paint mcon
box 0.085um 0.540um 0.255um 5.180um
paint psc
box 0.085um 0.540um 0.255um 5.180um
paint mcon
box 22.465um 0.540um 22.635um 5.180um
paint psc
box 22.465um 0.540um 22.635um 5.180um
paint mcon
box 0.040um 0.040um 22.680um 0.300um
paint locali
box 0.040um 5.420um 22.680um 5.680um
paint locali
box 0.040um 0.300um 0.300um 5.420um
paint locali
box 22.420um 0.300um 22.680um 5.420um
paint locali
box 0.025um 0.025um 22.695um 0.315um
paint metal1
box 0.025um 5.405um 22.695um 5.695um
paint metal1
box 0.025um 0.315um 0.315um 5.405um
paint metal1
box 22.405um 0.315um 22.695um 5.405um
paint metal1
box 1.045um 1.045um 21.675um 1.335um
label VDD c metal1
port make 1
port VDD class inout
port VDD use power
box 0.025um 0.025um 22.695um 0.315um
label VSS c metal1
port make 2
port VSS class inout
port VSS use ground
