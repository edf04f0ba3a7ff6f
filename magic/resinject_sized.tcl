# resinject_sized
box 0.840um 0.840um 1.190um 3.000um
paint xpc
box 0.920um 0.920um 1.110um 2.920um
paint mcon
box 0.890um 0.860um 1.140um 2.980um
paint metal1
box 0.840um 8.450um 1.190um 10.610um
paint xpc
box 0.920um 8.530um 1.110um 10.530um
paint mcon
box 0.890um 8.470um 1.140um 10.590um
paint metal1
box 0.840um 3.000um 1.190um 8.450um
paint uhrpoly
box 1.670um 0.840um 2.020um 3.000um
paint xpc
box 1.750um 0.920um 1.940um 2.920um
paint mcon
box 1.720um 0.860um 1.970um 2.980um
paint metal1
box 1.670um 8.450um 2.020um 10.610um
paint xpc
box 1.750um 8.530um 1.940um 10.530um
paint mcon
box 1.720um 8.470um 1.970um 10.590um
paint metal1
box 1.670um 3.000um 2.020um 8.450um
paint uhrpoly
box 2.500um 0.840um 2.850um 3.000um
paint xpc
box 2.580um 0.920um 2.770um 2.920um
paint mcon
box 2.550um 0.860um 2.800um 2.980um
paint metal1
box 2.500um 8.450um 2.850um 10.610um
paint xpc
box 2.580um 8.530um 2.770um 10.530um
paint mcon
box 2.550um 8.470um 2.800um 10.590um
paint metal1
box 2.500um 3.000um 2.850um 8.450um
paint uhrpoly
box 3.330um 0.840um 3.680um 3.000um
paint xpc
box 3.410um 0.920um 3.600um 2.920um
paint mcon
box 3.380um 0.860um 3.630um 2.980um
paint metal1
box 3.330um 8.450um 3.680um 10.610um
paint xpc
box 3.410um 8.530um 3.600um 10.530um
paint mcon
box 3.380um 8.470um 3.630um 10.590um
paint metal1
box 3.330um 3.000um 3.680um 8.450um
paint uhrpoly
box 4.160um 0.840um 4.510um 3.000um
paint xpc
box 4.240um 0.920um 4.430um 2.920um
paint mcon
box 4.210um 0.860um 4.460um 2.980um
paint metal1
box 4.160um 8.450um 4.510um 10.610um
paint xpc
box 4.240um 8.530um 4.430um 10.530um
paint mcon
box 4.210um 8.470um 4.460um 10.590um
paint metal1
box 4.160um 3.000um 4.510um 8.450um
paint uhrpoly
box 4.990um 0.840um 5.340um 3.000um
paint xpc
box 5.070um 0.920um 5.260um 2.920um
paint mcon
box 5.040um 0.860um 5.290um 2.980um
paint metal1
box 4.990um 8.450um 5.340um 10.610um
paint xpc
box 5.070um 8.530um 5.260um 10.530um
paint mcon
box 5.040um 8.470um 5.290um 10.590um
paint metal1
box 4.990um 3.000um 5.340um 8.450um
paint uhrpoly
box 5.820um 0.840um 6.170um 3.000um
paint xpc
box 5.900um 0.920um 6.090um 2.920um
paint mcon
box 5.870um 0.860um 6.120um 2.980um
paint metal1
box 5.820um 8.450um 6.170um 10.610um
paint xpc
box 5.900um 8.530um 6.090um 10.530um
paint mcon
box 5.870um 8.470um 6.120um 10.590um
paint metal1
box 5.820um 3.000um 6.170um 8.450um
paint uhrpoly
box 6.650um 0.840um 7.000um 3.000um
paint xpc
box 6.730um 0.920um 6.920um 2.920um
paint mcon
box 6.700um 0.860um 6.950um 2.980um
paint metal1
box 6.650um 8.450um 7.000um 10.610um
paint xpc
box 6.730um 8.530um 6.920um 10.530um
paint mcon
box 6.700um 8.470um 6.950um 10.590um
paint metal1
box 6.650um 3.000um 7.000um 8.450um
paint uhrpoly
box 7.480um 0.840um 7.830um 3.000um
paint xpc
box 7.560um 0.920um 7.750um 2.920um
paint mcon
box 7.530um 0.860um 7.780um 2.980um
paint metal1
box 7.480um 8.450um 7.830um 10.610um
paint xpc
box 7.560um 8.530um 7.750um 10.530um
paint mcon
box 7.530um 8.470um 7.780um 10.590um
paint metal1
box 7.480um 3.000um 7.830um 8.450um
paint uhrpoly
box 8.310um 0.840um 8.660um 3.000um
paint xpc
box 8.390um 0.920um 8.580um 2.920um
paint mcon
box 8.360um 0.860um 8.610um 2.980um
paint metal1
box 8.310um 8.450um 8.660um 10.610um
paint xpc
box 8.390um 8.530um 8.580um 10.530um
paint mcon
box 8.360um 8.470um 8.610um 10.590um
paint metal1
box 8.310um 3.000um 8.660um 8.450um
paint uhrpoly
box 9.140um 0.840um 9.490um 3.000um
paint xpc
box 9.220um 0.920um 9.410um 2.920um
paint mcon
box 9.190um 0.860um 9.440um 2.980um
paint metal1
box 9.140um 8.450um 9.490um 10.610um
paint xpc
box 9.220um 8.530um 9.410um 10.530um
paint mcon
box 9.190um 8.470um 9.440um 10.590um
paint metal1
box 9.140um 3.000um 9.490um 8.450um
paint uhrpoly
box 9.970um 0.840um 10.320um 3.000um
paint xpc
box 10.050um 0.920um 10.240um 2.920um
paint mcon
box 10.020um 0.860um 10.270um 2.980um
paint metal1
box 9.970um 8.450um 10.320um 10.610um
paint xpc
box 10.050um 8.530um 10.240um 10.530um
paint mcon
box 10.020um 8.470um 10.270um 10.590um
paint metal1
box 9.970um 3.000um 10.320um 8.450um
paint uhrpoly
box 1.720um 8.470um 2.800um 10.590um
paint metal1
box 2.550um 0.860um 3.630um 2.980um
paint metal1
box 3.380um 8.470um 4.460um 10.590um
paint metal1
box 4.210um 0.860um 5.290um 2.980um
paint metal1
box 5.040um 8.470um 6.120um 10.590um
paint metal1
box 5.870um 0.860um 6.950um 2.980um
paint metal1
box 6.700um 8.470um 7.780um 10.590um
paint metal1
box 7.530um 0.860um 8.610um 2.980um
paint metal1
box 8.360um 8.470um 9.440um 10.590um
paint metal1
box 0.890um 0.860um 1.140um 2.980um
paint metal1
box 0.890um 8.470um 1.140um 10.590um
paint metal1
box 10.020um 0.860um 10.270um 2.980um
paint metal1
box 10.020um 8.470um 10.270um 10.590um
paint metal1
box 0.000um 0.000um 11.160um 0.340um
paint psubdiff
box 0.000um 11.110um 11.160um 11.450um
paint psubdiff
box 0.000um 0.340um 0.340um 11.110um
paint psubdiff
box 10.820um 0.340um 11.160um 11.110um
paint psubdiff
box 0.130um 0.085um 11.030um 0.255um
paint psc
box 0.130um 0.085um 11.030um 0.255um
paint mcon
box 0.130um 11.195um 11.030um 11.365um
paint psc
box 0.130um 11.195um 11.030um 11.365um
paint mcon
box 0.085um 0.540um 0.255um 10.910um
paint psc
box 0.085um 0.540um 0.255um 10.910um
paint mcon
box 10.905um 0.540um 11.075um 10.910um
paint psc
box 10.905um 0.540um 11.075um 10.910um
paint mcon
box 0.040um 0.040um 11.120um 0.300um
paint locali
box 0.040um 11.150um 11.120um 11.410um
paint locali
box 0.040um 0.300um 0.300um 11.150um
paint locali
box 10.860um 0.300um 11.120um 11.150um
paint locali
box 0.025um 0.025um 11.135um 0.315um
paint metal1
box 0.025um 11.135um 11.135um 11.425um
paint metal1
box 0.025um 0.315um 0.315um 11.135um
paint metal1
box 10.845um 0.315um 11.135um 11.135um
paint metal1
box 0.265um 0.860um 0.940um 2.980um
paint metal1
box 0.265um 8.470um 0.940um 10.590um
paint metal1
box 10.220um 0.860um 10.895um 2.980um
paint metal1
box 10.220um 8.470um 10.895um 10.590um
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
