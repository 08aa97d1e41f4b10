vcm offset, attempt 1: replica matched to a follower finger
============================================================

The first cut left vcm up to 18 mV below vcm_ref, from the difference in drain-source voltage between the current sources of the follower and the replica, a replica pull-up near triode at ss_cold and a stacked diode out of headroom there. The replica was redrawn as one follower finger, its pull-up and the amplifier's matching pull-up were made 5% wider than a follower's, and the shunt and its diode were set to matched gate-source voltages, with wider and longer units.

Result: the systematic offset fell to a mean of -0.1 mV at tt over ten seeds, but the worst of ten seeds is still 8.0 mV at tt, 8.2 mV at ss_cold and 8.8 mV at ff_hot (bench vcm_op, schematic Vcm buffer), against the 5 mV of the row vcm_offset.
