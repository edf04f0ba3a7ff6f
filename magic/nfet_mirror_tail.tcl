# nfet_mirror_tail
box 0.840um 2.600um 33.190um 3.600um
paint ndiff
box 0.840um 3.850um 33.190um 4.180um
paint metal2
box 0.840um 4.430um 33.190um 4.760um
paint metal2
box 0.840um 0.840um 33.190um 1.170um
paint metal2
box 0.840um 2.020um 33.190um 2.350um
paint metal1
box 0.900um 2.660um 1.070um 3.540um
paint ndc
box 0.900um 2.580um 1.070um 3.620um
paint locali
box 0.900um 2.660um 1.070um 3.540um
paint mcon
box 0.870um 2.020um 1.100um 3.600um
paint metal1
box 3.190um 2.660um 3.360um 3.540um
paint ndc
box 3.190um 2.580um 3.360um 3.620um
paint locali
box 3.190um 2.660um 3.360um 3.540um
paint mcon
box 3.160um 2.020um 3.390um 3.600um
paint metal1
box 5.480um 2.660um 5.650um 3.540um
paint ndc
box 5.480um 2.580um 5.650um 3.620um
paint locali
box 5.480um 2.660um 5.650um 3.540um
paint mcon
box 5.450um 2.020um 5.680um 3.600um
paint metal1
box 7.770um 2.660um 7.940um 3.540um
paint ndc
box 7.770um 2.580um 7.940um 3.620um
paint locali
box 7.770um 2.660um 7.940um 3.540um
paint mcon
box 7.740um 2.600um 7.970um 4.595um
paint metal1
box 7.725um 4.465um 7.985um 4.725um
paint via1
box 7.725um 4.435um 7.985um 4.755um
paint metal1
box 10.060um 2.660um 10.230um 3.540um
paint ndc
box 10.060um 2.580um 10.230um 3.620um
paint locali
box 10.060um 2.660um 10.230um 3.540um
paint mcon
box 10.030um 2.020um 10.260um 3.600um
paint metal1
box 12.350um 2.660um 12.520um 3.540um
paint ndc
box 12.350um 2.580um 12.520um 3.620um
paint locali
box 12.350um 2.660um 12.520um 3.540um
paint mcon
box 12.320um 2.600um 12.550um 4.595um
paint metal1
box 12.305um 4.465um 12.565um 4.725um
paint via1
box 12.305um 4.435um 12.565um 4.755um
paint metal1
box 14.640um 2.660um 14.810um 3.540um
paint ndc
box 14.640um 2.580um 14.810um 3.620um
paint locali
box 14.640um 2.660um 14.810um 3.540um
paint mcon
box 14.610um 2.020um 14.840um 3.600um
paint metal1
box 16.930um 2.660um 17.100um 3.540um
paint ndc
box 16.930um 2.580um 17.100um 3.620um
paint locali
box 16.930um 2.660um 17.100um 3.540um
paint mcon
box 16.900um 2.600um 17.130um 4.015um
paint metal1
box 16.885um 3.885um 17.145um 4.145um
paint via1
box 16.885um 3.855um 17.145um 4.175um
paint metal1
box 19.220um 2.660um 19.390um 3.540um
paint ndc
box 19.220um 2.580um 19.390um 3.620um
paint locali
box 19.220um 2.660um 19.390um 3.540um
paint mcon
box 19.190um 2.020um 19.420um 3.600um
paint metal1
box 21.510um 2.660um 21.680um 3.540um
paint ndc
box 21.510um 2.580um 21.680um 3.620um
paint locali
box 21.510um 2.660um 21.680um 3.540um
paint mcon
box 21.480um 2.600um 21.710um 4.595um
paint metal1
box 21.465um 4.465um 21.725um 4.725um
paint via1
box 21.465um 4.435um 21.725um 4.755um
paint metal1
box 23.800um 2.660um 23.970um 3.540um
paint ndc
box 23.800um 2.580um 23.970um 3.620um
paint locali
box 23.800um 2.660um 23.970um 3.540um
paint mcon
box 23.770um 2.020um 24.000um 3.600um
paint metal1
box 26.090um 2.660um 26.260um 3.540um
paint ndc
box 26.090um 2.580um 26.260um 3.620um
paint locali
box 26.090um 2.660um 26.260um 3.540um
paint mcon
box 26.060um 2.600um 26.290um 4.595um
paint metal1
box 26.045um 4.465um 26.305um 4.725um
paint via1
box 26.045um 4.435um 26.305um 4.755um
paint metal1
box 28.380um 2.660um 28.550um 3.540um
paint ndc
box 28.380um 2.580um 28.550um 3.620um
paint locali
box 28.380um 2.660um 28.550um 3.540um
paint mcon
box 28.350um 2.020um 28.580um 3.600um
paint metal1
box 30.670um 2.660um 30.840um 3.540um
paint ndc
box 30.670um 2.580um 30.840um 3.620um
paint locali
box 30.670um 2.660um 30.840um 3.540um
paint mcon
box 30.640um 2.020um 30.870um 3.600um
paint metal1
box 32.960um 2.660um 33.130um 3.540um
paint ndc
box 32.960um 2.580um 33.130um 3.620um
paint locali
box 32.960um 2.660um 33.130um 3.540um
paint mcon
box 32.930um 2.020um 33.160um 3.600um
paint metal1
box 1.130um 1.770um 3.130um 3.730um
paint poly
box 3.420um 1.770um 5.420um 3.730um
paint poly
box 5.710um 1.770um 7.710um 3.730um
paint poly
box 8.000um 1.770um 10.000um 3.730um
paint poly
box 10.290um 1.770um 12.290um 3.730um
paint poly
box 12.580um 1.770um 14.580um 3.730um
paint poly
box 14.870um 1.770um 16.870um 3.730um
paint poly
box 17.160um 1.770um 19.160um 3.730um
paint poly
box 19.450um 1.770um 21.450um 3.730um
paint poly
box 21.740um 1.770um 23.740um 3.730um
paint poly
box 24.030um 1.770um 26.030um 3.730um
paint poly
box 26.320um 1.770um 28.320um 3.730um
paint poly
box 28.610um 1.770um 30.610um 3.730um
paint poly
box 30.900um 1.770um 32.900um 3.730um
paint poly
box 1.130um 1.420um 5.420um 1.770um
paint poly
box 1.210um 1.510um 5.340um 1.680um
paint pc
box 1.130um 1.510um 5.420um 1.680um
paint locali
box 1.210um 1.510um 5.340um 1.680um
paint mcon
box 1.150um 1.480um 5.400um 1.710um
paint metal1
box 1.150um 1.480um 5.400um 2.350um
paint metal1
box 5.710um 1.420um 28.320um 1.770um
paint poly
box 5.790um 1.510um 28.240um 1.680um
paint pc
box 5.710um 1.510um 28.320um 1.680um
paint locali
box 5.790um 1.510um 28.240um 1.680um
paint mcon
box 5.730um 1.480um 28.300um 1.710um
paint metal1
box 16.885um 1.005um 17.145um 1.710um
paint metal1
box 16.885um 0.875um 17.145um 1.135um
paint via1
box 16.885um 0.845um 17.145um 1.165um
paint metal1
box 28.610um 1.420um 32.900um 1.770um
paint poly
box 28.690um 1.510um 32.820um 1.680um
paint pc
box 28.610um 1.510um 32.900um 1.680um
paint locali
box 28.690um 1.510um 32.820um 1.680um
paint mcon
box 28.630um 1.480um 32.880um 1.710um
paint metal1
box 28.630um 1.480um 32.880um 2.350um
paint metal1
box 16.850um 0.840um 17.180um 4.180um
paint metal2
box 0.000um 0.000um 34.030um 0.340um
paint psubdiff
box 0.000um 5.260um 34.030um 5.600um
paint psubdiff
box 0.000um 0.340um 0.340um 5.260um
paint psubdiff
box 33.690um 0.340um 34.030um 5.260um
paint psubdiff
box 0.130um 0.085um 33.900um 0.255um
paint psc
box 0.130um 0.085um 33.900um 0.255um
paint mcon
box 0.130um 5.345um 33.900um 5.515um
paint psc
box 0.130um 5.345um 33.900um 5.515um
paint mcon
box 0.085um 0.540um 0.255um 5.060um
paint psc
box 0.085um 0.540um 0.255um 5.060um
paint mcon
box 33.775um 0.540um 33.945um 5.060um
paint psc
box 33.775um 0.540um 33.945um 5.060um
paint mcon
box 0.040um 0.040um 33.990um 0.300um
paint locali
box 0.040um 5.300um 33.990um 5.560um
paint locali
box 0.040um 0.300um 0.300um 5.300um
paint locali
box 33.730um 0.300um 33.990um 5.300um
paint locali
box 0.025um 0.025um 34.005um 0.315um
paint metal1
box 0.025um 5.285um 34.005um 5.575um
paint metal1
box 0.025um 0.315um 0.315um 5.285um
paint metal1
box 33.715um 0.315um 34.005um 5.285um
paint metal1
box 0.265um 2.020um 0.890um 2.350um
paint metal1
box 0.840um 3.850um 33.190um 4.180um
label IN c metal2
port make 1
port IN class input
port IN use signal
box 0.840um 4.430um 33.190um 4.760um
label OUT c metal2
port make 2
port OUT class output
port OUT use signal
box 0.025um 0.025um 34.005um 0.315um
label VSS c metal1
port make 3
port VSS class inout
port VSS use ground
