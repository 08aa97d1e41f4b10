Design failures
===============

Each note below is a design failure met while the converter was built, with its cause and the fix that is now in the design. The figures come from runs of the bench named in each note, on the schematic unless the note says extracted.

Vcm buffer
----------

Replica amplifier ringing
   A plain OTA driving the replica shunt's gate had two high-impedance nodes and rang near 10 MHz, which showed up in the main loop. The amplifier now has a diode-loaded current output and its dominant pole on the replica node.

Low drain pole
   The phase margin was 35 to 49 degrees (bench vcm_loop) because the follower's drain was a high-impedance node with a heavy load. The drain is now loaded through about 10 kohm by a copy of the shift and shunt stack at the same DC voltage.

Replica offset
   vcm sat up to 18 mV below vcm_ref in the first cut. The cause was the difference in drain-source voltage between the current sources of the follower and the replica, a replica pull-up near triode at ss_cold, and a stacked diode that ran out of headroom there. The shunt and its diode now run at matched gate-source voltages, and the units are wider and longer. The replica is one follower finger, and its pull-up and the amplifier's matching pull-up are 5% wider than a follower's, which centres the remaining systematic offset (tt mean -0.1 mV over ten seeds, bench vcm_op).

Replica offset under mismatch
   Over ten seeds the offset still reaches 8.0 mV at tt, 8.2 mV at ss_cold and 8.8 mV at ff_hot (bench vcm_op), against the 5 mV of the row vcm_offset, which three recorded attempts (doc/attempts) show out of reach. Runs of a scratch DC deck over 30 seeds at ss_cold (sigma 3.47 mV in the first cut) found that no single group dominates: four times the area of the pull-ups alone gives 2.81 mV, of the followers and replica 3.19, of the shunt and its diode 3.25, of the amplifier's mirror 3.37 and of its input pair 3.43. Four times the area of every group together gives 1.74 mV sigma and 5.6 mV worst, but it puts about 6 pF on the pmos bias line, which breaks the 0.219 us wake. Single 20/4 pull-ups gave 2.3 mV sigma over ten seeds but moved the mean from +0.5 to -9.8 mV over the corners, and stacked pull-ups and a doubled replica did no better. The larger mirror also lowered the replica loop's phase margin and was taken out. With the offset that remains, bench droop over three seeds gives at most 1.05 mV at ss_cold and 0.84 mV at ff_hot in the clean-clone run of commit 1198883, inside the 1.2 mV row.

Creeping bias line under mismatch
   The nbias pass device, a 0.42/0.15 nfet_01v8 with its gate at vdd, passed the 0.82 V bias in weak inversion, so nbias crept after release. Over ten seeds at ss_cold the quiescent current 2.5 to 3 us after release ranged from 8.2 to 28.3 uA (bench vcm_op). The pass device and the amplifier's series switch are now nfet_01v8_lvt 2/0.15, and the current is 26.5 to 29.5 uA.

Late wake source
   The detector's sense node charged from vss through 0.12 uA after release, so the wake source fired about 155 ns late and vcm was 170 mV short at the earliest first hold, 0.219 us after release (bench vcm_op, ss_cold). sense is now held high in power-down, and the wake gate is a NAND of sense and pd_b, so the source fires at release. A clamp on the shift node keeps the detector from drawing current in power-down, which had risen to 0.32 uA at ss_cold.

Replica loop ringing in start-up
   With the wake source firing at release, vcm was still 41 mV (tt) and 50 mV (ff_hot) short at 0.219 us, because the replica loop rang with 44 to 47 degrees at 4.1 to 4.7 MHz (bench vcm_replica_loop). A replica decoupling device four times larger gives 65 to 74 degrees, and vcm is then 15.6 to 19.9 mV from its final value at the first hold over ten seeds.

