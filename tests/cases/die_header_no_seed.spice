* tt sample 1
.param MC_MM_SWITCH=1
.option reltol=1e-4 bypass=1
.temp 27
