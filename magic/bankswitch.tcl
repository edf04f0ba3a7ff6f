# bankswitch
box 0.840um 2.020um 15.210um 2.860um
paint ndiff
box 0.900um 2.080um 1.070um 2.800um
paint ndc
box 0.900um 2.000um 1.070um 2.880um
paint locali
box 0.900um 2.080um 1.070um 2.800um
paint mcon
box 1.340um 2.080um 1.510um 2.800um
paint ndc
box 1.340um 2.000um 1.510um 2.880um
paint locali
box 1.340um 2.080um 1.510um 2.800um
paint mcon
box 1.780um 2.080um 1.950um 2.800um
paint ndc
box 1.780um 2.000um 1.950um 2.880um
paint locali
box 1.780um 2.080um 1.950um 2.800um
paint mcon
box 2.220um 2.080um 2.390um 2.800um
paint ndc
box 2.220um 2.000um 2.390um 2.880um
paint locali
box 2.220um 2.080um 2.390um 2.800um
paint mcon
box 2.660um 2.080um 2.830um 2.800um
paint ndc
box 2.660um 2.000um 2.830um 2.880um
paint locali
box 2.660um 2.080um 2.830um 2.800um
paint mcon
box 3.100um 2.080um 3.270um 2.800um
paint ndc
box 3.100um 2.000um 3.270um 2.880um
paint locali
box 3.100um 2.080um 3.270um 2.800um
paint mcon
box 3.540um 2.080um 3.710um 2.800um
paint ndc
box 3.540um 2.000um 3.710um 2.880um
paint locali
box 3.540um 2.080um 3.710um 2.800um
paint mcon
box 3.980um 2.080um 4.150um 2.800um
paint ndc
box 3.980um 2.000um 4.150um 2.880um
paint locali
box 3.980um 2.080um 4.150um 2.800um
paint mcon
box 4.420um 2.080um 4.590um 2.800um
paint ndc
box 4.420um 2.000um 4.590um 2.880um
paint locali
box 4.420um 2.080um 4.590um 2.800um
paint mcon
box 4.860um 2.080um 5.030um 2.800um
paint ndc
box 4.860um 2.000um 5.030um 2.880um
paint locali
box 4.860um 2.080um 5.030um 2.800um
paint mcon
box 5.300um 2.080um 5.470um 2.800um
paint ndc
box 5.300um 2.000um 5.470um 2.880um
paint locali
box 5.300um 2.080um 5.470um 2.800um
paint mcon
box 5.740um 2.080um 5.910um 2.800um
paint ndc
box 5.740um 2.000um 5.910um 2.880um
paint locali
box 5.740um 2.080um 5.910um 2.800um
paint mcon
box 6.180um 2.080um 6.350um 2.800um
paint ndc
box 6.180um 2.000um 6.350um 2.880um
paint locali
box 6.180um 2.080um 6.350um 2.800um
paint mcon
box 6.620um 2.080um 6.790um 2.800um
paint ndc
box 6.620um 2.000um 6.790um 2.880um
paint locali
box 6.620um 2.080um 6.790um 2.800um
paint mcon
box 7.060um 2.080um 7.230um 2.800um
paint ndc
box 7.060um 2.000um 7.230um 2.880um
paint locali
box 7.060um 2.080um 7.230um 2.800um
paint mcon
box 7.500um 2.080um 7.670um 2.800um
paint ndc
box 7.500um 2.000um 7.670um 2.880um
paint locali
box 7.500um 2.080um 7.670um 2.800um
paint mcon
box 7.940um 2.080um 8.110um 2.800um
paint ndc
box 7.940um 2.000um 8.110um 2.880um
paint locali
box 7.940um 2.080um 8.110um 2.800um
paint mcon
box 8.380um 2.080um 8.550um 2.800um
paint ndc
box 8.380um 2.000um 8.550um 2.880um
paint locali
box 8.380um 2.080um 8.550um 2.800um
paint mcon
box 8.820um 2.080um 8.990um 2.800um
paint ndc
box 8.820um 2.000um 8.990um 2.880um
paint locali
box 8.820um 2.080um 8.990um 2.800um
paint mcon
box 9.260um 2.080um 9.430um 2.800um
paint ndc
box 9.260um 2.000um 9.430um 2.880um
paint locali
box 9.260um 2.080um 9.430um 2.800um
paint mcon
box 9.700um 2.080um 9.870um 2.800um
paint ndc
box 9.700um 2.000um 9.870um 2.880um
paint locali
box 9.700um 2.080um 9.870um 2.800um
paint mcon
box 10.140um 2.080um 10.310um 2.800um
paint ndc
box 10.140um 2.000um 10.310um 2.880um
paint locali
box 10.140um 2.080um 10.310um 2.800um
paint mcon
box 10.580um 2.080um 10.750um 2.800um
paint ndc
box 10.580um 2.000um 10.750um 2.880um
paint locali
box 10.580um 2.080um 10.750um 2.800um
paint mcon
box 11.020um 2.080um 11.190um 2.800um
paint ndc
box 11.020um 2.000um 11.190um 2.880um
paint locali
box 11.020um 2.080um 11.190um 2.800um
paint mcon
box 11.460um 2.080um 11.630um 2.800um
paint ndc
box 11.460um 2.000um 11.630um 2.880um
paint locali
box 11.460um 2.080um 11.630um 2.800um
paint mcon
box 11.900um 2.080um 12.070um 2.800um
paint ndc
box 11.900um 2.000um 12.070um 2.880um
paint locali
box 11.900um 2.080um 12.070um 2.800um
paint mcon
box 12.340um 2.080um 12.510um 2.800um
paint ndc
box 12.340um 2.000um 12.510um 2.880um
paint locali
box 12.340um 2.080um 12.510um 2.800um
paint mcon
box 12.780um 2.080um 12.950um 2.800um
paint ndc
box 12.780um 2.000um 12.950um 2.880um
paint locali
box 12.780um 2.080um 12.950um 2.800um
paint mcon
box 13.220um 2.080um 13.390um 2.800um
paint ndc
box 13.220um 2.000um 13.390um 2.880um
paint locali
box 13.220um 2.080um 13.390um 2.800um
paint mcon
box 13.660um 2.080um 13.830um 2.800um
paint ndc
box 13.660um 2.000um 13.830um 2.880um
paint locali
box 13.660um 2.080um 13.830um 2.800um
paint mcon
box 14.100um 2.080um 14.270um 2.800um
paint ndc
box 14.100um 2.000um 14.270um 2.880um
paint locali
box 14.100um 2.080um 14.270um 2.800um
paint mcon
box 14.540um 2.080um 14.710um 2.800um
paint ndc
box 14.540um 2.000um 14.710um 2.880um
paint locali
box 14.540um 2.080um 14.710um 2.800um
paint mcon
box 14.980um 2.080um 15.150um 2.800um
paint ndc
box 14.980um 2.000um 15.150um 2.880um
paint locali
box 14.980um 2.080um 15.150um 2.800um
paint mcon
box 1.310um 2.020um 1.540um 3.440um
paint metal1
box 2.190um 2.020um 2.420um 3.440um
paint metal1
box 3.070um 2.020um 3.300um 3.440um
paint metal1
box 3.950um 2.020um 4.180um 3.440um
paint metal1
box 4.830um 2.020um 5.060um 3.440um
paint metal1
box 5.710um 2.020um 5.940um 3.440um
paint metal1
box 6.590um 2.020um 6.820um 3.440um
paint metal1
box 7.470um 2.020um 7.700um 3.440um
paint metal1
box 8.350um 2.020um 8.580um 3.440um
paint metal1
box 9.230um 2.020um 9.460um 3.440um
paint metal1
box 10.110um 2.020um 10.340um 3.440um
paint metal1
box 10.990um 2.020um 11.220um 3.440um
paint metal1
box 11.870um 2.020um 12.100um 3.440um
paint metal1
box 12.750um 2.020um 12.980um 3.440um
paint metal1
box 13.630um 2.020um 13.860um 3.440um
paint metal1
box 14.510um 2.020um 14.740um 3.440um
paint metal1
box 1.310um 3.110um 14.740um 3.440um
paint metal1
box 0.870um 1.440um 1.100um 2.860um
paint metal1
box 1.750um 1.440um 1.980um 2.860um
paint metal1
box 2.630um 1.440um 2.860um 2.860um
paint metal1
box 3.510um 1.440um 3.740um 2.860um
paint metal1
box 4.390um 1.440um 4.620um 2.860um
paint metal1
box 5.270um 1.440um 5.500um 2.860um
paint metal1
box 6.150um 1.440um 6.380um 2.860um
paint metal1
box 7.030um 1.440um 7.260um 2.860um
paint metal1
box 7.910um 1.440um 8.140um 2.860um
paint metal1
box 8.790um 1.440um 9.020um 2.860um
paint metal1
box 9.670um 1.440um 9.900um 2.860um
paint metal1
box 10.550um 1.440um 10.780um 2.860um
paint metal1
box 11.430um 1.440um 11.660um 2.860um
paint metal1
box 12.310um 1.440um 12.540um 2.860um
paint metal1
box 13.190um 1.440um 13.420um 2.860um
paint metal1
box 14.070um 1.440um 14.300um 2.860um
paint metal1
box 14.950um 1.440um 15.180um 2.860um
paint metal1
box 0.870um 1.440um 15.180um 1.770um
paint metal1
box 1.130um 1.190um 1.280um 2.990um
paint poly
box 1.570um 1.190um 1.720um 2.990um
paint poly
box 2.010um 1.190um 2.160um 2.990um
paint poly
box 2.450um 1.190um 2.600um 2.990um
paint poly
box 2.890um 1.190um 3.040um 2.990um
paint poly
box 3.330um 1.190um 3.480um 2.990um
paint poly
box 3.770um 1.190um 3.920um 2.990um
paint poly
box 4.210um 1.190um 4.360um 2.990um
paint poly
box 4.650um 1.190um 4.800um 2.990um
paint poly
box 5.090um 1.190um 5.240um 2.990um
paint poly
box 5.530um 1.190um 5.680um 2.990um
paint poly
box 5.970um 1.190um 6.120um 2.990um
paint poly
box 6.410um 1.190um 6.560um 2.990um
paint poly
box 6.850um 1.190um 7.000um 2.990um
paint poly
box 7.290um 1.190um 7.440um 2.990um
paint poly
box 7.730um 1.190um 7.880um 2.990um
paint poly
box 8.170um 1.190um 8.320um 2.990um
paint poly
box 8.610um 1.190um 8.760um 2.990um
paint poly
box 9.050um 1.190um 9.200um 2.990um
paint poly
box 9.490um 1.190um 9.640um 2.990um
paint poly
box 9.930um 1.190um 10.080um 2.990um
paint poly
box 10.370um 1.190um 10.520um 2.990um
paint poly
box 10.810um 1.190um 10.960um 2.990um
paint poly
box 11.250um 1.190um 11.400um 2.990um
paint poly
box 11.690um 1.190um 11.840um 2.990um
paint poly
box 12.130um 1.190um 12.280um 2.990um
paint poly
box 12.570um 1.190um 12.720um 2.990um
paint poly
box 13.010um 1.190um 13.160um 2.990um
paint poly
box 13.450um 1.190um 13.600um 2.990um
paint poly
box 13.890um 1.190um 14.040um 2.990um
paint poly
box 14.330um 1.190um 14.480um 2.990um
paint poly
box 14.770um 1.190um 14.920um 2.990um
paint poly
box 1.130um 0.840um 14.920um 1.190um
paint poly
box 1.210um 0.930um 14.840um 1.100um
paint pc
box 1.130um 0.930um 14.920um 1.100um
paint locali
box 1.210um 0.930um 14.840um 1.100um
paint mcon
box 1.150um 0.900um 14.900um 1.130um
paint metal1
box 0.000um 0.000um 16.050um 0.340um
paint psubdiff
box 0.000um 3.940um 16.050um 4.280um
paint psubdiff
box 0.000um 0.340um 0.340um 3.940um
paint psubdiff
box 15.710um 0.340um 16.050um 3.940um
paint psubdiff
box 0.130um 0.085um 15.920um 0.255um
paint psc
box 0.130um 0.085um 15.920um 0.255um
paint mcon
box 0.130um 4.025um 15.920um 4.195um
paint psc
box 0.130um 4.025um 15.920um 4.195um
paint mcon
box 0.085um 0.540um 0.255um 3.740um
paint psc
box 0.085um 0.540um 0.255um 3.740um
paint mcon
box 15.795um 0.540um 15.965um 3.740um
paint psc
box 15.795um 0.540um 15.965um 3.740um
paint mcon
box 0.040um 0.040um 16.010um 0.300um
paint locali
box 0.040um 3.980um 16.010um 4.240um
paint locali
box 0.040um 0.300um 0.300um 3.980um
paint locali
box 15.750um 0.300um 16.010um 3.980um
paint locali
box 0.025um 0.025um 16.025um 0.315um
paint metal1
box 0.025um 3.965um 16.025um 4.255um
paint metal1
box 0.025um 0.315um 0.315um 3.965um
paint metal1
box 15.735um 0.315um 16.025um 3.965um
paint metal1
box 0.265um 1.440um 0.920um 1.770um
paint metal1
box 1.310um 3.110um 14.740um 3.440um
label D c metal1
port make 1
port D class inout
port D use signal
box 1.150um 0.900um 14.900um 1.130um
label G c metal1
port make 2
port G class input
port G use signal
box 0.025um 0.025um 16.025um 0.315um
label VSS c metal1
port make 3
port VSS class inout
port VSS use ground
