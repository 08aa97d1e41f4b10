ILOBURSTSAR datasheet
=====================

ILOBURSTSAR is a 10-bit, 1 MS/s differential SAR ADC hard IP for SKY130, made for sensor readout that wakes on a timer, converts a short burst and sleeps. It reaches full accuracy on the first conversion after power-down, 0.88 us after you release pd. The input is sampled on the top plates of a split capacitive DAC by bootstrapped switches, and the bottom plates use Vcm-based switching. Every plate rests at Vcm, and each bit cycle moves one capacitor per side, one to VREFP and its twin to VREFN, so the reference charge is small and independent of the code. An on-chip Vcm buffer, gated by pd, holds the common mode, and the SAR logic is synthesised onto sky130_fd_sc_hd.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - vin_p, vin_n
     - in
     - Differential input around a 0.9 V common mode. Drive each side through about 100 ohm.
   * - vrefp, vrefn
     - in
     - References of 1.5 V and 0.3 V, fed through about 50 ohm to 12.6 pF of on-chip decoupling each
   * - vcm_ref
     - in
     - 0.9 V reference of the Vcm buffer, a gate load only
   * - ibias
     - in
     - 5 uA bias current into the pin
   * - pd
     - in
     - Power-down, active high and asynchronous. Its release is synchronised to clk.
   * - clk
     - in
     - 16 MHz clock, 16 cycles a conversion
   * - code[9:0]
     - out
     - Offset-binary code. Code 1023 is the most positive input (vin_p above vin_n).
   * - valid
     - out
     - High for one cycle when a new code is on code[9:0]
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 85 C

Operation
---------

A conversion takes 16 cycles of clk, so the converter delivers one code a microsecond. Cycle 0 starts at the rising edge after the previous code.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycles
     - What happens
   * - 0 rise to 4 fall
     - The switches track the input on the top plates for 281 ns, the bridge nodes are reset to vcm and every bottom plate sits at vcm.
   * - 4 fall
     - The input is held.
   * - 5 to 14, rise
     - The comparator is strobed for half a cycle and its SR latch holds the decision.
   * - 5 to 13, fall
     - The logic registers the decision and moves one driver pair. The DAC settles for about 29 ns.
   * - 14 fall
     - The last decision is registered.
   * - 15 rise
     - code[9:0] and valid are updated, and every bottom plate returns to vcm.

The full-scale input is about 2.33 Vpp differential (1.17 V peak), set by the references and the array's parasitic capacitance. One LSB is about 2.29 mV.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

While pd is high the logic is held in reset with every driver on vcm, the comparator is idle, and the Vcm buffer draws nothing but the bias diode's share of the 5 uA at ibias. Each sampling switch keeps its bootstrap capacitor charged, so the length of the sleep does not matter.

Release pd with clk running. The release is synchronised by two flip-flops and the count resumes at cycle 2, so the first hold falls 0.22 to 0.28 us after release and the first code is valid 0.876 us after release. A wake source in the Vcm buffer charges vcm at release and stops once the loop has taken over, so vcm is within 50 mV of its final value at the first hold. The first code needs no discarding.

.. figure:: wake.png

   vcm and the codes after pd falls at ss_cold, from bench wake (transistors with the extracted array).

Electrical characteristics
--------------------------

The table below holds every row of the specification at the corners tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high resistors and capacitors) and ff_hot (ff, 85 C, 1.98 V, low resistors and capacitors). Min and max are taken over the corners and, where a row has a mismatch set, over its samples. Typical is the tt value without mismatch. The source says where each figure comes from:

* model: the real-number model, with its parameters from block simulations at the same corner and mismatch sample.
* schematic, extracted array: transistor simulation of the schematic blocks with the drawn DAC core extracted in its place.
* RTL and routed logic: the logic's testbench and the stock OpenROAD flow.

SNDR is taken at -1 dBFS and 2011/4096 of the sampling rate. Comparator noise is a .noise estimate of the comparator's integration phase, because ngspice has no periodic noise analysis. Offset is untrimmed and is reported without a limit.

