Design failures
===============

Each note below is a failure met while the first cut of the converter was built, with its cause and the fix that is now in the design. The figures come from schematic runs of the bench named in each note.

Vcm buffer
----------

Replica amplifier ringing
   A plain OTA driving the replica shunt's gate had two high-impedance nodes and rang near 10 MHz, which showed up in the main loop. The amplifier now has a diode-loaded current output and its dominant pole on the replica node.

Low drain pole
   The phase margin was 35 to 49 degrees (bench vcm_loop) because the follower's drain was a high-impedance node with a heavy load. The drain is now loaded through about 10 kohm by a copy of the shift and shunt stack at the same DC voltage.

Replica offset
   vcm sat up to 18 mV below vcm_ref. The cause was the difference in drain-source voltage between the current sources of the follower and the replica, a replica pull-up near triode at ss_cold, and a stacked diode that ran out of headroom there. The shunt and its diode now run at matched gate-source voltages, the units are wider and longer, and the replica finger is 10% narrower than a follower finger, which cancels the remaining systematic offset of -3 to -5 mV.

Power-down current
   The buffer drew 25 to 50 uA in power-down. The clamp of the follower gate to vss forward-biased the replica's source-tied well, and the amplifier pair stayed on between its mirror clamp and its output clamp. The gate is now tied to the replica node in power-down, and a pd_b series switch opens the pair's output.

Slow wake-up
   vcm did not move for about 0.4 us after release, because the PMOS bias line slewed from vdd through one 2.5 uA branch. The PMOS units are smaller, the wake detector pulls the bias line down while it fires, and the detector has a bias line of its own.

Relaxation oscillation at ff_hot
   The wake path kept refiring, with vcm swinging by 50 mV and a quiescent current of 121 uA. The wake pull-up was halved and the trip point lowered to 0.12 uA.

False quiescent current in the testbench
   With the default integration method, i(vdd) alternated between two values about 8 uA apart at every time step, which moved the average by 3 to 4 uA. Bench vcm_op uses the gear method, and its average then matches the DC operating point.

Split DAC, drivers and sampling switch
--------------------------------------

Hold leakage of the sampling pfet
   A pfet_01v8 of L = 0.15 um leaked 5.3 LSB in 600 ns at ff, 1.62 V and 85 C, through subthreshold conduction and DIBL with only 0.15 V of reverse gate drive. L = 0.17 um brings it to 0.047 LSB (bench sampler) and raises the worst on-resistance at ss_cold from 15 to 23.7 kohm. A pfet_01v8_lvt was tried too and leaked 23.6 LSB at L = 0.35 um.

Sampling switch on-resistance at ss_cold
   The worst on-resistance at ss_cold is 23.7 kohm near 1.0 V, against the 400 ohm aim. Sizing cannot reach it, because Ron times the switch's capacitance stays roughly constant, and 400 ohm would cost about 1.3 pF on the top plate (an extrapolation from seven sized runs, not a run). The track phase still settles, since 23.7 kohm with 1.1 pF is a time constant of 26 ns against 281 ns. The distortion that it causes is open until the model runs, and a bootstrapped switch is the expected fix.

Slow bridge reset
   A minimum nfet_01v8_lvt as bridge reset is about 1.3 Mohm at 0.9 V at ss_cold, so its time constant with the bridge node exceeded the track phase. The reset switch is a pfet_01v8_lvt of 0.42/0.35 um gated by the inverted sample, at 69 kohm.

Driver decode with a DC path
   In a leaner decode, a hold nfet on the Vcm nfet gate, gated by the vrefn gate, made a DC path from the up buffer to ground in state 11 and dragged up to 0.38 V. The vrefn gate then never fell, and the plate stuck at vrefn. The hold was removed.

Driver overlap on the 01 to 11 transition
   With two pass nfets from up and dn straight onto the Vcm nfet gate, the rising input reached that gate while the vrefn switch was still on, and 8.5 fC flowed from vcm to vrefn at ff_hot. The request is now a full-swing XOR of up and dn, which drives one pull-down.

Driver order of the vrefp and Vcm gates
   Without the Vcm pfet gate in the vrefp gate's pull-down stack, the vrefp gate crossed 0.8 V before the Vcm pfet gate at ss_cold (0.32 against 0.36 ns), which breaks break-before-make. The device was kept.

Driver bounce on the logic lines
   Returning the vrefp gate's stack to dn pushed that gate's charge through the kit buffer, and a low input bounced by 190 mV at ss_cold and 300 mV at ff_hot. That line is also the twin driver's up. The stack returns to the Vcm nfet gate instead.

Whole converter
---------------

CPU time of the converter transients
   The first whole-converter run of bench convert took 13 minutes of CPU at tt, against a budget of 3 minutes. About 750 of the converter's 1,000 transistors sat in the decode of the 18 bottom-plate drivers (42 each), and the 0.5 ns maximum step set most time points between clock edges. The decks now allow a 2 ns maximum step, the simulator bypasses devices whose terminal voltages have not moved, and the driver decode was redesigned with 23 transistors in place of 42.

Vcm droop from the Vcm gate's channel charge
   Bench droop missed its row at every corner, with 1.26 to 1.55 mV. Ammeters on each driver's vcm pin in a scratch copy showed that the two MSB drivers took 33 fC each from vcm as their Vcm gates opened, because the nfet_01v8_lvt half of the gate, at the same width as the pfet, holds far more channel charge at 0.9 V. vcm fell by 2.9 mV at the MSB step and was still 1 mV low at the next strobe. The lvt nfet is now half the pfet's width, which cuts the charge to 9 to 16 fC at size 16 (scratch deck, tt to ff_hot), and the MSB settling time constant at ss_cold rises from 1.5 to 3.0 ns (bench dac_step), inside the 3.5 ns budget.

Droop reference taken on the sample edge
   Bench droop first took the settled value of vcm at the falling edge of sample, which is itself a 0.7 mV spike from the sampling switches turning off. Every window was then judged against a low point, and ff_hot read 1.48 mV where the windows lie within 0.6 mV of the quiet level. The settled value is now the average over the 20 ns that end 5 ns before the hold.

Second operating point of the Vcm buffer under the converter's load
   With the whole converter held in its track state as load, the DC operating point of bench vcm_loop at ss_cold needed gmin stepping after dynamic gmin stepping failed, and it settled with vcm at 0.78 V, so the bench stopped with no figure. The deck now sets a nodeset of 0.9 V on vcm, and the loop then reads 78 degrees. Whether 0.78 V is a second equilibrium of the buffer or an artefact of gmin stepping is not settled. Bench wake starts every corner from power-down and reaches vcm_ref, so the converter's own start-up does not land there.
