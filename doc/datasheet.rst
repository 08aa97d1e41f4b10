ILOBURSTSAR datasheet
=====================

ILOBURSTSAR is a 10-bit, 1 MS/s differential SAR ADC hard IP for SKY130, made for sensor readout that wakes on a timer, converts a short burst and sleeps. It reaches full accuracy on the first conversion after power-down, 0.88 us after you release pd. The input is sampled on the top plates of a split capacitive DAC by bootstrapped switches, and the bottom plates use Vcm-based switching. Every plate rests at Vcm, and each bit cycle moves one capacitor per side, one to VREFP and its twin to VREFN, so the reference charge is small. An on-chip Vcm buffer, gated by pd, holds the common mode, and the SAR logic is synthesised onto sky130_fd_sc_hd.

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
     - 0.9 V reference of the Vcm buffer. Drive it from a source of 100 kohm or less, because the buffer pulls a transient charge from the pin when pd is released and the pin recovers it only through its source.
   * - ibias
     - in
     - 5 uA bias current into the pin
   * - pd
     - in
     - Power-down, active high and asynchronous. Its release is synchronised to clk.
   * - rst_n
     - in
     - Power-on reset, active low and asynchronous. It clears every register of the logic, code included.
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

While pd is high the sequencer is held in reset with every driver on vcm, the comparator is idle, and the Vcm buffer draws nothing but the bias diode's share of the 5 uA at ibias. code keeps the last conversion's value through pd and valid is low, so a code can still be read after pd has risen. Each sampling switch keeps its bootstrap capacitor charged, so the length of the sleep does not matter.

Release pd with clk running. The release is synchronised by two flip-flops and the count resumes at cycle 2, so the first hold falls 0.22 to 0.28 us after release and the first code is valid 0.876 us after release. A wake source in the Vcm buffer charges vcm at release and stops once the loop has taken over, so with vcm_ref driven through 100 kohm, as in every bench, vcm is within 50 mV of its final value at the first hold. Through a source of 1 Mohm it is not. The first code after a release of pd needs no discarding.

.. figure:: wake.png

   vcm and the codes after pd falls at ss_cold, from bench wake (transistors with the extracted array and switches).

Digital interface
-----------------

The logic runs on clk alone. Its inputs reach it through kit buffers in the interface cells (clkbuf_2 on clk, buf_2 on pd and rst_n), and code and valid leave the routed logic through its own output buffers. Every digital pin swings between vss and vdd.

The figures in this section come from single ``signoff sim`` runs of the benches named beside them, made on commit 8df3eb8 of the logic and benches, and not from the clean-clone run of the table below. Each names its source: the RTL (logic bench), the routed logic (flow), the Liberty of the kit, or transistor simulation of the schematic blocks with the extracted array.

Reset and power-down
~~~~~~~~~~~~~~~~~~~~

At power-up hold rst_n low and pd high, and release pd after rst_n, as for a wake. With pd low at power-up the first code after rst_n rises is wrong, because each sampling switch charges its bootstrap capacitor only in power-down or in hold, so the first track runs with empty capacitors. rst_n clears every register asynchronously, so code reads 0 and valid is low, and it holds the sequencer in the same state as pd. The sequencer sees the release of rst_n and of pd through the same two synchronising flip-flops.

pd resets the sequencer only. valid falls at once and code keeps its value, so a pd during cycle 15 leaves the code that valid announced. A conversion whose tenth decision is already registered when pd rises, that is after the falling edge of cycle 14, still loads its code at the next rising edge, but valid stays low. A pd before that edge abandons the conversion and leaves code unchanged. Only rst_n clears code.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Output
     - rst_n low
     - pd high
   * - code[9:0]
     - 0
     - kept
   * - valid
     - low
     - low
   * - sample, strobe
     - high, low
     - high, low
   * - up[8:0], dn[8:0]
     - 0, every plate on vcm
     - 0, every plate on vcm