Every figure in the table and in the plots below comes from the ``signoff run`` of ``make test`` in one ``.ci/run`` on a clean clone of commit 35eddfc, which took 1,344 s on 8 cores. ``make test`` leaves the full report in ``build/signoff/iloburstsar/spec/table.md``.

The model (model/sar_adc_model.sv) runs the very RTL of the logic around a real-number model of the analog blocks. Its parameters come from four block simulations that the model bench makes at each corner and mismatch sample (scripts/blocks.tcl):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block simulation
   * - Nine weights and the top-plate capacitance of each side
     - The extracted array with its plate drivers, the sampling switches held open and the comparator's input, stepped plate by plate at 10 kHz (bench/model_dac.sp)
   * - Held error against input level and slope
     - The circuit of the sampler's own bench, 24 holds of a -1 dBFS sine at 31/64 of the sampling rate from power-down, fitted to a cubic in level and a quadratic in level times slope (bench/model_sampler.sp)
   * - kT/C noise
     - kT over each side's top-plate capacitance at the corner's temperature
   * - Comparator offset and noise
     - A bisection of the comparator's threshold to a few microvolts, and a .noise estimate of its integration phase at that threshold (bench/model_comparator.sp)

The model converts a 4096-point coherent sine for SNDR and a 65536-point ramp, 5% past each end, for DNL, INL and offset by code density. It is held to the transistors on six DC conversions at codes 200, 511, 512, 543, 544 and 800.

.. include:: datasheet_table.rst

.. figure:: model_spectrum.png

   Spectrum of the model at the corner with the lowest SNDR, -1 dBFS near Nyquist, 4096 conversions.

.. figure:: model_linearity.png

   DNL and INL of the model over the mismatch set at each corner, from a 65536-conversion ramp, with the specification's limits dashed.

Power and area
--------------

At 1 MS/s and tt the converter draws 49.3 uA from vdd (89 uW at 1.8 V), of which 13.9 uA is the logic, in bench supply with the synthesised logic on kit transistors. The references draw 2.29 uA together and the bias pin 5 uA. In power-down with the clock stopped it draws 0.023 uA at tt, 0.0025 uA at ss_cold and 4.06 uA at ff_hot (bench powerdown). The Vcm buffer's wake source draws a few hundred microamperes for about 0.2 us after release.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area (um2)
     - Source
   * - DAC core, both sides, 94 units and 50 dummies
     - 10,110
     - drawn, 123.6 x 81.8 um
   * - SAR logic, placed and routed
     - 4,421
     - stock flow on sky130hd
   * - Reference decoupling, 2 x 12.6 pF MIM
     - 12,600
     - estimate from the schematic's devices
   * - Vcm decoupling, 30 pF MOS
     - 4,000
     - estimate from the schematic's devices
   * - Switches, drivers, comparator and Vcm buffer
     - about 2,000
     - estimate from the schematic's devices

The whole converter comes to about 33,000 um2 (0.033 mm2). The DAC core is the only drawn analog block, and the logic's area is the die of the stock flow.

.. figure:: cdac_layout.png

   The DAC core: p side left, n side right, with the LSB arrays and bridge units at the centre.

Known limitations
-----------------

The items below are measured and open. Each is listed in ``signoff/pending`` with its figures.

* vcm sits up to 8.8 mV from vcm_ref over ten mismatch seeds (bench vcm_op), against a design target of 5 mV. The droop rows still hold with this offset, at 1.05 mV or less against 1.2 mV.
* The bootstrap's charge and pass devices see 1.986 V across their oxide at ff_hot for tens of picoseconds at each track start (bench sampler_sine), 6 mV above the highest supply.
* The comparator's offset is 7.3 to 7.7 mV sigma over ten seeds at each corner (bench model), and its .noise estimate reaches 392 uV rms at ff_hot, against design targets of 5 mV and 300 uV. SNDR, DNL and INL hold their rows with both. The offset row is taken without mismatch. Over the mismatch set the converter's offset spans -5.8 to +5.1 LSB (bench model), nearly all of it the comparator's, so trim it in the system if you need a smaller one.
* The Vcm buffer's wake source peaks at 286 to 467 uA over ten seeds, against a design target of 150 uA. Allow for it in the supply's decoupling.
