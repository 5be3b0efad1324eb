* tt sample 5
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=5 
.temp 27
.param vdd=1.8
.param vref=1.2
.param vcm=0.6
