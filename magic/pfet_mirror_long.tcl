# pfet_mirror_long
box 1.860um 3.620um 34.210um 5.620um
paint pdiff
box 1.860um 5.870um 34.210um 6.200um
paint metal2
box 1.860um 6.450um 34.210um 6.780um
paint metal2
box 1.860um 1.860um 34.210um 2.190um
paint metal2
box 1.860um 3.040um 34.210um 3.370um
paint metal1
box 1.920um 3.680um 2.090um 5.560um
paint pdc
box 1.920um 3.600um 2.090um 5.640um
paint locali
box 1.920um 3.680um 2.090um 5.560um
paint mcon
box 1.890um 3.040um 2.120um 5.620um
paint metal1
box 4.210um 3.680um 4.380um 5.560um
paint pdc
box 4.210um 3.600um 4.380um 5.640um
paint locali
box 4.210um 3.680um 4.380um 5.560um
paint mcon
box 4.180um 3.040um 4.410um 5.620um
paint metal1
box 6.500um 3.680um 6.670um 5.560um
paint pdc
box 6.500um 3.600um 6.670um 5.640um
paint locali
box 6.500um 3.680um 6.670um 5.560um
paint mcon
box 6.470um 3.040um 6.700um 5.620um
paint metal1
box 8.790um 3.680um 8.960um 5.560um
paint pdc
box 8.790um 3.600um 8.960um 5.640um
paint locali
box 8.790um 3.680um 8.960um 5.560um
paint mcon
box 8.760um 3.620um 8.990um 6.615um
paint metal1
box 8.745um 6.485um 9.005um 6.745um
paint via1
box 8.745um 6.455um 9.005um 6.775um
paint metal1
box 11.080um 3.680um 11.250um 5.560um
paint pdc
box 11.080um 3.600um 11.250um 5.640um
paint locali
box 11.080um 3.680um 11.250um 5.560um
paint mcon
box 11.050um 3.040um 11.280um 5.620um
paint metal1
box 13.370um 3.680um 13.540um 5.560um
paint pdc
box 13.370um 3.600um 13.540um 5.640um
paint locali
box 13.370um 3.680um 13.540um 5.560um
paint mcon
box 13.340um 3.620um 13.570um 6.615um
paint metal1
box 13.325um 6.485um 13.585um 6.745um
paint via1
box 13.325um 6.455um 13.585um 6.775um
paint metal1
box 15.660um 3.680um 15.830um 5.560um
paint pdc
box 15.660um 3.600um 15.830um 5.640um
paint locali
box 15.660um 3.680um 15.830um 5.560um
paint mcon
box 15.630um 3.040um 15.860um 5.620um
paint metal1
box 17.950um 3.680um 18.120um 5.560um
paint pdc
box 17.950um 3.600um 18.120um 5.640um
paint locali
box 17.950um 3.680um 18.120um 5.560um
paint mcon
box 17.920um 3.620um 18.150um 6.035um
paint metal1
box 17.905um 5.905um 18.165um 6.165um
paint via1
box 17.905um 5.875um 18.165um 6.195um
paint metal1
box 20.240um 3.680um 20.410um 5.560um
paint pdc
box 20.240um 3.600um 20.410um 5.640um
paint locali
box 20.240um 3.680um 20.410um 5.560um
paint mcon
box 20.210um 3.040um 20.440um 5.620um
paint metal1
box 22.530um 3.680um 22.700um 5.560um
paint pdc
box 22.530um 3.600um 22.700um 5.640um
paint locali
box 22.530um 3.680um 22.700um 5.560um
paint mcon
box 22.500um 3.620um 22.730um 6.615um
paint metal1
box 22.485um 6.485um 22.745um 6.745um
paint via1
box 22.485um 6.455um 22.745um 6.775um
paint metal1
box 24.820um 3.680um 24.990um 5.560um
paint pdc
box 24.820um 3.600um 24.990um 5.640um
paint locali
box 24.820um 3.680um 24.990um 5.560um
paint mcon
box 24.790um 3.040um 25.020um 5.620um
paint metal1
box 27.110um 3.680um 27.280um 5.560um
paint pdc
box 27.110um 3.600um 27.280um 5.640um
paint locali
box 27.110um 3.680um 27.280um 5.560um
paint mcon
box 27.080um 3.620um 27.310um 6.615um
paint metal1
box 27.065um 6.485um 27.325um 6.745um
paint via1
box 27.065um 6.455um 27.325um 6.775um
paint metal1
box 29.400um 3.680um 29.570um 5.560um
paint pdc
box 29.400um 3.600um 29.570um 5.640um
paint locali
box 29.400um 3.680um 29.570um 5.560um
paint mcon
box 29.370um 3.040um 29.600um 5.620um
paint metal1
box 31.690um 3.680um 31.860um 5.560um
paint pdc
box 31.690um 3.600um 31.860um 5.640um
paint locali
box 31.690um 3.680um 31.860um 5.560um
paint mcon
box 31.660um 3.040um 31.890um 5.620um
paint metal1
box 33.980um 3.680um 34.150um 5.560um
paint pdc
box 33.980um 3.600um 34.150um 5.640um
paint locali
box 33.980um 3.680um 34.150um 5.560um
paint mcon
box 33.950um 3.040um 34.180um 5.620um
paint metal1
box 2.150um 2.790um 4.150um 5.750um
paint poly
box 4.440um 2.790um 6.440um 5.750um
paint poly
box 6.730um 2.790um 8.730um 5.750um
paint poly
box 9.020um 2.790um 11.020um 5.750um
paint poly
box 11.310um 2.790um 13.310um 5.750um
paint poly
box 13.600um 2.790um 15.600um 5.750um
paint poly
box 15.890um 2.790um 17.890um 5.750um
paint poly
box 18.180um 2.790um 20.180um 5.750um
paint poly
box 20.470um 2.790um 22.470um 5.750um
paint poly
box 22.760um 2.790um 24.760um 5.750um
paint poly
box 25.050um 2.790um 27.050um 5.750um
paint poly
box 27.340um 2.790um 29.340um 5.750um
paint poly
box 29.630um 2.790um 31.630um 5.750um
paint poly
box 31.920um 2.790um 33.920um 5.750um
paint poly
box 2.150um 2.440um 6.440um 2.790um
paint poly
box 2.230um 2.530um 6.360um 2.700um
paint pc
box 2.150um 2.530um 6.440um 2.700um
paint locali
box 2.230um 2.530um 6.360um 2.700um
paint mcon
box 2.170um 2.500um 6.420um 2.730um
paint metal1
box 2.170um 2.500um 6.420um 3.370um
paint metal1
box 6.730um 2.440um 29.340um 2.790um
paint poly
box 6.810um 2.530um 29.260um 2.700um
paint pc
box 6.730um 2.530um 29.340um 2.700um
paint locali
box 6.810um 2.530um 29.260um 2.700um
paint mcon
box 6.750um 2.500um 29.320um 2.730um
paint metal1
box 17.905um 2.025um 18.165um 2.730um
paint metal1
box 17.905um 1.895um 18.165um 2.155um
paint via1
box 17.905um 1.865um 18.165um 2.185um
paint metal1
box 29.630um 2.440um 33.920um 2.790um
paint poly
box 29.710um 2.530um 33.840um 2.700um
paint pc
box 29.630um 2.530um 33.920um 2.700um
paint locali
box 29.710um 2.530um 33.840um 2.700um
paint mcon
box 29.650um 2.500um 33.900um 2.730um
paint metal1
box 29.650um 2.500um 33.900um 3.370um
paint metal1
box 17.870um 1.860um 18.200um 6.200um
paint metal2
box 1.020um 1.020um 35.050um 1.360um
paint nsubdiff
box 1.020um 7.280um 35.050um 7.620um
paint nsubdiff
box 1.020um 1.360um 1.360um 7.280um
paint nsubdiff
box 34.710um 1.360um 35.050um 7.280um
paint nsubdiff
box 1.150um 1.105um 34.920um 1.275um
paint nsc
box 1.150um 1.105um 34.920um 1.275um
paint mcon
box 1.150um 7.365um 34.920um 7.535um
paint nsc
box 1.150um 7.365um 34.920um 7.535um
paint mcon
box 1.105um 1.560um 1.275um 7.080um
paint nsc
box 1.105um 1.560um 1.275um 7.080um
paint mcon
box 34.795um 1.560um 34.965um 7.080um
paint nsc
box 34.795um 1.560um 34.965um 7.080um
paint mcon
box 1.060um 1.060um 35.010um 1.320um
paint locali
box 1.060um 7.320um 35.010um 7.580um
paint locali
box 1.060um 1.320um 1.320um 7.320um
paint locali
box 34.750um 1.320um 35.010um 7.320um
paint locali
box 1.045um 1.045um 35.025um 1.335um
paint metal1
box 1.045um 7.305um 35.025um 7.595um
paint metal1
box 1.045um 1.335um 1.335um 7.305um
paint metal1
box 34.735um 1.335um 35.025um 7.305um
paint metal1
box 0.840um 0.840um 35.230um 7.800um
paint nwell
box 0.000um 0.000um 36.070um 0.340um
paint psubdiff
box 0.000um 8.300um 36.070um 8.640um
paint psubdiff
box 0.000um 0.340um 0.340um 8.300um
paint psubdiff
box 35.730um 0.340um 36.070um 8.300um
paint psubdiff
box 0.130um 0.085um 35.940um 0.255um
paint psc
box 0.130um 0.085um 35.940um 0.255um
paint mcon
box 0.130um 8.385um 35.940um 8.555um
paint psc
box 0.130um 8.385um 35.940um 8.555um
paint mcon
box 0.085um 0.540um 0.255um 8.100um
paint psc
box 0.085um 0.540um 0.255um 8.100um
paint mcon
box 35.815um 0.540um 35.985um 8.100um
paint psc
box 35.815um 0.540um 35.985um 8.100um
paint mcon
box 0.040um 0.040um 36.030um 0.300um
paint locali
box 0.040um 8.340um 36.030um 8.600um
paint locali
box 0.040um 0.300um 0.300um 8.340um
paint locali
box 35.770um 0.300um 36.030um 8.340um
paint locali
box 0.025um 0.025um 36.045um 0.315um
paint metal1
box 0.025um 8.325um 36.045um 8.615um
paint metal1
box 0.025um 0.315um 0.315um 8.325um
paint metal1
box 35.755um 0.315um 36.045um 8.325um
paint metal1
box 1.285um 3.040um 1.910um 3.370um
paint metal1
box 1.860um 5.870um 34.210um 6.200um
label IN c metal2
port make 1
port IN class input
port IN use signal
box 1.860um 6.450um 34.210um 6.780um
label OUT c metal2
port make 2
port OUT class output
port OUT use signal
box 1.045um 1.045um 35.025um 1.335um
label VDD c metal1
port make 3
port VDD class inout
port VDD use power
box 0.025um 0.025um 36.045um 0.315um
label VSS c metal1
port make 4
port VSS class inout
port VSS use ground
