Design review
=============

The findings R1 to R8 came from working concrete failing cases through the architecture, against the requirements alone, before design work began. R9 to R14 came from the first working cut, read with short runs on a copy, R15 to R19 from the change that answered them, R20 to R30 from the converter as built, with every row of the specification met, R31 to R35 from the plan past the specification, and R36 to R39 from a review of the checks that can fail. Items marked planned belong to later work and have no test yet. The table keeps each finding with the fix that the design now carries and the test or run that covers it. Where a covering run misses its aim, it says so, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The bridge nodes touch only MIM plates, so every operating point is singular there and ngspice falls back to a transient operating point.
     - Breaks every transistor row
     - A reset switch from each bridge node to vcm, closed with sample, inside sample_switch. Its junction is counted in the bridge-node budget of 0.2 Cu.
     - Bench cdac_op runs ``op`` on the DAC with both switches and all 18 drivers and prints the bridge voltages. ``make review-checks`` runs it at tt and fails on a singular-matrix message or a transient-operating-point note in its log or in the log of bench convert at tt.
   * - R2
     - A Vcm still rising at the first hold drives the floating top plates above vdd, and a dead buffer gives equal first and last codes, so a first-against-last figure passes with the block dead.
     - Breaks the rule that a dead circuit must fail
     - Vcm within 50 mV of its final value 0.28 us after release. sample is high in power-down and the counter leaves reset at cycle 2. The wake figure has no value unless vcm at the last conversion is within 10 mV of vcm_ref.
     - Bench wake at every corner prints vcm and the top-plate common mode at each strobe of the first conversion. The planted fault ``tests/faults/dead_vcm_buffer.patch`` holds the buffer in power-down and must fail wake_code_error. The row wake_code_error_mismatch runs wake over three fixed seeds at ss_cold and ff_hot.
   * - R3
     - The comparator's common-mode kickback and a gap between vcm and the references' mid-point draw charge from vcm at each decision.
     - Risks the droop row
     - 30 pF on vcm, a follower with its body tied to its source, and a wake sourcing path.
     - Bench droop at every corner reads vcm over every window from a strobe's rise to its decision and has no value unless the settled vcm is within 10 mV of vcm_ref. Bench vcm_op prints vcm - vcm_ref and the headroom of the follower and its replica.
   * - R4
     - A power-down bench with the logic as a co-simulation model draws no logic current, so a netlist leaking 5 uA would pass.
     - Risks the power-down row
     - Bench powerdown runs the synthesised netlist on kit transistors, with the clock stopped low and then high, and takes the larger current. The bias diode stays in place in power-down.
     - Bench powerdown at every corner prints ipd_ua and the logic's share.
   * - R5
     - DAC settling left out the Vcm gates of the plates that stay at Vcm.
     - Risks function, and through the DAC weights SNDR and DNL
     - The settling time constant counts the driver, the reference and the parallel Vcm gates, and every switch of a driver scales with its size.
     - Bench dac_step at ss_cold prints the MSB pair's top-plate error 25 ns after the edge. It is run by hand with ``signoff sim signoff/iloburstsar.toml dac_step --corner ss_cold`` and is not a row of the specification. The last run on the schematic gave 0.13 mV and a time constant of 3.0 ns.
   * - R6
     - A planted fault of one unit missing from the LSB array moves SNDR only to about 56 dB, too close to the row to be sure of a catch.
     - The fault check may fail
     - The capacitor fault takes one unit from an MSB-array 16-unit capacitor, and the swapped driver pair sits on a bit of 64 LSB.
     - The fault ``tests/faults/swapped_driver.patch`` (bit 6, 64 LSB) must fail function_tt, and ``tests/faults/missing_unit.patch`` (one bp8 and one bn8 unit, in the schematic and the layout script together) must fail sndr on the model.
   * - R7
     - The SNDR budget understated the bridge node's INL sawtooth and the mismatch DNL at the major transitions.
     - Costs margin on the model rows
     - Cx at most 0.2 Cu with the LSB array and bridge clustered at the centre, comparator noise at most 0.3 mV rms, sampler distortion at most -70 dBc.
     - ``make bridge-sweep`` runs the model at every corner with Cx at 0, at its extracted value (6.0 fF from the DAC core since R20, with the switch's strap beside it) and at twice it, and writes SNDR and the INL sawtooth into doc/bridge_sweep.rst. SNDR stays at 58.47 dB or more at twice the extracted value (model, run of commit f66f26f).
   * - R8
     - The benches at their CPU ceilings, the planted faults and the build add up to more than the 30-minute aim of CI.
     - Risks the CI time aim
     - Each bench's CPU time is measured once with one thread and recorded, .ci/run prints its wall time, and a bench over budget is cut to the fewest conversions its row needs.
     - The CPU times at tt in the README, and the wall time that .ci/run prints.
   * - R9
     - The transmission-gate sampling network alone gives 36 dB SNDR near Nyquist at ss_cold, because its 24 kohm near 1 V makes the tracking lag depend on the level.
     - Breaks the SNDR row at ss_cold
     - The sampling switch is a bootstrapped nfet_01v8_lvt with no pfet in parallel.
     - Bench sampler_sine (both switches, the array and the comparator, a -1 dBFS sine at 31/64 of the sampling rate, 64 held samples, from the power-down operating point) through analysis/spectrum.py, held by the project's row sampler_sndr (at least 70 dB) at every corner, and run at the four crossings (Crossings).
   * - R10
     - Under mismatch at ss_cold the Vcm buffer's wake path waits on a bias line passed in weak inversion, and vcm is still far from its value at the first hold in three of ten seeds.
     - Risks the wake row
     - Every bias line is passed by devices that are fully on at ss_cold, and vcm is judged at the first hold.
     - The locked row wake_code_error_mismatch, and bench vcm_op over ten seeds at every corner, held by the project's row vcm_first_hold.
   * - R11
     - The Vcm offset over ten seeds spans about -12 to +2 mV, against the 5 mV budget and the 10 mV validity gates of wake and droop.
     - Risks the wake and droop rows
     - The replica is a follower unit with its pull-up scaled, and the amplifier's mirror is larger.
     - The locked rows wake_code_error_mismatch and vcm_droop_mismatch, and the project's row vcm_offset on bench vcm_op over ten seeds.
   * - R12
     - The replica loop has 46 to 50 degrees of phase margin and no bench, and one run landed on a false operating point.
     - Breaks the rule that each feedback amplifier's stability is shown
     - The replica loop is designed for 60 degrees, and loop nodes and tied logic levels get nodesets.
     - Bench vcm_replica_loop for the locked row vcm_replica_stability at every corner. ``make review-checks`` reads the logs of vcm_loop and vcm_replica_loop and fails on a fallback operating point.
   * - R13
     - Once drawn, the couplings from the top plate to the bridge node and from an LSB-array bottom-plate line to the top plate move the DNL at every LSB-array carry.
     - Risks the DNL and INL rows after extraction
     - Each coupling is kept below 0.5 fF by the routing, with no bottom-plate line beside a top-plate or bridge strap. The bridge strap is bare, as R16 requires.
     - Bench dac_weights on the extracted array at every corner prints both couplings and holds the locked row dac_carry_dnl.
   * - R14
     - The isolated p-wells of the followers and the replica load vcm and the replica node through their deep n-wells, which the schematic left out.
     - Risks the wake and droop rows once drawn
     - The well junctions are in the buffer's schematic, and the replica island's deep n-well is tied to a quiet node.
     - Benches vcm_loop and vcm_replica_loop run with the well loads.
   * - R15
     - A release just before a clock rise puts the first hold 0.219 us after release, when vcm can still be far off, and a late vcm leaves the first code right.
     - The wake rows could not see the failure they guard
     - The wake path is sized for 0.219 us. Bench wake releases pd about 1 ns before a clock rise and gives no figure unless vcm at the first hold is within 50 mV of its settled value.
     - Bench wake with its new gate for the rows wake_code_error and wake_code_error_mismatch, and bench vcm_op at the first hold over ten seeds.
   * - R16
     - Grounded shields beside the bridge strap raise its load from 6.1 to 17.7 fF, which alone breaks dac_carry_dnl at the low-cap corner.
     - Breaks dac_carry_dnl
     - No grounded shield runs beside the bridge strap, and the top-plate straps keep away from it.
     - Bench dac_weights on the extraction at every corner, with both couplings printed.
   * - R17
     - At the start of a track the top plate still holds the previous sample, so a fast boost puts more than vdd across the switch's oxide at ff_hot.
     - Breaks the rule on oxide voltage
     - The boost rises over a few nanoseconds, and the gate discharge is a cascode of two.
     - Bench sampler_sine prints the peak gate-to-terminal voltage of every device on the boosted node.
   * - R18
     - The mismatch runs of wake and droop, added to the first cut's benches, push CI past its 30-minute aim.
     - Misses the CI time aim
     - Wake is cut to three conversions and droop to two judged conversions. Under R39, wake is cut again to two conversions, the first and the settled one, and droop to one judged conversion at code 1015, since the mirror conversion at code 8 gave the same figure within 0.003 mV at every corner and seed.
     - The CPU time of each bench in the README, and the wall time that .ci/run prints. The model command takes about 40 s a corner and sample at tt, inside its 90 s.
   * - R19
     - With the bridge reset open in power-down, the bridge nodes float and rise above vdd at release.
     - Forward-biases the reset switch's junction
     - The bridge reset stays closed in power-down.
     - Bench sampler_sine prints the bridge voltage in power-down and after the track phase.
   * - R20
     - The bridge-node pins sit inside the array, so the strap from the bridge node to its reset switch is in no extraction.
     - Hides part of the bridge parasitic from every bench
     - Each bridge node leaves the DAC core at its top edge through a 16.9 um metal4 exit drawn in layout/cdac.tcl. The exit runs up the gap between the LSB block's two pad columns, about 2.5 um from the dummy and ring pads beside it and 6 um from the nearest top-plate metal.
     - Bench dac_weights and the row dac_carry_dnl on the extraction at every corner, in ``signoff run signoff/cdac.toml`` at commit 0e51e6b. Each bridge node has 6.0 fF to vss, and the carry error is 0.175 LSB at tt, 0.151 at ss_cold and 0.203 at ff_hot.
   * - R21
     - bp8 and bp4 are not common-centroid, which costs +0.06 and -0.05 LSB at their carries under a gradient of 1% per 100 um.
     - Erodes the DNL margin at two carries
     - The MSB array fills an even block of 4 x 8 slots. Each unit of bp8 to bp5 has a partner at its point mirror about the block's centre, bp4 takes a slot beside the centre and a dummy takes its mirror. Columns 0, 2 and 4 are flipped, so no bottom plate faces another column's top-plate pad.
     - ``make layout`` prints every capacitor's centroid, p and n. bp8 to bp5 and bn8 to bn5 sit on their block's centre to 0.01 um, and bp4 and bn4 sit 3.00 um off in y and 5.98 um off in x, which the mirrored halves cancel.
   * - R22
     - Every top-plate riser and every bottom-plate stub and bar junction has a single via cut, so one open cut floats a column of up to 160 LSB.
     - Yield, seen by no check
     - Two cuts on every via4 of the top-plate risers, of the metal5 hop over the MSB block's dummy and of the bridge units' connections, and on every via2 of the bottom-plate stubs, the bar junctions and the dummy ties.
     - ``make layout`` prints the via counts (14 via4 and 144 via2 on those connections, each of two cuts). DRC and LVS in the same run as R20.
   * - R23
     - One substrate tap at one corner serves the whole array.
     - Asymmetric substrate coupling, which the extraction does not see
     - A ring of substrate tap with its metal1 runs around the dummy ring and is tied to the ring's metal3 by two-cut via1 and via2 at every ring unit of the sides and of the top and bottom rows, 23 ties on each side of the centre line.
     - DRC and LVS in the same run as R20, and doc/cdac_layout.png, which shows the ring in metal1.
   * - R24
     - The agreement's inputs sat at ideal code centres on the model's LSB, so a model with a 3% heavy LSB array or an offset of 1.4 LSB that the transistors lack still passed the 1 LSB row.
     - The model's rows were not tied to the transistors
     - The six inputs sit half an LSB either side of the model's own transitions into 512, 544 and 800, found by bisection on the model with noise off, and the transistor codes must equal the model's.
     - Bench agreement prints each input's distance from its transition beside both codes. The project's row model_agreement_exact holds the codes equal at every corner, and model_agreement_die at two fixed dies at tt.
   * - R25
     - A model sample's capacitors, sampler and comparator came from three dies, none the converter's, because the kit draws mismatch in instance order.
     - The model could not be held to the transistors under mismatch
     - At its mismatch samples the agreement takes every model parameter from decks that expand the whole converter first, in the converter benches' order, and measure the blocks inside it. The model bench keeps independent draws for each block, and the README and the datasheet say so.
     - Bench agreement at dies 9 and 2 (seeds fixed in signoff/iloburstsar.toml, the largest negative and positive comparator offsets of seeds 1 to 10 inside the whole converter at tt) prints the die's comparator offset and the shift of the model's transitions, and checks four of the kit's draws for equality across its decks. Given another die's offset in a scratch copy, the model missed the transistors by 9 codes at die 6.
   * - R26
     - The comparator's .noise window started at 1 MHz, so the flicker noise that a 4096-point record holds was left out.
     - Optimistic by up to 1.5 times
     - The window starts at 244 Hz, one over the record's length. The figure with the window ended at the latch nfets' onset is printed beside it, and the model keeps the first.
     - Bench model prints comparator_noise_uv and comparator_noise_nfet_uv with both windows at every corner and sample. Both stand above the plan's 300 uV budget at ff_hot, listed in signoff/pending.
   * - R27
     - A counter that wraps to cycle 1 and a valid one cycle late both passed the logic bench, which did not check the cycle table.
     - The logic bench passed a broken cycle table
     - The bench checks the period, the track length, each strobe, the cycle of valid, the release-to-hold and release-to-valid windows, pd entered at every half cycle and released at several phases, and short pd pulses.
     - The planted faults tests/faults/logic_counter_wrap.patch and tests/faults/logic_valid_late.patch must each fail logic_bench, as the bit slip does.
   * - R28
     - pd cleared code and valid asynchronously, so a pd during cycle 15 corrupted a capture, and no document gave the digital timing.
     - An integrator could not drive or capture the IP safely
     - A power-on reset rst_n clears every register, and pd resets only the sequencer, so code keeps its value through pd. The datasheet has a digital interface section.
     - The logic bench checks code through every pd case. The flow bench prints clk to code and to valid from the routed logic, and the datasheet's Digital interface section gives them with the release latency, clock range, pd pulse, power-down currents and pin capacitances.
   * - R29
     - ``make convert`` printed codes 76 to 948 for inputs placed at codes 64 to 960, with nothing to say that a 2.3% gain explains them, and gain error had no range anywhere.
     - A new user could not judge the main command's output
     - ``make convert`` prints each expected code beside the measured one with the gain and offset errors in LSB, and the datasheet gives both with min, typical and max.
     - The convert bench's post script prints gain_error_lsb and offset_error_lsb at every corner, with known-answer tests of the table.
   * - R30
     - Only the DAC core is drawn, and there is no top-level layout, abstract or timing view, so the IP cannot yet be placed on a chip.
     - Limits the IP's use
     - The sampling switch is now drawn and extracted into every converter bench. The comparator, then the assembly and its views, are planned for later work.
     - signoff/sample_switch.toml (zero DRC errors, an LVS match and the row switch_oxide) and the switch's extraction in every converter bench of signoff/iloburstsar.toml. Planned: the comparator's configuration.
   * - R31
     - With cal high at the first release, vcm and the top plates are far from their final values when the first calibration strobe would fall.
     - Breaks the calibration in its commonest use
     - Planned for later work with the calibration mode: a switch between the top plates and to vcm, and a wait of at least eight cycles.
     - Planned: the calibration bench from the power-down operating point at ss_cold and ff_hot.
   * - R32
     - A code held through pd and a trim kept through pd have no reset, so the reset test would find unknown outputs and silicon could start with a random trim.
     - Breaks logic_reset once code is held
     - rst_n clears every register. The trim, with its working register, is planned with the calibration mode.
     - The reset test drives rst_n and checks every output, code through pd and its clearing by rst_n.
   * - R33
     - Exact agreement a quarter LSB from the transitions leaves about 0.2 mV for every real difference, since the comparator's decision scatters within 0.35 mV at ff_hot.
     - A flaky gate
     - The inputs sit half an LSB from the transitions, and each input's distance is printed.
     - Bench agreement.
   * - R34
     - Six trim bits cannot give both a step of 1.1 mV and a range of four sigma of the offset at every corner.
     - Breaks the calibrated offset budget at one corner
     - Planned for later work: at least seven bits, the step set at the corner where it is largest and the range where it is smallest.
     - Planned: the comparator bench's step and range at every corner, and the calibration bench.
   * - R35
     - Ten-seed calibration runs, one die for every model sample and more extractions would push CI past its 30-minute aim.
     - Misses the CI time aim
     - One die only for the agreement's mismatch samples, and the model keeps its independent draws.
     - The CPU time of each bench in the README, and the wall time that .ci/run prints.
   * - R36
     - Every deck ran with bypass on. The whole converter then left charge errors on vcm, a 0.7 mV step within 15 ps as the SR latch switched, and the droop figure moved from 0.84 to 1.43 mV at tt as the step limit went from 2 to 0.125 ns, over the 1.2 mV row at the finer steps.
     - The droop row judged on a solver error
     - bypass=0 in the spice options of every configuration, every row rerun on that setting and the records drawn from that run. The droop deck's step limit is a parameter, step_limit, so the figure can be read at half the step.
     - ``signoff sim signoff/iloburstsar.toml droop --corner tt`` and ``--corner ss_cold``, each also with ``--at step_limit=1n``, at commit 6b6c5dd (schematic blocks, extracted DAC core): 0.3476 and 0.3477 mV at tt, and 0.3212 and 0.3213 mV at ss_cold sample 1, so halving the step moves the figure by 0.0001 mV. Again with the sampling switch extracted, at commit 4771f7c against the clean-clone run of 4542ecc at 2 ns: 0.3512 mV at tt at both limits, and 0.3262 and 0.3259 mV at ss_cold sample 1.
   * - R37
     - The comparator's offset sigma rested on ten seeds, one sample of ten dies read at three corners (7.3 to 7.7 mV), whose 95% interval is about 5.2 to 13.7 mV. A sigma of 4.02 mV at the same seeds inside the converter was taken as a gap that ten samples do not explain, though they do.
     - The trim range and the comparator's budgets sized on a sigma known to about 40%
     - The comparator alone over 40 fixed seeds at each corner, printing the offset sigma with its 95% interval and the threshold difference of every matched pair with its referred share. The open item on the offset budget is restated from it, and the comparator's sizing and the trim range take the interval's top, 7.43 mV at ff_hot.
     - ``make comparator-mismatch``, outside CI, recorded in doc/comparator_mismatch.rst from the run of commit e0e146b on the schematic comparator: sigma 5.53 to 5.78 mV, the input pair 82 to 89% of the variance and the latch nfets 2 to 5%. tests/test_offset_stats.py holds the statistics to known answers and fails on a missing or garbled run log.
   * - R38
     - The agreement's die rows reach only the model's offset path. Their inputs sit half an LSB from the transitions, which a die's capacitor mismatch moves by about a tenth of an LSB, so a model that took the p-side weights for the n side, or dropped the die's weights, still gives the transistors' codes. The documents also said that every model parameter came from the die, while vrefp, vrefn and vcm are the corner's nominal values.
     - A fault of the model's weights passes every row
     - A known-answer test of the model's weights, and the README and the datasheet name vrefp, vrefn and vcm as nominal on a die.
     - tests/test_model_weights.py (``make unit-tests``) raises cap_n_7, and in a second file cap_p_7, by 2 LSB of input and holds the shifts of the transitions into 384, 640 and 768 to the charge equation within 0.02 LSB (+2, -2 and 0 LSB). It applies tests/faults/model_p_weights_both_sides.patch to a copy of the model, builds it in about 11 s, and requires the check to fail there, where the shifts are 0 and 4 LSB.
   * - R39
     - Held to two cores, a clean-clone CI took 67.6 minutes and 131 CPU-minutes before the sampling switch's extraction, and CI has 120 minutes on a machine that may have two cores.
     - CI past its limit, and nothing lands
     - .ci/run prints its own CPU time, children included, and the whole run stays within 150 CPU-minutes. convert, over its 180 s budget with eight conversions, keeps the four that its line fit needs (both ends of the range and either side of mid-scale), since the agreement holds an LSB-array carry on transistors at every corner. The first clean-clone run with the sampling switch extracted took 165 CPU-minutes, so wake keeps two conversions (the first and the settled one, which its deck checks against vcm_ref), supply averages two conversions of its DC input in place of four, the model's sampler fits 11 holds in place of 23 and its comparator bisection stops at 15 uV in place of 1 uV. Held to two cores (taskset -c 0,1), the clean-clone run of 4771f7c then took 4,737 s and 155.0 CPU-minutes, with other runs on the machine's other six cores for its first half hour, so droop was cut to one judged conversion, which gives the same figures (0.3512, 0.3248 and 0.3903 mV at tt, ss_cold and ff_hot) in about a third less time. A clean-clone run of a9c5bc8 after that cut, on 8 cores, took 1,584 s and 147.0 CPU-minutes with the same figures; the two-core run is to be repeated when the last block is drawn.
     - The CPU time that .ci/run prints, and each bench's CPU time in the README.
   * - R40
     - The user guide omitted vcm_ref's source limit and pd at power-up, gave supply currents without cell parasitics, called the reference charge code-independent and ignored control-node overshoot.
     - Misleads a user
     - Stated in the datasheet and README.
     - None: documents only.
