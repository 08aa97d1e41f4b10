Crossings
=========

The locked corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. Each block's shortest bench was also run once at the four crossings that the specification's ranges allow, by bench/crossings.tcl, one bench at a time (``make crossings`` runs it for every bench), with the circuits that each bench holds as committed at 4771f7c, with bypass off. Every figure below comes from those runs. Each bench that holds the DAC or the sampling switches simulates their extractions, and the other blocks are schematic.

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
     - 90.8
     - 98.1
     - 98.3
     - 89.9
   * - sampler_sine
     - SFDR (dB)
     - 91.2
     - 99.0
     - 99.1
     - 90.3
   * - sampler_sine
     - first hold error (LSB)
     - 0.022
     - 0.015
     - 0.012
     - 0.009
   * - sampler_sine
     - oxide peak on the boosted node (V)
     - 1.633
     - 1.626
     - 1.630
     - 1.990
   * - dac_weights
     - carry DNL (LSB), at most 0.4
     - 0.203
     - 0.204
     - 0.151
     - 0.151
   * - dac_weights
     - top to bridge coupling (fF)
     - -0.060
     - -0.060
     - -0.060
     - -0.060
   * - dac_weights
     - LSB line to top coupling (fF)
     - 0.067
     - 0.067
     - 0.067
     - 0.067
   * - dac_step
     - MSB residue 25 ns after the edge (mV)
     - 0.0619
     - 0.0001
     - 0.0002
     - 0.0001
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
     - 15.8
     - 9.0
     - 0.8
     - 17.1
   * - vcm_op
     - vcm - vcm_ref (mV)
     - 0.4
     - 1.9
     - 0.8
     - 3.0
   * - vcm_op
     - wake peak (uA)
     - 289
     - 342
     - 282
     - 511
   * - vcm_op
     - power-down current of the buffer (uA)
     - 0.020
     - 0.678
     - 0.039
     - 0.020
   * - vcm_loop
     - phase margin (deg), at least 45
     - 81.9
     - 68.6
     - 71.0
     - 72.5
   * - vcm_replica_loop
     - phase margin (deg), at least 45
     - 73.8
     - 66.4
     - 68.5
     - 70.0

Every block works at every crossing, and every figure that has a row meets it, except the oxide peak at fast and cold with passives high. There the bootstrap's pass device sees 1.990 V for tens of picoseconds, the same overshoot that the locked fast corner shows (1.986 V), which three recorded attempts show out of reach with this bootstrap (row sampler_oxide). The sampler's SNDR at fast and hot with low supply and at slow and hot is also held by rows of signoff/iloburstsar.toml (sampler_sndr_fast_low_supply and sampler_sndr_slow_hot), so CI repeats those two cases.

The comparator bench also decides at 0.6 V and 1.2 V of common mode. At 0.6 V it misses every decision at fast and cold with passives high, as it does at ss_cold in the locked corners. The converter never places the comparator there, because its inputs sit at vcm once the Vcm buffer has settled before the first hold, so that case is recorded and not mended.
