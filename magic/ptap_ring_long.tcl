# ptap_ring_long
box 0.000um 0.000um 20.680um 0.340um
paint psubdiff
box 0.000um 3.340um 20.680um 3.680um
paint psubdiff
box 0.000um 0.340um 0.340um 3.340um
paint psubdiff
box 20.340um 0.340um 20.680um 3.340um
paint psubdiff
box 0.130um 0.085um 20.550um 0.255um
paint psc
box 0.130um 0.085um 20.550um 0.255um
paint mcon
box 0.130um 3.425um 20.550um 3.595um
paint psc
box 0.130um 3.425um 20.550um 3.595um
paint mcon
box 0.085um 0.540um 0.255um 3.140um
paint psc
box 0.085um 0.540um 0.255um 3.140um
paint mcon
box 20.425um 0.540um 20.595um 3.140um
paint psc
box 20.425um 0.540um 20.595um 3.140um
paint mcon
box 0.040um 0.040um 20.640um 0.300um
paint locali
box 0.040um 3.380um 20.640um 3.640um
paint locali
box 0.040um 0.300um 0.300um 3.380um
paint locali
box 20.380um 0.300um 20.640um 3.380um
paint locali
box 0.025um 0.025um 20.655um 0.315um
paint metal1
box 0.025um 3.365um 20.655um 3.655um
paint metal1
box 0.025um 0.315um 0.315um 3.365um
paint metal1
box 20.365um 0.315um 20.655um 3.365um
paint metal1
box 0.025um 0.025um 20.655um 0.315um
label VSS c metal1
port make 1
port VSS class inout
port VSS use ground
