Bootstrap oxide at ff_hot, attempt 1: slower discharge release and wider discharge devices
==========================================================================================

At each track start the pass gate's edge dips the discharged gate through the discharge cascode, while the boosted node sits at vdd, so the charge and pass devices see a little more than vdd. On the schematic switch (bench sampler_sine at ff_hot), a slower discharge release, with L of 0.5 and then 1 um, cut the dip from 16 to 14 mV, minimum pass-gate drivers changed nothing, and discharge devices of 8 um in place of 3 um brought the peak to 1.986 V.

Result: the 8 um discharge devices and the 1 um release were kept, and the peak stayed 6 mV above the 1.98 V limit.
