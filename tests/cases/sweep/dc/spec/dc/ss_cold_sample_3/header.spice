* ss_cold sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=3 
.temp -40
.param vdd=1.62
.param vref=1.2
.param vcm=0.6
