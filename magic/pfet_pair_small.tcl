# pfet_pair_small
box 1.860um 4.200um 7.430um 5.040um
paint pdiff
box 1.860um 5.290um 7.430um 5.620um
paint metal2
box 1.860um 5.870um 7.430um 6.200um
paint metal2
box 1.860um 2.440um 7.430um 2.770um
paint metal2
box 1.860um 1.860um 7.430um 2.190um
paint metal2
box 1.860um 3.620um 7.430um 3.950um
paint metal1
box 1.920um 4.260um 2.090um 4.980um
paint pdc
box 1.920um 4.180um 2.090um 5.060um
paint locali
box 1.920um 4.260um 2.090um 4.980um
paint mcon
box 1.890um 3.620um 2.120um 5.040um
paint metal1
box 2.360um 4.260um 2.530um 4.980um
paint pdc
box 2.360um 4.180um 2.530um 5.060um
paint locali
box 2.360um 4.260um 2.530um 4.980um
paint mcon
box 2.330um 3.620um 2.560um 5.040um
paint metal1
box 2.800um 4.260um 2.970um 4.980um
paint pdc
box 2.800um 4.180um 2.970um 5.060um
paint locali
box 2.800um 4.260um 2.970um 4.980um
paint mcon
box 2.770um 3.620um 3.000um 5.040um
paint metal1
box 3.240um 4.260um 3.410um 4.980um
paint pdc
box 3.240um 4.180um 3.410um 5.060um
paint locali
box 3.240um 4.260um 3.410um 4.980um
paint mcon
box 3.210um 4.200um 3.440um 5.455um
paint metal1
box 3.195um 5.325um 3.455um 5.585um
paint via1
box 3.195um 5.295um 3.455um 5.615um
paint metal1
box 3.680um 4.260um 3.850um 4.980um
paint pdc
box 3.680um 4.180um 3.850um 5.060um
paint locali
box 3.680um 4.260um 3.850um 4.980um
paint mcon
box 3.650um 3.620um 3.880um 5.040um
paint metal1
box 4.120um 4.260um 4.290um 4.980um
paint pdc
box 4.120um 4.180um 4.290um 5.060um
paint locali
box 4.120um 4.260um 4.290um 4.980um
paint mcon
box 4.090um 4.200um 4.320um 6.035um
paint metal1
box 4.075um 5.905um 4.335um 6.165um
paint via1
box 4.075um 5.875um 4.335um 6.195um
paint metal1
box 4.560um 4.260um 4.730um 4.980um
paint pdc
box 4.560um 4.180um 4.730um 5.060um
paint locali
box 4.560um 4.260um 4.730um 4.980um
paint mcon
box 4.530um 3.620um 4.760um 5.040um
paint metal1
box 5.000um 4.260um 5.170um 4.980um
paint pdc
box 5.000um 4.180um 5.170um 5.060um
paint locali
box 5.000um 4.260um 5.170um 4.980um
paint mcon
box 4.970um 4.200um 5.200um 6.035um
paint metal1
box 4.955um 5.905um 5.215um 6.165um
paint via1
box 4.955um 5.875um 5.215um 6.195um
paint metal1
box 5.440um 4.260um 5.610um 4.980um
paint pdc
box 5.440um 4.180um 5.610um 5.060um
paint locali
box 5.440um 4.260um 5.610um 4.980um
paint mcon
box 5.410um 3.620um 5.640um 5.040um
paint metal1
box 5.880um 4.260um 6.050um 4.980um
paint pdc
box 5.880um 4.180um 6.050um 5.060um
paint locali
box 5.880um 4.260um 6.050um 4.980um
paint mcon
box 5.850um 4.200um 6.080um 5.455um
paint metal1
box 5.835um 5.325um 6.095um 5.585um
paint via1
box 5.835um 5.295um 6.095um 5.615um
paint metal1
box 6.320um 4.260um 6.490um 4.980um
paint pdc
box 6.320um 4.180um 6.490um 5.060um
paint locali
box 6.320um 4.260um 6.490um 4.980um
paint mcon
box 6.290um 3.620um 6.520um 5.040um
paint metal1
box 6.760um 4.260um 6.930um 4.980um
paint pdc
box 6.760um 4.180um 6.930um 5.060um
paint locali
box 6.760um 4.260um 6.930um 4.980um
paint mcon
box 6.730um 3.620um 6.960um 5.040um
paint metal1
box 7.200um 4.260um 7.370um 4.980um
paint pdc
box 7.200um 4.180um 7.370um 5.060um
paint locali
box 7.200um 4.260um 7.370um 4.980um
paint mcon
box 7.170um 3.620um 7.400um 5.040um
paint metal1
box 2.150um 3.370um 2.300um 5.170um
paint poly
box 2.590um 3.370um 2.740um 5.170um
paint poly
box 3.030um 3.370um 3.180um 5.170um
paint poly
box 3.470um 3.370um 3.620um 5.170um
paint poly
box 3.910um 3.370um 4.060um 5.170um
paint poly
box 4.350um 3.370um 4.500um 5.170um
paint poly
box 4.790um 3.370um 4.940um 5.170um
paint poly
box 5.230um 3.370um 5.380um 5.170um
paint poly
box 5.670um 3.370um 5.820um 5.170um
paint poly
box 6.110um 3.370um 6.260um 5.170um
paint poly
box 6.550um 3.370um 6.700um 5.170um
paint poly
box 6.990um 3.370um 7.140um 5.170um
paint poly
box 2.150um 3.020um 2.740um 3.370um
paint poly
box 2.230um 3.110um 2.660um 3.280um
paint pc
box 2.150um 3.110um 2.740um 3.280um
paint locali
box 2.230um 3.110um 2.660um 3.280um
paint mcon
box 2.170um 3.080um 2.720um 3.310um
paint metal1
box 2.170um 3.080um 2.720um 3.950um
paint metal1
box 3.030um 3.020um 3.620um 3.370um
paint poly
box 3.110um 3.110um 3.540um 3.280um
paint pc
box 3.030um 3.110um 3.620um 3.280um
paint locali
box 3.110um 3.110um 3.540um 3.280um
paint mcon
box 3.050um 3.080um 3.600um 3.310um
paint metal1
box 3.195um 2.605um 3.455um 3.310um
paint metal1
box 3.195um 2.475um 3.455um 2.735um
paint via1
box 3.195um 2.445um 3.455um 2.765um
paint metal1
box 3.910um 3.020um 5.380um 3.370um
paint poly
box 3.990um 3.110um 5.300um 3.280um
paint pc
box 3.910um 3.110um 5.380um 3.280um
paint locali
box 3.990um 3.110um 5.300um 3.280um
paint mcon
box 3.930um 3.080um 5.360um 3.310um
paint metal1
box 4.515um 2.025um 4.775um 3.310um
paint metal1
box 4.515um 1.895um 4.775um 2.155um
paint via1
box 4.515um 1.865um 4.775um 2.185um
paint metal1
box 5.670um 3.020um 6.260um 3.370um
paint poly
box 5.750um 3.110um 6.180um 3.280um
paint pc
box 5.670um 3.110um 6.260um 3.280um
paint locali
box 5.750um 3.110um 6.180um 3.280um
paint mcon
box 5.690um 3.080um 6.240um 3.310um
paint metal1
box 5.835um 2.605um 6.095um 3.310um
paint metal1
box 5.835um 2.475um 6.095um 2.735um
paint via1
box 5.835um 2.445um 6.095um 2.765um
paint metal1
box 6.550um 3.020um 7.140um 3.370um
paint poly
box 6.630um 3.110um 7.060um 3.280um
paint pc
box 6.550um 3.110um 7.140um 3.280um
paint locali
box 6.630um 3.110um 7.060um 3.280um
paint mcon
box 6.570um 3.080um 7.120um 3.310um
paint metal1
box 6.570um 3.080um 7.120um 3.950um
paint metal1
box 1.020um 1.020um 8.270um 1.360um
paint nsubdiff
box 1.020um 6.700um 8.270um 7.040um
paint nsubdiff
box 1.020um 1.360um 1.360um 6.700um
paint nsubdiff
box 7.930um 1.360um 8.270um 6.700um
paint nsubdiff
box 1.150um 1.105um 8.140um 1.275um
paint nsc
box 1.150um 1.105um 8.140um 1.275um
paint mcon
box 1.150um 6.785um 8.140um 6.955um
paint nsc
box 1.150um 6.785um 8.140um 6.955um
paint mcon
box 1.105um 1.560um 1.275um 6.500um
paint nsc
box 1.105um 1.560um 1.275um 6.500um
paint mcon
box 8.015um 1.560um 8.185um 6.500um
paint nsc
box 8.015um 1.560um 8.185um 6.500um
paint mcon
box 1.060um 1.060um 8.230um 1.320um
paint locali
box 1.060um 6.740um 8.230um 7.000um
paint locali
box 1.060um 1.320um 1.320um 6.740um
paint locali
box 7.970um 1.320um 8.230um 6.740um
paint locali
box 1.045um 1.045um 8.245um 1.335um
paint metal1
box 1.045um 6.725um 8.245um 7.015um
paint metal1
box 1.045um 1.335um 1.335um 6.725um
paint metal1
box 7.955um 1.335um 8.245um 6.725um
paint metal1
box 0.840um 0.840um 8.450um 7.220um
paint nwell
box 0.000um 0.000um 9.290um 0.340um
paint psubdiff
box 0.000um 7.720um 9.290um 8.060um
paint psubdiff
box 0.000um 0.340um 0.340um 7.720um
paint psubdiff
box 8.950um 0.340um 9.290um 7.720um
paint psubdiff
box 0.130um 0.085um 9.160um 0.255um
paint psc
box 0.130um 0.085um 9.160um 0.255um
paint mcon
box 0.130um 7.805um 9.160um 7.975um
paint psc
box 0.130um 7.805um 9.160um 7.975um
paint mcon
box 0.085um 0.540um 0.255um 7.520um
paint psc
box 0.085um 0.540um 0.255um 7.520um
paint mcon
box 9.035um 0.540um 9.205um 7.520um
paint psc
box 9.035um 0.540um 9.205um 7.520um
paint mcon
box 0.040um 0.040um 9.250um 0.300um
paint locali
box 0.040um 7.760um 9.250um 8.020um
paint locali
box 0.040um 0.300um 0.300um 7.760um
paint locali
box 8.990um 0.300um 9.250um 7.760um
paint locali
box 0.025um 0.025um 9.265um 0.315um
paint metal1
box 0.025um 7.745um 9.265um 8.035um
paint metal1
box 0.025um 0.315um 0.315um 7.745um
paint metal1
box 8.975um 0.315um 9.265um 7.745um
paint metal1
box 1.860um 5.290um 7.430um 5.620um
label DA c metal2
port make 1
port DA class output
port DA use signal
box 1.860um 5.870um 7.430um 6.200um
label DB c metal2
port make 2
port DB class output
port DB use signal
box 1.860um 2.440um 7.430um 2.770um
label GA c metal2
port make 3
port GA class input
port GA use signal
box 1.860um 1.860um 7.430um 2.190um
label GB c metal2
port make 4
port GB class input
port GB use signal
box 1.860um 3.620um 7.430um 3.950um
label S c metal1
port make 5
port S class inout
port S use signal
box 1.045um 1.045um 8.245um 1.335um
label VDD c metal1
port make 6
port VDD class inout
port VDD use power
box 0.025um 0.025um 9.265um 0.315um
label VSS c metal1
port make 7
port VSS class inout
port VSS use ground
