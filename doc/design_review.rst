Design review
=============

The findings below came from working concrete failing cases through the architecture, against the requirements alone, before design work began. The table keeps each finding with the fix that the design now carries and the test or run that covers it. Where the covering run is not built yet, it says so, and the item stands in signoff/pending.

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
     - Bench wake at every corner prints vcm and the top-plate common mode at each strobe of the first conversion. The planted fault ``tests/faults/dead_vcm_buffer.patch`` holds the buffer in power-down and must fail wake_code_error. The recorded run over the mismatch seeds at ss_cold and ff_hot is not built yet.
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
     - The fault ``tests/faults/swapped_driver.patch`` (bit 6, 64 LSB) must fail function_tt. The missing-unit fault comes with the model and is not built yet.
   * - R7
     - The SNDR budget understated the bridge node's INL sawtooth and the mismatch DNL at the major transitions.
     - Costs margin on the model rows
     - Cx at most 0.2 Cu with the LSB array and bridge clustered at the centre, comparator noise at most 0.3 mV rms, sampler distortion at most -70 dBc.
     - The model at every corner with Cx at 0, at the extracted value and at twice it. Not built yet: it comes with the model.
   * - R8
     - The benches at their CPU ceilings, the planted faults and the build add up to more than the 30-minute aim of CI.
     - Risks the CI time aim
     - Each bench's CPU time is measured once with one thread and recorded, .ci/run prints its wall time, and a bench over budget is cut to the fewest conversions its row needs.
     - The CPU times at tt in the README, and the wall time that .ci/run prints.