Keep pd high and rst_n low for at least 1 ns, with edges faster than 0.5 ns. The flip-flops behind the synchroniser need a reset pulse of 0.42 ns (dfrtp_1) and those that rst_n reaches directly up to 0.66 ns (dfrtn_1), from the kit's Liberty at ss_n40C_1v60 for a 10 ps transition. The same tables ask for 1.67 times the transition time when the edge is slower than about 0.4 ns. The logic bench (RTL) restarts cleanly after pd pulses of 0.05 to 30 ns placed in track, after the hold, mid-conversion, after the last decision, during valid and across a rising and a falling edge, but RTL cannot show a minimum.

Output timing
~~~~~~~~~~~~~

code and valid change once a conversion, at the rising edge of clk that starts cycle 15. code then holds for 16 cycles, and valid is high for cycle 15 alone. Capture code with the falling edge of clk while valid is high. At that edge code has settled for half a cycle less the clk to code delay (at least 28.7 ns at 16 MHz), and it holds for 15.5 cycles more.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Delay from the rising edge of clk (ns)
     - Slow, ss_n40C_1v60
     - Fast, ff_n40C_1v95
   * - clk to code[9:0], min to max
     - 2.19 to 2.49
     - 0.72 to 0.83
   * - clk to valid, min to max
     - 2.15 to 2.43
     - 0.71 to 0.80

These delays are the routed logic's, from ``signoff sim signoff/iloburstsar.toml flow --corner tt`` (flow/slack.tcl). They run from the rising edge at the logic's clk pin, with the interface's clkbuf_2 as the driving cell, the routed parasitics, a 10 fF load on every output and the flow's 5% derate. If you capture at the rising edge that ends cycle 15 instead, valid falls as early as 0.71 ns after that edge, and your register's hold time must be shorter.

Wake-up latency
~~~~~~~~~~~~~~~

The release of pd is synchronised, so its latency depends on where it falls in the clock cycle. A release a time φ before a rising edge of clk (0 < φ ≤ T) puts the first hold at release + φ + 3.5T and the first valid at release + φ + 14T.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - From the release of pd, at 16 MHz (ns)
     - Min
     - Max
   * - First hold (sample falls)
     - 219.0
     - 281.0
   * - First valid
     - 875.25
     - 937.25

The logic bench (RTL) releases pd 125 times, at phases 0.5 ns apart over the whole clock period, and checks each latency against the rule above. Add clk to valid for the routed logic. Bench wake gives 0.876 us at tt on transistors with the Verilator model of the logic, for a release about 1 ns before a rising edge.

Clock
~~~~~

strobe is the high phase of clk, so the comparator must decide within it, and the DAC settles in the low phase. The input is tracked for 4.5 cycles and held for 9.5 cycles until the last strobe. Only 16 MHz with a 50% duty cycle is simulated. The bounds below are where each budget runs out at the named figure, and you should treat them as limits of the evidence rather than of the silicon.

.. list-table::
   :header-rows: 1
   :widths: 34 20 46

   * - Bound
     - Value
     - Rests on
   * - High phase of clk
     - at least 11.9 ns
     - The logic is timed with comp settled 10 ns after the rising edge and has 19.35 ns of slack on that path at its slow corner in a 31.25 ns high phase (flow, routed logic). The 10 ns hold strobe within the 5 ns output budget plus a decision of 3.10 ns at 0.1 LSB (``signoff sim signoff/iloburstsar.toml comparator --corner ss_cold``, schematic).
   * - Low phase of clk
     - at least 30 ns
     - The 5 ns output budget (flow) plus 25 ns, after which the MSB step of 584 mV is within 0.12 mV (0.05 LSB) of its final value, with a time constant of 3.4 ns (``signoff sim signoff/iloburstsar.toml dac_step --corner ss_cold``, schematic drivers and switches with the extracted array).
   * - Duty cycle at 16 MHz
     - 19% to 52%
     - The two bounds above
   * - Track, 4.5 cycles
     - no bound in this range
     - A 1.14 V step tracked for 281 ns ends within 1 uV, with at most 382 ohm of switch resistance (``signoff sim signoff/iloburstsar.toml sampler --corner ff_hot --at vdd=1.62``, schematic with the extracted array)
   * - Hold, 9.5 cycles
     - clk at least 3.8 MHz
     - The held top plate drifts 0.059 LSB in 600 ns at ss_cold (``signoff sim signoff/iloburstsar.toml sampler --corner ss_cold``), scaled linearly to 0.25 LSB
   * - First valid within 2 us of release
     - clk at least 7.5 MHz
     - The latest first valid, release + 15T (logic bench, RTL)
   * - First hold after vcm has woken
     - clk at most 16 MHz
     - vcm is shown within 50 mV of its final value only from 0.219 us after release with vcm_ref driven through 100 kohm (row vcm_first_hold, bench vcm_op, in the clean-clone run of the table), the earliest first hold at 16 MHz, release + 3.5T
   * - Low phase at a 50% duty cycle
     - clk at most 16.7 MHz
     - The low-phase bound above, for conversions that do not follow a wake