False DC solution from the kit's well diodes
   With the kit's p-well to deep n-well diode on the replica node, vcm sat 13 mV low and 0.86 uA went missing at that node. A two-element deck of 1 uA into 1 Mohm with that diode reverse-biased to 1.8 V settled at 1.80 V, so the model breaks Kirchhoff's current law there. The well junctions are estimated loads drawn as kit capacitors instead (70 fF from vcm, 30 fF from the replica node to its deep n-well, 110 fF from that well to substrate).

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
   The transmission gate of the first cut was 23.7 kohm near 1.0 V at ss_cold, against the 400 ohm aim, and sizing could not reach it, because Ron times the switch's capacitance stays roughly constant. Its tracking lag then depended on the level, and the sampling network alone gave 36 dB SNDR near Nyquist at ss_cold. The switch is now a bootstrapped nfet_01v8_lvt with no pfet, 125 to 180 ohm at every corner (bench sampler), and bench sampler_sine gives 86 to 99 dB over the corners and crossings.

Bootstrap with every control on one edge
   The first bootstrapped switch took all its controls from the sample edge. Bench sampler_sine gave 99.4 dB at tt, but the pass device's gate was kicked to 1.88 V by the track edge, and the capacitor's bottom plate was pulled to -0.45 V because it was released before the gate had charged. The controls are now sequenced from a delay stage of about 0.3 ns, with a pulse that pulls the pass gate low while its pull-up is still on.

Bottom plate released after the gate discharge
   With the capacitor's bottom plate grounded only after the gate was discharged, the charge pfet saw 2.21 V at tt (gate at 0 V, boosted node at 2.21 V). The bottom plate is now grounded together with the gate discharge.

Gate lagging the boosted node at the hold
   With a 2 um pass device and a 3 um bottom-plate reset, the input device saw 1.94 V from gate to bottom plate at tt, because the boosted node fell faster than the gate. The pass device is 4 um, its gate follower 1 um, and the bottom plate is reset by a 1 um device first and held by a 3 um device on a delayed gate.

Bottom plate below ground at the track start
   With only a 1 um reset, the bottom plate went to -0.19 V at the start of a track. The delayed 3 um hold device keeps it at ground while the gate charges.

Hold injection of the bootstrapped switch into vcm
   With a 6 um bootstrapped switch, bench droop missed its row at tt with 1.59 mV in the first window of a conversion. At the hold each switch dumped about 12 fC of channel charge onto its top plate, the array passed it to the bottom plates, which the Vcm gates hold, so vcm fell by 0.7 mV and was still 0.35 mV low at the first strobe, where the comparator's kickback adds its own dip. The transmission gate of the first cut had cancelled much of this between its two halves. A 3 um switch (270 to 380 ohm, 2.5 fF on the top plate) halves the charge, and droop gives 0.62 mV at tt, 0.69 mV at ss_cold and 0.71 mV at ff_hot, with sampler_sine still at 91 to 95 dB. A 2 um switch gave 1.02 mV at tt, in the first window of the low-input conversion, and was not kept.

Oxide peaks at the fast corner
   At every track start the pass gate's edge dips the discharged gate by a few millivolts through the discharge cascode, and the boosted node sits at vdd meanwhile, so the charge and pass devices see slightly more than vdd for tens of picoseconds: 1.988 V at ff_hot and 1.9955 V at ff, -40 C (bench sampler_sine). A slower discharge release (L of 0.5 and then 1 um) cut the dip from 16 to 14 mV, minimum pass-gate drivers changed nothing, a long pass-gate pull-down raised the pass gate to 1.821 V at tt, and a 2 um pass device brought the gate-to-bottom-plate stress back. Discharge devices of 8 um in place of 3 um give 1.986 V at ff_hot, and with the 3 um switch 1.986 V at ff_hot and 1.989 V at ff, 1.98 V, -40 C with high passives (Crossings), still above the 1.98 V of the row sampler_oxide. A waveform of that run shows the pass gate kicked 7 mV above vdd by the pulse edge just before it falls, and the held gate 5 mV below vss as it falls. A kit capacitor of about 12 or 25 fF on the pass gate cut the pass device's peak to 1.982 V at ff_hot, but the slower edge raised the charge device's to 2.00 and 2.01 V, so it was not kept. On the extracted switch the peak is 1.9857 V at ff_hot, on the pass device, both in bench switch_oxide (`signoff sim signoff/sample_switch.toml switch_oxide --corner ff_hot`) and with both switches in bench sampler_sine (1.9856 V), so the row switch_oxide misses with sampler_oxide. Stronger pass-gate pull-ups, a capacitor from the pass gate to vdd and slower pulse pfets on copies of the extraction moved the excess between devices without removing it, and both rows carry three recorded attempts (doc/attempts) as out of reach.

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
   The first whole-converter run of bench convert took 13 minutes of CPU at tt, against a budget of 3 minutes. About 750 of the converter's 1,000 transistors sat in the decode of the 18 bottom-plate drivers (42 each), and the 0.5 ns maximum step set most time points between clock edges. The decks now allow a 2 ns maximum step, the simulator bypasses devices whose terminal voltages have not moved, and the driver decode was redesigned with 23 transistors in place of 42. Device bypass was later turned off in every configuration, because it left charge errors of up to about 1 mV on vcm.

