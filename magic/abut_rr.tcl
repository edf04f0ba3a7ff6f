# abut_rr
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
box 8.720um 0.840um 9.410um 3.000um
paint xpc
box 8.800um 0.920um 9.330um 2.920um
paint mcon
box 8.770um 0.860um 9.360um 2.980um
paint metal1
box 8.720um 4.840um 9.410um 7.000um
paint xpc
box 8.800um 4.920um 9.330um 6.920um
paint mcon
box 8.770um 4.860um 9.360um 6.980um
paint metal1
box 8.720um 3.000um 9.410um 4.840um
paint uhrpoly
box 9.890um 0.840um 10.580um 3.000um
paint xpc
box 9.970um 0.920um 10.500um 2.920um
paint mcon
box 9.940um 0.860um 10.530um 2.980um
paint metal1
box 9.890um 4.840um 10.580um 7.000um
paint xpc
box 9.970um 4.920um 10.500um 6.920um
paint mcon
box 9.940um 4.860um 10.530um 6.980um
paint metal1
box 9.890um 3.000um 10.580um 4.840um
paint uhrpoly
box 11.060um 0.840um 11.750um 3.000um
paint xpc
box 11.140um 0.920um 11.670um 2.920um
paint mcon
box 11.110um 0.860um 11.700um 2.980um
paint metal1
box 11.060um 4.840um 11.750um 7.000um
paint xpc
box 11.140um 4.920um 11.670um 6.920um
paint mcon
box 11.110um 4.860um 11.700um 6.980um
paint metal1
box 11.060um 3.000um 11.750um 4.840um
paint uhrpoly
box 12.230um 0.840um 12.920um 3.000um
paint xpc
box 12.310um 0.920um 12.840um 2.920um
paint mcon
box 12.280um 0.860um 12.870um 2.980um
paint metal1
box 12.230um 4.840um 12.920um 7.000um
paint xpc
box 12.310um 4.920um 12.840um 6.920um
paint mcon
box 12.280um 4.860um 12.870um 6.980um
paint metal1
box 12.230um 3.000um 12.920um 4.840um
paint uhrpoly
box 13.400um 0.840um 14.090um 3.000um
paint xpc
box 13.480um 0.920um 14.010um 2.920um
paint mcon
box 13.450um 0.860um 14.040um 2.980um
paint metal1
box 13.400um 4.840um 14.090um 7.000um
paint xpc
box 13.480um 4.920um 14.010um 6.920um
paint mcon
box 13.450um 4.860um 14.040um 6.980um
paint metal1
box 13.400um 3.000um 14.090um 4.840um
paint uhrpoly
box 14.570um 0.840um 15.260um 3.000um
paint xpc
box 14.650um 0.920um 15.180um 2.920um
paint mcon
box 14.620um 0.860um 15.210um 2.980um
paint metal1
box 14.570um 4.840um 15.260um 7.000um
paint xpc
box 14.650um 4.920um 15.180um 6.920um
paint mcon
box 14.620um 4.860um 15.210um 6.980um
paint metal1
box 14.570um 3.000um 15.260um 4.840um
paint uhrpoly
box 9.940um 4.860um 11.700um 6.980um
paint metal1
box 11.110um 0.860um 12.870um 2.980um
paint metal1
box 12.280um 4.860um 14.040um 6.980um
paint metal1
box 8.770um 0.860um 9.360um 2.980um
paint metal1
box 8.770um 4.860um 9.360um 6.980um
paint metal1
box 14.620um 0.860um 15.210um 2.980um
paint metal1
box 14.620um 4.860um 15.210um 6.980um
paint metal1
box 7.880um 0.000um 16.100um 0.340um
paint psubdiff
box 7.880um 7.500um 16.100um 7.840um
paint psubdiff
box 7.880um 0.340um 8.220um 7.500um
paint psubdiff
box 15.760um 0.340um 16.100um 7.500um
paint psubdiff
box 8.420um 0.085um 15.970um 0.255um
paint psc
box 8.420um 0.085um 15.970um 0.255um
paint mcon
box 8.420um 7.585um 15.970um 7.755um
paint psc
box 8.420um 7.585um 15.970um 7.755um
paint mcon
box 15.845um 0.540um 16.015um 7.300um
paint psc
box 15.845um 0.540um 16.015um 7.300um
paint mcon
box 7.920um 0.040um 16.060um 0.300um
paint locali
box 7.920um 7.540um 16.060um 7.800um
paint locali
box 7.920um 0.300um 8.180um 7.540um
paint locali
box 15.800um 0.300um 16.060um 7.540um
paint locali
box 7.905um 0.025um 16.075um 0.315um
paint metal1
box 7.905um 7.525um 16.075um 7.815um
paint metal1
box 7.905um 0.315um 8.195um 7.525um
paint metal1
box 15.785um 0.315um 16.075um 7.525um
paint metal1
box 8.145um 0.860um 8.820um 2.980um
paint metal1
box 8.145um 4.860um 8.820um 6.980um
paint metal1
box 15.160um 0.860um 15.835um 2.980um
paint metal1
box 15.160um 4.860um 15.835um 6.980um
paint metal1
box 2.060um 0.860um 2.650um 2.980um
label L_A c metal1
port make 1
port L_A class inout
port L_A use signal
box 5.570um 0.860um 6.160um 2.980um
label L_B c metal1
port make 2
port L_B class inout
port L_B use signal
box 2.060um 4.860um 3.820um 6.980um
label L_T1 c metal1
port make 3
port L_T1 class inout
port L_T1 use signal
box 3.230um 0.860um 4.990um 2.980um
label L_T2 c metal1
port make 4
port L_T2 class inout
port L_T2 use signal
box 4.400um 4.860um 6.160um 6.980um
label L_T3 c metal1
port make 5
port L_T3 class inout
port L_T3 use signal
box 0.025um 0.025um 8.195um 0.315um
label VSS c metal1
port make 6
port VSS class inout
port VSS use ground
box 9.940um 0.860um 10.530um 2.980um
label R_A c metal1
port make 7
port R_A class inout
port R_A use signal
box 13.450um 0.860um 14.040um 2.980um
label R_B c metal1
port make 8
port R_B class inout
port R_B use signal
box 9.940um 4.860um 11.700um 6.980um
label R_T1 c metal1
port make 9
port R_T1 class inout
port R_T1 use signal
box 11.110um 0.860um 12.870um 2.980um
label R_T2 c metal1
port make 10
port R_T2 class inout
port R_T2 use signal
box 12.280um 4.860um 14.040um 6.980um
label R_T3 c metal1
port make 11
port R_T3 class inout
port R_T3 use signal
