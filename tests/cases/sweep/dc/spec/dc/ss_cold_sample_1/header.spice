* ss_cold sample 1
.param MC_MM_SWITCH=1
.option seed=1 
.temp -40
.param vdd=1.62
