# abut_rc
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
box 9.025um 2.020um 9.755um 2.860um
paint ndiff
box 9.085um 2.080um 9.255um 2.800um
paint ndc
box 9.085um 2.000um 9.255um 2.880um
paint locali
box 9.085um 2.080um 9.255um 2.800um
paint mcon
box 9.525um 2.080um 9.695um 2.800um
paint ndc
box 9.525um 2.000um 9.695um 2.880um
paint locali
box 9.525um 2.080um 9.695um 2.800um
paint mcon
box 9.495um 2.020um 9.725um 3.440um
paint metal1
box 9.445um 3.110um 9.775um 3.440um
paint metal1
box 9.055um 1.440um 9.285um 2.860um
paint metal1
box 9.005um 1.440um 9.335um 1.770um
paint metal1
box 9.315um 1.190um 9.465um 2.990um
paint poly
box 9.225um 0.840um 9.555um 1.190um
paint poly
box 9.305um 0.930um 9.475um 1.100um
paint pc
box 9.225um 0.930um 9.555um 1.100um
paint locali
box 9.305um 0.930um 9.475um 1.100um
paint mcon
box 9.190um 0.900um 9.590um 1.130um
paint metal1
box 9.480um 3.145um 9.740um 3.405um
paint via1
box 9.410um 3.075um 9.810um 3.475um
paint metal2
box 9.470um 3.135um 9.750um 3.415um
paint via2
box 9.410um 3.075um 9.810um 3.475um
paint metal3
box 8.860um 4.015um 10.360um 5.515um
paint mimcap
box 8.720um 3.875um 10.500um 5.655um
paint metal3
box 9.060um 4.215um 10.160um 5.315um
paint mimcc
box 8.960um 4.115um 10.260um 5.415um
paint metal4
box 9.410um 3.075um 9.810um 3.975um
paint metal3
box 7.880um 0.000um 11.340um 0.340um
paint psubdiff
box 7.880um 6.155um 11.340um 6.495um
paint psubdiff
box 7.880um 0.340um 8.220um 6.155um
paint psubdiff
box 11.000um 0.340um 11.340um 6.155um
paint psubdiff
box 8.420um 0.085um 11.210um 0.255um
paint psc
box 8.420um 0.085um 11.210um 0.255um
paint mcon
box 8.420um 6.240um 11.210um 6.410um
paint psc
box 8.420um 6.240um 11.210um 6.410um
paint mcon
box 11.085um 0.540um 11.255um 5.955um
paint psc
box 11.085um 0.540um 11.255um 5.955um
paint mcon
box 7.920um 0.040um 11.300um 0.300um
paint locali
box 7.920um 6.195um 11.300um 6.455um
paint locali
box 7.920um 0.300um 8.180um 6.195um
paint locali
box 11.040um 0.300um 11.300um 6.195um
paint locali
box 7.905um 0.025um 11.315um 0.315um
paint metal1
box 7.905um 6.180um 11.315um 6.470um
paint metal1
box 7.905um 0.315um 8.195um 6.180um
paint metal1
box 11.025um 0.315um 11.315um 6.180um
paint metal1
box 8.145um 1.440um 9.055um 1.770um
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
box 8.960um 4.115um 10.260um 5.415um
label R_TOP c metal4
port make 7
port R_TOP class inout
port R_TOP use signal
box 9.190um 0.900um 9.590um 1.130um
label R_G c metal1
port make 8
port R_G class input
port R_G use signal
