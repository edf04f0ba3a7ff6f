# abut_nn
box 0.840um 2.600um 7.450um 3.440um
paint ndiff
box 0.840um 3.690um 7.450um 4.020um
paint metal2
box 0.840um 4.270um 7.450um 4.600um
paint metal2
box 0.840um 0.840um 7.450um 1.170um
paint metal2
box 0.840um 2.020um 7.450um 2.350um
paint metal1
box 0.900um 2.660um 1.070um 3.380um
paint ndc
box 0.900um 2.580um 1.070um 3.460um
paint locali
box 0.900um 2.660um 1.070um 3.380um
paint mcon
box 0.870um 2.020um 1.100um 3.440um
paint metal1
box 1.690um 2.660um 1.860um 3.380um
paint ndc
box 1.690um 2.580um 1.860um 3.460um
paint locali
box 1.690um 2.660um 1.860um 3.380um
paint mcon
box 1.660um 2.020um 1.890um 3.440um
paint metal1
box 2.480um 2.660um 2.650um 3.380um
paint ndc
box 2.480um 2.580um 2.650um 3.460um
paint locali
box 2.480um 2.660um 2.650um 3.380um
paint mcon
box 2.450um 2.600um 2.680um 3.855um
paint metal1
box 2.435um 3.725um 2.695um 3.985um
paint via1
box 2.435um 3.695um 2.695um 4.015um
paint metal1
box 3.270um 2.660um 3.440um 3.380um
paint ndc
box 3.270um 2.580um 3.440um 3.460um
paint locali
box 3.270um 2.660um 3.440um 3.380um
paint mcon
box 3.240um 2.020um 3.470um 3.440um
paint metal1
box 4.060um 2.660um 4.230um 3.380um
paint ndc
box 4.060um 2.580um 4.230um 3.460um
paint locali
box 4.060um 2.660um 4.230um 3.380um
paint mcon
box 4.030um 2.600um 4.260um 4.435um
paint metal1
box 4.015um 4.305um 4.275um 4.565um
paint via1
box 4.015um 4.275um 4.275um 4.595um
paint metal1
box 4.850um 2.660um 5.020um 3.380um
paint ndc
box 4.850um 2.580um 5.020um 3.460um
paint locali
box 4.850um 2.660um 5.020um 3.380um
paint mcon
box 4.820um 2.020um 5.050um 3.440um
paint metal1
box 5.640um 2.660um 5.810um 3.380um
paint ndc
box 5.640um 2.580um 5.810um 3.460um
paint locali
box 5.640um 2.660um 5.810um 3.380um
paint mcon
box 5.610um 2.600um 5.840um 4.435um
paint metal1
box 5.595um 4.305um 5.855um 4.565um
paint via1
box 5.595um 4.275um 5.855um 4.595um
paint metal1
box 6.430um 2.660um 6.600um 3.380um
paint ndc
box 6.430um 2.580um 6.600um 3.460um
paint locali
box 6.430um 2.660um 6.600um 3.380um
paint mcon
box 6.400um 2.020um 6.630um 3.440um
paint metal1
box 7.220um 2.660um 7.390um 3.380um
paint ndc
box 7.220um 2.580um 7.390um 3.460um
paint locali
box 7.220um 2.660um 7.390um 3.380um
paint mcon
box 7.190um 2.020um 7.420um 3.440um
paint metal1
box 1.130um 1.770um 1.630um 3.570um
paint poly
box 1.920um 1.770um 2.420um 3.570um
paint poly
box 2.710um 1.770um 3.210um 3.570um
paint poly
box 3.500um 1.770um 4.000um 3.570um
paint poly
box 4.290um 1.770um 4.790um 3.570um
paint poly
box 5.080um 1.770um 5.580um 3.570um
paint poly
box 5.870um 1.770um 6.370um 3.570um
paint poly
box 6.660um 1.770um 7.160um 3.570um
paint poly
box 1.130um 1.420um 1.630um 1.770um
paint poly
box 1.210um 1.510um 1.550um 1.680um
paint pc
box 1.130um 1.510um 1.630um 1.680um
paint locali
box 1.210um 1.510um 1.550um 1.680um
paint mcon
box 1.150um 1.480um 1.610um 1.710um
paint metal1
box 1.150um 1.480um 1.610um 2.350um
paint metal1
box 1.920um 1.420um 6.370um 1.770um
paint poly
box 2.000um 1.510um 6.290um 1.680um
paint pc
box 1.920um 1.510um 6.370um 1.680um
paint locali
box 2.000um 1.510um 6.290um 1.680um
paint mcon
box 1.940um 1.480um 6.350um 1.710um
paint metal1
box 4.015um 1.005um 4.275um 1.710um
paint metal1
box 4.015um 0.875um 4.275um 1.135um
paint via1
box 4.015um 0.845um 4.275um 1.165um
paint metal1
box 6.660um 1.420um 7.160um 1.770um
paint poly
box 6.740um 1.510um 7.080um 1.680um
paint pc
box 6.660um 1.510um 7.160um 1.680um
paint locali
box 6.740um 1.510um 7.080um 1.680um
paint mcon
box 6.680um 1.480um 7.140um 1.710um
paint metal1
box 6.680um 1.480um 7.140um 2.350um
paint metal1
box 2.400um 0.840um 2.730um 4.020um
paint metal2
box 0.000um 0.000um 8.290um 0.340um
paint psubdiff
box 0.000um 5.100um 8.290um 5.440um
paint psubdiff
box 0.000um 0.340um 0.340um 5.100um
paint psubdiff
box 7.950um 0.340um 8.290um 5.100um
paint psubdiff
box 0.130um 0.085um 8.160um 0.255um
paint psc
box 0.130um 0.085um 8.160um 0.255um
paint mcon
box 0.130um 5.185um 8.160um 5.355um
paint psc
box 0.130um 5.185um 8.160um 5.355um
paint mcon
box 0.085um 0.540um 0.255um 4.900um
paint psc
box 0.085um 0.540um 0.255um 4.900um
paint mcon
box 8.035um 0.540um 8.205um 4.900um
paint psc
box 8.035um 0.540um 8.205um 4.900um
paint mcon
box 0.040um 0.040um 8.250um 0.300um
paint locali
box 0.040um 5.140um 8.250um 5.400um
paint locali
box 0.040um 0.300um 0.300um 5.140um
paint locali
box 7.990um 0.300um 8.250um 5.140um
paint locali
box 0.025um 0.025um 8.265um 0.315um
paint metal1
box 0.025um 5.125um 8.265um 5.415um
paint metal1
box 0.025um 0.315um 0.315um 5.125um
paint metal1
box 7.975um 0.315um 8.265um 5.125um
paint metal1
box 0.265um 2.020um 0.890um 2.350um
paint metal1
box 8.790um 2.600um 15.400um 3.440um
paint ndiff
box 8.790um 3.690um 15.400um 4.020um
paint metal2
box 8.790um 4.270um 15.400um 4.600um
paint metal2
box 8.790um 0.840um 15.400um 1.170um
paint metal2
box 8.790um 2.020um 15.400um 2.350um
paint metal1
box 8.850um 2.660um 9.020um 3.380um
paint ndc
box 8.850um 2.580um 9.020um 3.460um
paint locali
box 8.850um 2.660um 9.020um 3.380um
paint mcon
box 8.820um 2.020um 9.050um 3.440um
paint metal1
box 9.640um 2.660um 9.810um 3.380um
paint ndc
box 9.640um 2.580um 9.810um 3.460um
paint locali
box 9.640um 2.660um 9.810um 3.380um
paint mcon
box 9.610um 2.020um 9.840um 3.440um
paint metal1
box 10.430um 2.660um 10.600um 3.380um
paint ndc
box 10.430um 2.580um 10.600um 3.460um
paint locali
box 10.430um 2.660um 10.600um 3.380um
paint mcon
box 10.400um 2.600um 10.630um 3.855um
paint metal1
box 10.385um 3.725um 10.645um 3.985um
paint via1
box 10.385um 3.695um 10.645um 4.015um
paint metal1
box 11.220um 2.660um 11.390um 3.380um
paint ndc
box 11.220um 2.580um 11.390um 3.460um
paint locali
box 11.220um 2.660um 11.390um 3.380um
paint mcon
box 11.190um 2.020um 11.420um 3.440um
paint metal1
box 12.010um 2.660um 12.180um 3.380um
paint ndc
box 12.010um 2.580um 12.180um 3.460um
paint locali
box 12.010um 2.660um 12.180um 3.380um
paint mcon
box 11.980um 2.600um 12.210um 4.435um
paint metal1
box 11.965um 4.305um 12.225um 4.565um
paint via1
box 11.965um 4.275um 12.225um 4.595um
paint metal1
box 12.800um 2.660um 12.970um 3.380um
paint ndc
box 12.800um 2.580um 12.970um 3.460um
paint locali
box 12.800um 2.660um 12.970um 3.380um
paint mcon
box 12.770um 2.020um 13.000um 3.440um
paint metal1
box 13.590um 2.660um 13.760um 3.380um
paint ndc
box 13.590um 2.580um 13.760um 3.460um
paint locali
box 13.590um 2.660um 13.760um 3.380um
paint mcon
box 13.560um 2.600um 13.790um 4.435um
paint metal1
box 13.545um 4.305um 13.805um 4.565um
paint via1
box 13.545um 4.275um 13.805um 4.595um
paint metal1
box 14.380um 2.660um 14.550um 3.380um
paint ndc
box 14.380um 2.580um 14.550um 3.460um
paint locali
box 14.380um 2.660um 14.550um 3.380um
paint mcon
box 14.350um 2.020um 14.580um 3.440um
paint metal1
box 15.170um 2.660um 15.340um 3.380um
paint ndc
box 15.170um 2.580um 15.340um 3.460um
paint locali
box 15.170um 2.660um 15.340um 3.380um
paint mcon
box 15.140um 2.020um 15.370um 3.440um
paint metal1
box 9.080um 1.770um 9.580um 3.570um
paint poly
box 9.870um 1.770um 10.370um 3.570um
paint poly
box 10.660um 1.770um 11.160um 3.570um
paint poly
box 11.450um 1.770um 11.950um 3.570um
paint poly
box 12.240um 1.770um 12.740um 3.570um
paint poly
box 13.030um 1.770um 13.530um 3.570um
paint poly
box 13.820um 1.770um 14.320um 3.570um
paint poly
box 14.610um 1.770um 15.110um 3.570um
paint poly
box 9.080um 1.420um 9.580um 1.770um
paint poly
box 9.160um 1.510um 9.500um 1.680um
paint pc
box 9.080um 1.510um 9.580um 1.680um
paint locali
box 9.160um 1.510um 9.500um 1.680um
paint mcon
box 9.100um 1.480um 9.560um 1.710um
paint metal1
box 9.100um 1.480um 9.560um 2.350um
paint metal1
box 9.870um 1.420um 14.320um 1.770um
paint poly
box 9.950um 1.510um 14.240um 1.680um
paint pc
box 9.870um 1.510um 14.320um 1.680um
paint locali
box 9.950um 1.510um 14.240um 1.680um
paint mcon
box 9.890um 1.480um 14.300um 1.710um
paint metal1
box 11.965um 1.005um 12.225um 1.710um
paint metal1
box 11.965um 0.875um 12.225um 1.135um
paint via1
box 11.965um 0.845um 12.225um 1.165um
paint metal1
box 14.610um 1.420um 15.110um 1.770um
paint poly
box 14.690um 1.510um 15.030um 1.680um
paint pc
box 14.610um 1.510um 15.110um 1.680um
paint locali
box 14.690um 1.510um 15.030um 1.680um
paint mcon
box 14.630um 1.480um 15.090um 1.710um
paint metal1
box 14.630um 1.480um 15.090um 2.350um
paint metal1
box 10.350um 0.840um 10.680um 4.020um
paint metal2
box 7.950um 0.000um 16.240um 0.340um
paint psubdiff
box 7.950um 5.100um 16.240um 5.440um
paint psubdiff
box 7.950um 0.340um 8.290um 5.100um
paint psubdiff
box 15.900um 0.340um 16.240um 5.100um
paint psubdiff
box 8.490um 0.085um 16.110um 0.255um
paint psc
box 8.490um 0.085um 16.110um 0.255um
paint mcon
box 8.490um 5.185um 16.110um 5.355um
paint psc
box 8.490um 5.185um 16.110um 5.355um
paint mcon
box 15.985um 0.540um 16.155um 4.900um
paint psc
box 15.985um 0.540um 16.155um 4.900um
paint mcon
box 7.990um 0.040um 16.200um 0.300um
paint locali
box 7.990um 5.140um 16.200um 5.400um
paint locali
box 7.990um 0.300um 8.250um 5.140um
paint locali
box 15.940um 0.300um 16.200um 5.140um
paint locali
box 7.975um 0.025um 16.215um 0.315um
paint metal1
box 7.975um 5.125um 16.215um 5.415um
paint metal1
box 7.975um 0.315um 8.265um 5.125um
paint metal1
box 15.925um 0.315um 16.215um 5.125um
paint metal1
box 8.215um 2.020um 8.840um 2.350um
paint metal1
box 0.840um 3.690um 7.450um 4.020um
label L_IN c metal2
port make 1
port L_IN class input
port L_IN use signal
box 0.840um 4.270um 7.450um 4.600um
label L_OUT c metal2
port make 2
port L_OUT class output
port L_OUT use signal
box 0.025um 0.025um 8.265um 0.315um
label VSS c metal1
port make 3
port VSS class inout
port VSS use ground
box 8.790um 3.690um 15.400um 4.020um
label R_IN c metal2
port make 4
port R_IN class input
port R_IN use signal
box 8.790um 4.270um 15.400um 4.600um
label R_OUT c metal2
port make 5
port R_OUT class output
port R_OUT use signal
