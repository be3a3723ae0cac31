* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.option seed=1 method=gear trtol=1 bypass=1 klu
.temp 27
.param vdd=1.8
