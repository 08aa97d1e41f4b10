Comparator offset over mismatch
===============================

The comparator (``spice/comparator.sp``, a StrongARM latch with an SR latch) is simulated alone on its schematic over 40 fixed mismatch seeds at each corner. Its deck, ``bench/comparator_mismatch.sp``, gives it the source and load of the model's comparator deck: each input is fed through 1 Mohm onto a 1.1 pF MIM plate at 0.9 V, the strobe comes from a sky130_fd_sc_hd__buf_4 and comp drives a sky130_fd_sc_hd__buf_1. The strobe driver and the plates are expanded ahead of the comparator in the same order as in the model's deck, so a seed draws the same comparator in both. Seeds 1 to 10 give a sigma of 7.52 mV at tt, 7.31 mV at ss_cold and 7.71 mV at ff_hot, which match the model bench's ten-seed figures of 7.3 to 7.7 mV.

Each run reads the matched pairs in reset and then bisects the decision threshold in 14 steps over ±60 mV, to 7.3 uV, at a relative tolerance of 1e-5. The offset is the negative of the threshold. With the strobe low, both devices of a pair sit at the same bias, so the difference of their operating-point thresholds (``@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vth]`` and its partner) is their mismatch. These names worked under ``signoff sim`` both with and without ``--schematic``, since the comparator has no layout and is simulated from its schematic either way. For these devices the kit draws mismatch as a threshold shift alone (delvto), and the deck also prints the draws of the three main pairs, which equal the operating-point differences in magnitude. The integration capacitors are read as the ratio of their capacitances.

Run it with::

    make comparator-mismatch

It runs ``signoff sim signoff/iloburstsar.toml comparator_mismatch --corner C --samples 40`` at tt, ss_cold and ff_hot, held by taskset to two cores with one ngspice thread each, and then ``analysis/offset_stats.py``. The 95% interval of sigma is the chi-square interval on 39 degrees of freedom. The run below took 9.3 CPU-minutes (551 s user and 10 s system), 4.9 minutes on two cores, and a rerun at commit 86950d2 gave the same figures in 10.7 CPU-minutes on a busier machine.

Offset
------

All figures come from ``make comparator-mismatch`` at commit e0e146b, on the schematic comparator.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - 95% interval of sigma (mV)
     - Lowest (mV)
     - Highest (mV)
   * - tt
     - 40
     - +0.15
     - 5.66
     - 4.63 to 7.26
     - -12.95
     - +12.63
   * - ss_cold
     - 40
     - +0.15
     - 5.53
     - 4.53 to 7.10
     - -12.72
     - +12.11
   * - ff_hot
     - 40
     - +0.15
     - 5.78
     - 4.74 to 7.43
     - -13.11
     - +13.14

The kit's draws do not depend on the corner, so the three corners hold the same 40 dies and their intervals are not independent. The first ten seeds were a high draw: seeds 11 to 40 alone give 4.9 to 5.2 mV. The plan's 5 mV budget lies inside every interval, so 40 seeds neither meet nor exclude it. The top of the intervals, 7.43 mV at ff_hot, is the figure that the comparator's sizing and the trim range should use. Four times it is ±29.7 mV.

Matched pairs
-------------

Each pair's difference is the first device's threshold less the second's (for the capacitors, the first capacitance over the second, less one). The offset is fitted to all eight differences and a constant by least squares. A pair's referred sigma is its fitted gain times its own sigma, and its share is that squared over the offset's variance. The fit leaves 7 to 9 uV rms, so the pairs explain the whole offset. The shares add to 87 to 92%, and the rest is the cross terms of pairs whose 40 draws are not exactly uncorrelated.

.. list-table::
   :header-rows: 1

   * - Pair
     - Devices
     - Sigma of difference
     - Gain, tt / ss_cold / ff_hot
     - Referred sigma, tt / ss_cold / ff_hot (mV)
     - Share, tt / ss_cold / ff_hot
   * - Input pair
     - XM1, XM2
     - 5.25 mV
     - -1.00 / -1.00 / -1.00
     - 5.24 / 5.23 / 5.25
     - 86 / 89 / 82%
   * - Latch nfets
     - XM3, XM4
     - 9.31 mV
     - -0.113 / -0.086 / -0.135
     - 1.05 / 0.80 / 1.26
     - 3.4 / 2.1 / 4.7%
   * - Latch pfets
     - XM5, XM6
     - 23.0 mV
     - 0.000 / 0.000 / 0.003
     - 0.01 / 0.01 / 0.08
     - below 0.1%
   * - Out-node precharge
     - XM7, XM8
     - 30.6 mV
     - 0.003 / 0.003 / 0.003
     - 0.09 / 0.08 / 0.08
     - below 0.1%
   * - Drain precharge
     - XM9, XM10
     - 30.6 mV
     - 0.001 / 0.000 / 0.001
     - 0.02 / 0.01 / 0.03
     - below 0.1%
   * - Isolating inverters, nfets
     - XM11, XM13
     - 93.6 mV
     - 0.000 / 0.000 / 0.000
     - 0.01 / 0.01 / 0.01
     - below 0.1%
   * - Isolating inverters, pfets
     - XM12, XM14
     - 37.0 mV
     - 0.000 / 0.000 / 0.001
     - 0.01 / 0.00 / 0.04
     - below 0.1%
   * - Integration capacitors
     - XC1, XC2
     - 0.137%
     - -1.12 / -0.87 / -1.34 mV per %
     - 0.15 / 0.12 / 0.19
     - 0.1% or less

The input pair carries the offset at every corner, and its sigma over these 40 dies (5.25 mV) is above the 5 mV budget on its own. The latch nfets add about 1 mV, most at ff_hot, where the pair's overdrive is largest. Every other pair, the latch pfets included, refers less than 0.2 mV to the input. To reach the budget, the input pair's area must grow first. With the latch nfets' 1.26 mV at ff_hot, the pair must come to 4.8 mV or less for 5 mV in all.