Run clk between 7.5 and 16 MHz, which gives 0.47 to 1 MS/s, with a high phase of at least 11.9 ns and a low phase of at least 30 ns.

Power-down current
~~~~~~~~~~~~~~~~~~

With pd high, a running clock still toggles the clock buffer and the clock pins of every flip-flop, although the sequencer stays in reset. Stop clk, at either level, to reach the power-down current of the specification.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Supply current with pd high (uA)
     - tt
     - ss_cold
     - ff_hot
   * - clk stopped low
     - 0.023
     - 0.0024
     - 4.06
   * - clk stopped high
     - 0.023
     - 0.0025
     - 4.06
   * - clk running at 16 MHz
     - 10.0
     - 8.1
     - 18.1

The figures come from bench powerdown in the clean-clone run of the electrical table below, on the schematic blocks with the extracted array and switches and the synthesised logic on kit transistors. They include the logic's supply, and the running-clock figure is averaged over 8 cycles. The standard cells come from the kit's schematic netlists, without junction areas or wiring, so the running-clock figures are lower than the chip will draw. The powerdown bench prints its currents in uA, and the configuration tells signoff so (as_printed), because 0.0025 uA against a 5 uA limit would otherwise look like a missing unit prefix.

Pin capacitance
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Pin
     - Capacitance
     - Source
   * - clk
     - 2.2 fF (2.0 to 2.3)
     - Input A of clkbuf_2, kit Liberty at tt_025C_1v80 (ss_n40C_1v60 to ff_100C_1v95)
   * - pd, rst_n
     - 1.7 fF (1.6 to 1.9)
     - Input A of buf_2, the same Liberty files
   * - vin_p, vin_n
     - 1.20 pF (1.03 to 1.38) while sample is high
     - The array's top plate on each side, ctop_p_ff and ctop_n_ff of ``signoff sim signoff/iloburstsar.toml model`` at tt (ff_hot to ss_cold) in the clean-clone run, extracted array and switches. It is reached through the sampling switch. While the input is held, the pin sees only the switch, whose off capacitance is not characterised.
   * - code[9:0], valid
     - outputs
     - Driven by the routed logic's output buffers and timed into 10 fF

Electrical characteristics
--------------------------

The table below holds every row of the specification at the corners tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high resistors and capacitors) and ff_hot (ff, 85 C, 1.98 V, low resistors and capacitors). Min and max are taken over the corners and, where a row has a mismatch set, over its samples. Typical is the tt value without mismatch. The source says where each figure comes from:

* model: the real-number model, with its parameters from block simulations at the same corner. Over the mismatch set each block simulation draws its own mismatch, independent of the other blocks and of the converter's die. That is a valid sample for DNL, INL and SNDR, but a sample of the model is not one die.
* schematic, extracted array and switches: transistor simulation of the schematic blocks with the drawn DAC core and sampling switches extracted in their place.
* RTL and routed logic: the logic's testbench and the stock OpenROAD flow.

