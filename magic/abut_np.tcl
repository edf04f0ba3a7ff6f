# abut_np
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
box 9.810um 3.620um 23.000um 4.620um
paint pdiff
box 9.810um 4.870um 23.000um 5.200um
paint metal2
box 9.810um 5.450um 23.000um 5.780um
paint metal2
box 9.810um 1.860um 23.000um 2.190um
paint metal2
box 9.810um 3.040um 23.000um 3.370um
paint metal1
box 9.870um 3.680um 10.040um 4.560um
paint pdc
box 9.870um 3.600um 10.040um 4.640um
paint locali
box 9.870um 3.680um 10.040um 4.560um
paint mcon
box 9.840um 3.040um 10.070um 4.620um
paint metal1
box 11.160um 3.680um 11.330um 4.560um
paint pdc
box 11.160um 3.600um 11.330um 4.640um
paint locali
box 11.160um 3.680um 11.330um 4.560um
paint mcon
box 11.130um 3.040um 11.360um 4.620um
paint metal1
box 12.450um 3.680um 12.620um 4.560um
paint pdc
box 12.450um 3.600um 12.620um 4.640um
paint locali
box 12.450um 3.680um 12.620um 4.560um
paint mcon
box 12.420um 3.620um 12.650um 5.035um
paint metal1
box 12.405um 4.905um 12.665um 5.165um
paint via1
box 12.405um 4.875um 12.665um 5.195um
paint metal1
box 13.740um 3.680um 13.910um 4.560um
paint pdc
box 13.740um 3.600um 13.910um 4.640um
paint locali
box 13.740um 3.680um 13.910um 4.560um
paint mcon
box 13.710um 3.040um 13.940um 4.620um
paint metal1
box 15.030um 3.680um 15.200um 4.560um
paint pdc
box 15.030um 3.600um 15.200um 4.640um
paint locali
box 15.030um 3.680um 15.200um 4.560um
paint mcon
box 15.000um 3.620um 15.230um 5.615um
paint metal1
box 14.985um 5.485um 15.245um 5.745um
paint via1
box 14.985um 5.455um 15.245um 5.775um
paint metal1
box 16.320um 3.680um 16.490um 4.560um
paint pdc
box 16.320um 3.600um 16.490um 4.640um
paint locali
box 16.320um 3.680um 16.490um 4.560um
paint mcon
box 16.290um 3.040um 16.520um 4.620um
paint metal1
box 17.610um 3.680um 17.780um 4.560um
paint pdc
box 17.610um 3.600um 17.780um 4.640um
paint locali
box 17.610um 3.680um 17.780um 4.560um
paint mcon
box 17.580um 3.620um 17.810um 5.035um
paint metal1
box 17.565um 4.905um 17.825um 5.165um
paint via1
box 17.565um 4.875um 17.825um 5.195um
paint metal1
box 18.900um 3.680um 19.070um 4.560um
paint pdc
box 18.900um 3.600um 19.070um 4.640um
paint locali
box 18.900um 3.680um 19.070um 4.560um
paint mcon
box 18.870um 3.040um 19.100um 4.620um
paint metal1
box 20.190um 3.680um 20.360um 4.560um
paint pdc
box 20.190um 3.600um 20.360um 4.640um
paint locali
box 20.190um 3.680um 20.360um 4.560um
paint mcon
box 20.160um 3.620um 20.390um 5.615um
paint metal1
box 20.145um 5.485um 20.405um 5.745um
paint via1
box 20.145um 5.455um 20.405um 5.775um
paint metal1
box 21.480um 3.680um 21.650um 4.560um
paint pdc
box 21.480um 3.600um 21.650um 4.640um
paint locali
box 21.480um 3.680um 21.650um 4.560um
paint mcon
box 21.450um 3.040um 21.680um 4.620um
paint metal1
box 22.770um 3.680um 22.940um 4.560um
paint pdc
box 22.770um 3.600um 22.940um 4.640um
paint locali
box 22.770um 3.680um 22.940um 4.560um
paint mcon
box 22.740um 3.040um 22.970um 4.620um
paint metal1
box 10.100um 2.790um 11.100um 4.750um
paint poly
box 11.390um 2.790um 12.390um 4.750um
paint poly
box 12.680um 2.790um 13.680um 4.750um
paint poly
box 13.970um 2.790um 14.970um 4.750um
paint poly
box 15.260um 2.790um 16.260um 4.750um
paint poly
box 16.550um 2.790um 17.550um 4.750um
paint poly
box 17.840um 2.790um 18.840um 4.750um
paint poly
box 19.130um 2.790um 20.130um 4.750um
paint poly
box 20.420um 2.790um 21.420um 4.750um
paint poly
box 21.710um 2.790um 22.710um 4.750um
paint poly
box 10.100um 2.440um 11.100um 2.790um
paint poly
box 10.180um 2.530um 11.020um 2.700um
paint pc
box 10.100um 2.530um 11.100um 2.700um
paint locali
box 10.180um 2.530um 11.020um 2.700um
paint mcon
box 10.120um 2.500um 11.080um 2.730um
paint metal1
box 10.120um 2.500um 11.080um 3.370um
paint metal1
box 11.390um 2.440um 21.420um 2.790um
paint poly
box 11.470um 2.530um 21.340um 2.700um
paint pc
box 11.390um 2.530um 21.420um 2.700um
paint locali
box 11.470um 2.530um 21.340um 2.700um
paint mcon
box 11.410um 2.500um 21.400um 2.730um
paint metal1
box 16.275um 2.025um 16.535um 2.730um
paint metal1
box 16.275um 1.895um 16.535um 2.155um
paint via1
box 16.275um 1.865um 16.535um 2.185um
paint metal1
box 21.710um 2.440um 22.710um 2.790um
paint poly
box 21.790um 2.530um 22.630um 2.700um
paint pc
box 21.710um 2.530um 22.710um 2.700um
paint locali
box 21.790um 2.530um 22.630um 2.700um
paint mcon
box 21.730um 2.500um 22.690um 2.730um
paint metal1
box 21.730um 2.500um 22.690um 3.370um
paint metal1
box 17.530um 1.860um 17.860um 5.200um
paint metal2
box 8.970um 1.020um 23.840um 1.360um
paint nsubdiff
box 8.970um 6.280um 23.840um 6.620um
paint nsubdiff
box 8.970um 1.360um 9.310um 6.280um
paint nsubdiff
box 23.500um 1.360um 23.840um 6.280um
paint nsubdiff
box 9.100um 1.105um 23.710um 1.275um
paint nsc
box 9.100um 1.105um 23.710um 1.275um
paint mcon
box 9.100um 6.365um 23.710um 6.535um
paint nsc
box 9.100um 6.365um 23.710um 6.535um
paint mcon
box 9.055um 1.560um 9.225um 6.080um
paint nsc
box 9.055um 1.560um 9.225um 6.080um
paint mcon
box 23.585um 1.560um 23.755um 6.080um
paint nsc
box 23.585um 1.560um 23.755um 6.080um
paint mcon
box 9.010um 1.060um 23.800um 1.320um
paint locali
box 9.010um 6.320um 23.800um 6.580um
paint locali
box 9.010um 1.320um 9.270um 6.320um
paint locali
box 23.540um 1.320um 23.800um 6.320um
paint locali
box 8.995um 1.045um 23.815um 1.335um
paint metal1
box 8.995um 6.305um 23.815um 6.595um
paint metal1
box 8.995um 1.335um 9.285um 6.305um
paint metal1
box 23.525um 1.335um 23.815um 6.305um
paint metal1
box 8.790um 0.840um 24.020um 6.800um
paint nwell
box 7.950um 0.000um 24.860um 0.340um
paint psubdiff
box 7.950um 7.300um 24.860um 7.640um
paint psubdiff
box 7.950um 0.340um 8.290um 7.300um
paint psubdiff
box 24.520um 0.340um 24.860um 7.300um
paint psubdiff
box 8.490um 0.085um 24.730um 0.255um
paint psc
box 8.490um 0.085um 24.730um 0.255um
paint mcon
box 8.490um 7.385um 24.730um 7.555um
paint psc
box 8.490um 7.385um 24.730um 7.555um
paint mcon
box 24.605um 0.540um 24.775um 7.100um
paint psc
box 24.605um 0.540um 24.775um 7.100um
paint mcon
box 7.990um 0.040um 24.820um 0.300um
paint locali
box 7.990um 7.340um 24.820um 7.600um
paint locali
box 7.990um 0.300um 8.250um 7.340um
paint locali
box 24.560um 0.300um 24.820um 7.340um
paint locali
box 7.975um 0.025um 24.835um 0.315um
paint metal1
box 7.975um 7.325um 24.835um 7.615um
paint metal1
box 7.975um 0.315um 8.265um 7.325um
paint metal1
box 24.545um 0.315um 24.835um 7.325um
paint metal1
box 9.235um 3.040um 9.860um 3.370um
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
box 9.810um 4.870um 23.000um 5.200um
label R_IN c metal2
port make 4
port R_IN class input
port R_IN use signal
box 9.810um 5.450um 23.000um 5.780um
label R_OUT c metal2
port make 5
port R_OUT class output
port R_OUT use signal
box 8.995um 1.045um 23.815um 1.335um
label R_VDD c metal1
port make 6
port R_VDD class inout
port R_VDD use power