Vcm droop from the Vcm gate's channel charge
   Bench droop missed its row at every corner, with 1.26 to 1.55 mV. Ammeters on each driver's vcm pin in a scratch copy showed that the two MSB drivers took 33 fC each from vcm as their Vcm gates opened, because the nfet_01v8_lvt half of the gate, at the same width as the pfet, holds far more channel charge at 0.9 V. vcm fell by 2.9 mV at the MSB step and was still 1 mV low at the next strobe. The lvt nfet is now half the pfet's width, which cuts the charge to 9 to 16 fC at size 16 (scratch deck, tt to ff_hot), and the MSB settling time constant at ss_cold rises from 1.5 to 3.0 ns (bench dac_step), inside the 3.5 ns budget.

Droop reference taken on the sample edge
   Bench droop first took the settled value of vcm at the falling edge of sample, which is itself a 0.7 mV spike from the sampling switches turning off. Every window was then judged against a low point, and ff_hot read 1.48 mV where the windows lie within 0.6 mV of the quiet level. The settled value is now the average over the 20 ns that end 5 ns before the hold.

Droop figure moving with the time step
   The droop figure at tt moved from 0.62 to 1.00 and then 0.84 mV with changes that did not touch vcm, and from 0.84 to 1.43 mV as the step limit went from 2 to 0.125 ns. A waveform at 0.25 ns showed vcm stepping 0.7 mV within 15 ps as the SR latch's output fell, a charge error of device bypass, which the configurations had on. With bypass off the figure is 0.3476 mV at tt and 0.3477 mV at half the step limit, and 0.3212 and 0.3213 mV at ss_cold sample 1 (bench droop, commit 6b6c5dd, schematic blocks with the extracted DAC core).

Second operating point of the Vcm buffer under the converter's load
   With the whole converter held in its track state as load, the DC operating point of bench vcm_loop at ss_cold needed gmin stepping after dynamic gmin stepping failed, and it settled with vcm at 0.78 V, so the bench stopped with no figure. The deck now sets nodesets on vcm, the replica node and the tied logic levels. Bench vcm_startup releases the buffer from vcm at 0, 0.6, 1.2 and 1.62 V, and vcm settles within 5 mV of vcm_ref in at most 0.36 us at every corner, so 0.78 V is not a second equilibrium of the buffer.

DAC core layout
---------------

Metal3 bars too close to the dummy ring
   The first DRC run of the drawn core failed in both the kit's KLayout deck and Magic, because the metal3 bars that collect the bottom-plate lines sat 0.45 um from the ring's MIM plates. KLayout wants 1.2 um from a MIM's metal3 plate and Magic 1.34 um from capm. The bars now sit below the tap ring, 2.9 um from the plates.

p and n bars at the centre line
   The same run found the p-side and n-side bars 0.28 um apart where they met at the centre. Each bar now ends at its last track.

Floating substrate node
   The first extraction put every capacitance to substrate on a floating node inside the subcircuit, because nothing tied the substrate. A substrate tap on vss, now a ring around the dummy ring, carries it.

Odd unit beside the array edge
   With the single bp4 unit at the top of column 4, that unit had about 0.1 fF less plate fringe than the other MSB-array units, and bench dac_weights on the extraction gave a carry error of 0.194 LSB at ff_hot (0.166 at tt, 0.144 at ss_cold). Moving the bp4 unit mid-column, with a bp8 unit at the top, gave 0.127 LSB at ff_hot. The even floor plan in the notes below has since replaced that plan.

