* Bench with an include that is not there
.include ../spice/cdac.sp
.include blocks_nowhere.inc
.end
