* tt sample 1
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=1 noopiter itl2=20
.temp 27
.param vdd=3.3
.param vccd=1.8
