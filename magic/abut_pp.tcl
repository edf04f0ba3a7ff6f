# abut_pp
box 1.860um 3.620um 15.050um 4.620um
paint pdiff
box 1.860um 4.870um 15.050um 5.200um
paint metal2
box 1.860um 5.450um 15.050um 5.780um
paint metal2
box 1.860um 1.860um 15.050um 2.190um
paint metal2
box 1.860um 3.040um 15.050um 3.370um
paint metal1
box 1.920um 3.680um 2.090um 4.560um
paint pdc
box 1.920um 3.600um 2.090um 4.640um
paint locali
box 1.920um 3.680um 2.090um 4.560um
paint mcon
box 1.890um 3.040um 2.120um 4.620um
paint metal1
box 3.210um 3.680um 3.380um 4.560um
paint pdc
box 3.210um 3.600um 3.380um 4.640um
paint locali
box 3.210um 3.680um 3.380um 4.560um
paint mcon
box 3.180um 3.040um 3.410um 4.620um
paint metal1
box 4.500um 3.680um 4.670um 4.560um
paint pdc
box 4.500um 3.600um 4.670um 4.640um
paint locali
box 4.500um 3.680um 4.670um 4.560um
paint mcon
box 4.470um 3.620um 4.700um 5.035um
paint metal1
box 4.455um 4.905um 4.715um 5.165um
paint via1
box 4.455um 4.875um 4.715um 5.195um
paint metal1
box 5.790um 3.680um 5.960um 4.560um
paint pdc
box 5.790um 3.600um 5.960um 4.640um
paint locali
box 5.790um 3.680um 5.960um 4.560um
paint mcon
box 5.760um 3.040um 5.990um 4.620um
paint metal1
box 7.080um 3.680um 7.250um 4.560um
paint pdc
box 7.080um 3.600um 7.250um 4.640um
paint locali
box 7.080um 3.680um 7.250um 4.560um
paint mcon
box 7.050um 3.620um 7.280um 5.615um
paint metal1
box 7.035um 5.485um 7.295um 5.745um
paint via1
box 7.035um 5.455um 7.295um 5.775um
paint metal1
box 8.370um 3.680um 8.540um 4.560um
paint pdc
box 8.370um 3.600um 8.540um 4.640um
paint locali
box 8.370um 3.680um 8.540um 4.560um
paint mcon
box 8.340um 3.040um 8.570um 4.620um
paint metal1
box 9.660um 3.680um 9.830um 4.560um
paint pdc
box 9.660um 3.600um 9.830um 4.640um
paint locali
box 9.660um 3.680um 9.830um 4.560um
paint mcon
box 9.630um 3.620um 9.860um 5.035um
paint metal1
box 9.615um 4.905um 9.875um 5.165um
paint via1
box 9.615um 4.875um 9.875um 5.195um
paint metal1
box 10.950um 3.680um 11.120um 4.560um
paint pdc
box 10.950um 3.600um 11.120um 4.640um
paint locali
box 10.950um 3.680um 11.120um 4.560um
paint mcon
box 10.920um 3.040um 11.150um 4.620um
paint metal1
box 12.240um 3.680um 12.410um 4.560um
paint pdc
box 12.240um 3.600um 12.410um 4.640um
paint locali
box 12.240um 3.680um 12.410um 4.560um
paint mcon
box 12.210um 3.620um 12.440um 5.615um
paint metal1
box 12.195um 5.485um 12.455um 5.745um
paint via1
box 12.195um 5.455um 12.455um 5.775um
paint metal1
box 13.530um 3.680um 13.700um 4.560um
paint pdc
box 13.530um 3.600um 13.700um 4.640um
paint locali
box 13.530um 3.680um 13.700um 4.560um
paint mcon
box 13.500um 3.040um 13.730um 4.620um
paint metal1
box 14.820um 3.680um 14.990um 4.560um
paint pdc
box 14.820um 3.600um 14.990um 4.640um
paint locali
box 14.820um 3.680um 14.990um 4.560um
paint mcon
box 14.790um 3.040um 15.020um 4.620um
paint metal1
box 2.150um 2.790um 3.150um 4.750um
paint poly
box 3.440um 2.790um 4.440um 4.750um
paint poly
box 4.730um 2.790um 5.730um 4.750um
paint poly
box 6.020um 2.790um 7.020um 4.750um
paint poly
box 7.310um 2.790um 8.310um 4.750um
paint poly
box 8.600um 2.790um 9.600um 4.750um
paint poly
box 9.890um 2.790um 10.890um 4.750um
paint poly
box 11.180um 2.790um 12.180um 4.750um
paint poly
box 12.470um 2.790um 13.470um 4.750um
paint poly
box 13.760um 2.790um 14.760um 4.750um
paint poly
box 2.150um 2.440um 3.150um 2.790um
paint poly
box 2.230um 2.530um 3.070um 2.700um
paint pc
box 2.150um 2.530um 3.150um 2.700um
paint locali
box 2.230um 2.530um 3.070um 2.700um
paint mcon
box 2.170um 2.500um 3.130um 2.730um
paint metal1
box 2.170um 2.500um 3.130um 3.370um
paint metal1
box 3.440um 2.440um 13.470um 2.790um
paint poly
box 3.520um 2.530um 13.390um 2.700um
paint pc
box 3.440um 2.530um 13.470um 2.700um
paint locali
box 3.520um 2.530um 13.390um 2.700um
paint mcon
box 3.460um 2.500um 13.450um 2.730um
paint metal1
box 8.325um 2.025um 8.585um 2.730um
paint metal1
box 8.325um 1.895um 8.585um 2.155um
paint via1
box 8.325um 1.865um 8.585um 2.185um
paint metal1
box 13.760um 2.440um 14.760um 2.790um
paint poly
box 13.840um 2.530um 14.680um 2.700um
paint pc
box 13.760um 2.530um 14.760um 2.700um
paint locali
box 13.840um 2.530um 14.680um 2.700um
paint mcon
box 13.780um 2.500um 14.740um 2.730um
paint metal1
box 13.780um 2.500um 14.740um 3.370um
paint metal1
box 9.580um 1.860um 9.910um 5.200um
paint metal2
box 1.020um 1.020um 15.890um 1.360um
paint nsubdiff
box 1.020um 6.280um 15.890um 6.620um
paint nsubdiff
box 1.020um 1.360um 1.360um 6.280um
paint nsubdiff
box 15.550um 1.360um 15.890um 6.280um
paint nsubdiff
box 1.150um 1.105um 15.760um 1.275um
paint nsc
box 1.150um 1.105um 15.760um 1.275um
paint mcon
box 1.150um 6.365um 15.760um 6.535um
paint nsc
box 1.150um 6.365um 15.760um 6.535um
paint mcon
box 1.105um 1.560um 1.275um 6.080um
paint nsc
box 1.105um 1.560um 1.275um 6.080um
paint mcon
box 15.635um 1.560um 15.805um 6.080um
paint nsc
box 15.635um 1.560um 15.805um 6.080um
paint mcon
box 1.060um 1.060um 15.850um 1.320um
paint locali
box 1.060um 6.320um 15.850um 6.580um
paint locali
box 1.060um 1.320um 1.320um 6.320um
paint locali
box 15.590um 1.320um 15.850um 6.320um
paint locali
box 1.045um 1.045um 15.865um 1.335um
paint metal1
box 1.045um 6.305um 15.865um 6.595um
paint metal1
box 1.045um 1.335um 1.335um 6.305um
paint metal1
box 15.575um 1.335um 15.865um 6.305um
paint metal1
box 0.840um 0.840um 16.070um 6.800um
paint nwell
box 0.000um 0.000um 16.910um 0.340um
paint psubdiff
box 0.000um 7.300um 16.910um 7.640um
paint psubdiff
box 0.000um 0.340um 0.340um 7.300um
paint psubdiff
box 16.570um 0.340um 16.910um 7.300um
paint psubdiff
box 0.130um 0.085um 16.780um 0.255um
paint psc
box 0.130um 0.085um 16.780um 0.255um
paint mcon
box 0.130um 7.385um 16.780um 7.555um
paint psc
box 0.130um 7.385um 16.780um 7.555um
paint mcon
box 0.085um 0.540um 0.255um 7.100um
paint psc
box 0.085um 0.540um 0.255um 7.100um
paint mcon
box 16.655um 0.540um 16.825um 7.100um
paint psc
box 16.655um 0.540um 16.825um 7.100um
paint mcon
box 0.040um 0.040um 16.870um 0.300um
paint locali
box 0.040um 7.340um 16.870um 7.600um
paint locali
box 0.040um 0.300um 0.300um 7.340um
paint locali
box 16.610um 0.300um 16.870um 7.340um
paint locali
box 0.025um 0.025um 16.885um 0.315um
paint metal1
box 0.025um 7.325um 16.885um 7.615um
paint metal1
box 0.025um 0.315um 0.315um 7.325um
paint metal1
box 16.595um 0.315um 16.885um 7.325um
paint metal1
box 1.285um 3.040um 1.910um 3.370um
paint metal1
box 18.430um 3.620um 31.620um 4.620um
paint pdiff
box 18.430um 4.870um 31.620um 5.200um
paint metal2
box 18.430um 5.450um 31.620um 5.780um
paint metal2
box 18.430um 1.860um 31.620um 2.190um
paint metal2
box 18.430um 3.040um 31.620um 3.370um
paint metal1
box 18.490um 3.680um 18.660um 4.560um
paint pdc
box 18.490um 3.600um 18.660um 4.640um
paint locali
box 18.490um 3.680um 18.660um 4.560um
paint mcon
box 18.460um 3.040um 18.690um 4.620um
paint metal1
box 19.780um 3.680um 19.950um 4.560um
paint pdc
box 19.780um 3.600um 19.950um 4.640um
paint locali
box 19.780um 3.680um 19.950um 4.560um
paint mcon
box 19.750um 3.040um 19.980um 4.620um
paint metal1
box 21.070um 3.680um 21.240um 4.560um
paint pdc
box 21.070um 3.600um 21.240um 4.640um
paint locali
box 21.070um 3.680um 21.240um 4.560um
paint mcon
box 21.040um 3.620um 21.270um 5.035um
paint metal1
box 21.025um 4.905um 21.285um 5.165um
paint via1
box 21.025um 4.875um 21.285um 5.195um
paint metal1
box 22.360um 3.680um 22.530um 4.560um
paint pdc
box 22.360um 3.600um 22.530um 4.640um
paint locali
box 22.360um 3.680um 22.530um 4.560um
paint mcon
box 22.330um 3.040um 22.560um 4.620um
paint metal1
box 23.650um 3.680um 23.820um 4.560um
paint pdc
box 23.650um 3.600um 23.820um 4.640um
paint locali
box 23.650um 3.680um 23.820um 4.560um
paint mcon
box 23.620um 3.620um 23.850um 5.615um
paint metal1
box 23.605um 5.485um 23.865um 5.745um
paint via1
box 23.605um 5.455um 23.865um 5.775um
paint metal1
box 24.940um 3.680um 25.110um 4.560um
paint pdc
box 24.940um 3.600um 25.110um 4.640um
paint locali
box 24.940um 3.680um 25.110um 4.560um
paint mcon
box 24.910um 3.040um 25.140um 4.620um
paint metal1
box 26.230um 3.680um 26.400um 4.560um
paint pdc
box 26.230um 3.600um 26.400um 4.640um
paint locali
box 26.230um 3.680um 26.400um 4.560um
paint mcon
box 26.200um 3.620um 26.430um 5.035um
paint metal1
box 26.185um 4.905um 26.445um 5.165um
paint via1
box 26.185um 4.875um 26.445um 5.195um
paint metal1
box 27.520um 3.680um 27.690um 4.560um
paint pdc
box 27.520um 3.600um 27.690um 4.640um
paint locali
box 27.520um 3.680um 27.690um 4.560um
paint mcon
box 27.490um 3.040um 27.720um 4.620um
paint metal1
box 28.810um 3.680um 28.980um 4.560um
paint pdc
box 28.810um 3.600um 28.980um 4.640um
paint locali
box 28.810um 3.680um 28.980um 4.560um
paint mcon
box 28.780um 3.620um 29.010um 5.615um
paint metal1
box 28.765um 5.485um 29.025um 5.745um
paint via1
box 28.765um 5.455um 29.025um 5.775um
paint metal1
box 30.100um 3.680um 30.270um 4.560um
paint pdc
box 30.100um 3.600um 30.270um 4.640um
paint locali
box 30.100um 3.680um 30.270um 4.560um
paint mcon
box 30.070um 3.040um 30.300um 4.620um
paint metal1
box 31.390um 3.680um 31.560um 4.560um
paint pdc
box 31.390um 3.600um 31.560um 4.640um
paint locali
box 31.390um 3.680um 31.560um 4.560um
paint mcon
box 31.360um 3.040um 31.590um 4.620um
paint metal1
box 18.720um 2.790um 19.720um 4.750um
paint poly
box 20.010um 2.790um 21.010um 4.750um
paint poly
box 21.300um 2.790um 22.300um 4.750um
paint poly
box 22.590um 2.790um 23.590um 4.750um
paint poly
box 23.880um 2.790um 24.880um 4.750um
paint poly
box 25.170um 2.790um 26.170um 4.750um
paint poly
box 26.460um 2.790um 27.460um 4.750um
paint poly
box 27.750um 2.790um 28.750um 4.750um
paint poly
box 29.040um 2.790um 30.040um 4.750um
paint poly
box 30.330um 2.790um 31.330um 4.750um
paint poly
box 18.720um 2.440um 19.720um 2.790um
paint poly
box 18.800um 2.530um 19.640um 2.700um
paint pc
box 18.720um 2.530um 19.720um 2.700um
paint locali
box 18.800um 2.530um 19.640um 2.700um
paint mcon
box 18.740um 2.500um 19.700um 2.730um
paint metal1
box 18.740um 2.500um 19.700um 3.370um
paint metal1
box 20.010um 2.440um 30.040um 2.790um
paint poly
box 20.090um 2.530um 29.960um 2.700um
paint pc
box 20.010um 2.530um 30.040um 2.700um
paint locali
box 20.090um 2.530um 29.960um 2.700um
paint mcon
box 20.030um 2.500um 30.020um 2.730um
paint metal1
box 24.895um 2.025um 25.155um 2.730um
paint metal1
box 24.895um 1.895um 25.155um 2.155um
paint via1
box 24.895um 1.865um 25.155um 2.185um
paint metal1
box 30.330um 2.440um 31.330um 2.790um
paint poly
box 30.410um 2.530um 31.250um 2.700um
paint pc
box 30.330um 2.530um 31.330um 2.700um
paint locali
box 30.410um 2.530um 31.250um 2.700um
paint mcon
box 30.350um 2.500um 31.310um 2.730um
paint metal1
box 30.350um 2.500um 31.310um 3.370um
paint metal1
box 26.150um 1.860um 26.480um 5.200um
paint metal2
box 17.590um 1.020um 32.460um 1.360um
paint nsubdiff
box 17.590um 6.280um 32.460um 6.620um
paint nsubdiff
box 17.590um 1.360um 17.930um 6.280um
paint nsubdiff
box 32.120um 1.360um 32.460um 6.280um
paint nsubdiff
box 17.720um 1.105um 32.330um 1.275um
paint nsc
box 17.720um 1.105um 32.330um 1.275um
paint mcon
box 17.720um 6.365um 32.330um 6.535um
paint nsc
box 17.720um 6.365um 32.330um 6.535um
paint mcon
box 17.675um 1.560um 17.845um 6.080um
paint nsc
box 17.675um 1.560um 17.845um 6.080um
paint mcon
box 32.205um 1.560um 32.375um 6.080um
paint nsc
box 32.205um 1.560um 32.375um 6.080um
paint mcon
box 17.630um 1.060um 32.420um 1.320um
paint locali
box 17.630um 6.320um 32.420um 6.580um
paint locali
box 17.630um 1.320um 17.890um 6.320um
paint locali
box 32.160um 1.320um 32.420um 6.320um
paint locali
box 17.615um 1.045um 32.435um 1.335um
paint metal1
box 17.615um 6.305um 32.435um 6.595um
paint metal1
box 17.615um 1.335um 17.905um 6.305um
paint metal1
box 32.145um 1.335um 32.435um 6.305um
paint metal1
box 17.410um 0.840um 32.640um 6.800um
paint nwell
box 16.570um 0.000um 33.480um 0.340um
paint psubdiff
box 16.570um 7.300um 33.480um 7.640um
paint psubdiff
box 16.570um 0.340um 16.910um 7.300um
paint psubdiff
box 33.140um 0.340um 33.480um 7.300um
paint psubdiff
box 17.110um 0.085um 33.350um 0.255um
paint psc
box 17.110um 0.085um 33.350um 0.255um
paint mcon
box 17.110um 7.385um 33.350um 7.555um
paint psc
box 17.110um 7.385um 33.350um 7.555um
paint mcon
box 33.225um 0.540um 33.395um 7.100um
paint psc
box 33.225um 0.540um 33.395um 7.100um
paint mcon
box 16.610um 0.040um 33.440um 0.300um
paint locali
box 16.610um 7.340um 33.440um 7.600um
paint locali
box 16.610um 0.300um 16.870um 7.340um
paint locali
box 33.180um 0.300um 33.440um 7.340um
paint locali
box 16.595um 0.025um 33.455um 0.315um
paint metal1
box 16.595um 7.325um 33.455um 7.615um
paint metal1
box 16.595um 0.315um 16.885um 7.325um
paint metal1
box 33.165um 0.315um 33.455um 7.325um
paint metal1
box 17.855um 3.040um 18.480um 3.370um
paint metal1
box 1.860um 4.870um 15.050um 5.200um
label L_IN c metal2
port make 1
port L_IN class input
port L_IN use signal
box 1.860um 5.450um 15.050um 5.780um
label L_OUT c metal2
port make 2
port L_OUT class output
port L_OUT use signal
box 1.045um 1.045um 15.865um 1.335um
label L_VDD c metal1
port make 3
port L_VDD class inout
port L_VDD use power
box 0.025um 0.025um 16.885um 0.315um
label VSS c metal1
port make 4
port VSS class inout
port VSS use ground
box 18.430um 4.870um 31.620um 5.200um
label R_IN c metal2
port make 5
port R_IN class input
port R_IN use signal
box 18.430um 5.450um 31.620um 5.780um
label R_OUT c metal2
port make 6
port R_OUT class output
port R_OUT use signal
box 17.615um 1.045um 32.435um 1.335um
label R_VDD c metal1
port make 7
port R_VDD class inout
port R_VDD use power
