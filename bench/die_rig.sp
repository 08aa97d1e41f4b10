* Converter die rig

* Every kit device of the converter is expanded first and in the converter benches' order, so a
* mismatch sample here is the same die as in the agreement's whole-converter deck.
.include sar_logic_levels.sp
.include converter_rig.sp

* Clock stopped, converter awake
Vclk clk_source 0 0
Vpd pd_source 0 0

* Bottom plates on vcm unless a deck steps one
Vup8 xlogic.up_l8 0 0
Vup7 xlogic.up_l7 0 0
Vup6 xlogic.up_l6 0 0
Vup5 xlogic.up_l5 0 0
Vup4 xlogic.up_l4 0 0
Vup3 xlogic.up_l3 0 0
Vup2 xlogic.up_l2 0 0
Vup1 xlogic.up_l1 0 0
Vup0 xlogic.up_l0 0 0
Vdn8 xlogic.dn_l8 0 0
Vdn7 xlogic.dn_l7 0 0
Vdn6 xlogic.dn_l6 0 0
Vdn5 xlogic.dn_l5 0 0
Vdn4 xlogic.dn_l4 0 0
Vdn3 xlogic.dn_l3 0 0
Vdn2 xlogic.dn_l2 0 0
Vdn1 xlogic.dn_l1 0 0
Vdn0 xlogic.dn_l0 0 0

* Start the operating point at the Vcm buffer's own solution
* Without it, gmin stepping at ss_cold can settle the buffer with vcm near 0.78 V.
.nodeset v(vcm)={vcmref} v(xanalog.xvcm_buffer.replica)={vcmref}
