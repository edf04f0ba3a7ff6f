# resladder
box 0.840um 0.840um 1.530um 3.000um
paint xpc
box 0.920um 0.920um 1.450um 2.920um
paint mcon
box 0.890um 0.860um 1.480um 2.980um
paint metal1
box 0.840um 4.840um 1.530um 7.000um
paint xpc
box 0.920um 4.920um 1.450um 6.920um
paint mcon
box 0.890um 4.860um 1.480um 6.980um
paint metal1
box 0.840um 3.000um 1.530um 4.840um
paint uhrpoly
box 2.010um 0.840um 2.700um 3.000um
paint xpc
box 2.090um 0.920um 2.620um 2.920um
paint mcon
box 2.060um 0.860um 2.650um 2.980um
paint metal1
box 2.010um 4.840um 2.700um 7.000um
paint xpc
box 2.090um 4.920um 2.620um 6.920um
paint mcon
box 2.060um 4.860um 2.650um 6.980um
paint metal1
box 2.010um 3.000um 2.700um 4.840um
paint uhrpoly
box 3.180um 0.840um 3.870um 3.000um
paint xpc
box 3.260um 0.920um 3.790um 2.920um
paint mcon
box 3.230um 0.860um 3.820um 2.980um
paint metal1
box 3.180um 4.840um 3.870um 7.000um
paint xpc
box 3.260um 4.920um 3.790um 6.920um
paint mcon
box 3.230um 4.860um 3.820um 6.980um
paint metal1
box 3.180um 3.000um 3.870um 4.840um
paint uhrpoly
box 4.350um 0.840um 5.040um 3.000um
paint xpc
box 4.430um 0.920um 4.960um 2.920um
paint mcon
box 4.400um 0.860um 4.990um 2.980um
paint metal1
box 4.350um 4.840um 5.040um 7.000um
paint xpc
box 4.430um 4.920um 4.960um 6.920um
paint mcon
box 4.400um 4.860um 4.990um 6.980um
paint metal1
box 4.350um 3.000um 5.040um 4.840um
paint uhrpoly
box 5.520um 0.840um 6.210um 3.000um
paint xpc
box 5.600um 0.920um 6.130um 2.920um
paint mcon
box 5.570um 0.860um 6.160um 2.980um
paint metal1
box 5.520um 4.840um 6.210um 7.000um
paint xpc
box 5.600um 4.920um 6.130um 6.920um
paint mcon
box 5.570um 4.860um 6.160um 6.980um
paint metal1
box 5.520um 3.000um 6.210um 4.840um
paint uhrpoly
box 6.690um 0.840um 7.380um 3.000um
paint xpc
box 6.770um 0.920um 7.300um 2.920um
paint mcon
box 6.740um 0.860um 7.330um 2.980um
paint metal1
box 6.690um 4.840um 7.380um 7.000um
paint xpc
box 6.770um 4.920um 7.300um 6.920um
paint mcon
box 6.740um 4.860um 7.330um 6.980um
paint metal1
box 6.690um 3.000um 7.380um 4.840um
paint uhrpoly
box 2.060um 4.860um 3.820um 6.980um
paint metal1
box 3.230um 0.860um 4.990um 2.980um
paint metal1
box 4.400um 4.860um 6.160um 6.980um
paint metal1
box 0.890um 0.860um 1.480um 2.980um
paint metal1
box 0.890um 4.860um 1.480um 6.980um
paint metal1
box 6.740um 0.860um 7.330um 2.980um
paint metal1
box 6.740um 4.860um 7.330um 6.980um
paint metal1
box 0.000um 0.000um 8.220um 0.340um
paint psubdiff
box 0.000um 7.500um 8.220um 7.840um
paint psubdiff
box 0.000um 0.340um 0.340um 7.500um
paint psubdiff
box 7.880um 0.340um 8.220um 7.500um
paint psubdiff
box 0.130um 0.085um 8.090um 0.255um
paint psc
box 0.130um 0.085um 8.090um 0.255um
paint mcon
box 0.130um 7.585um 8.090um 7.755um
paint psc
box 0.130um 7.585um 8.090um 7.755um
paint mcon
box 0.085um 0.540um 0.255um 7.300um
paint psc
box 0.085um 0.540um 0.255um 7.300um
paint mcon
box 7.965um 0.540um 8.135um 7.300um
paint psc
box 7.965um 0.540um 8.135um 7.300um
paint mcon
box 0.040um 0.040um 8.180um 0.300um
paint locali
box 0.040um 7.540um 8.180um 7.800um
paint locali
box 0.040um 0.300um 0.300um 7.540um
paint locali
box 7.920um 0.300um 8.180um 7.540um
paint locali
box 0.025um 0.025um 8.195um 0.315um
paint metal1
box 0.025um 7.525um 8.195um 7.815um
paint metal1
box 0.025um 0.315um 0.315um 7.525um
paint metal1
box 7.905um 0.315um 8.195um 7.525um
paint metal1
box 0.265um 0.860um 0.940um 2.980um
paint metal1
box 0.265um 4.860um 0.940um 6.980um
paint metal1
box 7.280um 0.860um 7.955um 2.980um
paint metal1
box 7.280um 4.860um 7.955um 6.980um
paint metal1
box 2.060um 0.860um 2.650um 2.980um
label A c metal1
port make 1
port A class inout
port A use signal
box 5.570um 0.860um 6.160um 2.980um
label B c metal1
port make 2
port B class inout
port B use signal
box 2.060um 4.860um 3.820um 6.980um
label T1 c metal1
port make 3
port T1 class inout
port T1 use signal
box 3.230um 0.860um 4.990um 2.980um
label T2 c metal1
port make 4
port T2 class inout
port T2 use signal
box 4.400um 4.860um 6.160um 6.980um
label T3 c metal1
port make 5
port T3 class inout
port T3 use signal
box 0.025um 0.025um 8.195um 0.315um
label VSS c metal1
port make 6
port VSS class inout
port VSS use ground
