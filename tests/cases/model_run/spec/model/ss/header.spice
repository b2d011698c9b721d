* ss
.param MC_MM_SWITCH=0
.temp -40
.param vdd=1.6
