# ILOBURSTSAR

ILOBURSTSAR is a 10-bit, 1 MS/s differential SAR ADC hard IP for SKY130. It is made for a sensor readout chip that wakes on a timer, converts a short burst and goes back to sleep, so it must reach full accuracy within 2 us of leaving power-down. The input is sampled on the top plates of a split capacitive DAC, and the bottom plates use Vcm-based switching: every plate rests at Vcm, and each bit cycle moves one capacitor per side, one to VREFP and its twin to VREFN. The analog blocks are hand-written SPICE on the kit's 1.8 V devices, and the SAR control is synthesisable SystemVerilog on sky130_fd_sc_hd.

Every analog block is transistors, and the whole converter converts at every corner and over mismatch. The DAC core and the sampling switch are drawn in Magic and extracted, and every bench that holds them simulates the extractions. SNDR, DNL and INL, whose records are too long for transistor runs, are judged on a real-number SystemVerilog model whose parameters come from block simulations at the same corner. Over the mismatch set each block simulation draws its own mismatch, independent of the other blocks and of the converter's die, which is a valid sample for DNL, INL and SNDR. The model is held to the transistors on six DC conversions half an LSB either side of its own transitions, at every corner and on two of the converter's own dies, where every model parameter comes from that die except vrefp, vrefn and vcm, which stay at the corner's nominal values. The SAR logic has a self-checking testbench around the model, a reset test in Icarus and a run of the stock OpenROAD flow. The user guide is `doc/datasheet.rst`. What is not met is listed in `signoff/pending`.

## Block diagram

