# ptap_ring
box 0.000um 0.000um 5.680um 0.340um
paint psubdiff
box 0.000um 5.340um 5.680um 5.680um
paint psubdiff
box 0.000um 0.340um 0.340um 5.340um
paint psubdiff
box 5.340um 0.340um 5.680um 5.340um
paint psubdiff
box 0.130um 0.085um 5.550um 0.255um
paint psc
box 0.130um 0.085um 5.550um 0.255um
paint mcon
box 0.130um 5.425um 5.550um 5.595um
paint psc
box 0.130um 5.425um 5.550um 5.595um
paint mcon
box 0.085um 0.540um 0.255um 5.140um
paint psc
box 0.085um 0.540um 0.255um 5.140um
paint mcon
box 5.425um 0.540um 5.595um 5.140um
paint psc
box 5.425um 0.540um 5.595um 5.140um
paint mcon
box 0.040um 0.040um 5.640um 0.300um
paint locali
box 0.040um 5.380um 5.640um 5.640um
paint locali
box 0.040um 0.300um 0.300um 5.380um
paint locali
box 5.380um 0.300um 5.640um 5.380um
paint locali
box 0.025um 0.025um 5.655um 0.315um
paint metal1
box 0.025um 5.365um 5.655um 5.655um
paint metal1
box 0.025um 0.315um 0.315um 5.365um
paint metal1
box 5.365um 0.315um 5.655um 5.365um
paint metal1
box 0.025um 0.025um 5.655um 0.315um
label VSS c metal1
port make 1
port VSS class inout
port VSS use ground