Column beside the LSB block
   In the first cut of the even MSB block (R21) only the LSB block's inner column was flipped. Every MSB unit's strip then faced the next column's top-plate pad except in column 3, whose strip faced the LSB block's strips, and column 3's units came out about 0.3% light (about 0.1 fF of fringe). bp5 has one of its two units there, so bench dac_weights on the extraction gave 0.254 LSB at ff_hot (0.218 at tt, 0.189 at ss_cold). Columns 0, 2 and 4 are now flipped, so strips face strips and pads face pads, which gave 0.233 LSB at ff_hot.

Via4 in a row gap
   The risers' via4s sat in the gap above row 8 and the hop's via4s in the gaps beside the MSB block's dummy, about 0.2 um from a neighbouring unit's metal3 plate. Each added about 0.08 fF from that plate to the top plate (0.32 fF more on bp8 from its four row-8 units, and 0.075 fF more on bp6, in an extraction of a flattened copy). The via4s now sit on the units' own pads.

Bridge unit across the gap from an MSB unit
   The bridge unit's metal3 plate and its via4 beside the strip faced the MSB unit at column 3, row 7, across the gap, and put about 0.2 fF from the top plate onto it. With a bp7 unit there the bp7 carry reached 0.254 LSB at ff_hot, and with a bp8 unit there the bp8 carry reached 0.282 LSB (bench dac_weights, extracted). The via4 now sits in the row gap above the bridge unit's strip, and a vss metal3 shield on the dummies' track stands 1.2 um from the bridge unit's plate. About 0.08 fF remains, and the carry error is 0.203 LSB at ff_hot (0.175 at tt, 0.151 at ss_cold).

Bridge via4 beside a dummy strip
   In its first place in the row gap, that via4's metal4 came 0.27 um from the strip of the dummy above, which failed met4.2 in Magic and m4.2 in the kit's KLayout deck. The via4 now sits 0.15 um lower.

Weights through the Vcm gates at ss_cold
   With the plates driven through the converter's own plate drivers, the phase check of bench dac_weights failed at ss_cold at 100 kHz (6.7e-3 rad against 1e-4), and the weights were withheld. At 0.9 V the Vcm gates of the held plates are in weak inversion at ss_cold because of body effect (about 11 ns with their plates), so the held bottom plates follow the top plate slightly. The magnitude error is only second order, but the check would also hide a loaded step, so the bench now runs at 1 kHz with 100 Tohm bias resistors, where the phase is 7e-5 rad at ss_cold.

Sampling switch layout
----------------------

Device cells read back from the working folder
   In the first run of the layout script, Magic's getcell looked for each saved device cell in the folder it was started from, found none and placed empty cells, so the extraction (signoff extract) held no transistors. The folder that the device cells are saved to is now on Magic's search path.

Vias painted at their cut size
   The next extraction held every device but 160 nets against the schematic's 30, because via1, via2 and via3 were painted at their cut sizes (0.15 and 0.2 um). Magic's contact layers stand for the cut with its enclosure, and a box smaller than that writes no cut. They are now painted at 0.26, 0.28 and 0.32 um, and the layout matches with zero DRC errors.

Pass gate wired across the row
   In the first placement the pass gate's pull-down XPGD0 sat at the end of the logic nfets, so the pass_gate lane ran across all the logic pfets to the switch group, and the extraction gave 24.1 fF on pass_gate. A kit capacitor of 12 to 25 fF there had already raised the charge device's oxide peak to 2.00 to 2.01 V (see Oxide peaks at the fast corner). XPGD0 now sits in the switch group and the pull-up XPGU at the end of the pfets beside the boost pfets, which gives 10.2 fF.

