* tt_1v80_27c
.param MC_MM_SWITCH={mm}
