* Bench with none of the netlist's cells
.include ../spice/blocks_stimulus.sp
.param settle=10n
.end
