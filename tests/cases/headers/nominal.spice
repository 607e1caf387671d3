* tt_1v80_27c
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.temp 27