```
               sample, pd                                strobe
                   |                                       |
vin_p --100R-- sample_switch --- top_p ---+          +-----+------+
                   |                      +-- inp ---| comparator |--- comp -------+
vin_n --100R-- sample_switch --- top_n ---+   inn    | + SR latch |                |
                   |                      |          +------------+                v
             bridge reset ----> cdac: 9-bit split array, p and n           +-------------+
                              ^ bp8..bp0, bn8..bn0                         | sar_control |--- code[9:0], valid
                       18 x plate_driver <---- up[8:0], dn[8:0] -----------+ (SV on hd)  |<-- clk 16 MHz, pd
                        ^       ^       ^                                  +-------------+
                      vrefp    vcm    vrefn
                  50R + 12.6 pF |   50R + 12.6 pF
         vcm_ref ---> vcm_buffer + 30 pF <--- ibias, pd
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin_p, vin_n | in | Differential input, 0.9 V common mode, driven through 100 ohm per side |
| vrefp, vrefn | in | References, 1.5 V and 0.3 V, fed through 50 ohm to 12.6 pF on chip each |
| vcm_ref | in | 0.9 V reference for the Vcm buffer, from a source of 100 kohm or less, because the buffer pulls a transient charge from the pin when pd is released |
| ibias | in | 5 uA bias current into the pin |
| pd | in | Power-down, active high, asynchronous; it resets the sequencer only, and its release is synchronised to clk |
| rst_n | in | Power-on reset, active low, asynchronous; it clears every register, code included |
| clk | in | 16 MHz clock, 16 cycles a conversion |
| code[9:0] | out | Offset-binary code, updated at cycle 15 and kept through pd |
| valid | out | High for cycle 15, when a new code is on code[9:0] |
| vdd, vss | supply | 1.62 to 1.98 V |

vcm is brought out of the analog top level so that testbenches can observe it.

## Operation

A conversion takes 16 cycles of the 16 MHz clock, one sample a microsecond. Cycle 0 starts at the rising edge after the previous code.

| Cycles | What happens |
|---|---|
| 0 rise to 4 fall | sample is high: the bootstrapped switches track the input on the top plates (281 ns), the bridge nodes are reset to vcm, and every bottom plate sits at vcm |
| 4 fall | sample falls and the input is held |
| 5 to 14, rise | strobe is high for half a cycle, the comparator decides, and its SR latch holds the decision |
| 5 to 13, fall | the logic registers the decision and moves one driver pair, one plate to vrefp and its twin to vrefn, and the DAC settles for about 29 ns |
| 14 fall | the last decision is registered |
| 15 rise | code[9:0] and valid are updated, and every bottom plate returns to vcm |

### Power-down

At power-up hold rst_n low and pd high, and release pd after rst_n, as for a wake. rst_n clears every register, so code reads 0 and valid is low. With pd low at power-up the first code after rst_n rises is wrong, because each sampling switch charges its bootstrap capacitor only in power-down or in hold.

While pd is high the sequencer is held in reset, with valid and strobe low, every driver on vcm and sample high. Every current of the Vcm buffer is off except the bias diode, which keeps the 5 uA of the ibias pin on its path to vss, and vcm is pulled to vss. Each sampling switch holds its bootstrap capacitor in its charge phase, so the capacitor is full at the first track whatever the length of the sleep. Meanwhile a small device keeps the top plate near the input, and the bridge reset stays closed. The comparator is dynamic and draws nothing with strobe low. code keeps its last value through pd, so a code announced by valid can still be read after pd rises. A conversion whose tenth decision is registered when pd rises (after the falling edge of cycle 14) still loads its code at the next rising edge, with valid low. Stop the clock in power-down to reach the power-down current, because a running clock draws at least 10 uA at tt in the clock buffer and the flip-flops: bench powerdown takes the standard cells from the kit's schematic netlists, without junction areas or wiring.

The release of pd is synchronised to clk by two flip-flops, and the count resumes at cycle 2, so the first hold falls 0.22 to 0.28 us after release and the first code is valid about 0.88 us after release. The Vcm buffer's wake source charges vcm at release and stops once the loop has taken over, so with vcm_ref driven through 100 kohm, as in every bench, vcm is within 50 mV of its final value at the earliest first hold. Through a source of 1 Mohm it is not. Keep the clock running through the release, because the synchroniser and the count need its edges. The datasheet's section Digital interface gives the output delays, the capture edge, the release latency over every phase, the clock range, the minimum pd pulse and the pin capacitances.

## Results

Every figure below comes from the `signoff run` of `make test` in one `.ci/run` on a clean clone of commit 4771f7c, held to two cores by `taskset -c 0,1`, which took 4,737 s and 155.0 CPU-minutes (ss_cold is ss, 1.62 V and -40 C with high resistors and capacitors, ff_hot is ff, 1.98 V and 85 C with low ones). Every deck ran with device bypass off. The droop deck has since been cut to the first of its two judged conversions, which gave the figures below at every corner and seed in single runs of commit 2d7abd8 and in a clean-clone run of a9c5bc8 on 8 cores (1,584 s, 147.0 CPU-minutes). The transistor rows simulate the schematic blocks with the extracted DAC core and the extracted sampling switches in place of spice/cdac.sp and spice/sample_switch.sp, and the logic is the Verilator model except in supply and powerdown, where it is the synthesised netlist on kit transistors. Those standard cells come from the kit's schematic netlists, without junction areas or wiring, so the supply current and the running-clock power-down current are lower than the chip will draw. The model rows come from the real-number model, with parameters from block simulations at the same corner. Over a mismatch set each block simulation draws its own mismatch, so a model sample is not one die. The datasheet, `doc/datasheet.rst`, gives every row of the specification with its min, typical and max, its bench and its source, and the full report is in `build/signoff/iloburstsar/spec/table.md` after `make test`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| SNDR at -1 dBFS near Nyquist, model (dB) | at least 56 | 59.43 | 59.86 | 58.67 | model |
| Peak DNL over ten mismatch samples, model (LSB) | at most 0.8 | 0.36 | 0.34 | 0.44 | model |
| Peak INL over ten mismatch samples, model (LSB) | at most 1.0 | 0.53 | 0.43 | 0.56 | model |
| Offset, untrimmed, model (LSB) | reported | -0.065 | -0.065 | -0.016 | model |
| Comparator noise, rms, .noise estimate to the latch pfets' onset (uV) | reported | 321 | 252 | 423 | model |
| The same to the latch nfets' onset (uV) | none | 405 | 309 | 503 | model |
| Model against transistors on six DC conversions (LSB) | at most 1 | 0 | 0 | 0 | agreement |
| The same, inputs half an LSB from the model's transitions (LSB) | exactly 0 | 0 | 0 | 0 | agreement |
| The same on the converter's own dies 9 and 2 (LSB) | exactly 0 | 0, 0 | | | agreement |
| DC conversions against their fitted line (LSB) | at most 1.5 | 0.27 | 0.02 | 0.26 | convert |
| Gain error of those conversions (LSB) | reported | 27.0 | 23.4 | 31.8 | convert |
| Offset error of those conversions (LSB) | reported | 0.26 | 0.01 | 0.25 | convert |
| First conversion after wake against the settled code (LSB) | at most 2 | 0 | 0 | 0 | wake |
| The same over three mismatch seeds (LSB) | at most 2 | | 0 | 1 | wake |
| Release of pd to the end of the first conversion (us) | at most 2 | 0.876 | 0.876 | 0.876 | wake |
| Vcm droop at each decision (mV) | at most 1.2 | 0.35 | 0.32 | 0.39 | droop |
| The same over three mismatch seeds (mV) | at most 1.2 | | 0.33 | 0.40 | droop |
| Phase margin of the Vcm buffer loop (deg) | at least 45 | 69.5 | 81.0 | 66.0 | vcm_loop |
| Phase margin of the replica loop (deg) | at least 45 | 67.8 | 73.9 | 65.2 | vcm_replica_loop |
| vcm at the earliest first hold, ten seeds, worst (mV) | at most 50 | 17.8 | 16.9 | 17.3 | vcm_op |
| vcm - vcm_ref, ten seeds, worst magnitude (mV) | at most 5 | 8.2 | 8.2 | 8.9 (out of reach) | vcm_op |
| Start-up of vcm from 0, 0.6, 1.2 and 1.62 V, worst (us) | at most 1 | 0.27 | 0.36 | 0.45 | vcm_startup |
| Supply current at 1 MS/s (uA) | at most 170 | 51.4 | | | supply |
| Reference current, reported (uA) | none | 2.28 | | | supply |
| Bias current, reported (uA) | none | 5.0 | | | supply |
| Power-down current, clock stopped (uA) | at most 5 | 0.023 | 0.0025 | 4.06 | powerdown |
| Power-down current, clock running at 16 MHz (uA) | none | 10.0 | 8.1 | 18.1 | powerdown |
| SNDR of the sampling network alone (dB) | at least 70 | 96.0 | 90.5 | 98.3 | sampler_sine |
| Peak gate-to-terminal voltage on the boosted node (V) | at most 1.98 | 1.81 | 1.63 | 1.986 (out of reach) | sampler_sine |
| Hold drift over 600 ns at ff, 1.62 V, 85 C (LSB) | at most 0.25 | | | 0.044 | sampler |
| Failed checks of the logic testbench around the model | 0 | 0 | | | logic |
| Outputs unknown, and of the wrong value, in the reset test | 0 | 0, 0 | | | logic |
| Route violations, and worst setup and hold slack at the slow and fast Liberty corners with 5% derate (ns) | 0, at least 0 | 0, 1.38, 0.111 | | | flow |

Rows of the sampler, of the Vcm buffer's first hold, offset and start-up, of the exact agreement and of the reset test's values are the project's own. The two marked out of reach are unmet and listed in `signoff/pending`, and the records of three attempts on each, which the rows name, are in `doc/attempts/`. Comparator noise is a .noise estimate of the comparator's integration phase, because ngspice has no periodic noise analysis. It is integrated from 244 Hz, one over a record of 4096 conversions, to one over twice the integration time. The model takes the figure whose integration ends when the latch's pfets turn on, and the figure that ends when its nfets turn on is printed beside it.

The agreement places its six inputs half an LSB, on the model's own LSB, either side of the model's transitions into codes 512, 544 and 800, found by bisecting the model with noise off, and prints each input's distance from its transition beside both codes. At its two dies (mismatch seeds 9 and 2 at tt, fixed in `signoff/iloburstsar.toml` because signoff runs at least two samples) every model parameter except vrefp, vrefn and vcm comes from block simulations that expand the whole converter first, in the order of the converter benches, and measure the blocks inside it. Those three stay at the corner's nominal 1.5, 0.3 and 0.9 V, so a die's Vcm buffer offset does not reach the model. The two seeds give the largest negative and the largest positive comparator offset of seeds 1 to 10 inside the converter as now drawn (the die's comparator deck of the agreement run alone at each seed, commit e5d4acb). Their offsets, -6.14 and +2.55 mV, move the model's transitions by +2.7 and -1.2 LSB, and the transistors give the model's codes at half an LSB. The six planted faults (a swapped driver pair, a dead Vcm buffer, a missing MSB-array unit, and three in the logic: a slip in the SAR register's bit order, a counter that wraps to cycle 1 and a valid one cycle late) each fail their row in the same run. The model's SNDR and INL sawtooth with the bridge parasitic at zero, at its extracted value and at twice it are in `doc/bridge_sweep.rst`.

The DAC core is judged on its own by `signoff run signoff/cdac.toml`. The figures of the DAC core below come from that run at commit 0e51e6b rather than from the clean-clone run: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match of 154 devices (94 live units and 60 dummies) and 23 ports, 145.8 x 80.1 um, and the extracted array's binary weights through the converter's own plate drivers.

| Figure of the extracted DAC core | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Carry error of the binary weights (LSB) | at most 0.4 | 0.175 | 0.151 | 0.203 |
| Top plate to bridge node coupling (fF) | aim 0.5 | -0.060 | -0.060 | -0.060 |
| LSB-array bottom-plate line to top plate coupling (fF) | aim 0.5 | 0.067 | 0.067 | 0.067 |

The extraction gives 25.1 fF from each top plate and 6.0 fF from each bridge node to vss. The bridge node's parasitic, which now includes its 16.9 um metal4 exit to the block's top edge, accounts for about 0.17 LSB of the carry error at ff_hot, and the residual spread of the MSB-array units for the rest. The layout is pictured in `doc/cdac_layout.png`, drawn by `doc/layout_png.py` from the GDS that `make layout` writes. Each block's shortest bench was also run at the four crossings of the specification's ranges, and the results are in `doc/crossings.rst`.

The sampling switch is drawn as one cell that serves both sides, with its devices in one row under a channel of metal3 lanes and the bootstrap capacitor above the boost pfets, so that the gate and boost nets stay a few devices long. The bridge reset pair (XRST and XRSTN) sits at the left edge of the row with its bridge terminals facing each other, and the bridge net is a 2.5 um metal2 strap between them that carries the bridge port, with no lane along it. `signoff run signoff/sample_switch.toml` gives zero DRC errors, an LVS match of 50 devices and 8 ports and 4,088 um2 (110.2 x 37.2 um). Its row is the peak gate-to-terminal voltage of every device on the boosted node, from bench switch_oxide on the extraction, with one switch on a 1.1 pF kit capacitor and tracks that start 1.2 V from the held value. It gives 1.81 V at tt, 1.63 V at ss_cold and 1.986 V at ff_hot, which three recorded attempts show out of reach, as for sampler_oxide. Every converter bench simulates the extraction, and the layout is pictured in `doc/sample_switch_layout.png`.

## Commands

You need the tools in the next section on your PATH and the sky130A kit under `PDK_ROOT` (default `/opt/pdk`).

Run one conversion set at typical on the four default DC inputs (both ends of the range and either side of mid-scale), and print each code beside the ideal converter's with the gain and offset errors:

    make convert

Draw the DAC core and the sampling switch into `build/layout/cdac.gds` and `build/layout/sample_switch.gds`:

    make layout

Build the real-number model (`build/model/model_bench`, also part of `make all`):

    make model

Run the stock OpenROAD flow on the logic and print its route violations and slacks:

    make flow

Run the model at every corner with the bridge-node parasitic at zero, at its extracted value and at twice it, and write `doc/bridge_sweep.rst`:

    make bridge-sweep

Redraw the datasheet's plots from the run folders that `make test` leaves (needs matplotlib):

    make datasheet-plots

Run the tests, which build everything from source, run the known-answer tests of the project's measurement scripts, and run `signoff run` on each configuration in `signoff/`, whole:

    make test

`.ci/run` does the same from a clean clone and prints the open items, its own wall time and its CPU time with every child process counted.

Run each block's shortest bench at the four crossings of the specification's ranges, outside the tests (about 30 CPU-minutes):

    make crossings

Run the comparator alone over 40 mismatch seeds at each corner, outside the tests (about 10 CPU-minutes), and print its offset sigma with a 95% interval and each matched pair's part in it (held to cores 0 and 1, or `MISMATCH_CORES=2,3`). The recorded run is in `doc/comparator_mismatch.rst`:

    make comparator-mismatch

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. `make test` runs `signoff run` on each configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Every bench, with XSPICE d_cosim and the `vlnggen` script that builds the Verilator model of the logic |
| Verilator 5 | The logic model for d_cosim, the real-number model and the logic testbench |
| Icarus Verilog 13 | The reset test of the logic |
| OpenROAD-flow-scripts | The stock flow on the logic (`FLOW_HOME`, default /opt/orfs/flow), with OpenSTA for its slacks |
| Yosys with read_slang | Synthesis of the logic onto sky130_fd_sc_hd |
| Magic 8.3 | The layout scripts of the DAC core and the sampling switch, and with Netgen the extraction and LVS that signoff runs |
| KLayout | The kit's DRC deck, run by signoff, and the layout's picture |
| tclsh 8.6 | The model's block simulations, the agreement bench, the logic bench runner, the flow script, the converter of the synthesised netlist into SPICE, the crossings and the bridge sweep |
| Python 3 with NumPy | The line fit, the spectrum, the code density and the log checks, with their tests |
| matplotlib | The datasheet's plots only, outside the tests |
| sky130A | Device models, standard cells and Liberty, under `PDK_ROOT` |

## Repository

| Folder | Contents |
|---|---|
| spice/ | The leaf blocks (sample_switch, cdac, plate_driver, comparator, vcm_buffer), the logic interface cells sar_io, and the top level sar_analog.sp |
| layout/ | The Magic Tcl scripts of the DAC core and the sampling switch |
| rtl/ | sar_control.sv and its d_cosim wrapper |
| model/ | The real-number model of the analog blocks and its testbench, the block simulations that give its parameters (blocks.tcl), the model, agreement and bridge-sweep commands, the self-checking logic testbench, the reset test and their runner |
| bench/ | ngspice testbenches, the block decks of the model, the converter rig, the sampler rig, the track-state rig of the Vcm buffer benches, and the crossings runner |
| flow/ | The synthesis script of the logic, the converter of its netlist into SPICE, and the OpenROAD flow's configuration, constraints and scripts |
| signoff/ | The configurations (iloburstsar.toml of kind models, cdac.toml and sample_switch.toml of kind analog), the locked limits copies and the list of open items |
| tests/ | Known-answer tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| analysis/ | The measurement scripts with known-answer tests: the line fit, the spectrum, code density, the operating-point log check and the comparator's offset statistics |
| doc/ | The datasheet with the generators of its table and plots, the design review table, the design failure notes, the records of the attempts on the rows that are out of reach (doc/attempts/), the crossings, the bridge sweep and the comparator's mismatch run |

## Testbench CPU time

Each bench was run once at tt with one thread, on the circuits and decks of commit 8158248 (bypass off, the DAC core and the sampling switch extracted), by `signoff sim ... --samples 0` under `/usr/bin/time`, six at a time on 8 cores, so the times are a little high. convert, wake, supply, model and agreement were timed again on the switch as redrawn and the cuts below (commit 5c6d92c), five at a time on six cores. A bench with rows that carry `at` runs those cases too, which the count gives. The budget is the plan's for each bench.

| Bench | Cases | CPU time | Budget |
|---|---|---|---|
| convert | 1 | 228 s | 180 s |
| wake | 1 | 93 s | 180 s |
| droop | 1 | 134 s (two judged conversions) | 180 s |
| supply | 1 | 262 s | 600 s |
| powerdown | 1 | 158 s | 180 s |
| vcm_loop | 1 | 89 s | none |
| vcm_replica_loop | 1 | 5.7 s | none |
| vcm_op | 1 | 4.9 s | none |
| vcm_startup | 1 | 35 s | none |
| sampler_sine | 3 | 274 s | none |
| sampler | 1 | 9.1 s | none |
| comparator | 1 | 45 s | none |
| comparator_mismatch | 1 | 7.6 s | none |
| cdac_op | 1 | 39 s | none |
| dac_step | 1 | 39 s | none |
| dac_weights (cdac) | 1 | 5.6 s | none |
| switch_oxide (sample_switch) | 1 | 4.6 s | none |
| model | 1 | 37 s | 90 s |
| agreement | 1 | 369 s | 240 s |
| logic | 1 | 23 s | none |
| flow | 1 | 155 s | none |

The model's block simulations take about 35 s of model's 37 s and the model itself under 2 s. model runs at each corner and at each of ten mismatch samples, 33 runs in all, so its sampler deck fits 11 holds of a 12-conversion run, which gives the same figures as 23 of 24 within the model's noise (58.25 against 58.23 dB at tt), and its comparator bisection stops at 15 uV. agreement runs at each corner and at its two dies at tt, where its die decks expand the whole converter three more times (about 390 s each in the clean-clone run).

Turning device bypass off and extracting the sampling switch made the whole-converter decks 8 to 38% slower at tt (wake 106 to 114 s with three conversions, agreement 258 to 353 s), and the first clean-clone run on them took 165 CPU-minutes. Each bench over its budget was then cut to the conversions that its rows need. convert runs four conversions in place of eight (both ends of the range and either side of mid-scale), wake two (the first and the settled one, which its deck checks against vcm_ref), and supply averages two conversions of its DC input in place of four. Held to two cores, the clean-clone run of 4771f7c then took 4,737 s and 155.0 CPU-minutes, with other runs on the machine's other six cores for its first half hour, so droop now judges one full-scale conversion at code 1015 in place of two, since the mirror conversion at code 8 gave the same figure within 0.003 mV at every corner and seed. A clean-clone run of a9c5bc8 after that cut, on all 8 cores, took 1,584 s and 147.0 CPU-minutes, with the same figures. convert is still over its budget, like agreement, which needs its six conversions, and both overruns are listed in `signoff/pending`. The supply deck runs at a relative tolerance of 1e-3, which its averaged figures allow. Every whole-converter deck solves with KLU. The smaller decks of the model and the sampler gained nothing from it and keep the default solver, which .noise needs in any case. `.ci/run` prints its own CPU time, children included, which must stay within 150 CPU-minutes so that a two-core machine finishes it well inside CI's 120 minutes.
