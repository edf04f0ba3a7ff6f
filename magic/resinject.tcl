# resinject
box 0.840um 0.840um 1.190um 3.000um
paint xpc
box 0.920um 0.920um 1.110um 2.920um
paint mcon
box 0.890um 0.860um 1.140um 2.980um
paint metal1
box 0.840um 9.640um 1.190um 11.800um
paint xpc
box 0.920um 9.720um 1.110um 11.720um
paint mcon
box 0.890um 9.660um 1.140um 11.780um
paint metal1
box 0.840um 3.000um 1.190um 9.640um
paint uhrpoly
box 1.670um 0.840um 2.020um 3.000um
paint xpc
box 1.750um 0.920um 1.940um 2.920um
paint mcon
box 1.720um 0.860um 1.970um 2.980um
paint metal1
box 1.670um 9.640um 2.020um 11.800um
paint xpc
box 1.750um 9.720um 1.940um 11.720um
paint mcon
box 1.720um 9.660um 1.970um 11.780um
paint metal1
box 1.670um 3.000um 2.020um 9.640um
paint uhrpoly
box 2.500um 0.840um 2.850um 3.000um
paint xpc
box 2.580um 0.920um 2.770um 2.920um
paint mcon
box 2.550um 0.860um 2.800um 2.980um
paint metal1
box 2.500um 9.640um 2.850um 11.800um
paint xpc
box 2.580um 9.720um 2.770um 11.720um
paint mcon
box 2.550um 9.660um 2.800um 11.780um
paint metal1
box 2.500um 3.000um 2.850um 9.640um
paint uhrpoly
box 3.330um 0.840um 3.680um 3.000um
paint xpc
box 3.410um 0.920um 3.600um 2.920um
paint mcon
box 3.380um 0.860um 3.630um 2.980um
paint metal1
box 3.330um 9.640um 3.680um 11.800um
paint xpc
box 3.410um 9.720um 3.600um 11.720um
paint mcon
box 3.380um 9.660um 3.630um 11.780um
paint metal1
box 3.330um 3.000um 3.680um 9.640um
paint uhrpoly
box 4.160um 0.840um 4.510um 3.000um
paint xpc
box 4.240um 0.920um 4.430um 2.920um
paint mcon
box 4.210um 0.860um 4.460um 2.980um
paint metal1
box 4.160um 9.640um 4.510um 11.800um
paint xpc
box 4.240um 9.720um 4.430um 11.720um
paint mcon
box 4.210um 9.660um 4.460um 11.780um
paint metal1
box 4.160um 3.000um 4.510um 9.640um
paint uhrpoly
box 4.990um 0.840um 5.340um 3.000um
paint xpc
box 5.070um 0.920um 5.260um 2.920um
paint mcon
box 5.040um 0.860um 5.290um 2.980um
paint metal1
box 4.990um 9.640um 5.340um 11.800um
paint xpc
box 5.070um 9.720um 5.260um 11.720um
paint mcon
box 5.040um 9.660um 5.290um 11.780um
paint metal1
box 4.990um 3.000um 5.340um 9.640um
paint uhrpoly
box 5.820um 0.840um 6.170um 3.000um
paint xpc
box 5.900um 0.920um 6.090um 2.920um
paint mcon
box 5.870um 0.860um 6.120um 2.980um
paint metal1
box 5.820um 9.640um 6.170um 11.800um
paint xpc
box 5.900um 9.720um 6.090um 11.720um
paint mcon
box 5.870um 9.660um 6.120um 11.780um
paint metal1
box 5.820um 3.000um 6.170um 9.640um
paint uhrpoly
box 6.650um 0.840um 7.000um 3.000um
paint xpc
box 6.730um 0.920um 6.920um 2.920um
paint mcon
box 6.700um 0.860um 6.950um 2.980um
paint metal1
box 6.650um 9.640um 7.000um 11.800um
paint xpc
box 6.730um 9.720um 6.920um 11.720um
paint mcon
box 6.700um 9.660um 6.950um 11.780um
paint metal1
box 6.650um 3.000um 7.000um 9.640um
paint uhrpoly
box 7.480um 0.840um 7.830um 3.000um
paint xpc
box 7.560um 0.920um 7.750um 2.920um
paint mcon
box 7.530um 0.860um 7.780um 2.980um
paint metal1
box 7.480um 9.640um 7.830um 11.800um
paint xpc
box 7.560um 9.720um 7.750um 11.720um
paint mcon
box 7.530um 9.660um 7.780um 11.780um
paint metal1
box 7.480um 3.000um 7.830um 9.640um
paint uhrpoly
box 8.310um 0.840um 8.660um 3.000um
paint xpc
box 8.390um 0.920um 8.580um 2.920um
paint mcon
box 8.360um 0.860um 8.610um 2.980um
paint metal1
box 8.310um 9.640um 8.660um 11.800um
paint xpc
box 8.390um 9.720um 8.580um 11.720um
paint mcon
box 8.360um 9.660um 8.610um 11.780um
paint metal1
box 8.310um 3.000um 8.660um 9.640um
paint uhrpoly
box 9.140um 0.840um 9.490um 3.000um
paint xpc
box 9.220um 0.920um 9.410um 2.920um
paint mcon
box 9.190um 0.860um 9.440um 2.980um
paint metal1
box 9.140um 9.640um 9.490um 11.800um
paint xpc
box 9.220um 9.720um 9.410um 11.720um
paint mcon
box 9.190um 9.660um 9.440um 11.780um
paint metal1
box 9.140um 3.000um 9.490um 9.640um
paint uhrpoly
box 9.970um 0.840um 10.320um 3.000um
paint xpc
box 10.050um 0.920um 10.240um 2.920um
paint mcon
box 10.020um 0.860um 10.270um 2.980um
paint metal1
box 9.970um 9.640um 10.320um 11.800um
paint xpc
box 10.050um 9.720um 10.240um 11.720um
paint mcon
box 10.020um 9.660um 10.270um 11.780um
paint metal1
box 9.970um 3.000um 10.320um 9.640um
paint uhrpoly
box 1.720um 9.660um 2.800um 11.780um
paint metal1
box 2.550um 0.860um 3.630um 2.980um
paint metal1
box 3.380um 9.660um 4.460um 11.780um
paint metal1
box 4.210um 0.860um 5.290um 2.980um
paint metal1
box 5.040um 9.660um 6.120um 11.780um
paint metal1
box 5.870um 0.860um 6.950um 2.980um
paint metal1
box 6.700um 9.660um 7.780um 11.780um
paint metal1
box 7.530um 0.860um 8.610um 2.980um
paint metal1
box 8.360um 9.660um 9.440um 11.780um
paint metal1
box 0.890um 0.860um 1.140um 2.980um
paint metal1
box 0.890um 9.660um 1.140um 11.780um
paint metal1
box 10.020um 0.860um 10.270um 2.980um
paint metal1
box 10.020um 9.660um 10.270um 11.780um
paint metal1
box 0.000um 0.000um 11.160um 0.340um
paint psubdiff
box 0.000um 12.300um 11.160um 12.640um
paint psubdiff
box 0.000um 0.340um 0.340um 12.300um
paint psubdiff
box 10.820um 0.340um 11.160um 12.300um
paint psubdiff
box 0.130um 0.085um 11.030um 0.255um
paint psc
box 0.130um 0.085um 11.030um 0.255um
paint mcon
box 0.130um 12.385um 11.030um 12.555um
paint psc
box 0.130um 12.385um 11.030um 12.555um
paint mcon
box 0.085um 0.540um 0.255um 12.100um
paint psc
box 0.085um 0.540um 0.255um 12.100um
paint mcon
box 10.905um 0.540um 11.075um 12.100um
paint psc
box 10.905um 0.540um 11.075um 12.100um
paint mcon
box 0.040um 0.040um 11.120um 0.300um
paint locali
box 0.040um 12.340um 11.120um 12.600um
paint locali
box 0.040um 0.300um 0.300um 12.340um
paint locali
box 10.860um 0.300um 11.120um 12.340um
paint locali
box 0.025um 0.025um 11.135um 0.315um
paint metal1
box 0.025um 12.325um 11.135um 12.615um
paint metal1
box 0.025um 0.315um 0.315um 12.325um
paint metal1
box 10.845um 0.315um 11.135um 12.325um
paint metal1
box 0.265um 0.860um 0.940um 2.980um
paint metal1
box 0.265um 9.660um 0.940um 11.780um
paint metal1
box 10.220um 0.860um 10.895um 2.980um
paint metal1
box 10.220um 9.660um 10.895um 11.780um
paint metal1
box 1.720um 0.860um 1.970um 2.980um
label A c metal1
port make 1
port A class inout
port A use signal
box 9.190um 0.860um 9.440um 2.980um
label B c metal1
port make 2
port B class inout
port B use signal
box 0.025um 0.025um 11.135um 0.315um
label VSS c metal1
port make 3
port VSS class inout
port VSS use ground
