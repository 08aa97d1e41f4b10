# ILOBURSTSAR

ILOBURSTSAR is a 10-bit, 1 MS/s differential SAR ADC hard IP for SKY130. It is made for a sensor readout chip that wakes on a timer, converts a short burst and goes back to sleep, so it must reach full accuracy within 2 us of leaving power-down. The input is sampled on the top plates of a split capacitive DAC, and the bottom plates use Vcm-based switching: every plate rests at Vcm, and each bit cycle moves one capacitor per side, one to VREFP and its twin to VREFN. The analog blocks are hand-written SPICE on the kit's 1.8 V devices, and the SAR control is synthesisable SystemVerilog on sky130_fd_sc_hd.

This is the first working cut. Every analog block is transistors, and the whole converter converts at the typical corner. Corners are run in the tests, and what is not met or not built yet is listed in `signoff/pending`.

## Block diagram

```
                 sample                                  strobe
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
| vcm_ref | in | 0.9 V reference for the Vcm buffer, gate load only |
| ibias | in | 5 uA bias current into the pin |
| pd | in | Power-down, active high, asynchronous; its release is synchronised to clk |
| clk | in | 16 MHz clock, 16 cycles a conversion |
| code[9:0] | out | Offset-binary code, updated at cycle 15 |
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

While pd is high the logic is held in reset, with strobe low, every driver on vcm and sample high. Every current of the Vcm buffer is off except the bias diode, which keeps the 5 uA of the ibias pin on its path to vss, and vcm is pulled to vss. Each sampling switch holds its bootstrap capacitor in its charge phase, so the capacitor is full at the first track whatever the length of the sleep. Meanwhile a small device keeps the top plate near the input, and the bridge reset stays closed. The comparator is dynamic and draws nothing with strobe low.

The release of pd is synchronised to clk by two flip-flops, and the count resumes at cycle 2, so the first hold falls 0.22 to 0.28 us after release and the first code is valid about 0.88 us after release. The Vcm buffer's wake source charges vcm at release and stops once the loop has taken over, so vcm is within 50 mV of its final value at the earliest first hold. Keep the clock running through the release, because the synchroniser and the count need its edges.

## Results at typical

Each figure below comes from a schematic run of the named bench at tt (1.8 V, 27 C), with `signoff sim signoff/iloburstsar.toml BENCH --corner tt`. The logic is the Verilator model except in supply and powerdown, where it is the synthesised netlist on kit transistors. No block is drawn yet, so no figure comes from an extracted layout. The other corners are judged by `make test`, and its report is in `build/signoff/iloburstsar/spec/table.md`.

| Row of the specification | Limit | Figure at tt | Bench |
|---|---|---|---|
| DC conversions against their fitted line | at most 1.5 LSB | 0.30 LSB (gain 1.055) | convert |
| First conversion after wake against the settled code | at most 2 LSB | 0 LSB (code 892 first and last) | wake |
| Release of pd to the end of the first conversion | at most 2 us | 0.888 us | wake |
| Vcm droop at each decision of full-scale conversions | at most 1.2 mV | 0.97 mV | droop |
| Phase margin of the Vcm buffer loop | at least 45 deg | 67.8 deg at 7.1 MHz | vcm_loop |
| Supply current at 1 MS/s | at most 170 uA | 49.6 uA (logic 14.0 uA) | supply |
| Reference current, reported | none | 1.67 uA | supply |
| Bias current, reported | none | 5.0 uA | supply |
| Power-down current, clock stopped | at most 5 uA | 0.021 uA | powerdown |

The same rows at every corner come from the `signoff run` of `make test` in a `.ci/run` on a clean clone of this design, also on the schematic (ss_cold is 1.62 V and -40 C with high resistors and capacitors, ff_hot 1.98 V and 85 C with low ones).

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC conversions against their fitted line (LSB) | 0.30 | 0.55 | 0.40 |
| First conversion after wake against the settled code (LSB) | 0 | 0 | 0 |
| Release of pd to the end of the first conversion (us) | 0.888 | 0.888 | 0.888 |
| Vcm droop (mV) | 0.97 | 1.06 | 0.81 |
| Phase margin of the Vcm buffer loop (deg) | 67.8 | 78.2 | 65.8 |
| Power-down current (uA) | 0.021 | 0.0025 | 3.66 |

SNDR, DNL, INL, offset and comparator noise are rows of the real-number model, which is not built yet, so they have no figure here.

## Commands

You need the tools in the next section on your PATH and the sky130A kit under `PDK_ROOT` (default `/opt/pdk`).

Run one conversion set at typical on the default inputs (eight DC levels) and print the codes:

    make convert

Run the tests, which build everything from source, run the known-answer tests of the project's scripts, and run `signoff run` on each configuration in `signoff/`, whole:

    make test

`.ci/run` does the same from a clean clone and prints the open items and its own wall time.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. `make test` runs `signoff run` on each configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Every bench, with XSPICE d_cosim and the `vlnggen` script that builds the Verilator model of the logic |
| Verilator 5 | The logic model for d_cosim |
| Yosys with read_slang | Synthesis of the logic onto sky130_fd_sc_hd |
| tclsh 8.6 | The converter of the synthesised netlist into SPICE |
| Python 3 | The line fit of bench convert and the log checks, with their tests |
| sky130A | Device models, standard cells and Liberty, under `PDK_ROOT` |

## Repository

| Folder | Contents |
|---|---|
| spice/ | The five leaf blocks (sample_switch, cdac, plate_driver, comparator, vcm_buffer) and the top level sar_analog.sp |
| rtl/ | sar_control.sv and its d_cosim wrapper |
| bench/ | ngspice testbenches, the converter rig and the logic interface |
| flow/ | The synthesis script of the logic |
| scripts/ | The netlist converter, the line fit and the operating-point log check |
| signoff/ | The configuration, the locked limits copy and the list of open items |
| tests/ | Known-answer tests, and the planted faults in tests/faults/ |
| doc/ | The design review table and the design failure notes |

## Testbench CPU time

Each bench was run once at tt with one thread, with the design as committed, by `signoff sim` under `/usr/bin/time`. The budget is the one planned for each bench.

| Bench | CPU time | Budget |
|---|---|---|
| convert | 315 s | 180 s |
| wake | 279 s | 180 s |
| droop | 186 s | 180 s |
| supply | 555 s | 600 s |
| powerdown | 141 s | 180 s |
| vcm_loop | 75 s | none |

convert, wake and droop are over their budget. convert needs its eight conversions and wake its run to 8 us, so neither can be cut further. The overrun is listed in `signoff/pending`. The supply deck runs at a relative tolerance of 1e-3, which its averaged figures allow, because a run at 1e-4 with an earlier, larger driver decode took 22 minutes.