SNDR is taken at -1 dBFS and 2011/4096 of the sampling rate. Comparator noise is a .noise estimate of the comparator's integration phase, because ngspice has no periodic noise analysis. It is integrated from 244 Hz, one over a record of 4096 conversions, so that flicker noise is counted, to one over twice the integration time, which ends when the latch's pfets turn on. The model takes that figure. The table also gives the pessimistic figure with the integration ended when the latch's nfets turn on. Offset is untrimmed and is reported without a limit. Gain error is the fitted line's span over the ideal 1024 codes less 1024, and offset error is the fitted line at zero input less the ideal code centre 511.5, both from the eight DC conversions of bench convert.

Every figure in the table and in the plots below comes from the ``signoff run`` of ``make test`` in one ``.ci/run`` on a clean clone of commit 4771f7c, held to two cores, which took 4,737 s and 155.0 CPU-minutes, with device bypass off in every deck. The droop deck has since been cut to the first of its two judged conversions, which gives the same figures, also in a clean-clone run of a9c5bc8 on 8 cores (1,584 s, 147.0 CPU-minutes). ``make test`` leaves the full report in ``build/signoff/iloburstsar/spec/table.md``.

The model (model/sar_adc_model.sv) runs the very RTL of the logic around a real-number model of the analog blocks. Its parameters come from four block simulations that the model bench makes at each corner and mismatch sample (model/blocks.tcl):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block simulation
   * - Nine weights and the top-plate capacitance of each side
     - The extracted array with its plate drivers, the sampling switches held open and the comparator's input, stepped plate by plate at 10 kHz (bench/model_dac.sp)
   * - Held error against input level and slope
     - The circuit of the sampler's own bench, 12 holds of a -1 dBFS sine at 31/64 of the sampling rate from power-down, fitted to a cubic in level and a quadratic in level times slope (bench/model_sampler.sp)
   * - kT/C noise
     - kT over each side's top-plate capacitance at the corner's temperature
   * - Comparator offset and noise
     - A bisection of the comparator's threshold to 15 uV, and a .noise estimate of its integration phase at that threshold over both windows (bench/model_comparator.sp)

The model converts a 4096-point coherent sine for SNDR and a 65536-point ramp, 5% past each end, for DNL, INL and offset by code density.

The model is held to the transistors on six DC conversions (bench agreement). The inputs sit half an LSB, on the model's own LSB, either side of the model's transitions into codes 512, 544 and 800, which a bisection of the model with noise off finds to 0.0005 LSB. The transistor codes must equal the model's, so any disagreement of more than half an LSB fails, and each input's distance from its transition is printed beside both codes. At each corner the model takes the model bench's own block parameters. At tt the agreement also runs on two dies, mismatch seeds 6 and 7, whose comparator offsets (+8.74 mV and -4.78 mV) are among the largest of seeds 1 to 10. For these the model's parameters come from the converter's own die: the block simulations expand the whole converter first, in the order of the converter benches, and measure the array's weights and top-plate capacitances, the sampler's held error at seven DC levels and the comparator's offset inside it. They measure no noise and no slope terms, which DC conversions do not need. The references and the common mode (vrefp, vrefn and vcm) are not measured on the die and stay at the corner's nominal 1.5, 0.3 and 0.9 V. The die's vcm comes from its own Vcm buffer and is only checked to lie within 20 mV of vcm_ref. The offset moves the model's transitions by 3.8 LSB at seed 6, and the transistors follow to within half an LSB. Given another die's comparator offset, the model missed the transistors by 9 codes.

.. include:: datasheet_table.rst

.. figure:: model_spectrum.png

   Spectrum of the model at the corner with the lowest SNDR, -1 dBFS near Nyquist, 4096 conversions.

.. figure:: model_linearity.png

   DNL and INL of the model over the mismatch set at each corner, from a 65536-conversion ramp, with the specification's limits dashed.

Power and area
--------------

