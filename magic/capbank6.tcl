# capbank6
box 4.255um 15.440um 5.755um 16.940um
paint mimcap
box 4.115um 14.840um 5.895um 17.080um
paint metal3
box 4.455um 15.640um 5.555um 16.740um
paint mimcc
box 4.355um 15.540um 5.655um 16.840um
paint metal4
box 8.005um 15.440um 9.505um 16.940um
paint mimcap
box 7.865um 14.840um 9.645um 17.080um
paint metal3
box 8.205um 15.640um 9.305um 16.740um
paint mimcc
box 8.105um 15.540um 9.405um 16.840um
paint metal4
box 12.525um 15.440um 14.025um 16.940um
paint mimcap
box 12.385um 14.840um 14.165um 17.080um
paint metal3
box 12.725um 15.640um 13.825um 16.740um
paint mimcc
box 12.625um 15.540um 13.925um 16.840um
paint metal4
box 17.835um 15.440um 19.335um 16.940um
paint mimcap
box 17.695um 14.840um 19.475um 17.080um
paint metal3
box 18.035um 15.640um 19.135um 16.740um
paint mimcc
box 17.935um 15.540um 19.235um 16.840um
paint metal4
box 23.935um 15.440um 25.435um 16.940um
paint mimcap
box 23.795um 14.840um 25.575um 17.080um
paint metal3
box 24.135um 15.640um 25.235um 16.740um
paint mimcc
box 24.035um 15.540um 25.335um 16.840um
paint metal4
box 30.825um 15.440um 32.325um 16.940um
paint mimcap
box 30.685um 14.840um 32.465um 17.080um
paint metal3
box 31.025um 15.640um 32.125um 16.740um
paint mimcc
box 30.925um 15.540um 32.225um 16.840um
paint metal4
box 37.715um 15.440um 39.215um 16.940um
paint mimcap
box 37.575um 14.840um 39.355um 17.080um
paint metal3
box 37.915um 15.640um 39.015um 16.740um
paint mimcc
box 37.815um 15.540um 39.115um 16.840um
paint metal4
box 43.815um 15.440um 45.315um 16.940um
paint mimcap
box 43.675um 14.840um 45.455um 17.080um
paint metal3
box 44.015um 15.640um 45.115um 16.740um
paint mimcc
box 43.915um 15.540um 45.215um 16.840um
paint metal4
box 49.125um 15.440um 50.625um 16.940um
paint mimcap
box 48.985um 14.840um 50.765um 17.080um
paint metal3
box 49.325um 15.640um 50.425um 16.740um
paint mimcc
box 49.225um 15.540um 50.525um 16.840um
paint metal4
box 53.645um 15.440um 55.145um 16.940um
paint mimcap
box 53.505um 14.840um 55.285um 17.080um
paint metal3
box 53.845um 15.640um 54.945um 16.740um
paint mimcc
box 53.745um 15.540um 55.045um 16.840um
paint metal4
box 57.395um 15.440um 58.895um 16.940um
paint mimcap
box 57.255um 14.840um 59.035um 17.080um
paint metal3
box 57.595um 15.640um 58.695um 16.740um
paint mimcc
box 57.495um 15.540um 58.795um 16.840um
paint metal4
box 4.255um 18.880um 5.755um 20.380um
paint mimcap
box 4.115um 18.280um 5.895um 20.520um
paint metal3
box 4.455um 19.080um 5.555um 20.180um
paint mimcc
box 4.355um 18.980um 5.655um 20.280um
paint metal4
box 8.005um 18.880um 9.505um 20.380um
paint mimcap
box 7.865um 18.280um 9.645um 20.520um
paint metal3
box 8.205um 19.080um 9.305um 20.180um
paint mimcc
box 8.105um 18.980um 9.405um 20.280um
paint metal4
box 12.525um 18.880um 14.025um 20.380um
paint mimcap
box 12.385um 18.280um 14.165um 20.520um
paint metal3
box 12.725um 19.080um 13.825um 20.180um
paint mimcc
box 12.625um 18.980um 13.925um 20.280um
paint metal4
box 17.835um 18.880um 19.335um 20.380um
paint mimcap
box 17.695um 18.280um 19.475um 20.520um
paint metal3
box 18.035um 19.080um 19.135um 20.180um
paint mimcc
box 17.935um 18.980um 19.235um 20.280um
paint metal4
box 23.935um 18.880um 25.435um 20.380um
paint mimcap
box 23.795um 18.280um 25.575um 20.520um
paint metal3
box 24.135um 19.080um 25.235um 20.180um
paint mimcc
box 24.035um 18.980um 25.335um 20.280um
paint metal4
box 30.825um 18.880um 32.325um 20.380um
paint mimcap
box 30.685um 18.280um 32.465um 20.520um
paint metal3
box 31.025um 19.080um 32.125um 20.180um
paint mimcc
box 30.925um 18.980um 32.225um 20.280um
paint metal4
box 37.715um 18.880um 39.215um 20.380um
paint mimcap
box 37.575um 18.280um 39.355um 20.520um
paint metal3
box 37.915um 19.080um 39.015um 20.180um
paint mimcc
box 37.815um 18.980um 39.115um 20.280um
paint metal4
box 43.815um 18.880um 45.315um 20.380um
paint mimcap
box 43.675um 18.280um 45.455um 20.520um
paint metal3
box 44.015um 19.080um 45.115um 20.180um
paint mimcc
box 43.915um 18.980um 45.215um 20.280um
paint metal4
box 49.125um 18.880um 50.625um 20.380um
paint mimcap
box 48.985um 18.280um 50.765um 20.520um
paint metal3
box 49.325um 19.080um 50.425um 20.180um
paint mimcc
box 49.225um 18.980um 50.525um 20.280um
paint metal4
box 53.645um 18.880um 55.145um 20.380um
paint mimcap
box 53.505um 18.280um 55.285um 20.520um
paint metal3
box 53.845um 19.080um 54.945um 20.180um
paint mimcc
box 53.745um 18.980um 55.045um 20.280um
paint metal4
box 57.395um 18.880um 58.895um 20.380um
paint mimcap
box 57.255um 18.280um 59.035um 20.520um
paint metal3
box 57.595um 19.080um 58.695um 20.180um
paint mimcc
box 57.495um 18.980um 58.795um 20.280um
paint metal4
box 4.255um 22.320um 5.755um 23.820um
paint mimcap
box 4.115um 21.720um 5.895um 23.960um
paint metal3
box 4.455um 22.520um 5.555um 23.620um
paint mimcc
box 4.355um 22.420um 5.655um 23.720um
paint metal4
box 8.005um 22.320um 9.505um 23.820um
paint mimcap
box 7.865um 21.720um 9.645um 23.960um
paint metal3
box 8.205um 22.520um 9.305um 23.620um
paint mimcc
box 8.105um 22.420um 9.405um 23.720um
paint metal4
box 12.525um 22.320um 14.025um 23.820um
paint mimcap
box 12.385um 21.720um 14.165um 23.960um
paint metal3
box 12.725um 22.520um 13.825um 23.620um
paint mimcc
box 12.625um 22.420um 13.925um 23.720um
paint metal4
box 17.835um 22.320um 19.335um 23.820um
paint mimcap
box 17.695um 21.720um 19.475um 23.960um
paint metal3
box 18.035um 22.520um 19.135um 23.620um
paint mimcc
box 17.935um 22.420um 19.235um 23.720um
paint metal4
box 23.935um 22.320um 25.435um 23.820um
paint mimcap
box 23.795um 21.720um 25.575um 23.960um
paint metal3
box 24.135um 22.520um 25.235um 23.620um
paint mimcc
box 24.035um 22.420um 25.335um 23.720um
paint metal4
box 30.825um 22.320um 32.325um 23.820um
paint mimcap
box 30.685um 21.720um 32.465um 23.960um
paint metal3
box 31.025um 22.520um 32.125um 23.620um
paint mimcc
box 30.925um 22.420um 32.225um 23.720um
paint metal4
box 37.715um 22.320um 39.215um 23.820um
paint mimcap
box 37.575um 21.720um 39.355um 23.960um
paint metal3
box 37.915um 22.520um 39.015um 23.620um
paint mimcc
box 37.815um 22.420um 39.115um 23.720um
paint metal4
box 43.815um 22.320um 45.315um 23.820um
paint mimcap
box 43.675um 21.720um 45.455um 23.960um
paint metal3
box 44.015um 22.520um 45.115um 23.620um
paint mimcc
box 43.915um 22.420um 45.215um 23.720um
paint metal4
box 49.125um 22.320um 50.625um 23.820um
paint mimcap
box 48.985um 21.720um 50.765um 23.960um
paint metal3
box 49.325um 22.520um 50.425um 23.620um
paint mimcc
box 49.225um 22.420um 50.525um 23.720um
paint metal4
box 53.645um 22.320um 55.145um 23.820um
paint mimcap
box 53.505um 21.720um 55.285um 23.960um
paint metal3
box 53.845um 22.520um 54.945um 23.620um
paint mimcc
box 53.745um 22.420um 55.045um 23.720um
paint metal4
box 57.395um 22.320um 58.895um 23.820um
paint mimcap
box 57.255um 21.720um 59.035um 23.960um
paint metal3
box 57.595um 22.520um 58.695um 23.620um
paint mimcc
box 57.495um 22.420um 58.795um 23.720um
paint metal4
box 4.255um 25.760um 5.755um 27.260um
paint mimcap
box 4.115um 25.160um 5.895um 27.400um
paint metal3
box 4.455um 25.960um 5.555um 27.060um
paint mimcc
box 4.355um 25.860um 5.655um 27.160um
paint metal4
box 8.005um 25.760um 9.505um 27.260um
paint mimcap
box 7.865um 25.160um 9.645um 27.400um
paint metal3
box 8.205um 25.960um 9.305um 27.060um
paint mimcc
box 8.105um 25.860um 9.405um 27.160um
paint metal4
box 12.525um 25.760um 14.025um 27.260um
paint mimcap
box 12.385um 25.160um 14.165um 27.400um
paint metal3
box 12.725um 25.960um 13.825um 27.060um
paint mimcc
box 12.625um 25.860um 13.925um 27.160um
paint metal4
box 17.835um 25.760um 19.335um 27.260um
paint mimcap
box 17.695um 25.160um 19.475um 27.400um
paint metal3
box 18.035um 25.960um 19.135um 27.060um
paint mimcc
box 17.935um 25.860um 19.235um 27.160um
paint metal4
box 23.935um 25.760um 25.435um 27.260um
paint mimcap
box 23.795um 25.160um 25.575um 27.400um
paint metal3
box 24.135um 25.960um 25.235um 27.060um
paint mimcc
box 24.035um 25.860um 25.335um 27.160um
paint metal4
box 30.825um 25.760um 32.325um 27.260um
paint mimcap
box 30.685um 25.160um 32.465um 27.400um
paint metal3
box 31.025um 25.960um 32.125um 27.060um
paint mimcc
box 30.925um 25.860um 32.225um 27.160um
paint metal4
box 37.715um 25.760um 39.215um 27.260um
paint mimcap
box 37.575um 25.160um 39.355um 27.400um
paint metal3
box 37.915um 25.960um 39.015um 27.060um
paint mimcc
box 37.815um 25.860um 39.115um 27.160um
paint metal4
box 43.815um 25.760um 45.315um 27.260um
paint mimcap
box 43.675um 25.160um 45.455um 27.400um
paint metal3
box 44.015um 25.960um 45.115um 27.060um
paint mimcc
box 43.915um 25.860um 45.215um 27.160um
paint metal4
box 49.125um 25.760um 50.625um 27.260um
paint mimcap
box 48.985um 25.160um 50.765um 27.400um
paint metal3
box 49.325um 25.960um 50.425um 27.060um
paint mimcc
box 49.225um 25.860um 50.525um 27.160um
paint metal4
box 53.645um 25.760um 55.145um 27.260um
paint mimcap
box 53.505um 25.160um 55.285um 27.400um
paint metal3
box 53.845um 25.960um 54.945um 27.060um
paint mimcc
box 53.745um 25.860um 55.045um 27.160um
paint metal4
box 57.395um 25.760um 58.895um 27.260um
paint mimcap
box 57.255um 25.160um 59.035um 27.400um
paint metal3
box 57.595um 25.960um 58.695um 27.060um
paint mimcc
box 57.495um 25.860um 58.795um 27.160um
paint metal4
box 4.255um 29.200um 5.755um 30.700um
paint mimcap
box 4.115um 28.600um 5.895um 30.840um
paint metal3
box 4.455um 29.400um 5.555um 30.500um
paint mimcc
box 4.355um 29.300um 5.655um 30.600um
paint metal4
box 8.005um 29.200um 9.505um 30.700um
paint mimcap
box 7.865um 28.600um 9.645um 30.840um
paint metal3
box 8.205um 29.400um 9.305um 30.500um
paint mimcc
box 8.105um 29.300um 9.405um 30.600um
paint metal4
box 12.525um 29.200um 14.025um 30.700um
paint mimcap
box 12.385um 28.600um 14.165um 30.840um
paint metal3
box 12.725um 29.400um 13.825um 30.500um
paint mimcc
box 12.625um 29.300um 13.925um 30.600um
paint metal4
box 17.835um 29.200um 19.335um 30.700um
paint mimcap
box 17.695um 28.600um 19.475um 30.840um
paint metal3
box 18.035um 29.400um 19.135um 30.500um
paint mimcc
box 17.935um 29.300um 19.235um 30.600um
paint metal4
box 23.935um 29.200um 25.435um 30.700um
paint mimcap
box 23.795um 28.600um 25.575um 30.840um
paint metal3
box 24.135um 29.400um 25.235um 30.500um
paint mimcc
box 24.035um 29.300um 25.335um 30.600um
paint metal4
box 30.825um 29.200um 32.325um 30.700um
paint mimcap
box 30.685um 28.600um 32.465um 30.840um
paint metal3
box 31.025um 29.400um 32.125um 30.500um
paint mimcc
box 30.925um 29.300um 32.225um 30.600um
paint metal4
box 37.715um 29.200um 39.215um 30.700um
paint mimcap
box 37.575um 28.600um 39.355um 30.840um
paint metal3
box 37.915um 29.400um 39.015um 30.500um
paint mimcc
box 37.815um 29.300um 39.115um 30.600um
paint metal4
box 43.815um 29.200um 45.315um 30.700um
paint mimcap
box 43.675um 28.600um 45.455um 30.840um
paint metal3
box 44.015um 29.400um 45.115um 30.500um
paint mimcc
box 43.915um 29.300um 45.215um 30.600um
paint metal4
box 49.125um 29.200um 50.625um 30.700um
paint mimcap
box 48.985um 28.600um 50.765um 30.840um
paint metal3
box 49.325um 29.400um 50.425um 30.500um
paint mimcc
box 49.225um 29.300um 50.525um 30.600um
paint metal4
box 53.645um 29.200um 55.145um 30.700um
paint mimcap
box 53.505um 28.600um 55.285um 30.840um
paint metal3
box 53.845um 29.400um 54.945um 30.500um
paint mimcc
box 53.745um 29.300um 55.045um 30.600um
paint metal4
box 57.395um 29.200um 58.895um 30.700um
paint mimcap
box 57.255um 28.600um 59.035um 30.840um
paint metal3
box 57.595um 29.400um 58.695um 30.500um
paint mimcc
box 57.495um 29.300um 58.795um 30.600um
paint metal4
box 4.255um 32.640um 5.755um 34.140um
paint mimcap
box 4.115um 32.040um 5.895um 34.280um
paint metal3
box 4.455um 32.840um 5.555um 33.940um
paint mimcc
box 4.355um 32.740um 5.655um 34.040um
paint metal4
box 8.005um 32.640um 9.505um 34.140um
paint mimcap
box 7.865um 32.040um 9.645um 34.280um
paint metal3
box 8.205um 32.840um 9.305um 33.940um
paint mimcc
box 8.105um 32.740um 9.405um 34.040um
paint metal4
box 12.525um 32.640um 14.025um 34.140um
paint mimcap
box 12.385um 32.040um 14.165um 34.280um
paint metal3
box 12.725um 32.840um 13.825um 33.940um
paint mimcc
box 12.625um 32.740um 13.925um 34.040um
paint metal4
box 17.835um 32.640um 19.335um 34.140um
paint mimcap
box 17.695um 32.040um 19.475um 34.280um
paint metal3
box 18.035um 32.840um 19.135um 33.940um
paint mimcc
box 17.935um 32.740um 19.235um 34.040um
paint metal4
box 23.935um 32.640um 25.435um 34.140um
paint mimcap
box 23.795um 32.040um 25.575um 34.280um
paint metal3
box 24.135um 32.840um 25.235um 33.940um
paint mimcc
box 24.035um 32.740um 25.335um 34.040um
paint metal4
box 30.825um 32.640um 32.325um 34.140um
paint mimcap
box 30.685um 32.040um 32.465um 34.280um
paint metal3
box 31.025um 32.840um 32.125um 33.940um
paint mimcc
box 30.925um 32.740um 32.225um 34.040um
paint metal4
box 37.715um 32.640um 39.215um 34.140um
paint mimcap
box 37.575um 32.040um 39.355um 34.280um
paint metal3
box 37.915um 32.840um 39.015um 33.940um
paint mimcc
box 37.815um 32.740um 39.115um 34.040um
paint metal4
box 43.815um 32.640um 45.315um 34.140um
paint mimcap
box 43.675um 32.040um 45.455um 34.280um
paint metal3
box 44.015um 32.840um 45.115um 33.940um
paint mimcc
box 43.915um 32.740um 45.215um 34.040um
paint metal4
box 49.125um 32.640um 50.625um 34.140um
paint mimcap
box 48.985um 32.040um 50.765um 34.280um
paint metal3
box 49.325um 32.840um 50.425um 33.940um
paint mimcc
box 49.225um 32.740um 50.525um 34.040um
paint metal4
box 53.645um 32.640um 55.145um 34.140um
paint mimcap
box 53.505um 32.040um 55.285um 34.280um
paint metal3
box 53.845um 32.840um 54.945um 33.940um
paint mimcc
box 53.745um 32.740um 55.045um 34.040um
paint metal4
box 57.395um 32.640um 58.895um 34.140um
paint mimcap
box 57.255um 32.040um 59.035um 34.280um
paint metal3
box 57.595um 32.840um 58.695um 33.940um
paint mimcc
box 57.495um 32.740um 58.795um 34.040um
paint metal4
box 4.255um 36.080um 5.755um 37.580um
paint mimcap
box 4.115um 35.480um 5.895um 37.720um
paint metal3
box 4.455um 36.280um 5.555um 37.380um
paint mimcc
box 4.355um 36.180um 5.655um 37.480um
paint metal4
box 8.005um 36.080um 9.505um 37.580um
paint mimcap
box 7.865um 35.480um 9.645um 37.720um
paint metal3
box 8.205um 36.280um 9.305um 37.380um
paint mimcc
box 8.105um 36.180um 9.405um 37.480um
paint metal4
box 12.525um 36.080um 14.025um 37.580um
paint mimcap
box 12.385um 35.480um 14.165um 37.720um
paint metal3
box 12.725um 36.280um 13.825um 37.380um
paint mimcc
box 12.625um 36.180um 13.925um 37.480um
paint metal4
box 17.835um 36.080um 19.335um 37.580um
paint mimcap
box 17.695um 35.480um 19.475um 37.720um
paint metal3
box 18.035um 36.280um 19.135um 37.380um
paint mimcc
box 17.935um 36.180um 19.235um 37.480um
paint metal4
box 23.935um 36.080um 25.435um 37.580um
paint mimcap
box 23.795um 35.480um 25.575um 37.720um
paint metal3
box 24.135um 36.280um 25.235um 37.380um
paint mimcc
box 24.035um 36.180um 25.335um 37.480um
paint metal4
box 30.825um 36.080um 32.325um 37.580um
paint mimcap
box 30.685um 35.480um 32.465um 37.720um
paint metal3
box 31.025um 36.280um 32.125um 37.380um
paint mimcc
box 30.925um 36.180um 32.225um 37.480um
paint metal4
box 37.715um 36.080um 39.215um 37.580um
paint mimcap
box 37.575um 35.480um 39.355um 37.720um
paint metal3
box 37.915um 36.280um 39.015um 37.380um
paint mimcc
box 37.815um 36.180um 39.115um 37.480um
paint metal4
box 43.815um 36.080um 45.315um 37.580um
paint mimcap
box 43.675um 35.480um 45.455um 37.720um
paint metal3
box 44.015um 36.280um 45.115um 37.380um
paint mimcc
box 43.915um 36.180um 45.215um 37.480um
paint metal4
box 49.125um 36.080um 50.625um 37.580um
paint mimcap
box 48.985um 35.480um 50.765um 37.720um
paint metal3
box 49.325um 36.280um 50.425um 37.380um
paint mimcc
box 49.225um 36.180um 50.525um 37.480um
paint metal4
box 53.645um 36.080um 55.145um 37.580um
paint mimcap
box 53.505um 35.480um 55.285um 37.720um
paint metal3
box 53.845um 36.280um 54.945um 37.380um
paint mimcc
box 53.745um 36.180um 55.045um 37.480um
paint metal4
box 57.395um 36.080um 58.895um 37.580um
paint mimcap
box 57.255um 35.480um 59.035um 37.720um
paint metal3
box 57.595um 36.280um 58.695um 37.380um
paint mimcc
box 57.495um 36.180um 58.795um 37.480um
paint metal4
box 4.255um 39.520um 5.755um 41.020um
paint mimcap
box 4.115um 38.920um 5.895um 41.160um
paint metal3
box 4.455um 39.720um 5.555um 40.820um
paint mimcc
box 4.355um 39.620um 5.655um 40.920um
paint metal4
box 8.005um 39.520um 9.505um 41.020um
paint mimcap
box 7.865um 38.920um 9.645um 41.160um
paint metal3
box 8.205um 39.720um 9.305um 40.820um
paint mimcc
box 8.105um 39.620um 9.405um 40.920um
paint metal4
box 12.525um 39.520um 14.025um 41.020um
paint mimcap
box 12.385um 38.920um 14.165um 41.160um
paint metal3
box 12.725um 39.720um 13.825um 40.820um
paint mimcc
box 12.625um 39.620um 13.925um 40.920um
paint metal4
box 17.835um 39.520um 19.335um 41.020um
paint mimcap
box 17.695um 38.920um 19.475um 41.160um
paint metal3
box 18.035um 39.720um 19.135um 40.820um
paint mimcc
box 17.935um 39.620um 19.235um 40.920um
paint metal4
box 23.935um 39.520um 25.435um 41.020um
paint mimcap
box 23.795um 38.920um 25.575um 41.160um
paint metal3
box 24.135um 39.720um 25.235um 40.820um
paint mimcc
box 24.035um 39.620um 25.335um 40.920um
paint metal4
box 30.825um 39.520um 32.325um 41.020um
paint mimcap
box 30.685um 38.920um 32.465um 41.160um
paint metal3
box 31.025um 39.720um 32.125um 40.820um
paint mimcc
box 30.925um 39.620um 32.225um 40.920um
paint metal4
box 37.715um 39.520um 39.215um 41.020um
paint mimcap
box 37.575um 38.920um 39.355um 41.160um
paint metal3
box 37.915um 39.720um 39.015um 40.820um
paint mimcc
box 37.815um 39.620um 39.115um 40.920um
paint metal4
box 43.815um 39.520um 45.315um 41.020um
paint mimcap
box 43.675um 38.920um 45.455um 41.160um
paint metal3
box 44.015um 39.720um 45.115um 40.820um
paint mimcc
box 43.915um 39.620um 45.215um 40.920um
paint metal4
box 49.125um 39.520um 50.625um 41.020um
paint mimcap
box 48.985um 38.920um 50.765um 41.160um
paint metal3
box 49.325um 39.720um 50.425um 40.820um
paint mimcc
box 49.225um 39.620um 50.525um 40.920um
paint metal4
box 53.645um 39.520um 55.145um 41.020um
paint mimcap
box 53.505um 38.920um 55.285um 41.160um
paint metal3
box 53.845um 39.720um 54.945um 40.820um
paint mimcc
box 53.745um 39.620um 55.045um 40.920um
paint metal4
box 57.395um 39.520um 58.895um 41.020um
paint mimcap
box 57.255um 38.920um 59.035um 41.160um
paint metal3
box 57.595um 39.720um 58.695um 40.820um
paint mimcc
box 57.495um 39.620um 58.795um 40.920um
paint metal4
box 4.255um 42.960um 5.755um 44.460um
paint mimcap
box 4.115um 42.360um 5.895um 44.600um
paint metal3
box 4.455um 43.160um 5.555um 44.260um
paint mimcc
box 4.355um 43.060um 5.655um 44.360um
paint metal4
box 8.005um 42.960um 9.505um 44.460um
paint mimcap
box 7.865um 42.360um 9.645um 44.600um
paint metal3
box 8.205um 43.160um 9.305um 44.260um
paint mimcc
box 8.105um 43.060um 9.405um 44.360um
paint metal4
box 12.525um 42.960um 14.025um 44.460um
paint mimcap
box 12.385um 42.360um 14.165um 44.600um
paint metal3
box 12.725um 43.160um 13.825um 44.260um
paint mimcc
box 12.625um 43.060um 13.925um 44.360um
paint metal4
box 17.835um 42.960um 19.335um 44.460um
paint mimcap
box 17.695um 42.360um 19.475um 44.600um
paint metal3
box 18.035um 43.160um 19.135um 44.260um
paint mimcc
box 17.935um 43.060um 19.235um 44.360um
paint metal4
box 23.935um 42.960um 25.435um 44.460um
paint mimcap
box 23.795um 42.360um 25.575um 44.600um
paint metal3
box 24.135um 43.160um 25.235um 44.260um
paint mimcc
box 24.035um 43.060um 25.335um 44.360um
paint metal4
box 30.825um 42.960um 32.325um 44.460um
paint mimcap
box 30.685um 42.360um 32.465um 44.600um
paint metal3
box 31.025um 43.160um 32.125um 44.260um
paint mimcc
box 30.925um 43.060um 32.225um 44.360um
paint metal4
box 37.715um 42.960um 39.215um 44.460um
paint mimcap
box 37.575um 42.360um 39.355um 44.600um
paint metal3
box 37.915um 43.160um 39.015um 44.260um
paint mimcc
box 37.815um 43.060um 39.115um 44.360um
paint metal4
box 43.815um 42.960um 45.315um 44.460um
paint mimcap
box 43.675um 42.360um 45.455um 44.600um
paint metal3
box 44.015um 43.160um 45.115um 44.260um
paint mimcc
box 43.915um 43.060um 45.215um 44.360um
paint metal4
box 49.125um 42.960um 50.625um 44.460um
paint mimcap
box 48.985um 42.360um 50.765um 44.600um
paint metal3
box 49.325um 43.160um 50.425um 44.260um
paint mimcc
box 49.225um 43.060um 50.525um 44.360um
paint metal4
box 53.645um 42.960um 55.145um 44.460um
paint mimcap
box 53.505um 42.360um 55.285um 44.600um
paint metal3
box 53.845um 43.160um 54.945um 44.260um
paint mimcc
box 53.745um 43.060um 55.045um 44.360um
paint metal4
box 57.395um 42.960um 58.895um 44.460um
paint mimcap
box 57.255um 42.360um 59.035um 44.600um
paint metal3
box 57.595um 43.160um 58.695um 44.260um
paint mimcc
box 57.495um 43.060um 58.795um 44.360um
paint metal4
box 4.845um 14.930um 5.165um 15.250um
paint via3
box 4.805um 14.890um 5.205um 15.640um
paint metal4
box 5.755um 14.840um 8.005um 17.080um
paint metal3
box 4.115um 16.940um 5.895um 18.280um
paint metal3
box 8.595um 14.930um 8.915um 15.250um
paint via3
box 8.555um 14.890um 8.955um 15.640um
paint metal4
box 9.505um 14.840um 12.525um 17.080um
paint metal3
box 13.115um 14.930um 13.435um 15.250um
paint via3
box 13.075um 14.890um 13.475um 15.640um
paint metal4
box 14.025um 14.840um 17.835um 17.080um
paint metal3
box 18.425um 14.930um 18.745um 15.250um
paint via3
box 18.385um 14.890um 18.785um 15.640um
paint metal4
box 19.335um 14.840um 23.935um 17.080um
paint metal3
box 24.525um 14.930um 24.845um 15.250um
paint via3
box 24.485um 14.890um 24.885um 15.640um
paint metal4
box 25.435um 14.840um 30.825um 17.080um
paint metal3
box 31.415um 14.930um 31.735um 15.250um
paint via3
box 31.375um 14.890um 31.775um 15.640um
paint metal4
box 32.325um 14.840um 37.715um 17.080um
paint metal3
box 38.305um 14.930um 38.625um 15.250um
paint via3
box 38.265um 14.890um 38.665um 15.640um
paint metal4
box 39.215um 14.840um 43.815um 17.080um
paint metal3
box 44.405um 14.930um 44.725um 15.250um
paint via3
box 44.365um 14.890um 44.765um 15.640um
paint metal4
box 45.315um 14.840um 49.125um 17.080um
paint metal3
box 49.715um 14.930um 50.035um 15.250um
paint via3
box 49.675um 14.890um 50.075um 15.640um
paint metal4
box 50.625um 14.840um 53.645um 17.080um
paint metal3
box 54.235um 14.930um 54.555um 15.250um
paint via3
box 54.195um 14.890um 54.595um 15.640um
paint metal4
box 55.145um 14.840um 57.395um 17.080um
paint metal3
box 57.985um 14.930um 58.305um 15.250um
paint via3
box 57.945um 14.890um 58.345um 15.640um
paint metal4
box 57.255um 16.940um 59.035um 18.280um
paint metal3
box 4.845um 18.370um 5.165um 18.690um
paint via3
box 4.805um 18.330um 5.205um 19.080um
paint metal4
box 4.115um 20.380um 5.895um 21.720um
paint metal3
box 57.985um 18.370um 58.305um 18.690um
paint via3
box 57.945um 18.330um 58.345um 19.080um
paint metal4
box 57.255um 20.380um 59.035um 21.720um
paint metal3
box 4.845um 21.810um 5.165um 22.130um
paint via3
box 4.805um 21.770um 5.205um 22.520um
paint metal4
box 4.115um 23.820um 5.895um 25.160um
paint metal3
box 57.985um 21.810um 58.305um 22.130um
paint via3
box 57.945um 21.770um 58.345um 22.520um
paint metal4
box 57.255um 23.820um 59.035um 25.160um
paint metal3
box 4.845um 25.250um 5.165um 25.570um
paint via3
box 4.805um 25.210um 5.205um 25.960um
paint metal4
box 4.115um 27.260um 5.895um 28.600um
paint metal3
box 57.985um 25.250um 58.305um 25.570um
paint via3
box 57.945um 25.210um 58.345um 25.960um
paint metal4
box 57.255um 27.260um 59.035um 28.600um
paint metal3
box 4.845um 28.690um 5.165um 29.010um
paint via3
box 4.805um 28.650um 5.205um 29.400um
paint metal4
box 4.115um 30.700um 5.895um 32.040um
paint metal3
box 57.985um 28.690um 58.305um 29.010um
paint via3
box 57.945um 28.650um 58.345um 29.400um
paint metal4
box 57.255um 30.700um 59.035um 32.040um
paint metal3
box 4.845um 32.130um 5.165um 32.450um
paint via3
box 4.805um 32.090um 5.205um 32.840um
paint metal4
box 4.115um 34.140um 5.895um 35.480um
paint metal3
box 57.985um 32.130um 58.305um 32.450um
paint via3
box 57.945um 32.090um 58.345um 32.840um
paint metal4
box 57.255um 34.140um 59.035um 35.480um
paint metal3
box 4.845um 35.570um 5.165um 35.890um
paint via3
box 4.805um 35.530um 5.205um 36.280um
paint metal4
box 4.115um 37.580um 5.895um 38.920um
paint metal3
box 57.985um 35.570um 58.305um 35.890um
paint via3
box 57.945um 35.530um 58.345um 36.280um
paint metal4
box 57.255um 37.580um 59.035um 38.920um
paint metal3
box 4.845um 39.010um 5.165um 39.330um
paint via3
box 4.805um 38.970um 5.205um 39.720um
paint metal4
box 4.115um 41.020um 5.895um 42.360um
paint metal3
box 57.985um 39.010um 58.305um 39.330um
paint via3
box 57.945um 38.970um 58.345um 39.720um
paint metal4
box 57.255um 41.020um 59.035um 42.360um
paint metal3
box 4.845um 42.450um 5.165um 42.770um
paint via3
box 4.805um 42.410um 5.205um 43.160um
paint metal4
box 5.755um 42.360um 8.005um 44.600um
paint metal3
box 8.595um 42.450um 8.915um 42.770um
paint via3
box 8.555um 42.410um 8.955um 43.160um
paint metal4
box 9.505um 42.360um 12.525um 44.600um
paint metal3
box 13.115um 42.450um 13.435um 42.770um
paint via3
box 13.075um 42.410um 13.475um 43.160um
paint metal4
box 14.025um 42.360um 17.835um 44.600um
paint metal3
box 18.425um 42.450um 18.745um 42.770um
paint via3
box 18.385um 42.410um 18.785um 43.160um
paint metal4
box 19.335um 42.360um 23.935um 44.600um
paint metal3
box 24.525um 42.450um 24.845um 42.770um
paint via3
box 24.485um 42.410um 24.885um 43.160um
paint metal4
box 25.435um 42.360um 30.825um 44.600um
paint metal3
box 31.415um 42.450um 31.735um 42.770um
paint via3
box 31.375um 42.410um 31.775um 43.160um
paint metal4
box 32.325um 42.360um 37.715um 44.600um
paint metal3
box 38.305um 42.450um 38.625um 42.770um
paint via3
box 38.265um 42.410um 38.665um 43.160um
paint metal4
box 39.215um 42.360um 43.815um 44.600um
paint metal3
box 44.405um 42.450um 44.725um 42.770um
paint via3
box 44.365um 42.410um 44.765um 43.160um
paint metal4
box 45.315um 42.360um 49.125um 44.600um
paint metal3
box 49.715um 42.450um 50.035um 42.770um
paint via3
box 49.675um 42.410um 50.075um 43.160um
paint metal4
box 50.625um 42.360um 53.645um 44.600um
paint metal3
box 54.235um 42.450um 54.555um 42.770um
paint via3
box 54.195um 42.410um 54.595um 43.160um
paint metal4
box 55.145um 42.360um 57.395um 44.600um
paint metal3
box 57.985um 42.450um 58.305um 42.770um
paint via3
box 57.945um 42.410um 58.345um 43.160um
paint metal4
box 8.755um 19.380um 13.275um 19.880um
paint metal4
box 8.505um 19.630um 9.005um 23.070um
paint metal4
box 13.275um 19.380um 18.585um 19.880um
paint metal4
box 13.025um 19.630um 13.525um 23.070um
paint metal4
box 18.585um 19.380um 24.685um 19.880um
paint metal4
box 18.335um 19.630um 18.835um 23.070um
paint metal4
box 24.685um 19.380um 31.575um 19.880um
paint metal4
box 24.435um 19.630um 24.935um 23.070um
paint metal4
box 31.575um 19.380um 38.465um 19.880um
paint metal4
box 31.325um 19.630um 31.825um 23.070um
paint metal4
box 38.465um 19.380um 44.565um 19.880um
paint metal4
box 38.215um 19.630um 38.715um 23.070um
paint metal4
box 44.565um 19.380um 49.875um 19.880um
paint metal4
box 44.315um 19.630um 44.815um 23.070um
paint metal4
box 49.875um 19.380um 54.395um 19.880um
paint metal4
box 49.625um 19.630um 50.125um 23.070um
paint metal4
box 54.145um 19.630um 54.645um 23.070um
paint metal4
box 8.755um 22.820um 13.275um 23.320um
paint metal4
box 8.505um 23.070um 9.005um 26.510um
paint metal4
box 13.275um 22.820um 18.585um 23.320um
paint metal4
box 13.025um 23.070um 13.525um 26.510um
paint metal4
box 18.585um 22.820um 24.685um 23.320um
paint metal4
box 18.335um 23.070um 18.835um 26.510um
paint metal4
box 24.685um 22.820um 31.575um 23.320um
paint metal4
box 24.435um 23.070um 24.935um 26.510um
paint metal4
box 31.575um 22.820um 38.465um 23.320um
paint metal4
box 31.325um 23.070um 31.825um 26.510um
paint metal4
box 38.465um 22.820um 44.565um 23.320um
paint metal4
box 38.215um 23.070um 38.715um 26.510um
paint metal4
box 44.565um 22.820um 49.875um 23.320um
paint metal4
box 44.315um 23.070um 44.815um 26.510um
paint metal4
box 49.875um 22.820um 54.395um 23.320um
paint metal4
box 49.625um 23.070um 50.125um 26.510um
paint metal4
box 54.145um 23.070um 54.645um 26.510um
paint metal4
box 8.755um 26.260um 13.275um 26.760um
paint metal4
box 8.505um 26.510um 9.005um 29.950um
paint metal4
box 13.275um 26.260um 18.585um 26.760um
paint metal4
box 13.025um 26.510um 13.525um 29.950um
paint metal4
box 18.585um 26.260um 24.685um 26.760um
paint metal4
box 18.335um 26.510um 18.835um 29.950um
paint metal4
box 24.685um 26.260um 31.575um 26.760um
paint metal4
box 24.435um 26.510um 24.935um 29.950um
paint metal4
box 31.575um 26.260um 38.465um 26.760um
paint metal4
box 31.325um 26.510um 31.825um 29.950um
paint metal4
box 38.465um 26.260um 44.565um 26.760um
paint metal4
box 38.215um 26.510um 38.715um 29.950um
paint metal4
box 44.565um 26.260um 49.875um 26.760um
paint metal4
box 44.315um 26.510um 44.815um 29.950um
paint metal4
box 49.875um 26.260um 54.395um 26.760um
paint metal4
box 49.625um 26.510um 50.125um 29.950um
paint metal4
box 54.145um 26.510um 54.645um 29.950um
paint metal4
box 8.755um 29.700um 13.275um 30.200um
paint metal4
box 8.505um 29.950um 9.005um 33.390um
paint metal4
box 13.275um 29.700um 18.585um 30.200um
paint metal4
box 13.025um 29.950um 13.525um 33.390um
paint metal4
box 18.585um 29.700um 24.685um 30.200um
paint metal4
box 18.335um 29.950um 18.835um 33.390um
paint metal4
box 24.685um 29.700um 31.575um 30.200um
paint metal4
box 24.435um 29.950um 24.935um 33.390um
paint metal4
box 31.575um 29.700um 38.465um 30.200um
paint metal4
box 31.325um 29.950um 31.825um 33.390um
paint metal4
box 38.465um 29.700um 44.565um 30.200um
paint metal4
box 38.215um 29.950um 38.715um 33.390um
paint metal4
box 44.565um 29.700um 49.875um 30.200um
paint metal4
box 44.315um 29.950um 44.815um 33.390um
paint metal4
box 49.875um 29.700um 54.395um 30.200um
paint metal4
box 49.625um 29.950um 50.125um 33.390um
paint metal4
box 54.145um 29.950um 54.645um 33.390um
paint metal4
box 8.755um 33.140um 13.275um 33.640um
paint metal4
box 8.505um 33.390um 9.005um 36.830um
paint metal4
box 13.275um 33.140um 18.585um 33.640um
paint metal4
box 13.025um 33.390um 13.525um 36.830um
paint metal4
box 18.585um 33.140um 24.685um 33.640um
paint metal4
box 18.335um 33.390um 18.835um 36.830um
paint metal4
box 24.685um 33.140um 31.575um 33.640um
paint metal4
box 24.435um 33.390um 24.935um 36.830um
paint metal4
box 31.575um 33.140um 38.465um 33.640um
paint metal4
box 31.325um 33.390um 31.825um 36.830um
paint metal4
box 38.465um 33.140um 44.565um 33.640um
paint metal4
box 38.215um 33.390um 38.715um 36.830um
paint metal4
box 44.565um 33.140um 49.875um 33.640um
paint metal4
box 44.315um 33.390um 44.815um 36.830um
paint metal4
box 49.875um 33.140um 54.395um 33.640um
paint metal4
box 49.625um 33.390um 50.125um 36.830um
paint metal4
box 54.145um 33.390um 54.645um 36.830um
paint metal4
box 8.755um 36.580um 13.275um 37.080um
paint metal4
box 8.505um 36.830um 9.005um 40.270um
paint metal4
box 13.275um 36.580um 18.585um 37.080um
paint metal4
box 13.025um 36.830um 13.525um 40.270um
paint metal4
box 18.585um 36.580um 24.685um 37.080um
paint metal4
box 18.335um 36.830um 18.835um 40.270um
paint metal4
box 24.685um 36.580um 31.575um 37.080um
paint metal4
box 24.435um 36.830um 24.935um 40.270um
paint metal4
box 31.575um 36.580um 38.465um 37.080um
paint metal4
box 31.325um 36.830um 31.825um 40.270um
paint metal4
box 38.465um 36.580um 44.565um 37.080um
paint metal4
box 38.215um 36.830um 38.715um 40.270um
paint metal4
box 44.565um 36.580um 49.875um 37.080um
paint metal4
box 44.315um 36.830um 44.815um 40.270um
paint metal4
box 49.875um 36.580um 54.395um 37.080um
paint metal4
box 49.625um 36.830um 50.125um 40.270um
paint metal4
box 54.145um 36.830um 54.645um 40.270um
paint metal4
box 8.755um 40.020um 13.275um 40.520um
paint metal4
box 13.275um 40.020um 18.585um 40.520um
paint metal4
box 18.585um 40.020um 24.685um 40.520um
paint metal4
box 24.685um 40.020um 31.575um 40.520um
paint metal4
box 31.575um 40.020um 38.465um 40.520um
paint metal4
box 38.465um 40.020um 44.565um 40.520um
paint metal4
box 44.565um 40.020um 49.875um 40.520um
paint metal4
box 49.875um 40.020um 54.395um 40.520um
paint metal4
box 8.105um 18.980um 9.405um 20.280um
paint metal4
box 8.615um 18.390um 8.895um 18.670um
paint via2
box 7.355um 18.330um 8.895um 18.730um
paint metal2
box 7.365um 18.400um 7.625um 18.660um
paint via1
box 7.365um 18.370um 7.625um 18.690um
paint metal1
box 8.615um 21.830um 8.895um 22.110um
paint via2
box 7.775um 21.770um 8.895um 22.170um
paint metal2
box 7.785um 21.840um 8.045um 22.100um
paint via1
box 7.785um 21.810um 8.045um 22.130um
paint metal1
box 8.615um 25.270um 8.895um 25.550um
paint via2
box 8.195um 25.210um 8.895um 25.610um
paint metal2
box 8.205um 25.280um 8.465um 25.540um
paint via1
box 8.205um 25.250um 8.465um 25.570um
paint metal1
box 8.615um 28.710um 8.895um 28.990um
paint via2
box 8.615um 28.650um 8.895um 29.050um
paint metal2
box 8.625um 28.720um 8.885um 28.980um
paint via1
box 8.625um 28.690um 8.885um 29.010um
paint metal1
box 8.615um 32.150um 8.895um 32.430um
paint via2
box 8.615um 32.090um 9.315um 32.490um
paint metal2
box 9.045um 32.160um 9.305um 32.420um
paint via1
box 9.045um 32.130um 9.305um 32.450um
paint metal1
box 8.615um 35.590um 8.895um 35.870um
paint via2
box 8.615um 35.530um 9.735um 35.930um
paint metal2
box 9.465um 35.600um 9.725um 35.860um
paint via1
box 9.465um 35.570um 9.725um 35.890um
paint metal1
box 8.615um 39.030um 8.895um 39.310um
paint via2
box 8.615um 38.970um 10.155um 39.370um
paint metal2
box 9.885um 39.040um 10.145um 39.300um
paint via1
box 9.885um 39.010um 10.145um 39.330um
paint metal1
box 13.135um 18.390um 13.415um 18.670um
paint via2
box 11.875um 18.330um 13.415um 18.730um
paint metal2
box 11.885um 18.400um 12.145um 18.660um
paint via1
box 11.885um 18.370um 12.145um 18.690um
paint metal1
box 13.135um 21.830um 13.415um 22.110um
paint via2
box 12.295um 21.770um 13.415um 22.170um
paint metal2
box 12.305um 21.840um 12.565um 22.100um
paint via1
box 12.305um 21.810um 12.565um 22.130um
paint metal1
box 13.135um 25.270um 13.415um 25.550um
paint via2
box 12.715um 25.210um 13.415um 25.610um
paint metal2
box 12.725um 25.280um 12.985um 25.540um
paint via1
box 12.725um 25.250um 12.985um 25.570um
paint metal1
box 13.135um 28.710um 13.415um 28.990um
paint via2
box 13.135um 28.650um 13.415um 29.050um
paint metal2
box 13.145um 28.720um 13.405um 28.980um
paint via1
box 13.145um 28.690um 13.405um 29.010um
paint metal1
box 13.135um 32.150um 13.415um 32.430um
paint via2
box 13.135um 32.090um 13.835um 32.490um
paint metal2
box 13.565um 32.160um 13.825um 32.420um
paint via1
box 13.565um 32.130um 13.825um 32.450um
paint metal1
box 13.135um 35.590um 13.415um 35.870um
paint via2
box 13.135um 35.530um 14.255um 35.930um
paint metal2
box 13.985um 35.600um 14.245um 35.860um
paint via1
box 13.985um 35.570um 14.245um 35.890um
paint metal1
box 13.135um 39.030um 13.415um 39.310um
paint via2
box 13.135um 38.970um 14.675um 39.370um
paint metal2
box 14.405um 39.040um 14.665um 39.300um
paint via1
box 14.405um 39.010um 14.665um 39.330um
paint metal1
box 18.445um 18.390um 18.725um 18.670um
paint via2
box 16.395um 18.330um 18.725um 18.730um
paint metal2
box 16.405um 18.400um 16.665um 18.660um
paint via1
box 16.405um 18.370um 16.665um 18.690um
paint metal1
box 18.445um 39.030um 18.725um 39.310um
paint via2
box 16.815um 38.970um 18.725um 39.370um
paint metal2
box 16.825um 39.040um 17.085um 39.300um
paint via1
box 16.825um 39.010um 17.085um 39.330um
paint metal1
box 18.445um 21.830um 18.725um 22.110um
paint via2
box 18.445um 21.770um 19.095um 22.170um
paint metal2
box 18.825um 21.840um 19.085um 22.100um
paint via1
box 18.825um 21.810um 19.085um 22.130um
paint metal1
box 18.445um 25.270um 18.725um 25.550um
paint via2
box 18.445um 25.210um 19.515um 25.610um
paint metal2
box 19.245um 25.280um 19.505um 25.540um
paint via1
box 19.245um 25.250um 19.505um 25.570um
paint metal1
box 18.445um 28.710um 18.725um 28.990um
paint via2
box 18.445um 28.650um 19.935um 29.050um
paint metal2
box 19.665um 28.720um 19.925um 28.980um
paint via1
box 19.665um 28.690um 19.925um 29.010um
paint metal1
box 18.445um 32.150um 18.725um 32.430um
paint via2
box 18.445um 32.090um 20.355um 32.490um
paint metal2
box 20.085um 32.160um 20.345um 32.420um
paint via1
box 20.085um 32.130um 20.345um 32.450um
paint metal1
box 18.445um 35.590um 18.725um 35.870um
paint via2
box 18.445um 35.530um 20.775um 35.930um
paint metal2
box 20.505um 35.600um 20.765um 35.860um
paint via1
box 20.505um 35.570um 20.765um 35.890um
paint metal1
box 24.545um 18.390um 24.825um 18.670um
paint via2
box 22.495um 18.330um 24.825um 18.730um
paint metal2
box 22.505um 18.400um 22.765um 18.660um
paint via1
box 22.505um 18.370um 22.765um 18.690um
paint metal1
box 24.545um 21.830um 24.825um 22.110um
paint via2
box 22.915um 21.770um 24.825um 22.170um
paint metal2
box 22.925um 21.840um 23.185um 22.100um
paint via1
box 22.925um 21.810um 23.185um 22.130um
paint metal1
box 24.545um 39.030um 24.825um 39.310um
paint via2
box 23.335um 38.970um 24.825um 39.370um
paint metal2
box 23.345um 39.040um 23.605um 39.300um
paint via1
box 23.345um 39.010um 23.605um 39.330um
paint metal1
box 24.545um 25.270um 24.825um 25.550um
paint via2
box 24.545um 25.210um 25.615um 25.610um
paint metal2
box 25.345um 25.280um 25.605um 25.540um
paint via1
box 25.345um 25.250um 25.605um 25.570um
paint metal1
box 24.545um 28.710um 24.825um 28.990um
paint via2
box 24.545um 28.650um 26.035um 29.050um
paint metal2
box 25.765um 28.720um 26.025um 28.980um
paint via1
box 25.765um 28.690um 26.025um 29.010um
paint metal1
box 24.545um 32.150um 24.825um 32.430um
paint via2
box 24.545um 32.090um 26.455um 32.490um
paint metal2
box 26.185um 32.160um 26.445um 32.420um
paint via1
box 26.185um 32.130um 26.445um 32.450um
paint metal1
box 24.545um 35.590um 24.825um 35.870um
paint via2
box 24.545um 35.530um 26.875um 35.930um
paint metal2
box 26.605um 35.600um 26.865um 35.860um
paint via1
box 26.605um 35.570um 26.865um 35.890um
paint metal1
box 31.435um 28.710um 31.715um 28.990um
paint via2
box 28.595um 28.650um 31.715um 29.050um
paint metal2
box 28.605um 28.720um 28.865um 28.980um
paint via1
box 28.605um 28.690um 28.865um 29.010um
paint metal1
box 31.435um 25.270um 31.715um 25.550um
paint via2
box 30.595um 25.210um 31.715um 25.610um
paint metal2
box 30.605um 25.280um 30.865um 25.540um
paint via1
box 30.605um 25.250um 30.865um 25.570um
paint metal1
box 31.435um 32.150um 31.715um 32.430um
paint via2
box 31.015um 32.090um 31.715um 32.490um
paint metal2
box 31.025um 32.160um 31.285um 32.420um
paint via1
box 31.025um 32.130um 31.285um 32.450um
paint metal1
box 31.435um 18.390um 31.715um 18.670um
paint via2
box 31.435um 18.330um 33.295um 18.730um
paint metal2
box 33.025um 18.400um 33.285um 18.660um
paint via1
box 33.025um 18.370um 33.285um 18.690um
paint metal1
box 31.435um 21.830um 31.715um 22.110um
paint via2
box 31.435um 21.770um 33.715um 22.170um
paint metal2
box 33.445um 21.840um 33.705um 22.100um
paint via1
box 33.445um 21.810um 33.705um 22.130um
paint metal1
box 31.435um 35.590um 31.715um 35.870um
paint via2
box 31.435um 35.530um 34.135um 35.930um
paint metal2
box 33.865um 35.600um 34.125um 35.860um
paint via1
box 33.865um 35.570um 34.125um 35.890um
paint metal1
box 31.435um 39.030um 31.715um 39.310um
paint via2
box 31.435um 38.970um 34.555um 39.370um
paint metal2
box 34.285um 39.040um 34.545um 39.300um
paint via1
box 34.285um 39.010um 34.545um 39.330um
paint metal1
box 38.325um 21.830um 38.605um 22.110um
paint via2
box 36.275um 21.770um 38.605um 22.170um
paint metal2
box 36.285um 21.840um 36.545um 22.100um
paint via1
box 36.285um 21.810um 36.545um 22.130um
paint metal1
box 38.325um 25.270um 38.605um 25.550um
paint via2
box 36.695um 25.210um 38.605um 25.610um
paint metal2
box 36.705um 25.280um 36.965um 25.540um
paint via1
box 36.705um 25.250um 36.965um 25.570um
paint metal1
box 38.325um 28.710um 38.605um 28.990um
paint via2
box 37.115um 28.650um 38.605um 29.050um
paint metal2
box 37.125um 28.720um 37.385um 28.980um
paint via1
box 37.125um 28.690um 37.385um 29.010um
paint metal1
box 38.325um 32.150um 38.605um 32.430um
paint via2
box 37.535um 32.090um 38.605um 32.490um
paint metal2
box 37.545um 32.160um 37.805um 32.420um
paint via1
box 37.545um 32.130um 37.805um 32.450um
paint metal1
box 38.325um 18.390um 38.605um 18.670um
paint via2
box 38.325um 18.330um 39.815um 18.730um
paint metal2
box 39.545um 18.400um 39.805um 18.660um
paint via1
box 39.545um 18.370um 39.805um 18.690um
paint metal1
box 38.325um 35.590um 38.605um 35.870um
paint via2
box 38.325um 35.530um 40.235um 35.930um
paint metal2
box 39.965um 35.600um 40.225um 35.860um
paint via1
box 39.965um 35.570um 40.225um 35.890um
paint metal1
box 38.325um 39.030um 38.605um 39.310um
paint via2
box 38.325um 38.970um 40.655um 39.370um
paint metal2
box 40.385um 39.040um 40.645um 39.300um
paint via1
box 40.385um 39.010um 40.645um 39.330um
paint metal1
box 44.425um 21.830um 44.705um 22.110um
paint via2
box 42.375um 21.770um 44.705um 22.170um
paint metal2
box 42.385um 21.840um 42.645um 22.100um
paint via1
box 42.385um 21.810um 42.645um 22.130um
paint metal1
box 44.425um 25.270um 44.705um 25.550um
paint via2
box 42.795um 25.210um 44.705um 25.610um
paint metal2
box 42.805um 25.280um 43.065um 25.540um
paint via1
box 42.805um 25.250um 43.065um 25.570um
paint metal1
box 44.425um 28.710um 44.705um 28.990um
paint via2
box 43.215um 28.650um 44.705um 29.050um
paint metal2
box 43.225um 28.720um 43.485um 28.980um
paint via1
box 43.225um 28.690um 43.485um 29.010um
paint metal1
box 44.425um 32.150um 44.705um 32.430um
paint via2
box 43.635um 32.090um 44.705um 32.490um
paint metal2
box 43.645um 32.160um 43.905um 32.420um
paint via1
box 43.645um 32.130um 43.905um 32.450um
paint metal1
box 44.425um 35.590um 44.705um 35.870um
paint via2
box 44.055um 35.530um 44.705um 35.930um
paint metal2
box 44.065um 35.600um 44.325um 35.860um
paint via1
box 44.065um 35.570um 44.325um 35.890um
paint metal1
box 44.425um 18.390um 44.705um 18.670um
paint via2
box 44.425um 18.330um 46.335um 18.730um
paint metal2
box 46.065um 18.400um 46.325um 18.660um
paint via1
box 46.065um 18.370um 46.325um 18.690um
paint metal1
box 44.425um 39.030um 44.705um 39.310um
paint via2
box 44.425um 38.970um 46.755um 39.370um
paint metal2
box 46.485um 39.040um 46.745um 39.300um
paint via1
box 46.485um 39.010um 46.745um 39.330um
paint metal1
box 49.735um 18.390um 50.015um 18.670um
paint via2
box 48.475um 18.330um 50.015um 18.730um
paint metal2
box 48.485um 18.400um 48.745um 18.660um
paint via1
box 48.485um 18.370um 48.745um 18.690um
paint metal1
box 49.735um 21.830um 50.015um 22.110um
paint via2
box 48.895um 21.770um 50.015um 22.170um
paint metal2
box 48.905um 21.840um 49.165um 22.100um
paint via1
box 48.905um 21.810um 49.165um 22.130um
paint metal1
box 49.735um 25.270um 50.015um 25.550um
paint via2
box 49.315um 25.210um 50.015um 25.610um
paint metal2
box 49.325um 25.280um 49.585um 25.540um
paint via1
box 49.325um 25.250um 49.585um 25.570um
paint metal1
box 49.735um 28.710um 50.015um 28.990um
paint via2
box 49.735um 28.650um 50.015um 29.050um
paint metal2
box 49.745um 28.720um 50.005um 28.980um
paint via1
box 49.745um 28.690um 50.005um 29.010um
paint metal1
box 49.735um 32.150um 50.015um 32.430um
paint via2
box 49.735um 32.090um 50.435um 32.490um
paint metal2
box 50.165um 32.160um 50.425um 32.420um
paint via1
box 50.165um 32.130um 50.425um 32.450um
paint metal1
box 49.735um 35.590um 50.015um 35.870um
paint via2
box 49.735um 35.530um 50.855um 35.930um
paint metal2
box 50.585um 35.600um 50.845um 35.860um
paint via1
box 50.585um 35.570um 50.845um 35.890um
paint metal1
box 49.735um 39.030um 50.015um 39.310um
paint via2
box 49.735um 38.970um 51.275um 39.370um
paint metal2
box 51.005um 39.040um 51.265um 39.300um
paint via1
box 51.005um 39.010um 51.265um 39.330um
paint metal1
box 54.255um 18.390um 54.535um 18.670um
paint via2
box 52.995um 18.330um 54.535um 18.730um
paint metal2
box 53.005um 18.400um 53.265um 18.660um
paint via1
box 53.005um 18.370um 53.265um 18.690um
paint metal1
box 54.255um 21.830um 54.535um 22.110um
paint via2
box 53.415um 21.770um 54.535um 22.170um
paint metal2
box 53.425um 21.840um 53.685um 22.100um
paint via1
box 53.425um 21.810um 53.685um 22.130um
paint metal1
box 54.255um 25.270um 54.535um 25.550um
paint via2
box 53.835um 25.210um 54.535um 25.610um
paint metal2
box 53.845um 25.280um 54.105um 25.540um
paint via1
box 53.845um 25.250um 54.105um 25.570um
paint metal1
box 54.255um 28.710um 54.535um 28.990um
paint via2
box 54.255um 28.650um 54.535um 29.050um
paint metal2
box 54.265um 28.720um 54.525um 28.980um
paint via1
box 54.265um 28.690um 54.525um 29.010um
paint metal1
box 54.255um 32.150um 54.535um 32.430um
paint via2
box 54.255um 32.090um 54.955um 32.490um
paint metal2
box 54.685um 32.160um 54.945um 32.420um
paint via1
box 54.685um 32.130um 54.945um 32.450um
paint metal1
box 54.255um 35.590um 54.535um 35.870um
paint via2
box 54.255um 35.530um 55.375um 35.930um
paint metal2
box 55.105um 35.600um 55.365um 35.860um
paint via1
box 55.105um 35.570um 55.365um 35.890um
paint metal1
box 54.255um 39.030um 54.535um 39.310um
paint via2
box 54.255um 38.970um 55.795um 39.370um
paint metal2
box 55.525um 39.040um 55.785um 39.300um
paint via1
box 55.525um 39.010um 55.785um 39.330um
paint metal1
box 28.150um 2.020um 29.320um 2.440um
paint ndiff
box 28.210um 2.080um 28.380um 2.380um
paint ndc
box 28.210um 2.000um 28.380um 2.460um
paint locali
box 28.210um 2.080um 28.380um 2.380um
paint mcon
box 28.650um 2.080um 28.820um 2.380um
paint ndc
box 28.650um 2.000um 28.820um 2.460um
paint locali
box 28.650um 2.080um 28.820um 2.380um
paint mcon
box 29.090um 2.080um 29.260um 2.380um
paint ndc
box 29.090um 2.000um 29.260um 2.460um
paint locali
box 29.090um 2.080um 29.260um 2.380um
paint mcon
box 28.620um 2.020um 28.850um 3.020um
paint metal1
box 28.570um 2.690um 28.900um 3.020um
paint metal1
box 28.180um 1.440um 28.410um 2.440um
paint metal1
box 29.060um 1.440um 29.290um 2.440um
paint metal1
box 28.180um 1.440um 29.290um 1.770um
paint metal1
box 28.440um 1.190um 28.590um 2.570um
paint poly
box 28.880um 1.190um 29.030um 2.570um
paint poly
box 28.440um 0.840um 29.030um 1.190um
paint poly
box 28.520um 0.930um 28.950um 1.100um
paint pc
box 28.440um 0.930um 29.030um 1.100um
paint locali
box 28.520um 0.930um 28.950um 1.100um
paint mcon
box 28.460um 0.900um 29.010um 1.130um
paint metal1
box 29.920um 2.020um 31.090um 2.860um
paint ndiff
box 29.980um 2.080um 30.150um 2.800um
paint ndc
box 29.980um 2.000um 30.150um 2.880um
paint locali
box 29.980um 2.080um 30.150um 2.800um
paint mcon
box 30.420um 2.080um 30.590um 2.800um
paint ndc
box 30.420um 2.000um 30.590um 2.880um
paint locali
box 30.420um 2.080um 30.590um 2.800um
paint mcon
box 30.860um 2.080um 31.030um 2.800um
paint ndc
box 30.860um 2.000um 31.030um 2.880um
paint locali
box 30.860um 2.080um 31.030um 2.800um
paint mcon
box 30.390um 2.020um 30.620um 3.440um
paint metal1
box 30.340um 3.110um 30.670um 3.440um
paint metal1
box 29.950um 1.440um 30.180um 2.860um
paint metal1
box 30.830um 1.440um 31.060um 2.860um
paint metal1
box 29.950um 1.440um 31.060um 1.770um
paint metal1
box 30.210um 1.190um 30.360um 2.990um
paint poly
box 30.650um 1.190um 30.800um 2.990um
paint poly
box 30.210um 0.840um 30.800um 1.190um
paint poly
box 30.290um 0.930um 30.720um 1.100um
paint pc
box 30.210um 0.930um 30.800um 1.100um
paint locali
box 30.290um 0.930um 30.720um 1.100um
paint mcon
box 30.230um 0.900um 30.780um 1.130um
paint metal1
box 31.690um 2.020um 33.740um 2.860um
paint ndiff
box 31.750um 2.080um 31.920um 2.800um
paint ndc
box 31.750um 2.000um 31.920um 2.880um
paint locali
box 31.750um 2.080um 31.920um 2.800um
paint mcon
box 32.190um 2.080um 32.360um 2.800um
paint ndc
box 32.190um 2.000um 32.360um 2.880um
paint locali
box 32.190um 2.080um 32.360um 2.800um
paint mcon
box 32.630um 2.080um 32.800um 2.800um
paint ndc
box 32.630um 2.000um 32.800um 2.880um
paint locali
box 32.630um 2.080um 32.800um 2.800um
paint mcon
box 33.070um 2.080um 33.240um 2.800um
paint ndc
box 33.070um 2.000um 33.240um 2.880um
paint locali
box 33.070um 2.080um 33.240um 2.800um
paint mcon
box 33.510um 2.080um 33.680um 2.800um
paint ndc
box 33.510um 2.000um 33.680um 2.880um
paint locali
box 33.510um 2.080um 33.680um 2.800um
paint mcon
box 32.160um 2.020um 32.390um 3.440um
paint metal1
box 33.040um 2.020um 33.270um 3.440um
paint metal1
box 32.160um 3.110um 33.270um 3.440um
paint metal1
box 31.720um 1.440um 31.950um 2.860um
paint metal1
box 32.600um 1.440um 32.830um 2.860um
paint metal1
box 33.480um 1.440um 33.710um 2.860um
paint metal1
box 31.720um 1.440um 33.710um 1.770um
paint metal1
box 31.980um 1.190um 32.130um 2.990um
paint poly
box 32.420um 1.190um 32.570um 2.990um
paint poly
box 32.860um 1.190um 33.010um 2.990um
paint poly
box 33.300um 1.190um 33.450um 2.990um
paint poly
box 31.980um 0.840um 33.450um 1.190um
paint poly
box 32.060um 0.930um 33.370um 1.100um
paint pc
box 31.980um 0.930um 33.450um 1.100um
paint locali
box 32.060um 0.930um 33.370um 1.100um
paint mcon
box 32.000um 0.900um 33.430um 1.130um
paint metal1
box 23.740um 2.020um 27.550um 2.860um
paint ndiff
box 23.800um 2.080um 23.970um 2.800um
paint ndc
box 23.800um 2.000um 23.970um 2.880um
paint locali
box 23.800um 2.080um 23.970um 2.800um
paint mcon
box 24.240um 2.080um 24.410um 2.800um
paint ndc
box 24.240um 2.000um 24.410um 2.880um
paint locali
box 24.240um 2.080um 24.410um 2.800um
paint mcon
box 24.680um 2.080um 24.850um 2.800um
paint ndc
box 24.680um 2.000um 24.850um 2.880um
paint locali
box 24.680um 2.080um 24.850um 2.800um
paint mcon
box 25.120um 2.080um 25.290um 2.800um
paint ndc
box 25.120um 2.000um 25.290um 2.880um
paint locali
box 25.120um 2.080um 25.290um 2.800um
paint mcon
box 25.560um 2.080um 25.730um 2.800um
paint ndc
box 25.560um 2.000um 25.730um 2.880um
paint locali
box 25.560um 2.080um 25.730um 2.800um
paint mcon
box 26.000um 2.080um 26.170um 2.800um
paint ndc
box 26.000um 2.000um 26.170um 2.880um
paint locali
box 26.000um 2.080um 26.170um 2.800um
paint mcon
box 26.440um 2.080um 26.610um 2.800um
paint ndc
box 26.440um 2.000um 26.610um 2.880um
paint locali
box 26.440um 2.080um 26.610um 2.800um
paint mcon
box 26.880um 2.080um 27.050um 2.800um
paint ndc
box 26.880um 2.000um 27.050um 2.880um
paint locali
box 26.880um 2.080um 27.050um 2.800um
paint mcon
box 27.320um 2.080um 27.490um 2.800um
paint ndc
box 27.320um 2.000um 27.490um 2.880um
paint locali
box 27.320um 2.080um 27.490um 2.800um
paint mcon
box 24.210um 2.020um 24.440um 3.440um
paint metal1
box 25.090um 2.020um 25.320um 3.440um
paint metal1
box 25.970um 2.020um 26.200um 3.440um
paint metal1
box 26.850um 2.020um 27.080um 3.440um
paint metal1
box 24.210um 3.110um 27.080um 3.440um
paint metal1
box 23.770um 1.440um 24.000um 2.860um
paint metal1
box 24.650um 1.440um 24.880um 2.860um
paint metal1
box 25.530um 1.440um 25.760um 2.860um
paint metal1
box 26.410um 1.440um 26.640um 2.860um
paint metal1
box 27.290um 1.440um 27.520um 2.860um
paint metal1
box 23.770um 1.440um 27.520um 1.770um
paint metal1
box 24.030um 1.190um 24.180um 2.990um
paint poly
box 24.470um 1.190um 24.620um 2.990um
paint poly
box 24.910um 1.190um 25.060um 2.990um
paint poly
box 25.350um 1.190um 25.500um 2.990um
paint poly
box 25.790um 1.190um 25.940um 2.990um
paint poly
box 26.230um 1.190um 26.380um 2.990um
paint poly
box 26.670um 1.190um 26.820um 2.990um
paint poly
box 27.110um 1.190um 27.260um 2.990um
paint poly
box 24.030um 0.840um 27.260um 1.190um
paint poly
box 24.110um 0.930um 27.180um 1.100um
paint pc
box 24.030um 0.930um 27.260um 1.100um
paint locali
box 24.110um 0.930um 27.180um 1.100um
paint mcon
box 24.050um 0.900um 27.240um 1.130um
paint metal1
box 15.810um 2.020um 23.140um 2.860um
paint ndiff
box 15.870um 2.080um 16.040um 2.800um
paint ndc
box 15.870um 2.000um 16.040um 2.880um
paint locali
box 15.870um 2.080um 16.040um 2.800um
paint mcon
box 16.310um 2.080um 16.480um 2.800um
paint ndc
box 16.310um 2.000um 16.480um 2.880um
paint locali
box 16.310um 2.080um 16.480um 2.800um
paint mcon
box 16.750um 2.080um 16.920um 2.800um
paint ndc
box 16.750um 2.000um 16.920um 2.880um
paint locali
box 16.750um 2.080um 16.920um 2.800um
paint mcon
box 17.190um 2.080um 17.360um 2.800um
paint ndc
box 17.190um 2.000um 17.360um 2.880um
paint locali
box 17.190um 2.080um 17.360um 2.800um
paint mcon
box 17.630um 2.080um 17.800um 2.800um
paint ndc
box 17.630um 2.000um 17.800um 2.880um
paint locali
box 17.630um 2.080um 17.800um 2.800um
paint mcon
box 18.070um 2.080um 18.240um 2.800um
paint ndc
box 18.070um 2.000um 18.240um 2.880um
paint locali
box 18.070um 2.080um 18.240um 2.800um
paint mcon
box 18.510um 2.080um 18.680um 2.800um
paint ndc
box 18.510um 2.000um 18.680um 2.880um
paint locali
box 18.510um 2.080um 18.680um 2.800um
paint mcon
box 18.950um 2.080um 19.120um 2.800um
paint ndc
box 18.950um 2.000um 19.120um 2.880um
paint locali
box 18.950um 2.080um 19.120um 2.800um
paint mcon
box 19.390um 2.080um 19.560um 2.800um
paint ndc
box 19.390um 2.000um 19.560um 2.880um
paint locali
box 19.390um 2.080um 19.560um 2.800um
paint mcon
box 19.830um 2.080um 20.000um 2.800um
paint ndc
box 19.830um 2.000um 20.000um 2.880um
paint locali
box 19.830um 2.080um 20.000um 2.800um
paint mcon
box 20.270um 2.080um 20.440um 2.800um
paint ndc
box 20.270um 2.000um 20.440um 2.880um
paint locali
box 20.270um 2.080um 20.440um 2.800um
paint mcon
box 20.710um 2.080um 20.880um 2.800um
paint ndc
box 20.710um 2.000um 20.880um 2.880um
paint locali
box 20.710um 2.080um 20.880um 2.800um
paint mcon
box 21.150um 2.080um 21.320um 2.800um
paint ndc
box 21.150um 2.000um 21.320um 2.880um
paint locali
box 21.150um 2.080um 21.320um 2.800um
paint mcon
box 21.590um 2.080um 21.760um 2.800um
paint ndc
box 21.590um 2.000um 21.760um 2.880um
paint locali
box 21.590um 2.080um 21.760um 2.800um
paint mcon
box 22.030um 2.080um 22.200um 2.800um
paint ndc
box 22.030um 2.000um 22.200um 2.880um
paint locali
box 22.030um 2.080um 22.200um 2.800um
paint mcon
box 22.470um 2.080um 22.640um 2.800um
paint ndc
box 22.470um 2.000um 22.640um 2.880um
paint locali
box 22.470um 2.080um 22.640um 2.800um
paint mcon
box 22.910um 2.080um 23.080um 2.800um
paint ndc
box 22.910um 2.000um 23.080um 2.880um
paint locali
box 22.910um 2.080um 23.080um 2.800um
paint mcon
box 16.280um 2.020um 16.510um 3.440um
paint metal1
box 17.160um 2.020um 17.390um 3.440um
paint metal1
box 18.040um 2.020um 18.270um 3.440um
paint metal1
box 18.920um 2.020um 19.150um 3.440um
paint metal1
box 19.800um 2.020um 20.030um 3.440um
paint metal1
box 20.680um 2.020um 20.910um 3.440um
paint metal1
box 21.560um 2.020um 21.790um 3.440um
paint metal1
box 22.440um 2.020um 22.670um 3.440um
paint metal1
box 16.280um 3.110um 22.670um 3.440um
paint metal1
box 15.840um 1.440um 16.070um 2.860um
paint metal1
box 16.720um 1.440um 16.950um 2.860um
paint metal1
box 17.600um 1.440um 17.830um 2.860um
paint metal1
box 18.480um 1.440um 18.710um 2.860um
paint metal1
box 19.360um 1.440um 19.590um 2.860um
paint metal1
box 20.240um 1.440um 20.470um 2.860um
paint metal1
box 21.120um 1.440um 21.350um 2.860um
paint metal1
box 22.000um 1.440um 22.230um 2.860um
paint metal1
box 22.880um 1.440um 23.110um 2.860um
paint metal1
box 15.840um 1.440um 23.110um 1.770um
paint metal1
box 16.100um 1.190um 16.250um 2.990um
paint poly
box 16.540um 1.190um 16.690um 2.990um
paint poly
box 16.980um 1.190um 17.130um 2.990um
paint poly
box 17.420um 1.190um 17.570um 2.990um
paint poly
box 17.860um 1.190um 18.010um 2.990um
paint poly
box 18.300um 1.190um 18.450um 2.990um
paint poly
box 18.740um 1.190um 18.890um 2.990um
paint poly
box 19.180um 1.190um 19.330um 2.990um
paint poly
box 19.620um 1.190um 19.770um 2.990um
paint poly
box 20.060um 1.190um 20.210um 2.990um
paint poly
box 20.500um 1.190um 20.650um 2.990um
paint poly
box 20.940um 1.190um 21.090um 2.990um
paint poly
box 21.380um 1.190um 21.530um 2.990um
paint poly
box 21.820um 1.190um 21.970um 2.990um
paint poly
box 22.260um 1.190um 22.410um 2.990um
paint poly
box 22.700um 1.190um 22.850um 2.990um
paint poly
box 16.100um 0.840um 22.850um 1.190um
paint poly
box 16.180um 0.930um 22.770um 1.100um
paint pc
box 16.100um 0.930um 22.850um 1.100um
paint locali
box 16.180um 0.930um 22.770um 1.100um
paint mcon
box 16.120um 0.900um 22.830um 1.130um
paint metal1
box 0.840um 2.020um 15.210um 2.860um
paint ndiff
box 0.900um 2.080um 1.070um 2.800um
paint ndc
box 0.900um 2.000um 1.070um 2.880um
paint locali
box 0.900um 2.080um 1.070um 2.800um
paint mcon
box 1.340um 2.080um 1.510um 2.800um
paint ndc
box 1.340um 2.000um 1.510um 2.880um
paint locali
box 1.340um 2.080um 1.510um 2.800um
paint mcon
box 1.780um 2.080um 1.950um 2.800um
paint ndc
box 1.780um 2.000um 1.950um 2.880um
paint locali
box 1.780um 2.080um 1.950um 2.800um
paint mcon
box 2.220um 2.080um 2.390um 2.800um
paint ndc
box 2.220um 2.000um 2.390um 2.880um
paint locali
box 2.220um 2.080um 2.390um 2.800um
paint mcon
box 2.660um 2.080um 2.830um 2.800um
paint ndc
box 2.660um 2.000um 2.830um 2.880um
paint locali
box 2.660um 2.080um 2.830um 2.800um
paint mcon
box 3.100um 2.080um 3.270um 2.800um
paint ndc
box 3.100um 2.000um 3.270um 2.880um
paint locali
box 3.100um 2.080um 3.270um 2.800um
paint mcon
box 3.540um 2.080um 3.710um 2.800um
paint ndc
box 3.540um 2.000um 3.710um 2.880um
paint locali
box 3.540um 2.080um 3.710um 2.800um
paint mcon
box 3.980um 2.080um 4.150um 2.800um
paint ndc
box 3.980um 2.000um 4.150um 2.880um
paint locali
box 3.980um 2.080um 4.150um 2.800um
paint mcon
box 4.420um 2.080um 4.590um 2.800um
paint ndc
box 4.420um 2.000um 4.590um 2.880um
paint locali
box 4.420um 2.080um 4.590um 2.800um
paint mcon
box 4.860um 2.080um 5.030um 2.800um
paint ndc
box 4.860um 2.000um 5.030um 2.880um
paint locali
box 4.860um 2.080um 5.030um 2.800um
paint mcon
box 5.300um 2.080um 5.470um 2.800um
paint ndc
box 5.300um 2.000um 5.470um 2.880um
paint locali
box 5.300um 2.080um 5.470um 2.800um
paint mcon
box 5.740um 2.080um 5.910um 2.800um
paint ndc
box 5.740um 2.000um 5.910um 2.880um
paint locali
box 5.740um 2.080um 5.910um 2.800um
paint mcon
box 6.180um 2.080um 6.350um 2.800um
paint ndc
box 6.180um 2.000um 6.350um 2.880um
paint locali
box 6.180um 2.080um 6.350um 2.800um
paint mcon
box 6.620um 2.080um 6.790um 2.800um
paint ndc
box 6.620um 2.000um 6.790um 2.880um
paint locali
box 6.620um 2.080um 6.790um 2.800um
paint mcon
box 7.060um 2.080um 7.230um 2.800um
paint ndc
box 7.060um 2.000um 7.230um 2.880um
paint locali
box 7.060um 2.080um 7.230um 2.800um
paint mcon
box 7.500um 2.080um 7.670um 2.800um
paint ndc
box 7.500um 2.000um 7.670um 2.880um
paint locali
box 7.500um 2.080um 7.670um 2.800um
paint mcon
box 7.940um 2.080um 8.110um 2.800um
paint ndc
box 7.940um 2.000um 8.110um 2.880um
paint locali
box 7.940um 2.080um 8.110um 2.800um
paint mcon
box 8.380um 2.080um 8.550um 2.800um
paint ndc
box 8.380um 2.000um 8.550um 2.880um
paint locali
box 8.380um 2.080um 8.550um 2.800um
paint mcon
box 8.820um 2.080um 8.990um 2.800um
paint ndc
box 8.820um 2.000um 8.990um 2.880um
paint locali
box 8.820um 2.080um 8.990um 2.800um
paint mcon
box 9.260um 2.080um 9.430um 2.800um
paint ndc
box 9.260um 2.000um 9.430um 2.880um
paint locali
box 9.260um 2.080um 9.430um 2.800um
paint mcon
box 9.700um 2.080um 9.870um 2.800um
paint ndc
box 9.700um 2.000um 9.870um 2.880um
paint locali
box 9.700um 2.080um 9.870um 2.800um
paint mcon
box 10.140um 2.080um 10.310um 2.800um
paint ndc
box 10.140um 2.000um 10.310um 2.880um
paint locali
box 10.140um 2.080um 10.310um 2.800um
paint mcon
box 10.580um 2.080um 10.750um 2.800um
paint ndc
box 10.580um 2.000um 10.750um 2.880um
paint locali
box 10.580um 2.080um 10.750um 2.800um
paint mcon
box 11.020um 2.080um 11.190um 2.800um
paint ndc
box 11.020um 2.000um 11.190um 2.880um
paint locali
box 11.020um 2.080um 11.190um 2.800um
paint mcon
box 11.460um 2.080um 11.630um 2.800um
paint ndc
box 11.460um 2.000um 11.630um 2.880um
paint locali
box 11.460um 2.080um 11.630um 2.800um
paint mcon
box 11.900um 2.080um 12.070um 2.800um
paint ndc
box 11.900um 2.000um 12.070um 2.880um
paint locali
box 11.900um 2.080um 12.070um 2.800um
paint mcon
box 12.340um 2.080um 12.510um 2.800um
paint ndc
box 12.340um 2.000um 12.510um 2.880um
paint locali
box 12.340um 2.080um 12.510um 2.800um
paint mcon
box 12.780um 2.080um 12.950um 2.800um
paint ndc
box 12.780um 2.000um 12.950um 2.880um
paint locali
box 12.780um 2.080um 12.950um 2.800um
paint mcon
box 13.220um 2.080um 13.390um 2.800um
paint ndc
box 13.220um 2.000um 13.390um 2.880um
paint locali
box 13.220um 2.080um 13.390um 2.800um
paint mcon
box 13.660um 2.080um 13.830um 2.800um
paint ndc
box 13.660um 2.000um 13.830um 2.880um
paint locali
box 13.660um 2.080um 13.830um 2.800um
paint mcon
box 14.100um 2.080um 14.270um 2.800um
paint ndc
box 14.100um 2.000um 14.270um 2.880um
paint locali
box 14.100um 2.080um 14.270um 2.800um
paint mcon
box 14.540um 2.080um 14.710um 2.800um
paint ndc
box 14.540um 2.000um 14.710um 2.880um
paint locali
box 14.540um 2.080um 14.710um 2.800um
paint mcon
box 14.980um 2.080um 15.150um 2.800um
paint ndc
box 14.980um 2.000um 15.150um 2.880um
paint locali
box 14.980um 2.080um 15.150um 2.800um
paint mcon
box 1.310um 2.020um 1.540um 3.440um
paint metal1
box 2.190um 2.020um 2.420um 3.440um
paint metal1
box 3.070um 2.020um 3.300um 3.440um
paint metal1
box 3.950um 2.020um 4.180um 3.440um
paint metal1
box 4.830um 2.020um 5.060um 3.440um
paint metal1
box 5.710um 2.020um 5.940um 3.440um
paint metal1
box 6.590um 2.020um 6.820um 3.440um
paint metal1
box 7.470um 2.020um 7.700um 3.440um
paint metal1
box 8.350um 2.020um 8.580um 3.440um
paint metal1
box 9.230um 2.020um 9.460um 3.440um
paint metal1
box 10.110um 2.020um 10.340um 3.440um
paint metal1
box 10.990um 2.020um 11.220um 3.440um
paint metal1
box 11.870um 2.020um 12.100um 3.440um
paint metal1
box 12.750um 2.020um 12.980um 3.440um
paint metal1
box 13.630um 2.020um 13.860um 3.440um
paint metal1
box 14.510um 2.020um 14.740um 3.440um
paint metal1
box 1.310um 3.110um 14.740um 3.440um
paint metal1
box 0.870um 1.440um 1.100um 2.860um
paint metal1
box 1.750um 1.440um 1.980um 2.860um
paint metal1
box 2.630um 1.440um 2.860um 2.860um
paint metal1
box 3.510um 1.440um 3.740um 2.860um
paint metal1
box 4.390um 1.440um 4.620um 2.860um
paint metal1
box 5.270um 1.440um 5.500um 2.860um
paint metal1
box 6.150um 1.440um 6.380um 2.860um
paint metal1
box 7.030um 1.440um 7.260um 2.860um
paint metal1
box 7.910um 1.440um 8.140um 2.860um
paint metal1
box 8.790um 1.440um 9.020um 2.860um
paint metal1
box 9.670um 1.440um 9.900um 2.860um
paint metal1
box 10.550um 1.440um 10.780um 2.860um
paint metal1
box 11.430um 1.440um 11.660um 2.860um
paint metal1
box 12.310um 1.440um 12.540um 2.860um
paint metal1
box 13.190um 1.440um 13.420um 2.860um
paint metal1
box 14.070um 1.440um 14.300um 2.860um
paint metal1
box 14.950um 1.440um 15.180um 2.860um
paint metal1
box 0.870um 1.440um 15.180um 1.770um
paint metal1
box 1.130um 1.190um 1.280um 2.990um
paint poly
box 1.570um 1.190um 1.720um 2.990um
paint poly
box 2.010um 1.190um 2.160um 2.990um
paint poly
box 2.450um 1.190um 2.600um 2.990um
paint poly
box 2.890um 1.190um 3.040um 2.990um
paint poly
box 3.330um 1.190um 3.480um 2.990um
paint poly
box 3.770um 1.190um 3.920um 2.990um
paint poly
box 4.210um 1.190um 4.360um 2.990um
paint poly
box 4.650um 1.190um 4.800um 2.990um
paint poly
box 5.090um 1.190um 5.240um 2.990um
paint poly
box 5.530um 1.190um 5.680um 2.990um
paint poly
box 5.970um 1.190um 6.120um 2.990um
paint poly
box 6.410um 1.190um 6.560um 2.990um
paint poly
box 6.850um 1.190um 7.000um 2.990um
paint poly
box 7.290um 1.190um 7.440um 2.990um
paint poly
box 7.730um 1.190um 7.880um 2.990um
paint poly
box 8.170um 1.190um 8.320um 2.990um
paint poly
box 8.610um 1.190um 8.760um 2.990um
paint poly
box 9.050um 1.190um 9.200um 2.990um
paint poly
box 9.490um 1.190um 9.640um 2.990um
paint poly
box 9.930um 1.190um 10.080um 2.990um
paint poly
box 10.370um 1.190um 10.520um 2.990um
paint poly
box 10.810um 1.190um 10.960um 2.990um
paint poly
box 11.250um 1.190um 11.400um 2.990um
paint poly
box 11.690um 1.190um 11.840um 2.990um
paint poly
box 12.130um 1.190um 12.280um 2.990um
paint poly
box 12.570um 1.190um 12.720um 2.990um
paint poly
box 13.010um 1.190um 13.160um 2.990um
paint poly
box 13.450um 1.190um 13.600um 2.990um
paint poly
box 13.890um 1.190um 14.040um 2.990um
paint poly
box 14.330um 1.190um 14.480um 2.990um
paint poly
box 14.770um 1.190um 14.920um 2.990um
paint poly
box 1.130um 0.840um 14.920um 1.190um
paint poly
box 1.210um 0.930um 14.840um 1.100um
paint pc
box 1.130um 0.930um 14.920um 1.100um
paint locali
box 1.210um 0.930um 14.840um 1.100um
paint mcon
box 1.150um 0.900um 14.900um 1.130um
paint metal1
box 28.665um 13.840um 28.805um 28.850um
paint metal1
box 28.665um 2.690um 28.805um 13.840um
paint metal1
box 30.535um 12.490um 31.355um 12.790um
paint metal2
box 30.665um 12.640um 30.805um 25.410um
paint metal1
box 30.605um 12.510um 30.865um 12.770um
paint via1
box 30.605um 12.480um 30.865um 12.800um
paint metal1
box 31.085um 12.640um 31.225um 32.290um
paint metal1
box 31.025um 12.510um 31.285um 12.770um
paint via1
box 31.025um 12.480um 31.285um 12.800um
paint metal1
box 30.665um 6.440um 30.805um 12.640um
paint metal1
box 30.605um 6.310um 30.865um 6.570um
paint via1
box 30.605um 6.280um 30.865um 6.600um
paint metal1
box 30.375um 6.310um 30.635um 6.570um
paint via1
box 30.375um 6.280um 30.635um 6.600um
paint metal1
box 30.345um 6.280um 30.895um 6.600um
paint metal2
box 30.435um 3.110um 30.575um 6.440um
paint metal1
box 32.955um 11.290um 34.615um 11.590um
paint metal2
box 33.085um 11.440um 33.225um 18.530um
paint metal1
box 33.025um 11.310um 33.285um 11.570um
paint via1
box 33.025um 11.280um 33.285um 11.600um
paint metal1
box 33.505um 11.440um 33.645um 21.970um
paint metal1
box 33.445um 11.310um 33.705um 11.570um
paint via1
box 33.445um 11.280um 33.705um 11.600um
paint metal1
box 33.925um 11.440um 34.065um 35.730um
paint metal1
box 33.865um 11.310um 34.125um 11.570um
paint via1
box 33.865um 11.280um 34.125um 11.600um
paint metal1
box 34.345um 11.440um 34.485um 39.170um
paint metal1
box 34.285um 11.310um 34.545um 11.570um
paint via1
box 34.285um 11.280um 34.545um 11.600um
paint metal1
box 33.085um 5.840um 33.225um 11.440um
paint metal1
box 33.025um 5.710um 33.285um 5.970um
paint via1
box 33.025um 5.680um 33.285um 6.000um
paint metal1
box 32.975um 5.710um 33.235um 5.970um
paint via1
box 32.975um 5.680um 33.235um 6.000um
paint metal1
box 32.945um 5.680um 33.315um 6.000um
paint metal2
box 33.035um 3.110um 33.175um 5.840um
paint metal1
box 25.275um 10.090um 37.875um 10.390um
paint metal2
box 25.405um 10.240um 25.545um 25.410um
paint metal1
box 25.345um 10.110um 25.605um 10.370um
paint via1
box 25.345um 10.080um 25.605um 10.400um
paint metal1
box 25.825um 10.240um 25.965um 28.850um
paint metal1
box 25.765um 10.110um 26.025um 10.370um
paint via1
box 25.765um 10.080um 26.025um 10.400um
paint metal1
box 26.245um 10.240um 26.385um 32.290um
paint metal1
box 26.185um 10.110um 26.445um 10.370um
paint via1
box 26.185um 10.080um 26.445um 10.400um
paint metal1
box 26.665um 10.240um 26.805um 35.730um
paint metal1
box 26.605um 10.110um 26.865um 10.370um
paint via1
box 26.605um 10.080um 26.865um 10.400um
paint metal1
box 36.345um 10.240um 36.485um 21.970um
paint metal1
box 36.285um 10.110um 36.545um 10.370um
paint via1
box 36.285um 10.080um 36.545um 10.400um
paint metal1
box 36.765um 10.240um 36.905um 25.410um
paint metal1
box 36.705um 10.110um 36.965um 10.370um
paint via1
box 36.705um 10.080um 36.965um 10.400um
paint metal1
box 37.185um 10.240um 37.325um 28.850um
paint metal1
box 37.125um 10.110um 37.385um 10.370um
paint via1
box 37.125um 10.080um 37.385um 10.400um
paint metal1
box 37.605um 10.240um 37.745um 32.290um
paint metal1
box 37.545um 10.110um 37.805um 10.370um
paint via1
box 37.545um 10.080um 37.805um 10.400um
paint metal1
box 25.405um 3.110um 25.545um 10.240um
paint metal1
box 18.755um 8.890um 44.395um 9.190um
paint metal2
box 18.885um 9.040um 19.025um 21.970um
paint metal1
box 18.825um 8.910um 19.085um 9.170um
paint via1
box 18.825um 8.880um 19.085um 9.200um
paint metal1
box 19.305um 9.040um 19.445um 25.410um
paint metal1
box 19.245um 8.910um 19.505um 9.170um
paint via1
box 19.245um 8.880um 19.505um 9.200um
paint metal1
box 19.725um 9.040um 19.865um 28.850um
paint metal1
box 19.665um 8.910um 19.925um 9.170um
paint via1
box 19.665um 8.880um 19.925um 9.200um
paint metal1
box 20.145um 9.040um 20.285um 32.290um
paint metal1
box 20.085um 8.910um 20.345um 9.170um
paint via1
box 20.085um 8.880um 20.345um 9.200um
paint metal1
box 20.565um 9.040um 20.705um 35.730um
paint metal1
box 20.505um 8.910um 20.765um 9.170um
paint via1
box 20.505um 8.880um 20.765um 9.200um
paint metal1
box 22.565um 9.040um 22.705um 18.530um
paint metal1
box 22.505um 8.910um 22.765um 9.170um
paint via1
box 22.505um 8.880um 22.765um 9.200um
paint metal1
box 22.985um 9.040um 23.125um 21.970um
paint metal1
box 22.925um 8.910um 23.185um 9.170um
paint via1
box 22.925um 8.880um 23.185um 9.200um
paint metal1
box 23.405um 9.040um 23.545um 39.170um
paint metal1
box 23.345um 8.910um 23.605um 9.170um
paint via1
box 23.345um 8.880um 23.605um 9.200um
paint metal1
box 39.605um 9.040um 39.745um 18.530um
paint metal1
box 39.545um 8.910um 39.805um 9.170um
paint via1
box 39.545um 8.880um 39.805um 9.200um
paint metal1
box 40.025um 9.040um 40.165um 35.730um
paint metal1
box 39.965um 8.910um 40.225um 9.170um
paint via1
box 39.965um 8.880um 40.225um 9.200um
paint metal1
box 40.445um 9.040um 40.585um 39.170um
paint metal1
box 40.385um 8.910um 40.645um 9.170um
paint via1
box 40.385um 8.880um 40.645um 9.200um
paint metal1
box 42.445um 9.040um 42.585um 21.970um
paint metal1
box 42.385um 8.910um 42.645um 9.170um
paint via1
box 42.385um 8.880um 42.645um 9.200um
paint metal1
box 42.865um 9.040um 43.005um 25.410um
paint metal1
box 42.805um 8.910um 43.065um 9.170um
paint via1
box 42.805um 8.880um 43.065um 9.200um
paint metal1
box 43.285um 9.040um 43.425um 28.850um
paint metal1
box 43.225um 8.910um 43.485um 9.170um
paint via1
box 43.225um 8.880um 43.485um 9.200um
paint metal1
box 43.705um 9.040um 43.845um 32.290um
paint metal1
box 43.645um 8.910um 43.905um 9.170um
paint via1
box 43.645um 8.880um 43.905um 9.200um
paint metal1
box 44.125um 9.040um 44.265um 35.730um
paint metal1
box 44.065um 8.910um 44.325um 9.170um
paint via1
box 44.065um 8.880um 44.325um 9.200um
paint metal1
box 18.885um 3.110um 19.025um 9.040um
paint metal1
box 7.295um 7.690um 55.855um 7.990um
paint metal2
box 7.425um 7.840um 7.565um 18.530um
paint metal1
box 7.365um 7.710um 7.625um 7.970um
paint via1
box 7.365um 7.680um 7.625um 8.000um
paint metal1
box 7.845um 7.840um 7.985um 21.970um
paint metal1
box 7.785um 7.710um 8.045um 7.970um
paint via1
box 7.785um 7.680um 8.045um 8.000um
paint metal1
box 8.265um 7.840um 8.405um 25.410um
paint metal1
box 8.205um 7.710um 8.465um 7.970um
paint via1
box 8.205um 7.680um 8.465um 8.000um
paint metal1
box 8.685um 7.840um 8.825um 28.850um
paint metal1
box 8.625um 7.710um 8.885um 7.970um
paint via1
box 8.625um 7.680um 8.885um 8.000um
paint metal1
box 9.105um 7.840um 9.245um 32.290um
paint metal1
box 9.045um 7.710um 9.305um 7.970um
paint via1
box 9.045um 7.680um 9.305um 8.000um
paint metal1
box 9.525um 7.840um 9.665um 35.730um
paint metal1
box 9.465um 7.710um 9.725um 7.970um
paint via1
box 9.465um 7.680um 9.725um 8.000um
paint metal1
box 9.945um 7.840um 10.085um 39.170um
paint metal1
box 9.885um 7.710um 10.145um 7.970um
paint via1
box 9.885um 7.680um 10.145um 8.000um
paint metal1
box 11.945um 7.840um 12.085um 18.530um
paint metal1
box 11.885um 7.710um 12.145um 7.970um
paint via1
box 11.885um 7.680um 12.145um 8.000um
paint metal1
box 12.365um 7.840um 12.505um 21.970um
paint metal1
box 12.305um 7.710um 12.565um 7.970um
paint via1
box 12.305um 7.680um 12.565um 8.000um
paint metal1
box 12.785um 7.840um 12.925um 25.410um
paint metal1
box 12.725um 7.710um 12.985um 7.970um
paint via1
box 12.725um 7.680um 12.985um 8.000um
paint metal1
box 13.205um 7.840um 13.345um 28.850um
paint metal1
box 13.145um 7.710um 13.405um 7.970um
paint via1
box 13.145um 7.680um 13.405um 8.000um
paint metal1
box 13.625um 7.840um 13.765um 32.290um
paint metal1
box 13.565um 7.710um 13.825um 7.970um
paint via1
box 13.565um 7.680um 13.825um 8.000um
paint metal1
box 14.045um 7.840um 14.185um 35.730um
paint metal1
box 13.985um 7.710um 14.245um 7.970um
paint via1
box 13.985um 7.680um 14.245um 8.000um
paint metal1
box 14.465um 7.840um 14.605um 39.170um
paint metal1
box 14.405um 7.710um 14.665um 7.970um
paint via1
box 14.405um 7.680um 14.665um 8.000um
paint metal1
box 16.465um 7.840um 16.605um 18.530um
paint metal1
box 16.405um 7.710um 16.665um 7.970um
paint via1
box 16.405um 7.680um 16.665um 8.000um
paint metal1
box 16.885um 7.840um 17.025um 39.170um
paint metal1
box 16.825um 7.710um 17.085um 7.970um
paint via1
box 16.825um 7.680um 17.085um 8.000um
paint metal1
box 46.125um 7.840um 46.265um 18.530um
paint metal1
box 46.065um 7.710um 46.325um 7.970um
paint via1
box 46.065um 7.680um 46.325um 8.000um
paint metal1
box 46.545um 7.840um 46.685um 39.170um
paint metal1
box 46.485um 7.710um 46.745um 7.970um
paint via1
box 46.485um 7.680um 46.745um 8.000um
paint metal1
box 48.545um 7.840um 48.685um 18.530um
paint metal1
box 48.485um 7.710um 48.745um 7.970um
paint via1
box 48.485um 7.680um 48.745um 8.000um
paint metal1
box 48.965um 7.840um 49.105um 21.970um
paint metal1
box 48.905um 7.710um 49.165um 7.970um
paint via1
box 48.905um 7.680um 49.165um 8.000um
paint metal1
box 49.385um 7.840um 49.525um 25.410um
paint metal1
box 49.325um 7.710um 49.585um 7.970um
paint via1
box 49.325um 7.680um 49.585um 8.000um
paint metal1
box 49.805um 7.840um 49.945um 28.850um
paint metal1
box 49.745um 7.710um 50.005um 7.970um
paint via1
box 49.745um 7.680um 50.005um 8.000um
paint metal1
box 50.225um 7.840um 50.365um 32.290um
paint metal1
box 50.165um 7.710um 50.425um 7.970um
paint via1
box 50.165um 7.680um 50.425um 8.000um
paint metal1
box 50.645um 7.840um 50.785um 35.730um
paint metal1
box 50.585um 7.710um 50.845um 7.970um
paint via1
box 50.585um 7.680um 50.845um 8.000um
paint metal1
box 51.065um 7.840um 51.205um 39.170um
paint metal1
box 51.005um 7.710um 51.265um 7.970um
paint via1
box 51.005um 7.680um 51.265um 8.000um
paint metal1
box 53.065um 7.840um 53.205um 18.530um
paint metal1
box 53.005um 7.710um 53.265um 7.970um
paint via1
box 53.005um 7.680um 53.265um 8.000um
paint metal1
box 53.485um 7.840um 53.625um 21.970um
paint metal1
box 53.425um 7.710um 53.685um 7.970um
paint via1
box 53.425um 7.680um 53.685um 8.000um
paint metal1
box 53.905um 7.840um 54.045um 25.410um
paint metal1
box 53.845um 7.710um 54.105um 7.970um
paint via1
box 53.845um 7.680um 54.105um 8.000um
paint metal1
box 54.325um 7.840um 54.465um 28.850um
paint metal1
box 54.265um 7.710um 54.525um 7.970um
paint via1
box 54.265um 7.680um 54.525um 8.000um
paint metal1
box 54.745um 7.840um 54.885um 32.290um
paint metal1
box 54.685um 7.710um 54.945um 7.970um
paint via1
box 54.685um 7.680um 54.945um 8.000um
paint metal1
box 55.165um 7.840um 55.305um 35.730um
paint metal1
box 55.105um 7.710um 55.365um 7.970um
paint via1
box 55.105um 7.680um 55.365um 8.000um
paint metal1
box 55.585um 7.840um 55.725um 39.170um
paint metal1
box 55.525um 7.710um 55.785um 7.970um
paint via1
box 55.525um 7.680um 55.785um 8.000um
paint metal1
box 7.425um 3.110um 7.565um 7.840um
paint metal1
box 0.000um 0.000um 59.875um 0.340um
paint psubdiff
box 0.000um 45.100um 59.875um 45.440um
paint psubdiff
box 0.000um 0.340um 0.340um 45.100um
paint psubdiff
box 59.535um 0.340um 59.875um 45.100um
paint psubdiff
box 0.130um 0.085um 59.745um 0.255um
paint psc
box 0.130um 0.085um 59.745um 0.255um
paint mcon
box 0.130um 45.185um 59.745um 45.355um
paint psc
box 0.130um 45.185um 59.745um 45.355um
paint mcon
box 0.085um 0.540um 0.255um 44.900um
paint psc
box 0.085um 0.540um 0.255um 44.900um
paint mcon
box 59.620um 0.540um 59.790um 44.900um
paint psc
box 59.620um 0.540um 59.790um 44.900um
paint mcon
box 0.040um 0.040um 59.835um 0.300um
paint locali
box 0.040um 45.140um 59.835um 45.400um
paint locali
box 0.040um 0.300um 0.300um 45.140um
paint locali
box 59.575um 0.300um 59.835um 45.140um
paint locali
box 0.025um 0.025um 59.850um 0.315um
paint metal1
box 0.025um 45.125um 59.850um 45.415um
paint metal1
box 0.025um 0.315um 0.315um 45.125um
paint metal1
box 59.560um 0.315um 59.850um 45.125um
paint metal1
box 0.265um 1.440um 59.610um 1.770um
paint metal1
box 4.865um 42.470um 5.145um 42.750um
paint via2
box 4.805um 42.410um 5.205um 42.810um
paint metal2
box 4.875um 42.480um 5.135um 42.740um
paint via1
box 0.265um 42.410um 5.205um 42.810um
paint metal1
box 58.005um 42.470um 58.285um 42.750um
paint via2
box 57.945um 42.410um 58.345um 42.810um
paint metal2
box 58.015um 42.480um 58.275um 42.740um
paint via1
box 57.945um 42.410um 59.610um 42.810um
paint metal1
box 8.105um 18.980um 9.405um 20.280um
label TOP c metal4
port make 1
port TOP class inout
port TOP use signal
box 0.025um 0.025um 59.850um 0.315um
label VSS c metal1
port make 2
port VSS class inout
port VSS use ground
box 28.460um 0.900um 29.010um 1.130um
label B0 c metal1
port make 3
port B0 class input
port B0 use signal
box 30.230um 0.900um 30.780um 1.130um
label B1 c metal1
port make 4
port B1 class input
port B1 use signal
box 32.000um 0.900um 33.430um 1.130um
label B2 c metal1
port make 5
port B2 class input
port B2 use signal
box 24.050um 0.900um 27.240um 1.130um
label B3 c metal1
port make 6
port B3 class input
port B3 use signal
box 16.120um 0.900um 22.830um 1.130um
label B4 c metal1
port make 7
port B4 class input
port B4 use signal
box 1.150um 0.900um 14.900um 1.130um
label B5 c metal1
port make 8
port B5 class input
port B5 use signal
