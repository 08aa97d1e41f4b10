Crossings
=========

The locked corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. Each block's shortest bench was also run once at the four crossings that the specification's ranges allow, by bench/crossings.tcl, one bench at a time (``make crossings`` runs it for every bench), with the circuits that each bench holds as committed. Every figure below comes from those runs. Each bench that holds the DAC simulates its extracted array, and the other blocks are schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 32 40

   * - Crossing
     - Setting
     - How it is run
   * - slow and cold, passives low
     - ss, 1.62 V, -40 C, res and cap low
     - ss_cold, with the resistor and capacitor corner of the written deck swapped to low
   * - fast and hot, low supply
     - ff, 1.62 V, 85 C, res and cap low
     - ff_hot with ``--at vdd=1.62``
   * - slow and hot
     - ss, 1.62 V, 85 C, res and cap high
     - ss_cold with ``--at temp=85``
   * - fast and cold, passives high
     - ff, 1.98 V, -40 C, res and cap high
     - ff_hot with ``--at temp=-40``, with the resistor and capacitor corner swapped to high

signoff's ``--at`` sets supply, temperature and parameters but not the resistor and capacitor corner, so the script reruns ngspice on the deck that ``signoff sim`` wrote, with its four resistor and capacitor includes swapped. That limit stands in signoff/pending as a tool item.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Bench
     - Figure
     - slow, cold, passives low
     - fast, hot, 1.62 V
     - slow, hot
     - fast, cold, passives high
   * - sampler_sine
     - SNDR (dB), at least 70
     - 91.0
     - 97.3
     - 99.3
     - 90.1
   * - sampler_sine
     - SFDR (dB)
     - 91.6
     - 97.8
     - 99.6
     - 90.3
   * - sampler_sine
     - first hold error (LSB)
     - 0.010
     - 0.007
     - 0.007
     - 0.004
   * - sampler_sine
     - oxide peak on the boosted node (V)
     - 1.635
     - 1.626
     - 1.633
     - 1.989
   * - dac_weights
     - carry DNL (LSB), at most 0.4
     - 0.127
     - 0.127
     - 0.095
     - 0.095
   * - dac_weights
     - top to bridge coupling (fF)
     - 0.048
     - 0.048
     - 0.048
     - 0.048
   * - dac_weights
     - LSB line to top coupling (fF)
     - 0.076
     - 0.076
     - 0.076
     - 0.076
   * - dac_step
     - MSB residue 25 ns after the edge (mV)
     - 0.054
     - 0.0001
     - 0.002
     - 0.0004
   * - comparator
     - wrong decisions at 0.9 V
     - 0
     - 0
     - 0
     - 0
   * - comparator
     - decision time (ns)
     - 2.57
     - 1.56
     - 2.70
     - 1.98
   * - vcm_op
     - vcm at the first hold against its final value (mV), at most 50
     - 16.2
     - 8.1
     - 2.7
     - 17.6
   * - vcm_op
     - vcm - vcm_ref (mV)
     - 0.5
     - 1.8
     - 0.9
     - 2.9
   * - vcm_op
     - wake peak (uA)
     - 289
     - 342
     - 282
     - 511
   * - vcm_op
     - power-down current of the buffer (uA)
     - 0.021
     - 0.68
     - 0.039
     - 0.022
   * - vcm_loop
     - phase margin (deg), at least 45
     - 81.9
     - 68.5
     - 71.0
     - 72.5
   * - vcm_replica_loop
     - phase margin (deg), at least 45
     - 73.8
     - 66.4
     - 68.5
     - 70.0

Every block works at every crossing, and every figure that has a row meets it, except the oxide peak at fast and cold with passives high. There the charge and pass devices of the bootstrap see 1.989 V for tens of picoseconds, the same overshoot that the locked fast corner shows (1.986 V), and the row sampler_oxide stays open for both. The sampler's SNDR at fast and hot with low supply and at slow and hot is also held by rows of signoff/iloburstsar.toml (sampler_sndr_fast_low_supply and sampler_sndr_slow_hot), so CI repeats those two cases.

The comparator bench also decides at 0.6 V and 1.2 V of common mode. At 0.6 V it misses every decision at fast and cold with passives high, as it does at ss_cold in the locked corners. The converter never places the comparator there, because its inputs sit at vcm once the Vcm buffer has settled before the first hold, so that case is recorded and not mended.
