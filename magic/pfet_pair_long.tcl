# pfet_pair_long
box 3.120um 4.200um 18.890um 6.200um
paint pdiff
box 3.120um 6.450um 18.890um 6.780um
paint metal2
box 3.120um 7.030um 18.890um 7.360um
paint metal2
box 3.120um 2.440um 18.890um 2.770um
paint metal2
box 3.120um 1.860um 18.890um 2.190um
paint metal2
box 3.120um 3.620um 18.890um 3.950um
paint metal1
box 3.180um 4.260um 3.350um 6.140um
paint pdc
box 3.180um 4.180um 3.350um 6.220um
paint locali
box 3.180um 4.260um 3.350um 6.140um
paint mcon
box 3.150um 3.620um 3.380um 6.200um
paint metal1
box 4.470um 4.260um 4.640um 6.140um
paint pdc
box 4.470um 4.180um 4.640um 6.220um
paint locali
box 4.470um 4.260um 4.640um 6.140um
paint mcon
box 4.440um 3.620um 4.670um 6.200um
paint metal1
box 5.760um 4.260um 5.930um 6.140um
paint pdc
box 5.760um 4.180um 5.930um 6.220um
paint locali
box 5.760um 4.260um 5.930um 6.140um
paint mcon
box 5.730um 3.620um 5.960um 6.200um
paint metal1
box 7.050um 4.260um 7.220um 6.140um
paint pdc
box 7.050um 4.180um 7.220um 6.220um
paint locali
box 7.050um 4.260um 7.220um 6.140um
paint mcon
box 7.020um 4.200um 7.250um 6.615um
paint metal1
box 7.005um 6.485um 7.265um 6.745um
paint via1
box 7.005um 6.455um 7.265um 6.775um
paint metal1
box 8.340um 4.260um 8.510um 6.140um
paint pdc
box 8.340um 4.180um 8.510um 6.220um
paint locali
box 8.340um 4.260um 8.510um 6.140um
paint mcon
box 8.310um 3.620um 8.540um 6.200um
paint metal1
box 9.630um 4.260um 9.800um 6.140um
paint pdc
box 9.630um 4.180um 9.800um 6.220um
paint locali
box 9.630um 4.260um 9.800um 6.140um
paint mcon
box 9.600um 4.200um 9.830um 6.615um
paint metal1
box 9.585um 6.485um 9.845um 6.745um
paint via1
box 9.585um 6.455um 9.845um 6.775um
paint metal1
box 10.920um 4.260um 11.090um 6.140um
paint pdc
box 10.920um 4.180um 11.090um 6.220um
paint locali
box 10.920um 4.260um 11.090um 6.140um
paint mcon
box 10.890um 3.620um 11.120um 6.200um
paint metal1
box 12.210um 4.260um 12.380um 6.140um
paint pdc
box 12.210um 4.180um 12.380um 6.220um
paint locali
box 12.210um 4.260um 12.380um 6.140um
paint mcon
box 12.180um 4.200um 12.410um 7.195um
paint metal1
box 12.165um 7.065um 12.425um 7.325um
paint via1
box 12.165um 7.035um 12.425um 7.355um
paint metal1
box 13.500um 4.260um 13.670um 6.140um
paint pdc
box 13.500um 4.180um 13.670um 6.220um
paint locali
box 13.500um 4.260um 13.670um 6.140um
paint mcon
box 13.470um 3.620um 13.700um 6.200um
paint metal1
box 14.790um 4.260um 14.960um 6.140um
paint pdc
box 14.790um 4.180um 14.960um 6.220um
paint locali
box 14.790um 4.260um 14.960um 6.140um
paint mcon
box 14.760um 4.200um 14.990um 7.195um
paint metal1
box 14.745um 7.065um 15.005um 7.325um
paint via1
box 14.745um 7.035um 15.005um 7.355um
paint metal1
box 16.080um 4.260um 16.250um 6.140um
paint pdc
box 16.080um 4.180um 16.250um 6.220um
paint locali
box 16.080um 4.260um 16.250um 6.140um
paint mcon
box 16.050um 3.620um 16.280um 6.200um
paint metal1
box 17.370um 4.260um 17.540um 6.140um
paint pdc
box 17.370um 4.180um 17.540um 6.220um
paint locali
box 17.370um 4.260um 17.540um 6.140um
paint mcon
box 17.340um 3.620um 17.570um 6.200um
paint metal1
box 18.660um 4.260um 18.830um 6.140um
paint pdc
box 18.660um 4.180um 18.830um 6.220um
paint locali
box 18.660um 4.260um 18.830um 6.140um
paint mcon
box 18.630um 3.620um 18.860um 6.200um
paint metal1
box 3.410um 3.370um 4.410um 6.330um
paint poly
box 4.700um 3.370um 5.700um 6.330um
paint poly
box 5.990um 3.370um 6.990um 6.330um
paint poly
box 7.280um 3.370um 8.280um 6.330um
paint poly
box 8.570um 3.370um 9.570um 6.330um
paint poly
box 9.860um 3.370um 10.860um 6.330um
paint poly
box 11.150um 3.370um 12.150um 6.330um
paint poly
box 12.440um 3.370um 13.440um 6.330um
paint poly
box 13.730um 3.370um 14.730um 6.330um
paint poly
box 15.020um 3.370um 16.020um 6.330um
paint poly
box 16.310um 3.370um 17.310um 6.330um
paint poly
box 17.600um 3.370um 18.600um 6.330um
paint poly
box 3.410um 3.020um 5.700um 3.370um
paint poly
box 3.490um 3.110um 5.620um 3.280um
paint pc
box 3.410um 3.110um 5.700um 3.280um
paint locali
box 3.490um 3.110um 5.620um 3.280um
paint mcon
box 3.430um 3.080um 5.680um 3.310um
paint metal1
box 3.430um 3.080um 5.680um 3.950um
paint metal1
box 5.990um 3.020um 10.860um 3.370um
paint poly
box 6.070um 3.110um 10.780um 3.280um
paint pc
box 5.990um 3.110um 10.860um 3.280um
paint locali
box 6.070um 3.110um 10.780um 3.280um
paint mcon
box 6.010um 3.080um 10.840um 3.310um
paint metal1
box 8.295um 2.025um 8.555um 3.310um
paint metal1
box 8.295um 1.895um 8.555um 2.155um
paint via1
box 8.295um 1.865um 8.555um 2.185um
paint metal1
box 11.150um 3.020um 16.020um 3.370um
paint poly
box 11.230um 3.110um 15.940um 3.280um
paint pc
box 11.150um 3.110um 16.020um 3.280um
paint locali
box 11.230um 3.110um 15.940um 3.280um
paint mcon
box 11.170um 3.080um 16.000um 3.310um
paint metal1
box 13.455um 2.605um 13.715um 3.310um
paint metal1
box 13.455um 2.475um 13.715um 2.735um
paint via1
box 13.455um 2.445um 13.715um 2.765um
paint metal1
box 16.310um 3.020um 18.600um 3.370um
paint poly
box 16.390um 3.110um 18.520um 3.280um
paint pc
box 16.310um 3.110um 18.600um 3.280um
paint locali
box 16.390um 3.110um 18.520um 3.280um
paint mcon
box 16.330um 3.080um 18.580um 3.310um
paint metal1
box 16.330um 3.080um 18.580um 3.950um
paint metal1
box 3.120um 8.190um 18.890um 10.190um
paint pdiff
box 3.120um 7.610um 18.890um 7.940um
paint metal2
box 3.120um 11.620um 18.890um 11.950um
paint metal2
box 3.120um 12.200um 18.890um 12.530um
paint metal2
box 3.120um 10.440um 18.890um 10.770um
paint metal1
box 3.180um 8.250um 3.350um 10.130um
paint pdc
box 3.180um 8.170um 3.350um 10.210um
paint locali
box 3.180um 8.250um 3.350um 10.130um
paint mcon
box 3.150um 8.190um 3.380um 10.770um
paint metal1
box 4.470um 8.250um 4.640um 10.130um
paint pdc
box 4.470um 8.170um 4.640um 10.210um
paint locali
box 4.470um 8.250um 4.640um 10.130um
paint mcon
box 4.440um 8.190um 4.670um 10.770um
paint metal1
box 5.760um 8.250um 5.930um 10.130um
paint pdc
box 5.760um 8.170um 5.930um 10.210um
paint locali
box 5.760um 8.250um 5.930um 10.130um
paint mcon
box 5.730um 8.190um 5.960um 10.770um
paint metal1
box 7.050um 8.250um 7.220um 10.130um
paint pdc
box 7.050um 8.170um 7.220um 10.210um
paint locali
box 7.050um 8.250um 7.220um 10.130um
paint mcon
box 7.020um 7.195um 7.250um 10.190um
paint metal1
box 7.005um 7.065um 7.265um 7.325um
paint via1
box 7.005um 7.035um 7.265um 7.355um
paint metal1
box 8.340um 8.250um 8.510um 10.130um
paint pdc
box 8.340um 8.170um 8.510um 10.210um
paint locali
box 8.340um 8.250um 8.510um 10.130um
paint mcon
box 8.310um 8.190um 8.540um 10.770um
paint metal1
box 9.630um 8.250um 9.800um 10.130um
paint pdc
box 9.630um 8.170um 9.800um 10.210um
paint locali
box 9.630um 8.250um 9.800um 10.130um
paint mcon
box 9.600um 7.195um 9.830um 10.190um
paint metal1
box 9.585um 7.065um 9.845um 7.325um
paint via1
box 9.585um 7.035um 9.845um 7.355um
paint metal1
box 10.920um 8.250um 11.090um 10.130um
paint pdc
box 10.920um 8.170um 11.090um 10.210um
paint locali
box 10.920um 8.250um 11.090um 10.130um
paint mcon
box 10.890um 8.190um 11.120um 10.770um
paint metal1
box 12.210um 8.250um 12.380um 10.130um
paint pdc
box 12.210um 8.170um 12.380um 10.210um
paint locali
box 12.210um 8.250um 12.380um 10.130um
paint mcon
box 12.180um 7.775um 12.410um 10.190um
paint metal1
box 12.165um 7.645um 12.425um 7.905um
paint via1
box 12.165um 7.615um 12.425um 7.935um
paint metal1
box 13.500um 8.250um 13.670um 10.130um
paint pdc
box 13.500um 8.170um 13.670um 10.210um
paint locali
box 13.500um 8.250um 13.670um 10.130um
paint mcon
box 13.470um 8.190um 13.700um 10.770um
paint metal1
box 14.790um 8.250um 14.960um 10.130um
paint pdc
box 14.790um 8.170um 14.960um 10.210um
paint locali
box 14.790um 8.250um 14.960um 10.130um
paint mcon
box 14.760um 7.775um 14.990um 10.190um
paint metal1
box 14.745um 7.645um 15.005um 7.905um
paint via1
box 14.745um 7.615um 15.005um 7.935um
paint metal1
box 16.080um 8.250um 16.250um 10.130um
paint pdc
box 16.080um 8.170um 16.250um 10.210um
paint locali
box 16.080um 8.250um 16.250um 10.130um
paint mcon
box 16.050um 8.190um 16.280um 10.770um
paint metal1
box 17.370um 8.250um 17.540um 10.130um
paint pdc
box 17.370um 8.170um 17.540um 10.210um
paint locali
box 17.370um 8.250um 17.540um 10.130um
paint mcon
box 17.340um 8.190um 17.570um 10.770um
paint metal1
box 18.660um 8.250um 18.830um 10.130um
paint pdc
box 18.660um 8.170um 18.830um 10.210um
paint locali
box 18.660um 8.250um 18.830um 10.130um
paint mcon
box 18.630um 8.190um 18.860um 10.770um
paint metal1
box 3.410um 8.060um 4.410um 11.020um
paint poly
box 4.700um 8.060um 5.700um 11.020um
paint poly
box 5.990um 8.060um 6.990um 11.020um
paint poly
box 7.280um 8.060um 8.280um 11.020um
paint poly
box 8.570um 8.060um 9.570um 11.020um
paint poly
box 9.860um 8.060um 10.860um 11.020um
paint poly
box 11.150um 8.060um 12.150um 11.020um
paint poly
box 12.440um 8.060um 13.440um 11.020um
paint poly
box 13.730um 8.060um 14.730um 11.020um
paint poly
box 15.020um 8.060um 16.020um 11.020um
paint poly
box 16.310um 8.060um 17.310um 11.020um
paint poly
box 17.600um 8.060um 18.600um 11.020um
paint poly
box 3.410um 11.020um 5.700um 11.370um
paint poly
box 3.490um 11.110um 5.620um 11.280um
paint pc
box 3.410um 11.110um 5.700um 11.280um
paint locali
box 3.490um 11.110um 5.620um 11.280um
paint mcon
box 3.430um 11.080um 5.680um 11.310um
paint metal1
box 3.430um 10.440um 5.680um 11.310um
paint metal1
box 5.990um 11.020um 10.860um 11.370um
paint poly
box 6.070um 11.110um 10.780um 11.280um
paint pc
box 5.990um 11.110um 10.860um 11.280um
paint locali
box 6.070um 11.110um 10.780um 11.280um
paint mcon
box 6.010um 11.080um 10.840um 11.310um
paint metal1
box 8.295um 11.080um 8.555um 11.785um
paint metal1
box 8.295um 11.655um 8.555um 11.915um
paint via1
box 8.295um 11.625um 8.555um 11.945um
paint metal1
box 11.150um 11.020um 16.020um 11.370um
paint poly
box 11.230um 11.110um 15.940um 11.280um
paint pc
box 11.150um 11.110um 16.020um 11.280um
paint locali
box 11.230um 11.110um 15.940um 11.280um
paint mcon
box 11.170um 11.080um 16.000um 11.310um
paint metal1
box 13.455um 11.080um 13.715um 12.365um
paint metal1
box 13.455um 12.235um 13.715um 12.495um
paint via1
box 13.455um 12.205um 13.715um 12.525um
paint metal1
box 16.310um 11.020um 18.600um 11.370um
paint poly
box 16.390um 11.110um 18.520um 11.280um
paint pc
box 16.310um 11.110um 18.600um 11.280um
paint locali
box 16.390um 11.110um 18.520um 11.280um
paint mcon
box 16.330um 11.080um 18.580um 11.310um
paint metal1
box 16.330um 10.440um 18.580um 11.310um
paint metal1
box 2.490um 3.620um 2.820um 10.770um
paint metal1
box 2.490um 3.620um 3.170um 3.950um
paint metal1
box 2.490um 10.440um 3.170um 10.770um
paint metal1
box 1.860um 2.440um 2.190um 11.950um
paint metal2
box 1.860um 2.440um 3.170um 2.770um
paint metal2
box 1.860um 11.620um 3.170um 11.950um
paint metal2
box 19.190um 6.450um 19.520um 7.940um
paint metal2
box 18.840um 6.450um 19.520um 6.780um
paint metal2
box 18.840um 7.610um 19.520um 7.940um
paint metal2
box 19.820um 1.860um 20.150um 12.530um
paint metal2
box 18.840um 1.860um 20.150um 2.190um
paint metal2
box 18.840um 12.200um 20.150um 12.530um
paint metal2
box 1.020um 1.020um 20.990um 1.360um
paint nsubdiff
box 1.020um 13.030um 20.990um 13.370um
paint nsubdiff
box 1.020um 1.360um 1.360um 13.030um
paint nsubdiff
box 20.650um 1.360um 20.990um 13.030um
paint nsubdiff
box 1.150um 1.105um 20.860um 1.275um
paint nsc
box 1.150um 1.105um 20.860um 1.275um
paint mcon
box 1.150um 13.115um 20.860um 13.285um
paint nsc
box 1.150um 13.115um 20.860um 13.285um
paint mcon
box 1.105um 1.560um 1.275um 12.830um
paint nsc
box 1.105um 1.560um 1.275um 12.830um
paint mcon
box 20.735um 1.560um 20.905um 12.830um
paint nsc
box 20.735um 1.560um 20.905um 12.830um
paint mcon
box 1.060um 1.060um 20.950um 1.320um
paint locali
box 1.060um 13.070um 20.950um 13.330um
paint locali
box 1.060um 1.320um 1.320um 13.070um
paint locali
box 20.690um 1.320um 20.950um 13.070um
paint locali
box 1.045um 1.045um 20.965um 1.335um
paint metal1
box 1.045um 13.055um 20.965um 13.345um
paint metal1
box 1.045um 1.335um 1.335um 13.055um
paint metal1
box 20.675um 1.335um 20.965um 13.055um
paint metal1
box 0.840um 0.840um 21.170um 13.550um
paint nwell
box 0.000um 0.000um 22.010um 0.340um
paint psubdiff
box 0.000um 14.050um 22.010um 14.390um
paint psubdiff
box 0.000um 0.340um 0.340um 14.050um
paint psubdiff
box 21.670um 0.340um 22.010um 14.050um
paint psubdiff
box 0.130um 0.085um 21.880um 0.255um
paint psc
box 0.130um 0.085um 21.880um 0.255um
paint mcon
box 0.130um 14.135um 21.880um 14.305um
paint psc
box 0.130um 14.135um 21.880um 14.305um
paint mcon
box 0.085um 0.540um 0.255um 13.850um
paint psc
box 0.085um 0.540um 0.255um 13.850um
paint mcon
box 21.755um 0.540um 21.925um 13.850um
paint psc
box 21.755um 0.540um 21.925um 13.850um
paint mcon
box 0.040um 0.040um 21.970um 0.300um
paint locali
box 0.040um 14.090um 21.970um 14.350um
paint locali
box 0.040um 0.300um 0.300um 14.090um
paint locali
box 21.710um 0.300um 21.970um 14.090um
paint locali
box 0.025um 0.025um 21.985um 0.315um
paint metal1
box 0.025um 14.075um 21.985um 14.365um
paint metal1
box 0.025um 0.315um 0.315um 14.075um
paint metal1
box 21.695um 0.315um 21.985um 14.075um
paint metal1
box 3.120um 7.030um 18.890um 7.360um
label DA c metal2
port make 1
port DA class output
port DA use signal
box 3.120um 6.450um 18.890um 6.780um
label DB c metal2
port make 2
port DB class output
port DB use signal
box 3.120um 2.440um 18.890um 2.770um
label GA c metal2
port make 3
port GA class input
port GA use signal
box 3.120um 1.860um 18.890um 2.190um
label GB c metal2
port make 4
port GB class input
port GB use signal
box 3.120um 3.620um 18.890um 3.950um
label S c metal1
port make 5
port S class inout
port S use signal
box 1.045um 1.045um 20.965um 1.335um
label VDD c metal1
port make 6
port VDD class inout
port VDD use power
box 0.025um 0.025um 21.985um 0.315um
label VSS c metal1
port make 7
port VSS class inout
port VSS use ground
