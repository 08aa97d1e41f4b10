* Bench for the deck writer
.include ../spice/cdac.sp
.include ../spice/sample_switch.sp
.include blocks_rig.inc
.param bridge_extra=0
.param bridge_extra_scale=1
Cextra bridge_p vss {bridge_extra*bridge_extra_scale}
.control
wrdata $ROOT/build/blocks.txt v(bridge_p)
.endc
.end
