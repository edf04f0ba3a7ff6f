# ntap_ring
box 1.020um 1.020um 6.700um 1.360um
paint nsubdiff
box 1.020um 6.360um 6.700um 6.700um
paint nsubdiff
box 1.020um 1.360um 1.360um 6.360um
paint nsubdiff
box 6.360um 1.360um 6.700um 6.360um
paint nsubdiff
box 1.150um 1.105um 6.570um 1.275um
paint nsc
box 1.150um 1.105um 6.570um 1.275um
paint mcon
box 1.150um 6.445um 6.570um 6.615um
paint nsc
box 1.150um 6.445um 6.570um 6.615um
paint mcon
box 1.105um 1.560um 1.275um 6.160um
paint nsc
box 1.105um 1.560um 1.275um 6.160um
paint mcon
box 6.445um 1.560um 6.615um 6.160um
paint nsc
box 6.445um 1.560um 6.615um 6.160um
paint mcon
box 1.060um 1.060um 6.660um 1.320um
paint locali
box 1.060um 6.400um 6.660um 6.660um
paint locali
box 1.060um 1.320um 1.320um 6.400um
paint locali
box 6.400um 1.320um 6.660um 6.400um
paint locali
box 1.045um 1.045um 6.675um 1.335um
paint metal1
box 1.045um 6.385um 6.675um 6.675um
paint metal1
box 1.045um 1.335um 1.335um 6.385um
paint metal1
box 6.385um 1.335um 6.675um 6.385um
paint metal1
box 0.840um 0.840um 6.880um 6.880um
paint nwell
box 0.000um 0.000um 7.720um 0.340um
paint psubdiff
box 0.000um 7.380um 7.720um 7.720um
paint psubdiff
box 0.000um 0.340um 0.340um 7.380um
paint psubdiff
box 7.380um 0.340um 7.720um 7.380um
paint psubdiff
box 0.130um 0.085um 7.590um 0.255um
paint psc
box 0.130um 0.085um 7.590um 0.255um
paint mcon
box 0.130um 7.465um 7.590um 7.635um
paint psc
box 0.130um 7.465um 7.590um 7.635um
paint mcon
box 0.085um 0.540um 0.255um 7.180um
paint psc
box 0.085um 0.540um 0.255um 7.180um
paint mcon
box 7.465um 0.540um 7.635um 7.180um
paint psc
box 7.465um 0.540um 7.635um 7.180um
paint mcon
box 0.040um 0.040um 7.680um 0.300um
paint locali
box 0.040um 7.420um 7.680um 7.680um
paint locali
box 0.040um 0.300um 0.300um 7.420um
paint locali
box 7.420um 0.300um 7.680um 7.420um
paint locali
box 0.025um 0.025um 7.695um 0.315um
paint metal1
box 0.025um 7.405um 7.695um 7.695um
paint metal1
box 0.025um 0.315um 0.315um 7.405um
paint metal1
box 7.405um 0.315um 7.695um 7.405um
paint metal1
box 1.045um 1.045um 6.675um 1.335um
label VDD c metal1
port make 1
port VDD class inout
port VDD use power
box 0.025um 0.025um 7.695um 0.315um
label VSS c metal1
port make 2
port VSS class inout
port VSS use ground
