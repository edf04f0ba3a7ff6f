# pfet_mirror_small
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
box 1.860um 4.870um 15.050um 5.200um
label IN c metal2
port make 1
port IN class input
port IN use signal
box 1.860um 5.450um 15.050um 5.780um
label OUT c metal2
port make 2
port OUT class output
port OUT use signal
box 1.045um 1.045um 15.865um 1.335um
label VDD c metal1
port make 3
port VDD class inout
port VDD use power
box 0.025um 0.025um 16.885um 0.315um
label VSS c metal1
port make 4
port VSS class inout
port VSS use ground
