* tt_1v80_27c
.param MC_PR_SWITCH=0
.temp 27
