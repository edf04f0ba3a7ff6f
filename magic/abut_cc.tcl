# abut_cc
box 1.145um 2.020um 1.875um 2.860um
paint ndiff
box 1.205um 2.080um 1.375um 2.800um
paint ndc
box 1.205um 2.000um 1.375um 2.880um
paint locali
box 1.205um 2.080um 1.375um 2.800um
paint mcon
box 1.645um 2.080um 1.815um 2.800um
paint ndc
box 1.645um 2.000um 1.815um 2.880um
paint locali
box 1.645um 2.080um 1.815um 2.800um
paint mcon
box 1.615um 2.020um 1.845um 3.440um
paint metal1
box 1.565um 3.110um 1.895um 3.440um
paint metal1
box 1.175um 1.440um 1.405um 2.860um
paint metal1
box 1.125um 1.440um 1.455um 1.770um
paint metal1
box 1.435um 1.190um 1.585um 2.990um
paint poly
box 1.345um 0.840um 1.675um 1.190um
paint poly
box 1.425um 0.930um 1.595um 1.100um
paint pc
box 1.345um 0.930um 1.675um 1.100um
paint locali
box 1.425um 0.930um 1.595um 1.100um
paint mcon
box 1.310um 0.900um 1.710um 1.130um
paint metal1
box 1.600um 3.145um 1.860um 3.405um
paint via1
box 1.530um 3.075um 1.930um 3.475um
paint metal2
box 1.590um 3.135um 1.870um 3.415um
paint via2
box 1.530um 3.075um 1.930um 3.475um
paint metal3
box 0.980um 4.015um 2.480um 5.515um
paint mimcap
box 0.840um 3.875um 2.620um 5.655um
paint metal3
box 1.180um 4.215um 2.280um 5.315um
paint mimcc
box 1.080um 4.115um 2.380um 5.415um
paint metal4
box 1.530um 3.075um 1.930um 3.975um
paint metal3
box 0.000um 0.000um 3.460um 0.340um
paint psubdiff
box 0.000um 6.155um 3.460um 6.495um
paint psubdiff
box 0.000um 0.340um 0.340um 6.155um
paint psubdiff
box 3.120um 0.340um 3.460um 6.155um
paint psubdiff
box 0.130um 0.085um 3.330um 0.255um
paint psc
box 0.130um 0.085um 3.330um 0.255um
paint mcon
box 0.130um 6.240um 3.330um 6.410um
paint psc
box 0.130um 6.240um 3.330um 6.410um
paint mcon
box 0.085um 0.540um 0.255um 5.955um
paint psc
box 0.085um 0.540um 0.255um 5.955um
paint mcon
box 3.205um 0.540um 3.375um 5.955um
paint psc
box 3.205um 0.540um 3.375um 5.955um
paint mcon
box 0.040um 0.040um 3.420um 0.300um
paint locali
box 0.040um 6.195um 3.420um 6.455um
paint locali
box 0.040um 0.300um 0.300um 6.195um
paint locali
box 3.160um 0.300um 3.420um 6.195um
paint locali
box 0.025um 0.025um 3.435um 0.315um
paint metal1
box 0.025um 6.180um 3.435um 6.470um
paint metal1
box 0.025um 0.315um 0.315um 6.180um
paint metal1
box 3.145um 0.315um 3.435um 6.180um
paint metal1
box 0.265um 1.440um 1.175um 1.770um
paint metal1
box 4.265um 2.020um 4.995um 2.860um
paint ndiff
box 4.325um 2.080um 4.495um 2.800um
paint ndc
box 4.325um 2.000um 4.495um 2.880um
paint locali
box 4.325um 2.080um 4.495um 2.800um
paint mcon
box 4.765um 2.080um 4.935um 2.800um
paint ndc
box 4.765um 2.000um 4.935um 2.880um
paint locali
box 4.765um 2.080um 4.935um 2.800um
paint mcon
box 4.735um 2.020um 4.965um 3.440um
paint metal1
box 4.685um 3.110um 5.015um 3.440um
paint metal1
box 4.295um 1.440um 4.525um 2.860um
paint metal1
box 4.245um 1.440um 4.575um 1.770um
paint metal1
box 4.555um 1.190um 4.705um 2.990um
paint poly
box 4.465um 0.840um 4.795um 1.190um
paint poly
box 4.545um 0.930um 4.715um 1.100um
paint pc
box 4.465um 0.930um 4.795um 1.100um
paint locali
box 4.545um 0.930um 4.715um 1.100um
paint mcon
box 4.430um 0.900um 4.830um 1.130um
paint metal1
box 4.720um 3.145um 4.980um 3.405um
paint via1
box 4.650um 3.075um 5.050um 3.475um
paint metal2
box 4.710um 3.135um 4.990um 3.415um
paint via2
box 4.650um 3.075um 5.050um 3.475um
paint metal3
box 4.100um 4.015um 5.600um 5.515um
paint mimcap
box 3.960um 3.875um 5.740um 5.655um
paint metal3
box 4.300um 4.215um 5.400um 5.315um
paint mimcc
box 4.200um 4.115um 5.500um 5.415um
paint metal4
box 4.650um 3.075um 5.050um 3.975um
paint metal3
box 3.120um 0.000um 6.580um 0.340um
paint psubdiff
box 3.120um 6.155um 6.580um 6.495um
paint psubdiff
box 3.120um 0.340um 3.460um 6.155um
paint psubdiff
box 6.240um 0.340um 6.580um 6.155um
paint psubdiff
box 3.660um 0.085um 6.450um 0.255um
paint psc
box 3.660um 0.085um 6.450um 0.255um
paint mcon
box 3.660um 6.240um 6.450um 6.410um
paint psc
box 3.660um 6.240um 6.450um 6.410um
paint mcon
box 6.325um 0.540um 6.495um 5.955um
paint psc
box 6.325um 0.540um 6.495um 5.955um
paint mcon
box 3.160um 0.040um 6.540um 0.300um
paint locali
box 3.160um 6.195um 6.540um 6.455um
paint locali
box 3.160um 0.300um 3.420um 6.195um
paint locali
box 6.280um 0.300um 6.540um 6.195um
paint locali
box 3.145um 0.025um 6.555um 0.315um
paint metal1
box 3.145um 6.180um 6.555um 6.470um
paint metal1
box 3.145um 0.315um 3.435um 6.180um
paint metal1
box 6.265um 0.315um 6.555um 6.180um
paint metal1
box 3.385um 1.440um 4.295um 1.770um
paint metal1
box 1.080um 4.115um 2.380um 5.415um
label L_TOP c metal4
port make 1
port L_TOP class inout
port L_TOP use signal
box 1.310um 0.900um 1.710um 1.130um
label L_G c metal1
port make 2
port L_G class input
port L_G use signal
box 0.025um 0.025um 3.435um 0.315um
label VSS c metal1
port make 3
port VSS class inout
port VSS use ground
box 4.200um 4.115um 5.500um 5.415um
label R_TOP c metal4
port make 4
port R_TOP class inout
port R_TOP use signal
box 4.430um 0.900um 4.830um 1.130um
label R_G c metal1
port make 5
port R_G class input
port R_G use signal
