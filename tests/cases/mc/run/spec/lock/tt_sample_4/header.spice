* tt sample 4
.param MC_MM_SWITCH=1
.option seed=4 
.temp 27
.param vdd=1.8
