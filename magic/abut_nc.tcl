# abut_nc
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
box 9.095um 2.020um 9.825um 2.860um
paint ndiff
box 9.155um 2.080um 9.325um 2.800um
paint ndc
box 9.155um 2.000um 9.325um 2.880um
paint locali
box 9.155um 2.080um 9.325um 2.800um
paint mcon
box 9.595um 2.080um 9.765um 2.800um
paint ndc
box 9.595um 2.000um 9.765um 2.880um
paint locali
box 9.595um 2.080um 9.765um 2.800um
paint mcon
box 9.565um 2.020um 9.795um 3.440um
paint metal1
box 9.515um 3.110um 9.845um 3.440um
paint metal1
box 9.125um 1.440um 9.355um 2.860um
paint metal1
box 9.075um 1.440um 9.405um 1.770um
paint metal1
box 9.385um 1.190um 9.535um 2.990um
paint poly
box 9.295um 0.840um 9.625um 1.190um
paint poly
box 9.375um 0.930um 9.545um 1.100um
paint pc
box 9.295um 0.930um 9.625um 1.100um
paint locali
box 9.375um 0.930um 9.545um 1.100um
paint mcon
box 9.260um 0.900um 9.660um 1.130um
paint metal1
box 9.550um 3.145um 9.810um 3.405um
paint via1
box 9.480um 3.075um 9.880um 3.475um
paint metal2
box 9.540um 3.135um 9.820um 3.415um
paint via2
box 9.480um 3.075um 9.880um 3.475um
paint metal3
box 8.930um 4.015um 10.430um 5.515um
paint mimcap
box 8.790um 3.875um 10.570um 5.655um
paint metal3
box 9.130um 4.215um 10.230um 5.315um
paint mimcc
box 9.030um 4.115um 10.330um 5.415um
paint metal4
box 9.480um 3.075um 9.880um 3.975um
paint metal3
box 7.950um 0.000um 11.410um 0.340um
paint psubdiff
box 7.950um 6.155um 11.410um 6.495um
paint psubdiff
box 7.950um 0.340um 8.290um 6.155um
paint psubdiff
box 11.070um 0.340um 11.410um 6.155um
paint psubdiff
box 8.490um 0.085um 11.280um 0.255um
paint psc
box 8.490um 0.085um 11.280um 0.255um
paint mcon
box 8.490um 6.240um 11.280um 6.410um
paint psc
box 8.490um 6.240um 11.280um 6.410um
paint mcon
box 11.155um 0.540um 11.325um 5.955um
paint psc
box 11.155um 0.540um 11.325um 5.955um
paint mcon
box 7.990um 0.040um 11.370um 0.300um
paint locali
box 7.990um 6.195um 11.370um 6.455um
paint locali
box 7.990um 0.300um 8.250um 6.195um
paint locali
box 11.110um 0.300um 11.370um 6.195um
paint locali
box 7.975um 0.025um 11.385um 0.315um
paint metal1
box 7.975um 6.180um 11.385um 6.470um
paint metal1
box 7.975um 0.315um 8.265um 6.180um
paint metal1
box 11.095um 0.315um 11.385um 6.180um
paint metal1
box 8.215um 1.440um 9.125um 1.770um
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
box 9.030um 4.115um 10.330um 5.415um
label R_TOP c metal4
port make 4
port R_TOP class inout
port R_TOP use signal
box 9.260um 0.900um 9.660um 1.130um
label R_G c metal1
port make 5
port R_G class input
port R_G use signal
