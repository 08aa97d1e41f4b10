* tt sample 1
.param MC_PR_SWITCH=0
.option seed=1 reltol=1e-4 bypass=1
.temp 27