At 1 MS/s and tt the converter draws 51.4 uA from vdd (92 uW at 1.8 V), of which 14.5 uA is the logic, in bench supply with the synthesised logic on kit transistors. The standard cells come from the kit's schematic netlists, without junction areas or wiring, so the supply current, the logic's share and the running-clock currents below are lower than the chip will draw. With the input at the centre of code 700 the references draw 2.28 uA together, and their charge per conversion varies with the code, because each switched plate's charge depends on its top plate's swing. The bias pin draws 5 uA. In power-down with the clock stopped it draws 0.023 uA at tt, 0.0025 uA at ss_cold and 4.06 uA at ff_hot, and with the clock running 10.0, 8.1 and 18.1 uA (bench powerdown). The Vcm buffer's wake source draws a few hundred microamperes for about 0.2 us after release.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area (um2)
     - Source
   * - DAC core, both sides, 94 units and 60 dummies, with its tap ring
     - 11,680
     - drawn, 145.8 x 80.1 um
   * - Sampling switches, 2 x one drawn cell
     - 8,177
     - drawn, 110.2 x 37.2 um each
   * - SAR logic, placed and routed
     - 4,442
     - stock flow on sky130hd
   * - Reference decoupling, 2 x 12.6 pF MIM
     - 12,600
     - estimate from the schematic's devices
   * - Vcm decoupling, 30 pF MOS
     - 4,000
     - estimate from the schematic's devices
   * - Drivers, comparator and Vcm buffer
     - about 2,000
     - estimate from the schematic's devices

The whole converter comes to about 42,900 um2 (0.043 mm2). The DAC core and the sampling switch are the drawn analog blocks, and the logic's area is the die of the stock flow.

.. figure:: cdac_layout.png

   The DAC core: p side left, n side right, with the LSB arrays and bridge units at the centre.

.. figure:: sample_switch_layout.png

   The sampling switch: the bridge reset pfet, logic nfets after the bridge reset nfet, logic pfets, boost pfets and switch nfets from left to right, the metal3 lanes above them and the bootstrap capacitor over the boost pfets.

Known limitations
-----------------

The items below are measured and open. Each is listed in ``signoff/pending`` with its figures.

* vcm sits up to 8.9 mV from vcm_ref over ten mismatch seeds (bench vcm_op), against the 5 mV of the project's row vcm_offset, which three recorded attempts show out of reach. The droop rows still hold with this offset, at 0.40 mV or less against 1.2 mV.
* The bootstrap's pass device sees 1.986 V across its oxide at ff_hot for tens of picoseconds at each track start, on the extracted switch in the converter (bench sampler_sine) and alone (bench switch_oxide), 6 mV above the highest supply. Three recorded attempts show the rows sampler_oxide and switch_oxide out of reach with this bootstrap, because in the hold state its charge and pass devices each have one terminal at vdd and one at vss. No row holds the devices off the boosted node: nodes of the switch's own control overshoot the rails at each track edge, so some gate oxides there also see more than the highest supply, discharge_on for one reaching 2.11 V at ff_hot (bench switch_oxide on the extracted switch, commit 8158248).
* The comparator's offset sigma is 5.53 to 5.78 mV over 40 seeds at each corner, with 95% intervals that reach 7.43 mV at ff_hot (schematic comparator alone, ``make comparator-mismatch`` at commit e0e146b, recorded in Comparator offset over mismatch). The model bench's ten seeds give 7.3 to 7.7 mV. Its .noise estimate reaches 423 uV rms at ff_hot (503 uV with the window ended at the latch nfets' onset), against design targets of 5 mV and 300 uV. SNDR, DNL and INL hold their rows with both. The offset row is taken without mismatch. Over the mismatch set the converter's offset spans -5.8 to +5.0 LSB (bench model, clean-clone run), nearly all of it the comparator's, so trim it in the system if you need a smaller one.
* The Vcm buffer's wake source peaks at 286 to 467 uA over ten seeds, against a design target of 150 uA. Allow for it in the supply's decoupling.
