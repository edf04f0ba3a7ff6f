# capbank6
box 4.255um 13.940um 5.755um 15.440um
paint mimcap
box 4.115um 13.340um 5.895um 15.580um
paint metal3
box 4.455um 14.140um 5.555um 15.240um
paint mimcc
box 4.355um 14.040um 5.655um 15.340um
paint metal4
box 8.005um 13.940um 9.505um 15.440um
paint mimcap
box 7.865um 13.340um 9.645um 15.580um
paint metal3
box 8.205um 14.140um 9.305um 15.240um
paint mimcc
box 8.105um 14.040um 9.405um 15.340um
paint metal4
box 12.525um 13.940um 14.025um 15.440um
paint mimcap
box 12.385um 13.340um 14.165um 15.580um
paint metal3
box 12.725um 14.140um 13.825um 15.240um
paint mimcc
box 12.625um 14.040um 13.925um 15.340um
paint metal4
box 17.835um 13.940um 19.335um 15.440um
paint mimcap
box 17.695um 13.340um 19.475um 15.580um
paint metal3
box 18.035um 14.140um 19.135um 15.240um
paint mimcc
box 17.935um 14.040um 19.235um 15.340um
paint metal4
box 23.935um 13.940um 25.435um 15.440um
paint mimcap
box 23.795um 13.340um 25.575um 15.580um
paint metal3
box 24.135um 14.140um 25.235um 15.240um
paint mimcc
box 24.035um 14.040um 25.335um 15.340um
paint metal4
box 30.825um 13.940um 32.325um 15.440um
paint mimcap
box 30.685um 13.340um 32.465um 15.580um
paint metal3
box 31.025um 14.140um 32.125um 15.240um
paint mimcc
box 30.925um 14.040um 32.225um 15.340um
paint metal4
box 37.715um 13.940um 39.215um 15.440um
paint mimcap
box 37.575um 13.340um 39.355um 15.580um
paint metal3
box 37.915um 14.140um 39.015um 15.240um
paint mimcc
box 37.815um 14.040um 39.115um 15.340um
paint metal4
box 43.815um 13.940um 45.315um 15.440um
paint mimcap
box 43.675um 13.340um 45.455um 15.580um
paint metal3
box 44.015um 14.140um 45.115um 15.240um
paint mimcc
box 43.915um 14.040um 45.215um 15.340um
paint metal4
box 49.125um 13.940um 50.625um 15.440um
paint mimcap
box 48.985um 13.340um 50.765um 15.580um
paint metal3
box 49.325um 14.140um 50.425um 15.240um
paint mimcc
box 49.225um 14.040um 50.525um 15.340um
paint metal4
box 53.645um 13.940um 55.145um 15.440um
paint mimcap
box 53.505um 13.340um 55.285um 15.580um
paint metal3
box 53.845um 14.140um 54.945um 15.240um
paint mimcc
box 53.745um 14.040um 55.045um 15.340um
paint metal4
box 57.395um 13.940um 58.895um 15.440um
paint mimcap
box 57.255um 13.340um 59.035um 15.580um
paint metal3
box 57.595um 14.140um 58.695um 15.240um
paint mimcc
box 57.495um 14.040um 58.795um 15.340um
paint metal4
box 4.255um 17.380um 5.755um 18.880um
paint mimcap
box 4.115um 16.780um 5.895um 19.020um
paint metal3
box 4.455um 17.580um 5.555um 18.680um
paint mimcc
box 4.355um 17.480um 5.655um 18.780um
paint metal4
box 8.005um 17.380um 9.505um 18.880um
paint mimcap
box 7.865um 16.780um 9.645um 19.020um
paint metal3
box 8.205um 17.580um 9.305um 18.680um
paint mimcc
box 8.105um 17.480um 9.405um 18.780um
paint metal4
box 12.525um 17.380um 14.025um 18.880um
paint mimcap
box 12.385um 16.780um 14.165um 19.020um
paint metal3
box 12.725um 17.580um 13.825um 18.680um
paint mimcc
box 12.625um 17.480um 13.925um 18.780um
paint metal4
box 17.835um 17.380um 19.335um 18.880um
paint mimcap
box 17.695um 16.780um 19.475um 19.020um
paint metal3
box 18.035um 17.580um 19.135um 18.680um
paint mimcc
box 17.935um 17.480um 19.235um 18.780um
paint metal4
box 23.935um 17.380um 25.435um 18.880um
paint mimcap
box 23.795um 16.780um 25.575um 19.020um
paint metal3
box 24.135um 17.580um 25.235um 18.680um
paint mimcc
box 24.035um 17.480um 25.335um 18.780um
paint metal4
box 30.825um 17.380um 32.325um 18.880um
paint mimcap
box 30.685um 16.780um 32.465um 19.020um
paint metal3
box 31.025um 17.580um 32.125um 18.680um
paint mimcc
box 30.925um 17.480um 32.225um 18.780um
paint metal4
box 37.715um 17.380um 39.215um 18.880um
paint mimcap
box 37.575um 16.780um 39.355um 19.020um
paint metal3
box 37.915um 17.580um 39.015um 18.680um
paint mimcc
box 37.815um 17.480um 39.115um 18.780um
paint metal4
box 43.815um 17.380um 45.315um 18.880um
paint mimcap
box 43.675um 16.780um 45.455um 19.020um
paint metal3
box 44.015um 17.580um 45.115um 18.680um
paint mimcc
box 43.915um 17.480um 45.215um 18.780um
paint metal4
box 49.125um 17.380um 50.625um 18.880um
paint mimcap
box 48.985um 16.780um 50.765um 19.020um
paint metal3
box 49.325um 17.580um 50.425um 18.680um
paint mimcc
box 49.225um 17.480um 50.525um 18.780um
paint metal4
box 53.645um 17.380um 55.145um 18.880um
paint mimcap
box 53.505um 16.780um 55.285um 19.020um
paint metal3
box 53.845um 17.580um 54.945um 18.680um
paint mimcc
box 53.745um 17.480um 55.045um 18.780um
paint metal4
box 57.395um 17.380um 58.895um 18.880um
paint mimcap
box 57.255um 16.780um 59.035um 19.020um
paint metal3
box 57.595um 17.580um 58.695um 18.680um
paint mimcc
box 57.495um 17.480um 58.795um 18.780um
paint metal4
box 4.255um 20.820um 5.755um 22.320um
paint mimcap
box 4.115um 20.220um 5.895um 22.460um
paint metal3
box 4.455um 21.020um 5.555um 22.120um
paint mimcc
box 4.355um 20.920um 5.655um 22.220um
paint metal4
box 8.005um 20.820um 9.505um 22.320um
paint mimcap
box 7.865um 20.220um 9.645um 22.460um
paint metal3
box 8.205um 21.020um 9.305um 22.120um
paint mimcc
box 8.105um 20.920um 9.405um 22.220um
paint metal4
box 12.525um 20.820um 14.025um 22.320um
paint mimcap
box 12.385um 20.220um 14.165um 22.460um
paint metal3
box 12.725um 21.020um 13.825um 22.120um
paint mimcc
box 12.625um 20.920um 13.925um 22.220um
paint metal4
box 17.835um 20.820um 19.335um 22.320um
paint mimcap
box 17.695um 20.220um 19.475um 22.460um
paint metal3
box 18.035um 21.020um 19.135um 22.120um
paint mimcc
box 17.935um 20.920um 19.235um 22.220um
paint metal4
box 23.935um 20.820um 25.435um 22.320um
paint mimcap
box 23.795um 20.220um 25.575um 22.460um
paint metal3
box 24.135um 21.020um 25.235um 22.120um
paint mimcc
box 24.035um 20.920um 25.335um 22.220um
paint metal4
box 30.825um 20.820um 32.325um 22.320um
paint mimcap
box 30.685um 20.220um 32.465um 22.460um
paint metal3
box 31.025um 21.020um 32.125um 22.120um
paint mimcc
box 30.925um 20.920um 32.225um 22.220um
paint metal4
box 37.715um 20.820um 39.215um 22.320um
paint mimcap
box 37.575um 20.220um 39.355um 22.460um
paint metal3
box 37.915um 21.020um 39.015um 22.120um
paint mimcc
box 37.815um 20.920um 39.115um 22.220um
paint metal4
box 43.815um 20.820um 45.315um 22.320um
paint mimcap
box 43.675um 20.220um 45.455um 22.460um
paint metal3
box 44.015um 21.020um 45.115um 22.120um
paint mimcc
box 43.915um 20.920um 45.215um 22.220um
paint metal4
box 49.125um 20.820um 50.625um 22.320um
paint mimcap
box 48.985um 20.220um 50.765um 22.460um
paint metal3
box 49.325um 21.020um 50.425um 22.120um
paint mimcc
box 49.225um 20.920um 50.525um 22.220um
paint metal4
box 53.645um 20.820um 55.145um 22.320um
paint mimcap
box 53.505um 20.220um 55.285um 22.460um
paint metal3
box 53.845um 21.020um 54.945um 22.120um
paint mimcc
box 53.745um 20.920um 55.045um 22.220um
paint metal4
box 57.395um 20.820um 58.895um 22.320um
paint mimcap
box 57.255um 20.220um 59.035um 22.460um
paint metal3
box 57.595um 21.020um 58.695um 22.120um
paint mimcc
box 57.495um 20.920um 58.795um 22.220um
paint metal4
box 4.255um 24.260um 5.755um 25.760um
paint mimcap
box 4.115um 23.660um 5.895um 25.900um
paint metal3
box 4.455um 24.460um 5.555um 25.560um
paint mimcc
box 4.355um 24.360um 5.655um 25.660um
paint metal4
box 8.005um 24.260um 9.505um 25.760um
paint mimcap
box 7.865um 23.660um 9.645um 25.900um
paint metal3
box 8.205um 24.460um 9.305um 25.560um
paint mimcc
box 8.105um 24.360um 9.405um 25.660um
paint metal4
box 12.525um 24.260um 14.025um 25.760um
paint mimcap
box 12.385um 23.660um 14.165um 25.900um
paint metal3
box 12.725um 24.460um 13.825um 25.560um
paint mimcc
box 12.625um 24.360um 13.925um 25.660um
paint metal4
box 17.835um 24.260um 19.335um 25.760um
paint mimcap
box 17.695um 23.660um 19.475um 25.900um
paint metal3
box 18.035um 24.460um 19.135um 25.560um
paint mimcc
box 17.935um 24.360um 19.235um 25.660um
paint metal4
box 23.935um 24.260um 25.435um 25.760um
paint mimcap
box 23.795um 23.660um 25.575um 25.900um
paint metal3
box 24.135um 24.460um 25.235um 25.560um
paint mimcc
box 24.035um 24.360um 25.335um 25.660um
paint metal4
box 30.825um 24.260um 32.325um 25.760um
paint mimcap
box 30.685um 23.660um 32.465um 25.900um
paint metal3
box 31.025um 24.460um 32.125um 25.560um
paint mimcc
box 30.925um 24.360um 32.225um 25.660um
paint metal4
box 37.715um 24.260um 39.215um 25.760um
paint mimcap
box 37.575um 23.660um 39.355um 25.900um
paint metal3
box 37.915um 24.460um 39.015um 25.560um
paint mimcc
box 37.815um 24.360um 39.115um 25.660um
paint metal4
box 43.815um 24.260um 45.315um 25.760um
paint mimcap
box 43.675um 23.660um 45.455um 25.900um
paint metal3
box 44.015um 24.460um 45.115um 25.560um
paint mimcc
box 43.915um 24.360um 45.215um 25.660um
paint metal4
box 49.125um 24.260um 50.625um 25.760um
paint mimcap
box 48.985um 23.660um 50.765um 25.900um
paint metal3
box 49.325um 24.460um 50.425um 25.560um
paint mimcc
box 49.225um 24.360um 50.525um 25.660um
paint metal4
box 53.645um 24.260um 55.145um 25.760um
paint mimcap
box 53.505um 23.660um 55.285um 25.900um
paint metal3
box 53.845um 24.460um 54.945um 25.560um
paint mimcc
box 53.745um 24.360um 55.045um 25.660um
paint metal4
box 57.395um 24.260um 58.895um 25.760um
paint mimcap
box 57.255um 23.660um 59.035um 25.900um
paint metal3
box 57.595um 24.460um 58.695um 25.560um
paint mimcc
box 57.495um 24.360um 58.795um 25.660um
paint metal4
box 4.255um 27.700um 5.755um 29.200um
paint mimcap
box 4.115um 27.100um 5.895um 29.340um
paint metal3
box 4.455um 27.900um 5.555um 29.000um
paint mimcc
box 4.355um 27.800um 5.655um 29.100um
paint metal4
box 8.005um 27.700um 9.505um 29.200um
paint mimcap
box 7.865um 27.100um 9.645um 29.340um
paint metal3
box 8.205um 27.900um 9.305um 29.000um
paint mimcc
box 8.105um 27.800um 9.405um 29.100um
paint metal4
box 12.525um 27.700um 14.025um 29.200um
paint mimcap
box 12.385um 27.100um 14.165um 29.340um
paint metal3
box 12.725um 27.900um 13.825um 29.000um
paint mimcc
box 12.625um 27.800um 13.925um 29.100um
paint metal4
box 17.835um 27.700um 19.335um 29.200um
paint mimcap
box 17.695um 27.100um 19.475um 29.340um
paint metal3
box 18.035um 27.900um 19.135um 29.000um
paint mimcc
box 17.935um 27.800um 19.235um 29.100um
paint metal4
box 23.935um 27.700um 25.435um 29.200um
paint mimcap
box 23.795um 27.100um 25.575um 29.340um
paint metal3
box 24.135um 27.900um 25.235um 29.000um
paint mimcc
box 24.035um 27.800um 25.335um 29.100um
paint metal4
box 30.825um 27.700um 32.325um 29.200um
paint mimcap
box 30.685um 27.100um 32.465um 29.340um
paint metal3
box 31.025um 27.900um 32.125um 29.000um
paint mimcc
box 30.925um 27.800um 32.225um 29.100um
paint metal4
box 37.715um 27.700um 39.215um 29.200um
paint mimcap
box 37.575um 27.100um 39.355um 29.340um
paint metal3
box 37.915um 27.900um 39.015um 29.000um
paint mimcc
box 37.815um 27.800um 39.115um 29.100um
paint metal4
box 43.815um 27.700um 45.315um 29.200um
paint mimcap
box 43.675um 27.100um 45.455um 29.340um
paint metal3
box 44.015um 27.900um 45.115um 29.000um
paint mimcc
box 43.915um 27.800um 45.215um 29.100um
paint metal4
box 49.125um 27.700um 50.625um 29.200um
paint mimcap
box 48.985um 27.100um 50.765um 29.340um
paint metal3
box 49.325um 27.900um 50.425um 29.000um
paint mimcc
box 49.225um 27.800um 50.525um 29.100um
paint metal4
box 53.645um 27.700um 55.145um 29.200um
paint mimcap
box 53.505um 27.100um 55.285um 29.340um
paint metal3
box 53.845um 27.900um 54.945um 29.000um
paint mimcc
box 53.745um 27.800um 55.045um 29.100um
paint metal4
box 57.395um 27.700um 58.895um 29.200um
paint mimcap
box 57.255um 27.100um 59.035um 29.340um
paint metal3
box 57.595um 27.900um 58.695um 29.000um
paint mimcc
box 57.495um 27.800um 58.795um 29.100um
paint metal4
box 4.255um 31.140um 5.755um 32.640um
paint mimcap
box 4.115um 30.540um 5.895um 32.780um
paint metal3
box 4.455um 31.340um 5.555um 32.440um
paint mimcc
box 4.355um 31.240um 5.655um 32.540um
paint metal4
box 8.005um 31.140um 9.505um 32.640um
paint mimcap
box 7.865um 30.540um 9.645um 32.780um
paint metal3
box 8.205um 31.340um 9.305um 32.440um
paint mimcc
box 8.105um 31.240um 9.405um 32.540um
paint metal4
box 12.525um 31.140um 14.025um 32.640um
paint mimcap
box 12.385um 30.540um 14.165um 32.780um
paint metal3
box 12.725um 31.340um 13.825um 32.440um
paint mimcc
box 12.625um 31.240um 13.925um 32.540um
paint metal4
box 17.835um 31.140um 19.335um 32.640um
paint mimcap
box 17.695um 30.540um 19.475um 32.780um
paint metal3
box 18.035um 31.340um 19.135um 32.440um
paint mimcc
box 17.935um 31.240um 19.235um 32.540um
paint metal4
box 23.935um 31.140um 25.435um 32.640um
paint mimcap
box 23.795um 30.540um 25.575um 32.780um
paint metal3
box 24.135um 31.340um 25.235um 32.440um
paint mimcc
box 24.035um 31.240um 25.335um 32.540um
paint metal4
box 30.825um 31.140um 32.325um 32.640um
paint mimcap
box 30.685um 30.540um 32.465um 32.780um
paint metal3
box 31.025um 31.340um 32.125um 32.440um
paint mimcc
box 30.925um 31.240um 32.225um 32.540um
paint metal4
box 37.715um 31.140um 39.215um 32.640um
paint mimcap
box 37.575um 30.540um 39.355um 32.780um
paint metal3
box 37.915um 31.340um 39.015um 32.440um
paint mimcc
box 37.815um 31.240um 39.115um 32.540um
paint metal4
box 43.815um 31.140um 45.315um 32.640um
paint mimcap
box 43.675um 30.540um 45.455um 32.780um
paint metal3
box 44.015um 31.340um 45.115um 32.440um
paint mimcc
box 43.915um 31.240um 45.215um 32.540um
paint metal4
box 49.125um 31.140um 50.625um 32.640um
paint mimcap
box 48.985um 30.540um 50.765um 32.780um
paint metal3
box 49.325um 31.340um 50.425um 32.440um
paint mimcc
box 49.225um 31.240um 50.525um 32.540um
paint metal4
box 53.645um 31.140um 55.145um 32.640um
paint mimcap
box 53.505um 30.540um 55.285um 32.780um
paint metal3
box 53.845um 31.340um 54.945um 32.440um
paint mimcc
box 53.745um 31.240um 55.045um 32.540um
paint metal4
box 57.395um 31.140um 58.895um 32.640um
paint mimcap
box 57.255um 30.540um 59.035um 32.780um
paint metal3
box 57.595um 31.340um 58.695um 32.440um
paint mimcc
box 57.495um 31.240um 58.795um 32.540um
paint metal4
box 4.255um 34.580um 5.755um 36.080um
paint mimcap
box 4.115um 33.980um 5.895um 36.220um
paint metal3
box 4.455um 34.780um 5.555um 35.880um
paint mimcc
box 4.355um 34.680um 5.655um 35.980um
paint metal4
box 8.005um 34.580um 9.505um 36.080um
paint mimcap
box 7.865um 33.980um 9.645um 36.220um
paint metal3
box 8.205um 34.780um 9.305um 35.880um
paint mimcc
box 8.105um 34.680um 9.405um 35.980um
paint metal4
box 12.525um 34.580um 14.025um 36.080um
paint mimcap
box 12.385um 33.980um 14.165um 36.220um
paint metal3
box 12.725um 34.780um 13.825um 35.880um
paint mimcc
box 12.625um 34.680um 13.925um 35.980um
paint metal4
box 17.835um 34.580um 19.335um 36.080um
paint mimcap
box 17.695um 33.980um 19.475um 36.220um
paint metal3
box 18.035um 34.780um 19.135um 35.880um
paint mimcc
box 17.935um 34.680um 19.235um 35.980um
paint metal4
box 23.935um 34.580um 25.435um 36.080um
paint mimcap
box 23.795um 33.980um 25.575um 36.220um
paint metal3
box 24.135um 34.780um 25.235um 35.880um
paint mimcc
box 24.035um 34.680um 25.335um 35.980um
paint metal4
box 30.825um 34.580um 32.325um 36.080um
paint mimcap
box 30.685um 33.980um 32.465um 36.220um
paint metal3
box 31.025um 34.780um 32.125um 35.880um
paint mimcc
box 30.925um 34.680um 32.225um 35.980um
paint metal4
box 37.715um 34.580um 39.215um 36.080um
paint mimcap
box 37.575um 33.980um 39.355um 36.220um
paint metal3
box 37.915um 34.780um 39.015um 35.880um
paint mimcc
box 37.815um 34.680um 39.115um 35.980um
paint metal4
box 43.815um 34.580um 45.315um 36.080um
paint mimcap
box 43.675um 33.980um 45.455um 36.220um
paint metal3
box 44.015um 34.780um 45.115um 35.880um
paint mimcc
box 43.915um 34.680um 45.215um 35.980um
paint metal4
box 49.125um 34.580um 50.625um 36.080um
paint mimcap
box 48.985um 33.980um 50.765um 36.220um
paint metal3
box 49.325um 34.780um 50.425um 35.880um
paint mimcc
box 49.225um 34.680um 50.525um 35.980um
paint metal4
box 53.645um 34.580um 55.145um 36.080um
paint mimcap
box 53.505um 33.980um 55.285um 36.220um
paint metal3
box 53.845um 34.780um 54.945um 35.880um
paint mimcc
box 53.745um 34.680um 55.045um 35.980um
paint metal4
box 57.395um 34.580um 58.895um 36.080um
paint mimcap
box 57.255um 33.980um 59.035um 36.220um
paint metal3
box 57.595um 34.780um 58.695um 35.880um
paint mimcc
box 57.495um 34.680um 58.795um 35.980um
paint metal4
box 4.255um 38.020um 5.755um 39.520um
paint mimcap
box 4.115um 37.420um 5.895um 39.660um
paint metal3
box 4.455um 38.220um 5.555um 39.320um
paint mimcc
box 4.355um 38.120um 5.655um 39.420um
paint metal4
box 8.005um 38.020um 9.505um 39.520um
paint mimcap
box 7.865um 37.420um 9.645um 39.660um
paint metal3
box 8.205um 38.220um 9.305um 39.320um
paint mimcc
box 8.105um 38.120um 9.405um 39.420um
paint metal4
box 12.525um 38.020um 14.025um 39.520um
paint mimcap
box 12.385um 37.420um 14.165um 39.660um
paint metal3
box 12.725um 38.220um 13.825um 39.320um
paint mimcc
box 12.625um 38.120um 13.925um 39.420um
paint metal4
box 17.835um 38.020um 19.335um 39.520um
paint mimcap
box 17.695um 37.420um 19.475um 39.660um
paint metal3
box 18.035um 38.220um 19.135um 39.320um
paint mimcc
box 17.935um 38.120um 19.235um 39.420um
paint metal4
box 23.935um 38.020um 25.435um 39.520um
paint mimcap
box 23.795um 37.420um 25.575um 39.660um
paint metal3
box 24.135um 38.220um 25.235um 39.320um
paint mimcc
box 24.035um 38.120um 25.335um 39.420um
paint metal4
box 30.825um 38.020um 32.325um 39.520um
paint mimcap
box 30.685um 37.420um 32.465um 39.660um
paint metal3
box 31.025um 38.220um 32.125um 39.320um
paint mimcc
box 30.925um 38.120um 32.225um 39.420um
paint metal4
box 37.715um 38.020um 39.215um 39.520um
paint mimcap
box 37.575um 37.420um 39.355um 39.660um
paint metal3
box 37.915um 38.220um 39.015um 39.320um
paint mimcc
box 37.815um 38.120um 39.115um 39.420um
paint metal4
box 43.815um 38.020um 45.315um 39.520um
paint mimcap
box 43.675um 37.420um 45.455um 39.660um
paint metal3
box 44.015um 38.220um 45.115um 39.320um
paint mimcc
box 43.915um 38.120um 45.215um 39.420um
paint metal4
box 49.125um 38.020um 50.625um 39.520um
paint mimcap
box 48.985um 37.420um 50.765um 39.660um
paint metal3
box 49.325um 38.220um 50.425um 39.320um
paint mimcc
box 49.225um 38.120um 50.525um 39.420um
paint metal4
box 53.645um 38.020um 55.145um 39.520um
paint mimcap
box 53.505um 37.420um 55.285um 39.660um
paint metal3
box 53.845um 38.220um 54.945um 39.320um
paint mimcc
box 53.745um 38.120um 55.045um 39.420um
paint metal4
box 57.395um 38.020um 58.895um 39.520um
paint mimcap
box 57.255um 37.420um 59.035um 39.660um
paint metal3
box 57.595um 38.220um 58.695um 39.320um
paint mimcc
box 57.495um 38.120um 58.795um 39.420um
paint metal4
box 4.255um 41.460um 5.755um 42.960um
paint mimcap
box 4.115um 40.860um 5.895um 43.100um
paint metal3
box 4.455um 41.660um 5.555um 42.760um
paint mimcc
box 4.355um 41.560um 5.655um 42.860um
paint metal4
box 8.005um 41.460um 9.505um 42.960um
paint mimcap
box 7.865um 40.860um 9.645um 43.100um
paint metal3
box 8.205um 41.660um 9.305um 42.760um
paint mimcc
box 8.105um 41.560um 9.405um 42.860um
paint metal4
box 12.525um 41.460um 14.025um 42.960um
paint mimcap
box 12.385um 40.860um 14.165um 43.100um
paint metal3
box 12.725um 41.660um 13.825um 42.760um
paint mimcc
box 12.625um 41.560um 13.925um 42.860um
paint metal4
box 17.835um 41.460um 19.335um 42.960um
paint mimcap
box 17.695um 40.860um 19.475um 43.100um
paint metal3
box 18.035um 41.660um 19.135um 42.760um
paint mimcc
box 17.935um 41.560um 19.235um 42.860um
paint metal4
box 23.935um 41.460um 25.435um 42.960um
paint mimcap
box 23.795um 40.860um 25.575um 43.100um
paint metal3
box 24.135um 41.660um 25.235um 42.760um
paint mimcc
box 24.035um 41.560um 25.335um 42.860um
paint metal4
box 30.825um 41.460um 32.325um 42.960um
paint mimcap
box 30.685um 40.860um 32.465um 43.100um
paint metal3
box 31.025um 41.660um 32.125um 42.760um
paint mimcc
box 30.925um 41.560um 32.225um 42.860um
paint metal4
box 37.715um 41.460um 39.215um 42.960um
paint mimcap
box 37.575um 40.860um 39.355um 43.100um
paint metal3
box 37.915um 41.660um 39.015um 42.760um
paint mimcc
box 37.815um 41.560um 39.115um 42.860um
paint metal4
box 43.815um 41.460um 45.315um 42.960um
paint mimcap
box 43.675um 40.860um 45.455um 43.100um
paint metal3
box 44.015um 41.660um 45.115um 42.760um
paint mimcc
box 43.915um 41.560um 45.215um 42.860um
paint metal4
box 49.125um 41.460um 50.625um 42.960um
paint mimcap
box 48.985um 40.860um 50.765um 43.100um
paint metal3
box 49.325um 41.660um 50.425um 42.760um
paint mimcc
box 49.225um 41.560um 50.525um 42.860um
paint metal4
box 53.645um 41.460um 55.145um 42.960um
paint mimcap
box 53.505um 40.860um 55.285um 43.100um
paint metal3
box 53.845um 41.660um 54.945um 42.760um
paint mimcc
box 53.745um 41.560um 55.045um 42.860um
paint metal4
box 57.395um 41.460um 58.895um 42.960um
paint mimcap
box 57.255um 40.860um 59.035um 43.100um
paint metal3
box 57.595um 41.660um 58.695um 42.760um
paint mimcc
box 57.495um 41.560um 58.795um 42.860um
paint metal4
box 4.845um 13.430um 5.165um 13.750um
paint via3
box 4.805um 13.390um 5.205um 14.140um
paint metal4
box 5.755um 13.340um 8.005um 15.580um
paint metal3
box 4.115um 15.440um 5.895um 16.780um
paint metal3
box 8.595um 13.430um 8.915um 13.750um
paint via3
box 8.555um 13.390um 8.955um 14.140um
paint metal4
box 9.505um 13.340um 12.525um 15.580um
paint metal3
box 13.115um 13.430um 13.435um 13.750um
paint via3
box 13.075um 13.390um 13.475um 14.140um
paint metal4
box 14.025um 13.340um 17.835um 15.580um
paint metal3
box 18.425um 13.430um 18.745um 13.750um
paint via3
box 18.385um 13.390um 18.785um 14.140um
paint metal4
box 19.335um 13.340um 23.935um 15.580um
paint metal3
box 24.525um 13.430um 24.845um 13.750um
paint via3
box 24.485um 13.390um 24.885um 14.140um
paint metal4
box 25.435um 13.340um 30.825um 15.580um
paint metal3
box 31.415um 13.430um 31.735um 13.750um
paint via3
box 31.375um 13.390um 31.775um 14.140um
paint metal4
box 32.325um 13.340um 37.715um 15.580um
paint metal3
box 38.305um 13.430um 38.625um 13.750um
paint via3
box 38.265um 13.390um 38.665um 14.140um
paint metal4
box 39.215um 13.340um 43.815um 15.580um
paint metal3
box 44.405um 13.430um 44.725um 13.750um
paint via3
box 44.365um 13.390um 44.765um 14.140um
paint metal4
box 45.315um 13.340um 49.125um 15.580um
paint metal3
box 49.715um 13.430um 50.035um 13.750um
paint via3
box 49.675um 13.390um 50.075um 14.140um
paint metal4
box 50.625um 13.340um 53.645um 15.580um
paint metal3
box 54.235um 13.430um 54.555um 13.750um
paint via3
box 54.195um 13.390um 54.595um 14.140um
paint metal4
box 55.145um 13.340um 57.395um 15.580um
paint metal3
box 57.985um 13.430um 58.305um 13.750um
paint via3
box 57.945um 13.390um 58.345um 14.140um
paint metal4
box 57.255um 15.440um 59.035um 16.780um
paint metal3
box 4.845um 16.870um 5.165um 17.190um
paint via3
box 4.805um 16.830um 5.205um 17.580um
paint metal4
box 4.115um 18.880um 5.895um 20.220um
paint metal3
box 57.985um 16.870um 58.305um 17.190um
paint via3
box 57.945um 16.830um 58.345um 17.580um
paint metal4
box 57.255um 18.880um 59.035um 20.220um
paint metal3
box 4.845um 20.310um 5.165um 20.630um
paint via3
box 4.805um 20.270um 5.205um 21.020um
paint metal4
box 4.115um 22.320um 5.895um 23.660um
paint metal3
box 57.985um 20.310um 58.305um 20.630um
paint via3
box 57.945um 20.270um 58.345um 21.020um
paint metal4
box 57.255um 22.320um 59.035um 23.660um
paint metal3
box 4.845um 23.750um 5.165um 24.070um
paint via3
box 4.805um 23.710um 5.205um 24.460um
paint metal4
box 4.115um 25.760um 5.895um 27.100um
paint metal3
box 57.985um 23.750um 58.305um 24.070um
paint via3
box 57.945um 23.710um 58.345um 24.460um
paint metal4
box 57.255um 25.760um 59.035um 27.100um
paint metal3
box 4.845um 27.190um 5.165um 27.510um
paint via3
box 4.805um 27.150um 5.205um 27.900um
paint metal4
box 4.115um 29.200um 5.895um 30.540um
paint metal3
box 57.985um 27.190um 58.305um 27.510um
paint via3
box 57.945um 27.150um 58.345um 27.900um
paint metal4
box 57.255um 29.200um 59.035um 30.540um
paint metal3
box 4.845um 30.630um 5.165um 30.950um
paint via3
box 4.805um 30.590um 5.205um 31.340um
paint metal4
box 4.115um 32.640um 5.895um 33.980um
paint metal3
box 57.985um 30.630um 58.305um 30.950um
paint via3
box 57.945um 30.590um 58.345um 31.340um
paint metal4
box 57.255um 32.640um 59.035um 33.980um
paint metal3
box 4.845um 34.070um 5.165um 34.390um
paint via3
box 4.805um 34.030um 5.205um 34.780um
paint metal4
box 4.115um 36.080um 5.895um 37.420um
paint metal3
box 57.985um 34.070um 58.305um 34.390um
paint via3
box 57.945um 34.030um 58.345um 34.780um
paint metal4
box 57.255um 36.080um 59.035um 37.420um
paint metal3
box 4.845um 37.510um 5.165um 37.830um
paint via3
box 4.805um 37.470um 5.205um 38.220um
paint metal4
box 4.115um 39.520um 5.895um 40.860um
paint metal3
box 57.985um 37.510um 58.305um 37.830um
paint via3
box 57.945um 37.470um 58.345um 38.220um
paint metal4
box 57.255um 39.520um 59.035um 40.860um
paint metal3
box 4.845um 40.950um 5.165um 41.270um
paint via3
box 4.805um 40.910um 5.205um 41.660um
paint metal4
box 5.755um 40.860um 8.005um 43.100um
paint metal3
box 8.595um 40.950um 8.915um 41.270um
paint via3
box 8.555um 40.910um 8.955um 41.660um
paint metal4
box 9.505um 40.860um 12.525um 43.100um
paint metal3
box 13.115um 40.950um 13.435um 41.270um
paint via3
box 13.075um 40.910um 13.475um 41.660um
paint metal4
box 14.025um 40.860um 17.835um 43.100um
paint metal3
box 18.425um 40.950um 18.745um 41.270um
paint via3
box 18.385um 40.910um 18.785um 41.660um
paint metal4
box 19.335um 40.860um 23.935um 43.100um
paint metal3
box 24.525um 40.950um 24.845um 41.270um
paint via3
box 24.485um 40.910um 24.885um 41.660um
paint metal4
box 25.435um 40.860um 30.825um 43.100um
paint metal3
box 31.415um 40.950um 31.735um 41.270um
paint via3
box 31.375um 40.910um 31.775um 41.660um
paint metal4
box 32.325um 40.860um 37.715um 43.100um
paint metal3
box 38.305um 40.950um 38.625um 41.270um
paint via3
box 38.265um 40.910um 38.665um 41.660um
paint metal4
box 39.215um 40.860um 43.815um 43.100um
paint metal3
box 44.405um 40.950um 44.725um 41.270um
paint via3
box 44.365um 40.910um 44.765um 41.660um
paint metal4
box 45.315um 40.860um 49.125um 43.100um
paint metal3
box 49.715um 40.950um 50.035um 41.270um
paint via3
box 49.675um 40.910um 50.075um 41.660um
paint metal4
box 50.625um 40.860um 53.645um 43.100um
paint metal3
box 54.235um 40.950um 54.555um 41.270um
paint via3
box 54.195um 40.910um 54.595um 41.660um
paint metal4
box 55.145um 40.860um 57.395um 43.100um
paint metal3
box 57.985um 40.950um 58.305um 41.270um
paint via3
box 57.945um 40.910um 58.345um 41.660um
paint metal4
box 6.880um 17.880um 8.755um 18.380um
paint metal4
box 8.505um 16.410um 9.005um 18.130um
paint metal4
box 8.755um 17.880um 11.015um 18.380um
paint metal4
box 8.505um 18.130um 9.005um 19.850um
paint metal4
box 11.015um 17.880um 13.275um 18.380um
paint metal4
box 13.025um 16.410um 13.525um 18.130um
paint metal4
box 13.275um 17.880um 15.930um 18.380um
paint metal4
box 13.025um 18.130um 13.525um 19.850um
paint metal4
box 15.930um 17.880um 18.585um 18.380um
paint metal4
box 18.335um 16.410um 18.835um 18.130um
paint metal4
box 18.585um 17.880um 21.635um 18.380um
paint metal4
box 18.335um 18.130um 18.835um 19.850um
paint metal4
box 21.635um 17.880um 24.685um 18.380um
paint metal4
box 24.435um 16.410um 24.935um 18.130um
paint metal4
box 24.685um 17.880um 28.130um 18.380um
paint metal4
box 24.435um 18.130um 24.935um 19.850um
paint metal4
box 28.130um 17.880um 31.575um 18.380um
paint metal4
box 31.325um 16.410um 31.825um 18.130um
paint metal4
box 31.575um 17.880um 35.020um 18.380um
paint metal4
box 31.325um 18.130um 31.825um 19.850um
paint metal4
box 35.020um 17.880um 38.465um 18.380um
paint metal4
box 38.215um 16.410um 38.715um 18.130um
paint metal4
box 38.465um 17.880um 41.515um 18.380um
paint metal4
box 38.215um 18.130um 38.715um 19.850um
paint metal4
box 41.515um 17.880um 44.565um 18.380um
paint metal4
box 44.315um 16.410um 44.815um 18.130um
paint metal4
box 44.565um 17.880um 47.220um 18.380um
paint metal4
box 44.315um 18.130um 44.815um 19.850um
paint metal4
box 47.220um 17.880um 49.875um 18.380um
paint metal4
box 49.625um 16.410um 50.125um 18.130um
paint metal4
box 49.875um 17.880um 52.135um 18.380um
paint metal4
box 49.625um 18.130um 50.125um 19.850um
paint metal4
box 52.135um 17.880um 54.395um 18.380um
paint metal4
box 54.145um 16.410um 54.645um 18.130um
paint metal4
box 54.395um 17.880um 56.270um 18.380um
paint metal4
box 54.145um 18.130um 54.645um 19.850um
paint metal4
box 6.880um 21.320um 8.755um 21.820um
paint metal4
box 8.505um 19.850um 9.005um 21.570um
paint metal4
box 8.755um 21.320um 11.015um 21.820um
paint metal4
box 8.505um 21.570um 9.005um 23.290um
paint metal4
box 11.015um 21.320um 13.275um 21.820um
paint metal4
box 13.025um 19.850um 13.525um 21.570um
paint metal4
box 13.275um 21.320um 15.930um 21.820um
paint metal4
box 13.025um 21.570um 13.525um 23.290um
paint metal4
box 15.930um 21.320um 18.585um 21.820um
paint metal4
box 18.335um 19.850um 18.835um 21.570um
paint metal4
box 18.585um 21.320um 21.635um 21.820um
paint metal4
box 18.335um 21.570um 18.835um 23.290um
paint metal4
box 21.635um 21.320um 24.685um 21.820um
paint metal4
box 24.435um 19.850um 24.935um 21.570um
paint metal4
box 24.685um 21.320um 28.130um 21.820um
paint metal4
box 24.435um 21.570um 24.935um 23.290um
paint metal4
box 28.130um 21.320um 31.575um 21.820um
paint metal4
box 31.325um 19.850um 31.825um 21.570um
paint metal4
box 31.575um 21.320um 35.020um 21.820um
paint metal4
box 31.325um 21.570um 31.825um 23.290um
paint metal4
box 35.020um 21.320um 38.465um 21.820um
paint metal4
box 38.215um 19.850um 38.715um 21.570um
paint metal4
box 38.465um 21.320um 41.515um 21.820um
paint metal4
box 38.215um 21.570um 38.715um 23.290um
paint metal4
box 41.515um 21.320um 44.565um 21.820um
paint metal4
box 44.315um 19.850um 44.815um 21.570um
paint metal4
box 44.565um 21.320um 47.220um 21.820um
paint metal4
box 44.315um 21.570um 44.815um 23.290um
paint metal4
box 47.220um 21.320um 49.875um 21.820um
paint metal4
box 49.625um 19.850um 50.125um 21.570um
paint metal4
box 49.875um 21.320um 52.135um 21.820um
paint metal4
box 49.625um 21.570um 50.125um 23.290um
paint metal4
box 52.135um 21.320um 54.395um 21.820um
paint metal4
box 54.145um 19.850um 54.645um 21.570um
paint metal4
box 54.395um 21.320um 56.270um 21.820um
paint metal4
box 54.145um 21.570um 54.645um 23.290um
paint metal4
box 6.880um 24.760um 8.755um 25.260um
paint metal4
box 8.505um 23.290um 9.005um 25.010um
paint metal4
box 8.755um 24.760um 11.015um 25.260um
paint metal4
box 8.505um 25.010um 9.005um 26.730um
paint metal4
box 11.015um 24.760um 13.275um 25.260um
paint metal4
box 13.025um 23.290um 13.525um 25.010um
paint metal4
box 13.275um 24.760um 15.930um 25.260um
paint metal4
box 13.025um 25.010um 13.525um 26.730um
paint metal4
box 15.930um 24.760um 18.585um 25.260um
paint metal4
box 18.335um 23.290um 18.835um 25.010um
paint metal4
box 18.585um 24.760um 21.635um 25.260um
paint metal4
box 18.335um 25.010um 18.835um 26.730um
paint metal4
box 21.635um 24.760um 24.685um 25.260um
paint metal4
box 24.435um 23.290um 24.935um 25.010um
paint metal4
box 24.685um 24.760um 28.130um 25.260um
paint metal4
box 24.435um 25.010um 24.935um 26.730um
paint metal4
box 28.130um 24.760um 31.575um 25.260um
paint metal4
box 31.325um 23.290um 31.825um 25.010um
paint metal4
box 31.575um 24.760um 35.020um 25.260um
paint metal4
box 31.325um 25.010um 31.825um 26.730um
paint metal4
box 35.020um 24.760um 38.465um 25.260um
paint metal4
box 38.215um 23.290um 38.715um 25.010um
paint metal4
box 38.465um 24.760um 41.515um 25.260um
paint metal4
box 38.215um 25.010um 38.715um 26.730um
paint metal4
box 41.515um 24.760um 44.565um 25.260um
paint metal4
box 44.315um 23.290um 44.815um 25.010um
paint metal4
box 44.565um 24.760um 47.220um 25.260um
paint metal4
box 44.315um 25.010um 44.815um 26.730um
paint metal4
box 47.220um 24.760um 49.875um 25.260um
paint metal4
box 49.625um 23.290um 50.125um 25.010um
paint metal4
box 49.875um 24.760um 52.135um 25.260um
paint metal4
box 49.625um 25.010um 50.125um 26.730um
paint metal4
box 52.135um 24.760um 54.395um 25.260um
paint metal4
box 54.145um 23.290um 54.645um 25.010um
paint metal4
box 54.395um 24.760um 56.270um 25.260um
paint metal4
box 54.145um 25.010um 54.645um 26.730um
paint metal4
box 6.880um 28.200um 8.755um 28.700um
paint metal4
box 8.505um 26.730um 9.005um 28.450um
paint metal4
box 8.755um 28.200um 11.015um 28.700um
paint metal4
box 8.505um 28.450um 9.005um 30.170um
paint metal4
box 11.015um 28.200um 13.275um 28.700um
paint metal4
box 13.025um 26.730um 13.525um 28.450um
paint metal4
box 13.275um 28.200um 15.930um 28.700um
paint metal4
box 13.025um 28.450um 13.525um 30.170um
paint metal4
box 15.930um 28.200um 18.585um 28.700um
paint metal4
box 18.335um 26.730um 18.835um 28.450um
paint metal4
box 18.585um 28.200um 21.635um 28.700um
paint metal4
box 18.335um 28.450um 18.835um 30.170um
paint metal4
box 21.635um 28.200um 24.685um 28.700um
paint metal4
box 24.435um 26.730um 24.935um 28.450um
paint metal4
box 24.685um 28.200um 28.130um 28.700um
paint metal4
box 24.435um 28.450um 24.935um 30.170um
paint metal4
box 28.130um 28.200um 31.575um 28.700um
paint metal4
box 31.325um 26.730um 31.825um 28.450um
paint metal4
box 31.575um 28.200um 35.020um 28.700um
paint metal4
box 31.325um 28.450um 31.825um 30.170um
paint metal4
box 35.020um 28.200um 38.465um 28.700um
paint metal4
box 38.215um 26.730um 38.715um 28.450um
paint metal4
box 38.465um 28.200um 41.515um 28.700um
paint metal4
box 38.215um 28.450um 38.715um 30.170um
paint metal4
box 41.515um 28.200um 44.565um 28.700um
paint metal4
box 44.315um 26.730um 44.815um 28.450um
paint metal4
box 44.565um 28.200um 47.220um 28.700um
paint metal4
box 44.315um 28.450um 44.815um 30.170um
paint metal4
box 47.220um 28.200um 49.875um 28.700um
paint metal4
box 49.625um 26.730um 50.125um 28.450um
paint metal4
box 49.875um 28.200um 52.135um 28.700um
paint metal4
box 49.625um 28.450um 50.125um 30.170um
paint metal4
box 52.135um 28.200um 54.395um 28.700um
paint metal4
box 54.145um 26.730um 54.645um 28.450um
paint metal4
box 54.395um 28.200um 56.270um 28.700um
paint metal4
box 54.145um 28.450um 54.645um 30.170um
paint metal4
box 6.880um 31.640um 8.755um 32.140um
paint metal4
box 8.505um 30.170um 9.005um 31.890um
paint metal4
box 8.755um 31.640um 11.015um 32.140um
paint metal4
box 8.505um 31.890um 9.005um 33.610um
paint metal4
box 11.015um 31.640um 13.275um 32.140um
paint metal4
box 13.025um 30.170um 13.525um 31.890um
paint metal4
box 13.275um 31.640um 15.930um 32.140um
paint metal4
box 13.025um 31.890um 13.525um 33.610um
paint metal4
box 15.930um 31.640um 18.585um 32.140um
paint metal4
box 18.335um 30.170um 18.835um 31.890um
paint metal4
box 18.585um 31.640um 21.635um 32.140um
paint metal4
box 18.335um 31.890um 18.835um 33.610um
paint metal4
box 21.635um 31.640um 24.685um 32.140um
paint metal4
box 24.435um 30.170um 24.935um 31.890um
paint metal4
box 24.685um 31.640um 28.130um 32.140um
paint metal4
box 24.435um 31.890um 24.935um 33.610um
paint metal4
box 28.130um 31.640um 31.575um 32.140um
paint metal4
box 31.325um 30.170um 31.825um 31.890um
paint metal4
box 31.575um 31.640um 35.020um 32.140um
paint metal4
box 31.325um 31.890um 31.825um 33.610um
paint metal4
box 35.020um 31.640um 38.465um 32.140um
paint metal4
box 38.215um 30.170um 38.715um 31.890um
paint metal4
box 38.465um 31.640um 41.515um 32.140um
paint metal4
box 38.215um 31.890um 38.715um 33.610um
paint metal4
box 41.515um 31.640um 44.565um 32.140um
paint metal4
box 44.315um 30.170um 44.815um 31.890um
paint metal4
box 44.565um 31.640um 47.220um 32.140um
paint metal4
box 44.315um 31.890um 44.815um 33.610um
paint metal4
box 47.220um 31.640um 49.875um 32.140um
paint metal4
box 49.625um 30.170um 50.125um 31.890um
paint metal4
box 49.875um 31.640um 52.135um 32.140um
paint metal4
box 49.625um 31.890um 50.125um 33.610um
paint metal4
box 52.135um 31.640um 54.395um 32.140um
paint metal4
box 54.145um 30.170um 54.645um 31.890um
paint metal4
box 54.395um 31.640um 56.270um 32.140um
paint metal4
box 54.145um 31.890um 54.645um 33.610um
paint metal4
box 6.880um 35.080um 8.755um 35.580um
paint metal4
box 8.505um 33.610um 9.005um 35.330um
paint metal4
box 8.755um 35.080um 11.015um 35.580um
paint metal4
box 8.505um 35.330um 9.005um 37.050um
paint metal4
box 11.015um 35.080um 13.275um 35.580um
paint metal4
box 13.025um 33.610um 13.525um 35.330um
paint metal4
box 13.275um 35.080um 15.930um 35.580um
paint metal4
box 13.025um 35.330um 13.525um 37.050um
paint metal4
box 15.930um 35.080um 18.585um 35.580um
paint metal4
box 18.335um 33.610um 18.835um 35.330um
paint metal4
box 18.585um 35.080um 21.635um 35.580um
paint metal4
box 18.335um 35.330um 18.835um 37.050um
paint metal4
box 21.635um 35.080um 24.685um 35.580um
paint metal4
box 24.435um 33.610um 24.935um 35.330um
paint metal4
box 24.685um 35.080um 28.130um 35.580um
paint metal4
box 24.435um 35.330um 24.935um 37.050um
paint metal4
box 28.130um 35.080um 31.575um 35.580um
paint metal4
box 31.325um 33.610um 31.825um 35.330um
paint metal4
box 31.575um 35.080um 35.020um 35.580um
paint metal4
box 31.325um 35.330um 31.825um 37.050um
paint metal4
box 35.020um 35.080um 38.465um 35.580um
paint metal4
box 38.215um 33.610um 38.715um 35.330um
paint metal4
box 38.465um 35.080um 41.515um 35.580um
paint metal4
box 38.215um 35.330um 38.715um 37.050um
paint metal4
box 41.515um 35.080um 44.565um 35.580um
paint metal4
box 44.315um 33.610um 44.815um 35.330um
paint metal4
box 44.565um 35.080um 47.220um 35.580um
paint metal4
box 44.315um 35.330um 44.815um 37.050um
paint metal4
box 47.220um 35.080um 49.875um 35.580um
paint metal4
box 49.625um 33.610um 50.125um 35.330um
paint metal4
box 49.875um 35.080um 52.135um 35.580um
paint metal4
box 49.625um 35.330um 50.125um 37.050um
paint metal4
box 52.135um 35.080um 54.395um 35.580um
paint metal4
box 54.145um 33.610um 54.645um 35.330um
paint metal4
box 54.395um 35.080um 56.270um 35.580um
paint metal4
box 54.145um 35.330um 54.645um 37.050um
paint metal4
box 6.880um 38.520um 8.755um 39.020um
paint metal4
box 8.505um 37.050um 9.005um 38.770um
paint metal4
box 8.755um 38.520um 11.015um 39.020um
paint metal4
box 8.505um 38.770um 9.005um 40.490um
paint metal4
box 11.015um 38.520um 13.275um 39.020um
paint metal4
box 13.025um 37.050um 13.525um 38.770um
paint metal4
box 13.275um 38.520um 15.930um 39.020um
paint metal4
box 13.025um 38.770um 13.525um 40.490um
paint metal4
box 15.930um 38.520um 18.585um 39.020um
paint metal4
box 18.335um 37.050um 18.835um 38.770um
paint metal4
box 18.585um 38.520um 21.635um 39.020um
paint metal4
box 18.335um 38.770um 18.835um 40.490um
paint metal4
box 21.635um 38.520um 24.685um 39.020um
paint metal4
box 24.435um 37.050um 24.935um 38.770um
paint metal4
box 24.685um 38.520um 28.130um 39.020um
paint metal4
box 24.435um 38.770um 24.935um 40.490um
paint metal4
box 28.130um 38.520um 31.575um 39.020um
paint metal4
box 31.325um 37.050um 31.825um 38.770um
paint metal4
box 31.575um 38.520um 35.020um 39.020um
paint metal4
box 31.325um 38.770um 31.825um 40.490um
paint metal4
box 35.020um 38.520um 38.465um 39.020um
paint metal4
box 38.215um 37.050um 38.715um 38.770um
paint metal4
box 38.465um 38.520um 41.515um 39.020um
paint metal4
box 38.215um 38.770um 38.715um 40.490um
paint metal4
box 41.515um 38.520um 44.565um 39.020um
paint metal4
box 44.315um 37.050um 44.815um 38.770um
paint metal4
box 44.565um 38.520um 47.220um 39.020um
paint metal4
box 44.315um 38.770um 44.815um 40.490um
paint metal4
box 47.220um 38.520um 49.875um 39.020um
paint metal4
box 49.625um 37.050um 50.125um 38.770um
paint metal4
box 49.875um 38.520um 52.135um 39.020um
paint metal4
box 49.625um 38.770um 50.125um 40.490um
paint metal4
box 52.135um 38.520um 54.395um 39.020um
paint metal4
box 54.145um 37.050um 54.645um 38.770um
paint metal4
box 54.395um 38.520um 56.270um 39.020um
paint metal4
box 54.145um 38.770um 54.645um 40.490um
paint metal4
box 8.105um 17.480um 9.405um 18.780um
paint metal4
box 8.615um 16.890um 8.895um 17.170um
paint via2
box 7.355um 16.830um 8.895um 17.230um
paint metal2
box 7.365um 16.900um 7.625um 17.160um
paint via1
box 7.365um 16.870um 7.625um 17.190um
paint metal1
box 8.615um 20.330um 8.895um 20.610um
paint via2
box 7.775um 20.270um 8.895um 20.670um
paint metal2
box 7.785um 20.340um 8.045um 20.600um
paint via1
box 7.785um 20.310um 8.045um 20.630um
paint metal1
box 8.615um 23.770um 8.895um 24.050um
paint via2
box 8.195um 23.710um 8.895um 24.110um
paint metal2
box 8.205um 23.780um 8.465um 24.040um
paint via1
box 8.205um 23.750um 8.465um 24.070um
paint metal1
box 8.615um 27.210um 8.895um 27.490um
paint via2
box 8.615um 27.150um 8.895um 27.550um
paint metal2
box 8.625um 27.220um 8.885um 27.480um
paint via1
box 8.625um 27.190um 8.885um 27.510um
paint metal1
box 8.615um 30.650um 8.895um 30.930um
paint via2
box 8.615um 30.590um 9.315um 30.990um
paint metal2
box 9.045um 30.660um 9.305um 30.920um
paint via1
box 9.045um 30.630um 9.305um 30.950um
paint metal1
box 8.615um 34.090um 8.895um 34.370um
paint via2
box 8.615um 34.030um 9.735um 34.430um
paint metal2
box 9.465um 34.100um 9.725um 34.360um
paint via1
box 9.465um 34.070um 9.725um 34.390um
paint metal1
box 8.615um 37.530um 8.895um 37.810um
paint via2
box 8.615um 37.470um 10.155um 37.870um
paint metal2
box 9.885um 37.540um 10.145um 37.800um
paint via1
box 9.885um 37.510um 10.145um 37.830um
paint metal1
box 13.135um 16.890um 13.415um 17.170um
paint via2
box 11.875um 16.830um 13.415um 17.230um
paint metal2
box 11.885um 16.900um 12.145um 17.160um
paint via1
box 11.885um 16.870um 12.145um 17.190um
paint metal1
box 13.135um 20.330um 13.415um 20.610um
paint via2
box 12.295um 20.270um 13.415um 20.670um
paint metal2
box 12.305um 20.340um 12.565um 20.600um
paint via1
box 12.305um 20.310um 12.565um 20.630um
paint metal1
box 13.135um 23.770um 13.415um 24.050um
paint via2
box 12.715um 23.710um 13.415um 24.110um
paint metal2
box 12.725um 23.780um 12.985um 24.040um
paint via1
box 12.725um 23.750um 12.985um 24.070um
paint metal1
box 13.135um 27.210um 13.415um 27.490um
paint via2
box 13.135um 27.150um 13.415um 27.550um
paint metal2
box 13.145um 27.220um 13.405um 27.480um
paint via1
box 13.145um 27.190um 13.405um 27.510um
paint metal1
box 13.135um 30.650um 13.415um 30.930um
paint via2
box 13.135um 30.590um 13.835um 30.990um
paint metal2
box 13.565um 30.660um 13.825um 30.920um
paint via1
box 13.565um 30.630um 13.825um 30.950um
paint metal1
box 13.135um 34.090um 13.415um 34.370um
paint via2
box 13.135um 34.030um 14.255um 34.430um
paint metal2
box 13.985um 34.100um 14.245um 34.360um
paint via1
box 13.985um 34.070um 14.245um 34.390um
paint metal1
box 13.135um 37.530um 13.415um 37.810um
paint via2
box 13.135um 37.470um 14.675um 37.870um
paint metal2
box 14.405um 37.540um 14.665um 37.800um
paint via1
box 14.405um 37.510um 14.665um 37.830um
paint metal1
box 18.445um 16.890um 18.725um 17.170um
paint via2
box 16.395um 16.830um 18.725um 17.230um
paint metal2
box 16.405um 16.900um 16.665um 17.160um
paint via1
box 16.405um 16.870um 16.665um 17.190um
paint metal1
box 18.445um 37.530um 18.725um 37.810um
paint via2
box 16.815um 37.470um 18.725um 37.870um
paint metal2
box 16.825um 37.540um 17.085um 37.800um
paint via1
box 16.825um 37.510um 17.085um 37.830um
paint metal1
box 18.445um 20.330um 18.725um 20.610um
paint via2
box 18.445um 20.270um 19.095um 20.670um
paint metal2
box 18.825um 20.340um 19.085um 20.600um
paint via1
box 18.825um 20.310um 19.085um 20.630um
paint metal1
box 18.445um 23.770um 18.725um 24.050um
paint via2
box 18.445um 23.710um 19.515um 24.110um
paint metal2
box 19.245um 23.780um 19.505um 24.040um
paint via1
box 19.245um 23.750um 19.505um 24.070um
paint metal1
box 18.445um 27.210um 18.725um 27.490um
paint via2
box 18.445um 27.150um 19.935um 27.550um
paint metal2
box 19.665um 27.220um 19.925um 27.480um
paint via1
box 19.665um 27.190um 19.925um 27.510um
paint metal1
box 18.445um 30.650um 18.725um 30.930um
paint via2
box 18.445um 30.590um 20.355um 30.990um
paint metal2
box 20.085um 30.660um 20.345um 30.920um
paint via1
box 20.085um 30.630um 20.345um 30.950um
paint metal1
box 18.445um 34.090um 18.725um 34.370um
paint via2
box 18.445um 34.030um 20.775um 34.430um
paint metal2
box 20.505um 34.100um 20.765um 34.360um
paint via1
box 20.505um 34.070um 20.765um 34.390um
paint metal1
box 24.545um 16.890um 24.825um 17.170um
paint via2
box 22.495um 16.830um 24.825um 17.230um
paint metal2
box 22.505um 16.900um 22.765um 17.160um
paint via1
box 22.505um 16.870um 22.765um 17.190um
paint metal1
box 24.545um 20.330um 24.825um 20.610um
paint via2
box 22.915um 20.270um 24.825um 20.670um
paint metal2
box 22.925um 20.340um 23.185um 20.600um
paint via1
box 22.925um 20.310um 23.185um 20.630um
paint metal1
box 24.545um 37.530um 24.825um 37.810um
paint via2
box 23.335um 37.470um 24.825um 37.870um
paint metal2
box 23.345um 37.540um 23.605um 37.800um
paint via1
box 23.345um 37.510um 23.605um 37.830um
paint metal1
box 24.545um 23.770um 24.825um 24.050um
paint via2
box 24.545um 23.710um 25.615um 24.110um
paint metal2
box 25.345um 23.780um 25.605um 24.040um
paint via1
box 25.345um 23.750um 25.605um 24.070um
paint metal1
box 24.545um 27.210um 24.825um 27.490um
paint via2
box 24.545um 27.150um 26.035um 27.550um
paint metal2
box 25.765um 27.220um 26.025um 27.480um
paint via1
box 25.765um 27.190um 26.025um 27.510um
paint metal1
box 24.545um 30.650um 24.825um 30.930um
paint via2
box 24.545um 30.590um 26.455um 30.990um
paint metal2
box 26.185um 30.660um 26.445um 30.920um
paint via1
box 26.185um 30.630um 26.445um 30.950um
paint metal1
box 24.545um 34.090um 24.825um 34.370um
paint via2
box 24.545um 34.030um 26.875um 34.430um
paint metal2
box 26.605um 34.100um 26.865um 34.360um
paint via1
box 26.605um 34.070um 26.865um 34.390um
paint metal1
box 31.435um 27.210um 31.715um 27.490um
paint via2
box 28.595um 27.150um 31.715um 27.550um
paint metal2
box 28.605um 27.220um 28.865um 27.480um
paint via1
box 28.605um 27.190um 28.865um 27.510um
paint metal1
box 31.435um 23.770um 31.715um 24.050um
paint via2
box 30.595um 23.710um 31.715um 24.110um
paint metal2
box 30.605um 23.780um 30.865um 24.040um
paint via1
box 30.605um 23.750um 30.865um 24.070um
paint metal1
box 31.435um 30.650um 31.715um 30.930um
paint via2
box 31.015um 30.590um 31.715um 30.990um
paint metal2
box 31.025um 30.660um 31.285um 30.920um
paint via1
box 31.025um 30.630um 31.285um 30.950um
paint metal1
box 31.435um 16.890um 31.715um 17.170um
paint via2
box 31.435um 16.830um 33.295um 17.230um
paint metal2
box 33.025um 16.900um 33.285um 17.160um
paint via1
box 33.025um 16.870um 33.285um 17.190um
paint metal1
box 31.435um 20.330um 31.715um 20.610um
paint via2
box 31.435um 20.270um 33.715um 20.670um
paint metal2
box 33.445um 20.340um 33.705um 20.600um
paint via1
box 33.445um 20.310um 33.705um 20.630um
paint metal1
box 31.435um 34.090um 31.715um 34.370um
paint via2
box 31.435um 34.030um 34.135um 34.430um
paint metal2
box 33.865um 34.100um 34.125um 34.360um
paint via1
box 33.865um 34.070um 34.125um 34.390um
paint metal1
box 31.435um 37.530um 31.715um 37.810um
paint via2
box 31.435um 37.470um 34.555um 37.870um
paint metal2
box 34.285um 37.540um 34.545um 37.800um
paint via1
box 34.285um 37.510um 34.545um 37.830um
paint metal1
box 38.325um 20.330um 38.605um 20.610um
paint via2
box 36.275um 20.270um 38.605um 20.670um
paint metal2
box 36.285um 20.340um 36.545um 20.600um
paint via1
box 36.285um 20.310um 36.545um 20.630um
paint metal1
box 38.325um 23.770um 38.605um 24.050um
paint via2
box 36.695um 23.710um 38.605um 24.110um
paint metal2
box 36.705um 23.780um 36.965um 24.040um
paint via1
box 36.705um 23.750um 36.965um 24.070um
paint metal1
box 38.325um 27.210um 38.605um 27.490um
paint via2
box 37.115um 27.150um 38.605um 27.550um
paint metal2
box 37.125um 27.220um 37.385um 27.480um
paint via1
box 37.125um 27.190um 37.385um 27.510um
paint metal1
box 38.325um 30.650um 38.605um 30.930um
paint via2
box 37.535um 30.590um 38.605um 30.990um
paint metal2
box 37.545um 30.660um 37.805um 30.920um
paint via1
box 37.545um 30.630um 37.805um 30.950um
paint metal1
box 38.325um 16.890um 38.605um 17.170um
paint via2
box 38.325um 16.830um 39.815um 17.230um
paint metal2
box 39.545um 16.900um 39.805um 17.160um
paint via1
box 39.545um 16.870um 39.805um 17.190um
paint metal1
box 38.325um 34.090um 38.605um 34.370um
paint via2
box 38.325um 34.030um 40.235um 34.430um
paint metal2
box 39.965um 34.100um 40.225um 34.360um
paint via1
box 39.965um 34.070um 40.225um 34.390um
paint metal1
box 38.325um 37.530um 38.605um 37.810um
paint via2
box 38.325um 37.470um 40.655um 37.870um
paint metal2
box 40.385um 37.540um 40.645um 37.800um
paint via1
box 40.385um 37.510um 40.645um 37.830um
paint metal1
box 44.425um 20.330um 44.705um 20.610um
paint via2
box 42.375um 20.270um 44.705um 20.670um
paint metal2
box 42.385um 20.340um 42.645um 20.600um
paint via1
box 42.385um 20.310um 42.645um 20.630um
paint metal1
box 44.425um 23.770um 44.705um 24.050um
paint via2
box 42.795um 23.710um 44.705um 24.110um
paint metal2
box 42.805um 23.780um 43.065um 24.040um
paint via1
box 42.805um 23.750um 43.065um 24.070um
paint metal1
box 44.425um 27.210um 44.705um 27.490um
paint via2
box 43.215um 27.150um 44.705um 27.550um
paint metal2
box 43.225um 27.220um 43.485um 27.480um
paint via1
box 43.225um 27.190um 43.485um 27.510um
paint metal1
box 44.425um 30.650um 44.705um 30.930um
paint via2
box 43.635um 30.590um 44.705um 30.990um
paint metal2
box 43.645um 30.660um 43.905um 30.920um
paint via1
box 43.645um 30.630um 43.905um 30.950um
paint metal1
box 44.425um 34.090um 44.705um 34.370um
paint via2
box 44.055um 34.030um 44.705um 34.430um
paint metal2
box 44.065um 34.100um 44.325um 34.360um
paint via1
box 44.065um 34.070um 44.325um 34.390um
paint metal1
box 44.425um 16.890um 44.705um 17.170um
paint via2
box 44.425um 16.830um 46.335um 17.230um
paint metal2
box 46.065um 16.900um 46.325um 17.160um
paint via1
box 46.065um 16.870um 46.325um 17.190um
paint metal1
box 44.425um 37.530um 44.705um 37.810um
paint via2
box 44.425um 37.470um 46.755um 37.870um
paint metal2
box 46.485um 37.540um 46.745um 37.800um
paint via1
box 46.485um 37.510um 46.745um 37.830um
paint metal1
box 49.735um 16.890um 50.015um 17.170um
paint via2
box 48.475um 16.830um 50.015um 17.230um
paint metal2
box 48.485um 16.900um 48.745um 17.160um
paint via1
box 48.485um 16.870um 48.745um 17.190um
paint metal1
box 49.735um 20.330um 50.015um 20.610um
paint via2
box 48.895um 20.270um 50.015um 20.670um
paint metal2
box 48.905um 20.340um 49.165um 20.600um
paint via1
box 48.905um 20.310um 49.165um 20.630um
paint metal1
box 49.735um 23.770um 50.015um 24.050um
paint via2
box 49.315um 23.710um 50.015um 24.110um
paint metal2
box 49.325um 23.780um 49.585um 24.040um
paint via1
box 49.325um 23.750um 49.585um 24.070um
paint metal1
box 49.735um 27.210um 50.015um 27.490um
paint via2
box 49.735um 27.150um 50.015um 27.550um
paint metal2
box 49.745um 27.220um 50.005um 27.480um
paint via1
box 49.745um 27.190um 50.005um 27.510um
paint metal1
box 49.735um 30.650um 50.015um 30.930um
paint via2
box 49.735um 30.590um 50.435um 30.990um
paint metal2
box 50.165um 30.660um 50.425um 30.920um
paint via1
box 50.165um 30.630um 50.425um 30.950um
paint metal1
box 49.735um 34.090um 50.015um 34.370um
paint via2
box 49.735um 34.030um 50.855um 34.430um
paint metal2
box 50.585um 34.100um 50.845um 34.360um
paint via1
box 50.585um 34.070um 50.845um 34.390um
paint metal1
box 49.735um 37.530um 50.015um 37.810um
paint via2
box 49.735um 37.470um 51.275um 37.870um
paint metal2
box 51.005um 37.540um 51.265um 37.800um
paint via1
box 51.005um 37.510um 51.265um 37.830um
paint metal1
box 54.255um 16.890um 54.535um 17.170um
paint via2
box 52.995um 16.830um 54.535um 17.230um
paint metal2
box 53.005um 16.900um 53.265um 17.160um
paint via1
box 53.005um 16.870um 53.265um 17.190um
paint metal1
box 54.255um 20.330um 54.535um 20.610um
paint via2
box 53.415um 20.270um 54.535um 20.670um
paint metal2
box 53.425um 20.340um 53.685um 20.600um
paint via1
box 53.425um 20.310um 53.685um 20.630um
paint metal1
box 54.255um 23.770um 54.535um 24.050um
paint via2
box 53.835um 23.710um 54.535um 24.110um
paint metal2
box 53.845um 23.780um 54.105um 24.040um
paint via1
box 53.845um 23.750um 54.105um 24.070um
paint metal1
box 54.255um 27.210um 54.535um 27.490um
paint via2
box 54.255um 27.150um 54.535um 27.550um
paint metal2
box 54.265um 27.220um 54.525um 27.480um
paint via1
box 54.265um 27.190um 54.525um 27.510um
paint metal1
box 54.255um 30.650um 54.535um 30.930um
paint via2
box 54.255um 30.590um 54.955um 30.990um
paint metal2
box 54.685um 30.660um 54.945um 30.920um
paint via1
box 54.685um 30.630um 54.945um 30.950um
paint metal1
box 54.255um 34.090um 54.535um 34.370um
paint via2
box 54.255um 34.030um 55.375um 34.430um
paint metal2
box 55.105um 34.100um 55.365um 34.360um
paint via1
box 55.105um 34.070um 55.365um 34.390um
paint metal1
box 54.255um 37.530um 54.535um 37.810um
paint via2
box 54.255um 37.470um 55.795um 37.870um
paint metal2
box 55.525um 37.540um 55.785um 37.800um
paint via1
box 55.525um 37.510um 55.785um 37.830um
paint metal1
box 28.335um 11.820um 31.555um 11.960um
paint metal2
box 30.335um 10.920um 34.815um 11.060um
paint metal2
box 25.075um 10.020um 38.075um 10.160um
paint metal2
box 18.555um 9.120um 44.595um 9.260um
paint metal2
box 7.095um 8.220um 56.055um 8.360um
paint metal2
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
box 28.665um 12.340um 28.805um 27.350um
paint metal1
box 28.665um 2.690um 28.805um 12.340um
paint metal1
box 30.535um 11.290um 31.355um 11.590um
paint metal2
box 30.665um 11.440um 30.805um 23.910um
paint metal1
box 30.605um 11.310um 30.865um 11.570um
paint via1
box 30.605um 11.280um 30.865um 11.600um
paint metal1
box 31.085um 11.440um 31.225um 30.790um
paint metal1
box 31.025um 11.310um 31.285um 11.570um
paint via1
box 31.025um 11.280um 31.285um 11.600um
paint metal1
box 30.665um 6.440um 30.805um 11.440um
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
box 32.955um 10.390um 34.615um 10.690um
paint metal2
box 33.085um 10.540um 33.225um 17.030um
paint metal1
box 33.025um 10.410um 33.285um 10.670um
paint via1
box 33.025um 10.380um 33.285um 10.700um
paint metal1
box 33.505um 10.540um 33.645um 20.470um
paint metal1
box 33.445um 10.410um 33.705um 10.670um
paint via1
box 33.445um 10.380um 33.705um 10.700um
paint metal1
box 33.925um 10.540um 34.065um 34.230um
paint metal1
box 33.865um 10.410um 34.125um 10.670um
paint via1
box 33.865um 10.380um 34.125um 10.700um
paint metal1
box 34.345um 10.540um 34.485um 37.670um
paint metal1
box 34.285um 10.410um 34.545um 10.670um
paint via1
box 34.285um 10.380um 34.545um 10.700um
paint metal1
box 33.085um 5.840um 33.225um 10.540um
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
box 25.275um 9.490um 37.875um 9.790um
paint metal2
box 25.405um 9.640um 25.545um 23.910um
paint metal1
box 25.345um 9.510um 25.605um 9.770um
paint via1
box 25.345um 9.480um 25.605um 9.800um
paint metal1
box 25.825um 9.640um 25.965um 27.350um
paint metal1
box 25.765um 9.510um 26.025um 9.770um
paint via1
box 25.765um 9.480um 26.025um 9.800um
paint metal1
box 26.245um 9.640um 26.385um 30.790um
paint metal1
box 26.185um 9.510um 26.445um 9.770um
paint via1
box 26.185um 9.480um 26.445um 9.800um
paint metal1
box 26.665um 9.640um 26.805um 34.230um
paint metal1
box 26.605um 9.510um 26.865um 9.770um
paint via1
box 26.605um 9.480um 26.865um 9.800um
paint metal1
box 36.345um 9.640um 36.485um 20.470um
paint metal1
box 36.285um 9.510um 36.545um 9.770um
paint via1
box 36.285um 9.480um 36.545um 9.800um
paint metal1
box 36.765um 9.640um 36.905um 23.910um
paint metal1
box 36.705um 9.510um 36.965um 9.770um
paint via1
box 36.705um 9.480um 36.965um 9.800um
paint metal1
box 37.185um 9.640um 37.325um 27.350um
paint metal1
box 37.125um 9.510um 37.385um 9.770um
paint via1
box 37.125um 9.480um 37.385um 9.800um
paint metal1
box 37.605um 9.640um 37.745um 30.790um
paint metal1
box 37.545um 9.510um 37.805um 9.770um
paint via1
box 37.545um 9.480um 37.805um 9.800um
paint metal1
box 25.405um 3.110um 25.545um 9.640um
paint metal1
box 18.755um 8.590um 44.395um 8.890um
paint metal2
box 18.885um 8.740um 19.025um 20.470um
paint metal1
box 18.825um 8.610um 19.085um 8.870um
paint via1
box 18.825um 8.580um 19.085um 8.900um
paint metal1
box 19.305um 8.740um 19.445um 23.910um
paint metal1
box 19.245um 8.610um 19.505um 8.870um
paint via1
box 19.245um 8.580um 19.505um 8.900um
paint metal1
box 19.725um 8.740um 19.865um 27.350um
paint metal1
box 19.665um 8.610um 19.925um 8.870um
paint via1
box 19.665um 8.580um 19.925um 8.900um
paint metal1
box 20.145um 8.740um 20.285um 30.790um
paint metal1
box 20.085um 8.610um 20.345um 8.870um
paint via1
box 20.085um 8.580um 20.345um 8.900um
paint metal1
box 20.565um 8.740um 20.705um 34.230um
paint metal1
box 20.505um 8.610um 20.765um 8.870um
paint via1
box 20.505um 8.580um 20.765um 8.900um
paint metal1
box 22.565um 8.740um 22.705um 17.030um
paint metal1
box 22.505um 8.610um 22.765um 8.870um
paint via1
box 22.505um 8.580um 22.765um 8.900um
paint metal1
box 22.985um 8.740um 23.125um 20.470um
paint metal1
box 22.925um 8.610um 23.185um 8.870um
paint via1
box 22.925um 8.580um 23.185um 8.900um
paint metal1
box 23.405um 8.740um 23.545um 37.670um
paint metal1
box 23.345um 8.610um 23.605um 8.870um
paint via1
box 23.345um 8.580um 23.605um 8.900um
paint metal1
box 39.605um 8.740um 39.745um 17.030um
paint metal1
box 39.545um 8.610um 39.805um 8.870um
paint via1
box 39.545um 8.580um 39.805um 8.900um
paint metal1
box 40.025um 8.740um 40.165um 34.230um
paint metal1
box 39.965um 8.610um 40.225um 8.870um
paint via1
box 39.965um 8.580um 40.225um 8.900um
paint metal1
box 40.445um 8.740um 40.585um 37.670um
paint metal1
box 40.385um 8.610um 40.645um 8.870um
paint via1
box 40.385um 8.580um 40.645um 8.900um
paint metal1
box 42.445um 8.740um 42.585um 20.470um
paint metal1
box 42.385um 8.610um 42.645um 8.870um
paint via1
box 42.385um 8.580um 42.645um 8.900um
paint metal1
box 42.865um 8.740um 43.005um 23.910um
paint metal1
box 42.805um 8.610um 43.065um 8.870um
paint via1
box 42.805um 8.580um 43.065um 8.900um
paint metal1
box 43.285um 8.740um 43.425um 27.350um
paint metal1
box 43.225um 8.610um 43.485um 8.870um
paint via1
box 43.225um 8.580um 43.485um 8.900um
paint metal1
box 43.705um 8.740um 43.845um 30.790um
paint metal1
box 43.645um 8.610um 43.905um 8.870um
paint via1
box 43.645um 8.580um 43.905um 8.900um
paint metal1
box 44.125um 8.740um 44.265um 34.230um
paint metal1
box 44.065um 8.610um 44.325um 8.870um
paint via1
box 44.065um 8.580um 44.325um 8.900um
paint metal1
box 18.885um 3.110um 19.025um 8.740um
paint metal1
box 7.295um 7.690um 55.855um 7.990um
paint metal2
box 7.425um 7.840um 7.565um 17.030um
paint metal1
box 7.365um 7.710um 7.625um 7.970um
paint via1
box 7.365um 7.680um 7.625um 8.000um
paint metal1
box 7.845um 7.840um 7.985um 20.470um
paint metal1
box 7.785um 7.710um 8.045um 7.970um
paint via1
box 7.785um 7.680um 8.045um 8.000um
paint metal1
box 8.265um 7.840um 8.405um 23.910um
paint metal1
box 8.205um 7.710um 8.465um 7.970um
paint via1
box 8.205um 7.680um 8.465um 8.000um
paint metal1
box 8.685um 7.840um 8.825um 27.350um
paint metal1
box 8.625um 7.710um 8.885um 7.970um
paint via1
box 8.625um 7.680um 8.885um 8.000um
paint metal1
box 9.105um 7.840um 9.245um 30.790um
paint metal1
box 9.045um 7.710um 9.305um 7.970um
paint via1
box 9.045um 7.680um 9.305um 8.000um
paint metal1
box 9.525um 7.840um 9.665um 34.230um
paint metal1
box 9.465um 7.710um 9.725um 7.970um
paint via1
box 9.465um 7.680um 9.725um 8.000um
paint metal1
box 9.945um 7.840um 10.085um 37.670um
paint metal1
box 9.885um 7.710um 10.145um 7.970um
paint via1
box 9.885um 7.680um 10.145um 8.000um
paint metal1
box 11.945um 7.840um 12.085um 17.030um
paint metal1
box 11.885um 7.710um 12.145um 7.970um
paint via1
box 11.885um 7.680um 12.145um 8.000um
paint metal1
box 12.365um 7.840um 12.505um 20.470um
paint metal1
box 12.305um 7.710um 12.565um 7.970um
paint via1
box 12.305um 7.680um 12.565um 8.000um
paint metal1
box 12.785um 7.840um 12.925um 23.910um
paint metal1
box 12.725um 7.710um 12.985um 7.970um
paint via1
box 12.725um 7.680um 12.985um 8.000um
paint metal1
box 13.205um 7.840um 13.345um 27.350um
paint metal1
box 13.145um 7.710um 13.405um 7.970um
paint via1
box 13.145um 7.680um 13.405um 8.000um
paint metal1
box 13.625um 7.840um 13.765um 30.790um
paint metal1
box 13.565um 7.710um 13.825um 7.970um
paint via1
box 13.565um 7.680um 13.825um 8.000um
paint metal1
box 14.045um 7.840um 14.185um 34.230um
paint metal1
box 13.985um 7.710um 14.245um 7.970um
paint via1
box 13.985um 7.680um 14.245um 8.000um
paint metal1
box 14.465um 7.840um 14.605um 37.670um
paint metal1
box 14.405um 7.710um 14.665um 7.970um
paint via1
box 14.405um 7.680um 14.665um 8.000um
paint metal1
box 16.465um 7.840um 16.605um 17.030um
paint metal1
box 16.405um 7.710um 16.665um 7.970um
paint via1
box 16.405um 7.680um 16.665um 8.000um
paint metal1
box 16.885um 7.840um 17.025um 37.670um
paint metal1
box 16.825um 7.710um 17.085um 7.970um
paint via1
box 16.825um 7.680um 17.085um 8.000um
paint metal1
box 46.125um 7.840um 46.265um 17.030um
paint metal1
box 46.065um 7.710um 46.325um 7.970um
paint via1
box 46.065um 7.680um 46.325um 8.000um
paint metal1
box 46.545um 7.840um 46.685um 37.670um
paint metal1
box 46.485um 7.710um 46.745um 7.970um
paint via1
box 46.485um 7.680um 46.745um 8.000um
paint metal1
box 48.545um 7.840um 48.685um 17.030um
paint metal1
box 48.485um 7.710um 48.745um 7.970um
paint via1
box 48.485um 7.680um 48.745um 8.000um
paint metal1
box 48.965um 7.840um 49.105um 20.470um
paint metal1
box 48.905um 7.710um 49.165um 7.970um
paint via1
box 48.905um 7.680um 49.165um 8.000um
paint metal1
box 49.385um 7.840um 49.525um 23.910um
paint metal1
box 49.325um 7.710um 49.585um 7.970um
paint via1
box 49.325um 7.680um 49.585um 8.000um
paint metal1
box 49.805um 7.840um 49.945um 27.350um
paint metal1
box 49.745um 7.710um 50.005um 7.970um
paint via1
box 49.745um 7.680um 50.005um 8.000um
paint metal1
box 50.225um 7.840um 50.365um 30.790um
paint metal1
box 50.165um 7.710um 50.425um 7.970um
paint via1
box 50.165um 7.680um 50.425um 8.000um
paint metal1
box 50.645um 7.840um 50.785um 34.230um
paint metal1
box 50.585um 7.710um 50.845um 7.970um
paint via1
box 50.585um 7.680um 50.845um 8.000um
paint metal1
box 51.065um 7.840um 51.205um 37.670um
paint metal1
box 51.005um 7.710um 51.265um 7.970um
paint via1
box 51.005um 7.680um 51.265um 8.000um
paint metal1
box 53.065um 7.840um 53.205um 17.030um
paint metal1
box 53.005um 7.710um 53.265um 7.970um
paint via1
box 53.005um 7.680um 53.265um 8.000um
paint metal1
box 53.485um 7.840um 53.625um 20.470um
paint metal1
box 53.425um 7.710um 53.685um 7.970um
paint via1
box 53.425um 7.680um 53.685um 8.000um
paint metal1
box 53.905um 7.840um 54.045um 23.910um
paint metal1
box 53.845um 7.710um 54.105um 7.970um
paint via1
box 53.845um 7.680um 54.105um 8.000um
paint metal1
box 54.325um 7.840um 54.465um 27.350um
paint metal1
box 54.265um 7.710um 54.525um 7.970um
paint via1
box 54.265um 7.680um 54.525um 8.000um
paint metal1
box 54.745um 7.840um 54.885um 30.790um
paint metal1
box 54.685um 7.710um 54.945um 7.970um
paint via1
box 54.685um 7.680um 54.945um 8.000um
paint metal1
box 55.165um 7.840um 55.305um 34.230um
paint metal1
box 55.105um 7.710um 55.365um 7.970um
paint via1
box 55.105um 7.680um 55.365um 8.000um
paint metal1
box 55.585um 7.840um 55.725um 37.670um
paint metal1
box 55.525um 7.710um 55.785um 7.970um
paint via1
box 55.525um 7.680um 55.785um 8.000um
paint metal1
box 7.425um 3.110um 7.565um 7.840um
paint metal1
box 0.000um 0.000um 59.875um 0.340um
paint psubdiff
box 0.000um 43.600um 59.875um 43.940um
paint psubdiff
box 0.000um 0.340um 0.340um 43.600um
paint psubdiff
box 59.535um 0.340um 59.875um 43.600um
paint psubdiff
box 0.130um 0.085um 59.745um 0.255um
paint psc
box 0.130um 0.085um 59.745um 0.255um
paint mcon
box 0.130um 43.685um 59.745um 43.855um
paint psc
box 0.130um 43.685um 59.745um 43.855um
paint mcon
box 0.085um 0.540um 0.255um 43.400um
paint psc
box 0.085um 0.540um 0.255um 43.400um
paint mcon
box 59.620um 0.540um 59.790um 43.400um
paint psc
box 59.620um 0.540um 59.790um 43.400um
paint mcon
box 0.040um 0.040um 59.835um 0.300um
paint locali
box 0.040um 43.640um 59.835um 43.900um
paint locali
box 0.040um 0.300um 0.300um 43.640um
paint locali
box 59.575um 0.300um 59.835um 43.640um
paint locali
box 0.025um 0.025um 59.850um 0.315um
paint metal1
box 0.025um 43.625um 59.850um 43.915um
paint metal1
box 0.025um 0.315um 0.315um 43.625um
paint metal1
box 59.560um 0.315um 59.850um 43.625um
paint metal1
box 0.265um 1.440um 59.610um 1.770um
paint metal1
box 0.040um 11.820um 28.385um 11.960um
paint metal2
box 0.040um 11.730um 0.300um 12.050um
paint metal2
box 0.040um 11.760um 0.300um 12.020um
paint via1
box 0.040um 10.920um 30.385um 11.060um
paint metal2
box 0.040um 10.830um 0.300um 11.150um
paint metal2
box 0.040um 10.860um 0.300um 11.120um
paint via1
box 0.040um 10.020um 25.125um 10.160um
paint metal2
box 0.040um 9.930um 0.300um 10.250um
paint metal2
box 0.040um 9.960um 0.300um 10.220um
paint via1
box 0.040um 9.120um 18.605um 9.260um
paint metal2
box 0.040um 9.030um 0.300um 9.350um
paint metal2
box 0.040um 9.060um 0.300um 9.320um
paint via1
box 0.040um 8.220um 7.145um 8.360um
paint metal2
box 0.040um 8.130um 0.300um 8.450um
paint metal2
box 0.040um 8.160um 0.300um 8.420um
paint via1
box 4.865um 40.970um 5.145um 41.250um
paint via2
box 4.805um 40.910um 5.205um 41.310um
paint metal2
box 4.875um 40.980um 5.135um 41.240um
paint via1
box 0.265um 40.910um 5.205um 41.310um
paint metal1
box 58.005um 40.970um 58.285um 41.250um
paint via2
box 57.945um 40.910um 58.345um 41.310um
paint metal2
box 58.015um 40.980um 58.275um 41.240um
paint via1
box 57.945um 40.910um 59.610um 41.310um
paint metal1
box 8.105um 17.480um 9.405um 18.780um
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
