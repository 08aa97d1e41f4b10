vcm offset, attempt 2: larger matched area, group by group
==========================================================

A DC deck of the Vcm buffer was run over 30 seeds at ss_cold, where the first cut gave 3.47 mV of sigma, with four times the area of one group of devices at a time. The pull-ups gave 2.81 mV, the followers and the replica 3.19 mV, the shunt and its diode 3.25 mV, the amplifier's mirror 3.37 mV and its input pair 3.43 mV, so no group dominates. Four times the area of every group together gave 1.74 mV of sigma and still 5.6 mV at the worst seed.

Result: not kept. Besides missing 5 mV, the larger devices put about 6 pF on the pmos bias line, which delays the bias at release so that vcm misses its 50 mV at the earliest first hold, 0.219 us after release (row vcm_first_hold).
