# nfet_pair_small
box 0.840um 3.180um 5.530um 4.020um
paint ndiff
box 0.840um 4.270um 5.530um 4.600um
paint metal2
box 0.840um 4.850um 5.530um 5.180um
paint metal2
box 0.840um 1.420um 5.530um 1.750um
paint metal2
box 0.840um 0.840um 5.530um 1.170um
paint metal2
box 0.840um 2.600um 5.530um 2.930um
paint metal1
box 0.900um 3.240um 1.070um 3.960um
paint ndc
box 0.900um 3.160um 1.070um 4.040um
paint locali
box 0.900um 3.240um 1.070um 3.960um
paint mcon
box 0.870um 2.600um 1.100um 4.020um
paint metal1
box 1.340um 3.240um 1.510um 3.960um
paint ndc
box 1.340um 3.160um 1.510um 4.040um
paint locali
box 1.340um 3.240um 1.510um 3.960um
paint mcon
box 1.310um 2.600um 1.540um 4.020um
paint metal1
box 1.780um 3.240um 1.950um 3.960um
paint ndc
box 1.780um 3.160um 1.950um 4.040um
paint locali
box 1.780um 3.240um 1.950um 3.960um
paint mcon
box 1.750um 3.180um 1.980um 4.435um
paint metal1
box 1.735um 4.305um 1.995um 4.565um
paint via1
box 1.735um 4.275um 1.995um 4.595um
paint metal1
box 2.220um 3.240um 2.390um 3.960um
paint ndc
box 2.220um 3.160um 2.390um 4.040um
paint locali
box 2.220um 3.240um 2.390um 3.960um
paint mcon
box 2.190um 2.600um 2.420um 4.020um
paint metal1
box 2.660um 3.240um 2.830um 3.960um
paint ndc
box 2.660um 3.160um 2.830um 4.040um
paint locali
box 2.660um 3.240um 2.830um 3.960um
paint mcon
box 2.630um 3.180um 2.860um 5.015um
paint metal1
box 2.615um 4.885um 2.875um 5.145um
paint via1
box 2.615um 4.855um 2.875um 5.175um
paint metal1
box 3.100um 3.240um 3.270um 3.960um
paint ndc
box 3.100um 3.160um 3.270um 4.040um
paint locali
box 3.100um 3.240um 3.270um 3.960um
paint mcon
box 3.070um 2.600um 3.300um 4.020um
paint metal1
box 3.540um 3.240um 3.710um 3.960um
paint ndc
box 3.540um 3.160um 3.710um 4.040um
paint locali
box 3.540um 3.240um 3.710um 3.960um
paint mcon
box 3.510um 3.180um 3.740um 5.015um
paint metal1
box 3.495um 4.885um 3.755um 5.145um
paint via1
box 3.495um 4.855um 3.755um 5.175um
paint metal1
box 3.980um 3.240um 4.150um 3.960um
paint ndc
box 3.980um 3.160um 4.150um 4.040um
paint locali
box 3.980um 3.240um 4.150um 3.960um
paint mcon
box 3.950um 2.600um 4.180um 4.020um
paint metal1
box 4.420um 3.240um 4.590um 3.960um
paint ndc
box 4.420um 3.160um 4.590um 4.040um
paint locali
box 4.420um 3.240um 4.590um 3.960um
paint mcon
box 4.390um 3.180um 4.620um 4.435um
paint metal1
box 4.375um 4.305um 4.635um 4.565um
paint via1
box 4.375um 4.275um 4.635um 4.595um
paint metal1
box 4.860um 3.240um 5.030um 3.960um
paint ndc
box 4.860um 3.160um 5.030um 4.040um
paint locali
box 4.860um 3.240um 5.030um 3.960um
paint mcon
box 4.830um 2.600um 5.060um 4.020um
paint metal1
box 5.300um 3.240um 5.470um 3.960um
paint ndc
box 5.300um 3.160um 5.470um 4.040um
paint locali
box 5.300um 3.240um 5.470um 3.960um
paint mcon
box 5.270um 2.600um 5.500um 4.020um
paint metal1
box 1.130um 2.350um 1.280um 4.150um
paint poly
box 1.570um 2.350um 1.720um 4.150um
paint poly
box 2.010um 2.350um 2.160um 4.150um
paint poly
box 2.450um 2.350um 2.600um 4.150um
paint poly
box 2.890um 2.350um 3.040um 4.150um
paint poly
box 3.330um 2.350um 3.480um 4.150um
paint poly
box 3.770um 2.350um 3.920um 4.150um
paint poly
box 4.210um 2.350um 4.360um 4.150um
paint poly
box 4.650um 2.350um 4.800um 4.150um
paint poly
box 5.090um 2.350um 5.240um 4.150um
paint poly
box 0.950um 2.000um 1.280um 2.350um
paint poly
box 1.030um 2.090um 1.200um 2.260um
paint pc
box 0.950um 2.090um 1.280um 2.260um
paint locali
box 1.030um 2.090um 1.200um 2.260um
paint mcon
box 0.970um 2.060um 1.260um 2.290um
paint metal1
box 0.970um 2.060um 1.260um 2.930um
paint metal1
box 1.570um 2.000um 2.160um 2.350um
paint poly
box 1.650um 2.090um 2.080um 2.260um
paint pc
box 1.570um 2.090um 2.160um 2.260um
paint locali
box 1.650um 2.090um 2.080um 2.260um
paint mcon
box 1.590um 2.060um 2.140um 2.290um
paint metal1
box 1.735um 1.585um 1.995um 2.290um
paint metal1
box 1.735um 1.455um 1.995um 1.715um
paint via1
box 1.735um 1.425um 1.995um 1.745um
paint metal1
box 2.450um 2.000um 3.920um 2.350um
paint poly
box 2.530um 2.090um 3.840um 2.260um
paint pc
box 2.450um 2.090um 3.920um 2.260um
paint locali
box 2.530um 2.090um 3.840um 2.260um
paint mcon
box 2.470um 2.060um 3.900um 2.290um
paint metal1
box 3.055um 1.005um 3.315um 2.290um
paint metal1
box 3.055um 0.875um 3.315um 1.135um
paint via1
box 3.055um 0.845um 3.315um 1.165um
paint metal1
box 4.210um 2.000um 4.800um 2.350um
paint poly
box 4.290um 2.090um 4.720um 2.260um
paint pc
box 4.210um 2.090um 4.800um 2.260um
paint locali
box 4.290um 2.090um 4.720um 2.260um
paint mcon
box 4.230um 2.060um 4.780um 2.290um
paint metal1
box 4.375um 1.585um 4.635um 2.290um
paint metal1
box 4.375um 1.455um 4.635um 1.715um
paint via1
box 4.375um 1.425um 4.635um 1.745um
paint metal1
box 5.090um 2.000um 5.420um 2.350um
paint poly
box 5.170um 2.090um 5.340um 2.260um
paint pc
box 5.090um 2.090um 5.420um 2.260um
paint locali
box 5.170um 2.090um 5.340um 2.260um
paint mcon
box 5.110um 2.060um 5.400um 2.290um
paint metal1
box 5.110um 2.060um 5.400um 2.930um
paint metal1
box 0.000um 0.000um 6.370um 0.340um
paint psubdiff
box 0.000um 5.680um 6.370um 6.020um
paint psubdiff
box 0.000um 0.340um 0.340um 5.680um
paint psubdiff
box 6.030um 0.340um 6.370um 5.680um
paint psubdiff
box 0.130um 0.085um 6.240um 0.255um
paint psc
box 0.130um 0.085um 6.240um 0.255um
paint mcon
box 0.130um 5.765um 6.240um 5.935um
paint psc
box 0.130um 5.765um 6.240um 5.935um
paint mcon
box 0.085um 0.540um 0.255um 5.480um
paint psc
box 0.085um 0.540um 0.255um 5.480um
paint mcon
box 6.115um 0.540um 6.285um 5.480um
paint psc
box 6.115um 0.540um 6.285um 5.480um
paint mcon
box 0.040um 0.040um 6.330um 0.300um
paint locali
box 0.040um 5.720um 6.330um 5.980um
paint locali
box 0.040um 0.300um 0.300um 5.720um
paint locali
box 6.070um 0.300um 6.330um 5.720um
paint locali
box 0.025um 0.025um 6.345um 0.315um
paint metal1
box 0.025um 5.705um 6.345um 5.995um
paint metal1
box 0.025um 0.315um 0.315um 5.705um
paint metal1
box 6.055um 0.315um 6.345um 5.705um
paint metal1
box 0.840um 4.270um 5.530um 4.600um
label DA c metal2
port make 1
port DA class output
port DA use signal
box 0.840um 4.850um 5.530um 5.180um
label DB c metal2
port make 2
port DB class output
port DB use signal
box 0.840um 1.420um 5.530um 1.750um
label GA c metal2
port make 3
port GA class input
port GA use signal
box 0.840um 0.840um 5.530um 1.170um
label GB c metal2
port make 4
port GB class input
port GB use signal
box 0.840um 2.600um 5.530um 2.930um
label S c metal1
port make 5
port S class inout
port S use signal
box 0.025um 0.025um 6.345um 0.315um
label VSS c metal1
port make 6
port VSS class inout
port VSS use ground
