# nfet_pair_long
box 2.100um 3.180um 12.710um 5.180um
paint ndiff
box 2.100um 5.430um 12.710um 5.760um
paint metal2
box 2.100um 6.010um 12.710um 6.340um
paint metal2
box 2.100um 1.420um 12.710um 1.750um
paint metal2
box 2.100um 0.840um 12.710um 1.170um
paint metal2
box 2.100um 2.600um 12.710um 2.930um
paint metal1
box 2.160um 3.240um 2.330um 5.120um
paint ndc
box 2.160um 3.160um 2.330um 5.200um
paint locali
box 2.160um 3.240um 2.330um 5.120um
paint mcon
box 2.130um 2.600um 2.360um 5.180um
paint metal1
box 3.450um 3.240um 3.620um 5.120um
paint ndc
box 3.450um 3.160um 3.620um 5.200um
paint locali
box 3.450um 3.240um 3.620um 5.120um
paint mcon
box 3.420um 2.600um 3.650um 5.180um
paint metal1
box 4.740um 3.240um 4.910um 5.120um
paint ndc
box 4.740um 3.160um 4.910um 5.200um
paint locali
box 4.740um 3.240um 4.910um 5.120um
paint mcon
box 4.710um 2.600um 4.940um 5.180um
paint metal1
box 6.030um 3.240um 6.200um 5.120um
paint ndc
box 6.030um 3.160um 6.200um 5.200um
paint locali
box 6.030um 3.240um 6.200um 5.120um
paint mcon
box 6.000um 3.180um 6.230um 5.595um
paint metal1
box 5.985um 5.465um 6.245um 5.725um
paint via1
box 5.985um 5.435um 6.245um 5.755um
paint metal1
box 7.320um 3.240um 7.490um 5.120um
paint ndc
box 7.320um 3.160um 7.490um 5.200um
paint locali
box 7.320um 3.240um 7.490um 5.120um
paint mcon
box 7.290um 2.600um 7.520um 5.180um
paint metal1
box 8.610um 3.240um 8.780um 5.120um
paint ndc
box 8.610um 3.160um 8.780um 5.200um
paint locali
box 8.610um 3.240um 8.780um 5.120um
paint mcon
box 8.580um 3.180um 8.810um 6.175um
paint metal1
box 8.565um 6.045um 8.825um 6.305um
paint via1
box 8.565um 6.015um 8.825um 6.335um
paint metal1
box 9.900um 3.240um 10.070um 5.120um
paint ndc
box 9.900um 3.160um 10.070um 5.200um
paint locali
box 9.900um 3.240um 10.070um 5.120um
paint mcon
box 9.870um 2.600um 10.100um 5.180um
paint metal1
box 11.190um 3.240um 11.360um 5.120um
paint ndc
box 11.190um 3.160um 11.360um 5.200um
paint locali
box 11.190um 3.240um 11.360um 5.120um
paint mcon
box 11.160um 2.600um 11.390um 5.180um
paint metal1
box 12.480um 3.240um 12.650um 5.120um
paint ndc
box 12.480um 3.160um 12.650um 5.200um
paint locali
box 12.480um 3.240um 12.650um 5.120um
paint mcon
box 12.450um 2.600um 12.680um 5.180um
paint metal1
box 2.390um 2.350um 3.390um 5.310um
paint poly
box 3.680um 2.350um 4.680um 5.310um
paint poly
box 4.970um 2.350um 5.970um 5.310um
paint poly
box 6.260um 2.350um 7.260um 5.310um
paint poly
box 7.550um 2.350um 8.550um 5.310um
paint poly
box 8.840um 2.350um 9.840um 5.310um
paint poly
box 10.130um 2.350um 11.130um 5.310um
paint poly
box 11.420um 2.350um 12.420um 5.310um
paint poly
box 2.390um 2.000um 4.680um 2.350um
paint poly
box 2.470um 2.090um 4.600um 2.260um
paint pc
box 2.390um 2.090um 4.680um 2.260um
paint locali
box 2.470um 2.090um 4.600um 2.260um
paint mcon
box 2.410um 2.060um 4.660um 2.290um
paint metal1
box 2.410um 2.060um 4.660um 2.930um
paint metal1
box 4.970um 2.000um 7.260um 2.350um
paint poly
box 5.050um 2.090um 7.180um 2.260um
paint pc
box 4.970um 2.090um 7.260um 2.260um
paint locali
box 5.050um 2.090um 7.180um 2.260um
paint mcon
box 4.990um 2.060um 7.240um 2.290um
paint metal1
box 5.985um 1.005um 6.245um 2.290um
paint metal1
box 5.985um 0.875um 6.245um 1.135um
paint via1
box 5.985um 0.845um 6.245um 1.165um
paint metal1
box 7.550um 2.000um 9.840um 2.350um
paint poly
box 7.630um 2.090um 9.760um 2.260um
paint pc
box 7.550um 2.090um 9.840um 2.260um
paint locali
box 7.630um 2.090um 9.760um 2.260um
paint mcon
box 7.570um 2.060um 9.820um 2.290um
paint metal1
box 8.565um 1.585um 8.825um 2.290um
paint metal1
box 8.565um 1.455um 8.825um 1.715um
paint via1
box 8.565um 1.425um 8.825um 1.745um
paint metal1
box 10.130um 2.000um 12.420um 2.350um
paint poly
box 10.210um 2.090um 12.340um 2.260um
paint pc
box 10.130um 2.090um 12.420um 2.260um
paint locali
box 10.210um 2.090um 12.340um 2.260um
paint mcon
box 10.150um 2.060um 12.400um 2.290um
paint metal1
box 10.150um 2.060um 12.400um 2.930um
paint metal1
box 2.100um 7.170um 12.710um 9.170um
paint ndiff
box 2.100um 6.590um 12.710um 6.920um
paint metal2
box 2.100um 10.600um 12.710um 10.930um
paint metal2
box 2.100um 11.180um 12.710um 11.510um
paint metal2
box 2.100um 9.420um 12.710um 9.750um
paint metal1
box 2.160um 7.230um 2.330um 9.110um
paint ndc
box 2.160um 7.150um 2.330um 9.190um
paint locali
box 2.160um 7.230um 2.330um 9.110um
paint mcon
box 2.130um 7.170um 2.360um 9.750um
paint metal1
box 3.450um 7.230um 3.620um 9.110um
paint ndc
box 3.450um 7.150um 3.620um 9.190um
paint locali
box 3.450um 7.230um 3.620um 9.110um
paint mcon
box 3.420um 7.170um 3.650um 9.750um
paint metal1
box 4.740um 7.230um 4.910um 9.110um
paint ndc
box 4.740um 7.150um 4.910um 9.190um
paint locali
box 4.740um 7.230um 4.910um 9.110um
paint mcon
box 4.710um 7.170um 4.940um 9.750um
paint metal1
box 6.030um 7.230um 6.200um 9.110um
paint ndc
box 6.030um 7.150um 6.200um 9.190um
paint locali
box 6.030um 7.230um 6.200um 9.110um
paint mcon
box 6.000um 6.175um 6.230um 9.170um
paint metal1
box 5.985um 6.045um 6.245um 6.305um
paint via1
box 5.985um 6.015um 6.245um 6.335um
paint metal1
box 7.320um 7.230um 7.490um 9.110um
paint ndc
box 7.320um 7.150um 7.490um 9.190um
paint locali
box 7.320um 7.230um 7.490um 9.110um
paint mcon
box 7.290um 7.170um 7.520um 9.750um
paint metal1
box 8.610um 7.230um 8.780um 9.110um
paint ndc
box 8.610um 7.150um 8.780um 9.190um
paint locali
box 8.610um 7.230um 8.780um 9.110um
paint mcon
box 8.580um 6.755um 8.810um 9.170um
paint metal1
box 8.565um 6.625um 8.825um 6.885um
paint via1
box 8.565um 6.595um 8.825um 6.915um
paint metal1
box 9.900um 7.230um 10.070um 9.110um
paint ndc
box 9.900um 7.150um 10.070um 9.190um
paint locali
box 9.900um 7.230um 10.070um 9.110um
paint mcon
box 9.870um 7.170um 10.100um 9.750um
paint metal1
box 11.190um 7.230um 11.360um 9.110um
paint ndc
box 11.190um 7.150um 11.360um 9.190um
paint locali
box 11.190um 7.230um 11.360um 9.110um
paint mcon
box 11.160um 7.170um 11.390um 9.750um
paint metal1
box 12.480um 7.230um 12.650um 9.110um
paint ndc
box 12.480um 7.150um 12.650um 9.190um
paint locali
box 12.480um 7.230um 12.650um 9.110um
paint mcon
box 12.450um 7.170um 12.680um 9.750um
paint metal1
box 2.390um 7.040um 3.390um 10.000um
paint poly
box 3.680um 7.040um 4.680um 10.000um
paint poly
box 4.970um 7.040um 5.970um 10.000um
paint poly
box 6.260um 7.040um 7.260um 10.000um
paint poly
box 7.550um 7.040um 8.550um 10.000um
paint poly
box 8.840um 7.040um 9.840um 10.000um
paint poly
box 10.130um 7.040um 11.130um 10.000um
paint poly
box 11.420um 7.040um 12.420um 10.000um
paint poly
box 2.390um 10.000um 4.680um 10.350um
paint poly
box 2.470um 10.090um 4.600um 10.260um
paint pc
box 2.390um 10.090um 4.680um 10.260um
paint locali
box 2.470um 10.090um 4.600um 10.260um
paint mcon
box 2.410um 10.060um 4.660um 10.290um
paint metal1
box 2.410um 9.420um 4.660um 10.290um
paint metal1
box 4.970um 10.000um 7.260um 10.350um
paint poly
box 5.050um 10.090um 7.180um 10.260um
paint pc
box 4.970um 10.090um 7.260um 10.260um
paint locali
box 5.050um 10.090um 7.180um 10.260um
paint mcon
box 4.990um 10.060um 7.240um 10.290um
paint metal1
box 5.985um 10.060um 6.245um 10.765um
paint metal1
box 5.985um 10.635um 6.245um 10.895um
paint via1
box 5.985um 10.605um 6.245um 10.925um
paint metal1
box 7.550um 10.000um 9.840um 10.350um
paint poly
box 7.630um 10.090um 9.760um 10.260um
paint pc
box 7.550um 10.090um 9.840um 10.260um
paint locali
box 7.630um 10.090um 9.760um 10.260um
paint mcon
box 7.570um 10.060um 9.820um 10.290um
paint metal1
box 8.565um 10.060um 8.825um 11.345um
paint metal1
box 8.565um 11.215um 8.825um 11.475um
paint via1
box 8.565um 11.185um 8.825um 11.505um
paint metal1
box 10.130um 10.000um 12.420um 10.350um
paint poly
box 10.210um 10.090um 12.340um 10.260um
paint pc
box 10.130um 10.090um 12.420um 10.260um
paint locali
box 10.210um 10.090um 12.340um 10.260um
paint mcon
box 10.150um 10.060um 12.400um 10.290um
paint metal1
box 10.150um 9.420um 12.400um 10.290um
paint metal1
box 1.470um 2.600um 1.800um 9.750um
paint metal1
box 1.470um 2.600um 2.150um 2.930um
paint metal1
box 1.470um 9.420um 2.150um 9.750um
paint metal1
box 0.840um 1.420um 1.170um 10.930um
paint metal2
box 0.840um 1.420um 2.150um 1.750um
paint metal2
box 0.840um 10.600um 2.150um 10.930um
paint metal2
box 13.010um 5.430um 13.340um 6.920um
paint metal2
box 12.660um 5.430um 13.340um 5.760um
paint metal2
box 12.660um 6.590um 13.340um 6.920um
paint metal2
box 13.640um 0.840um 13.970um 11.510um
paint metal2
box 12.660um 0.840um 13.970um 1.170um
paint metal2
box 12.660um 11.180um 13.970um 11.510um
paint metal2
box 0.000um 0.000um 14.810um 0.340um
paint psubdiff
box 0.000um 12.010um 14.810um 12.350um
paint psubdiff
box 0.000um 0.340um 0.340um 12.010um
paint psubdiff
box 14.470um 0.340um 14.810um 12.010um
paint psubdiff
box 0.130um 0.085um 14.680um 0.255um
paint psc
box 0.130um 0.085um 14.680um 0.255um
paint mcon
box 0.130um 12.095um 14.680um 12.265um
paint psc
box 0.130um 12.095um 14.680um 12.265um
paint mcon
box 0.085um 0.540um 0.255um 11.810um
paint psc
box 0.085um 0.540um 0.255um 11.810um
paint mcon
box 14.555um 0.540um 14.725um 11.810um
paint psc
box 14.555um 0.540um 14.725um 11.810um
paint mcon
box 0.040um 0.040um 14.770um 0.300um
paint locali
box 0.040um 12.050um 14.770um 12.310um
paint locali
box 0.040um 0.300um 0.300um 12.050um
paint locali
box 14.510um 0.300um 14.770um 12.050um
paint locali
box 0.025um 0.025um 14.785um 0.315um
paint metal1
box 0.025um 12.035um 14.785um 12.325um
paint metal1
box 0.025um 0.315um 0.315um 12.035um
paint metal1
box 14.495um 0.315um 14.785um 12.035um
paint metal1
box 2.100um 6.010um 12.710um 6.340um
label DA c metal2
port make 1
port DA class output
port DA use signal
box 2.100um 5.430um 12.710um 5.760um
label DB c metal2
port make 2
port DB class output
port DB use signal
box 2.100um 1.420um 12.710um 1.750um
label GA c metal2
port make 3
port GA class input
port GA use signal
box 2.100um 0.840um 12.710um 1.170um
label GB c metal2
port make 4
port GB class input
port GB use signal
box 2.100um 2.600um 12.710um 2.930um
label S c metal1
port make 5
port S class inout
port S use signal
box 0.025um 0.025um 14.785um 0.315um
label VSS c metal1
port make 6
port VSS class inout
port VSS use ground
