* Rig shared by the deck writer's benches
.include ../spice/comparator.sp
.include ../spice/blocks_stimulus.sp
.param settle=10n
Xdac top_p top_n bridge_p bridge_n vss cdac