Bridge lane along the whole row
   The bridge pfet XRST sat among the logic pfets and the bridge nfet XRSTN at the far end of the switch group, so the bridge lane ran the whole 108 um row beside other lanes. The extraction (``signoff extract signoff/sample_switch.toml sample_switch`` at commit 8158248) gave 9.2 fF on bridge, of which 3.6 fF went to pd and 2.2 fF to pass_gate. The bridge node's budget is 0.2 Cu (about 6.9 fF), and the DAC core already puts 6.0 fF there, so the model at ff_hot (``signoff sim signoff/iloburstsar.toml model --corner ff_hot --samples 0`` with that extraction) gave 57.3 dB SNDR, 0.54 LSB DNL, 0.85 LSB INL and a 0.095 LSB rms INL sawtooth. XRST now sits alone at the left edge of the row and XRSTN first among the logic nfets, with their bridge terminals facing across the group gap and the nfets' tap moved to the group's right end. The bridge net is a 2.5 um metal2 strap between them that carries the port, with no lane along it, and XPD sits beside XSW so that the top lane spans two devices. At commit b3e7912 the same two runs give 0.70 fF on bridge and 3.0 fF on top (7.1 fF before), and 58.7 dB SNDR, 0.36 LSB DNL, 0.48 LSB INL and a 0.040 LSB rms sawtooth.

Model and its block simulations
-------------------------------

Held top plates leak at 1 kHz
   The first array deck of the model stepped each plate at 1 kHz, as bench dac_weights does, but with the sampling switches and the comparator in place. The held top plate's leakage of about 80 Gohm then gave a phase of 1.7e-3 rad at tt and the weights were withheld. The magnitude error of such a leak is second order (3e-6), so the deck now runs at 10 kHz, where both the leak and the Vcm gates of the held plates at ss_cold stay within a few parts in 1e3, and it withholds the weights above 5e-3 rad.

Noise timing under mismatch
   The comparator's .noise estimate times its integration phase on a strobed copy. With a fixed input of 0.22 mV, 8 of 10 mismatch samples at ss_cold never brought the common mode of the out nodes down to vdd - \|Vtp\|, because the offset let the latch take one side early, and the model stopped with no figure. The offset search and the timing now use the same comparator, and the timing input sits 0.22 mV past that comparator's own threshold. The nominal figures did not move (224.83 uV at ss_cold).

Ramp short of code 0
   The code-density ramp overdrove each end by 1% of full scale (about 5 LSB). A comparator offset of 13.1 mV in one mismatch sample at ff_hot moved the whole transfer by 5.7 LSB, so code 0 was never hit and the linearity script rightly refused the record. The ramp now overdrives each end by 5%.

Agreement inputs off their code centres
   The agreement bench first placed its six inputs at the centres of codes for a 2.23 mV LSB, the plan's lower bound. The extracted array's LSB is 2.29 mV at tt, so at tt the transistor codes came out as 208, 511, 512, 542, 543 and 792, and the pair meant to straddle the LSB-array carry at 543 and 544 missed it. The inputs now use the model's own LSB from the same block simulations, which gives 200, 511, 512, 543, 544 and 800 on the transistors at ss_cold.

Mismatch seed after the header ignored
   The agreement's die decks first set their mismatch seed with an ``.option seed`` line after the corner's header. ngspice keeps the first seed it reads and only warns of the second, so the decks silently stayed on the header's die. The agreement now writes its own copy of the header with the seed replaced in place, and every die deck and the transistor deck print four of the kit's draws (the comparator's input pair, one array unit, one interface-cell device), which must agree across the decks.

Slow comparator bisection inside the converter
   The first die deck of the comparator ran 14 whole-converter transients at reltol 1e-5 and took 147 s, because each operating point of the converter with the Vcm buffer awake needed dynamic gmin stepping. The deck now uses KLU, 20 ns transients with a 0.2 ns step limit and 12 bisection steps, and takes 22 to 40 s (bench agreement at tt).

Logic
-----

Capture racing pd
   pd cleared code and valid asynchronously, so a pd during cycle 15 corrupted a capture. Taking pd off code alone would have moved the race to the capture edge, where a late pd could load some new bits and keep some old ones. The decisions and a capture flag are now cleared by rst_n only, so code only ever holds a complete code, and a conversion whose tenth decision is registered when pd rises still loads its code with valid low.

Reset test voided by its own stop
   The reset test first stopped with ``$fatal`` on a wrong output value. A planted fault that the logic bench caught then voided every figure of the bench, which signoff counts as a crash rather than a catch. The test now prints its wrong values as the figure reset_wrong_values.

Power-down bench CPU time
   The first clock-running interval of bench powerdown, 16 cycles at 16 MHz, took the bench from 185 to 454 s of CPU at tt. Eight cycles give the same average (10.02 against 10.00 uA) in 248 s.
