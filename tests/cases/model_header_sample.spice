* tt_1v80_27 sample 2 (test input written for the model tests)
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=2
.temp 27
.param vdd=1.8
