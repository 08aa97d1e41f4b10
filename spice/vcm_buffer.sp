* Vcm buffer
.subckt vcm_buffer vcm_ref vcm ibias pd vdd vss

* power-down inverter
XMpdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias input, kept in power-down so the pin current always has its path to vss
XMb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units of the 2.5 uA mirror cell
XMb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias line switches
XMnpass nbias pd_b ibias vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, fully on at ss_cold with its source at 0.82 V
XMnoff nbias pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpoff pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pmos bias line
XMnp pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 5 keeps every pull-up saturated at 0.18 V, ss_cold

* Pull the pmos bias line down while the detector reports a wake. Its nine
* units hold about 1.5 pF, which one 2.5 uA branch would slew for 0.35 us.
XMk1 kick nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk2 kick nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk3 kick nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk4 kick nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMks pbias sense kick vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector bias line, kept small so that it settles well ahead of the follower
XMsn sense_bias nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp sense_bias sense_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsoff sense_bias pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower and its pull-up
XMu1 drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units give the follower 10 uA
XMu2 drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMu3 drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMu4 drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMf1 drain gate vcm vcm sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ body on source, weak inversion, gate 0.18 V below vdd at ss_cold
XMf2 drain gate vcm vcm sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMf3 drain gate vcm vcm sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMf4 drain gate vcm vcm sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* level shift and shunt
XMls vdd drain shift vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=2 lifts the drain to within 0.1 V of the gate
XMlsb shift nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRprobe shift shunt_gate sky130_fd_pr__res_generic_po W=1 L=20 $ 1 kohm, the series element that the loop bench injects across
XMs1 vcm shunt_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA a unit at 0.56 V, tt
XMs2 vcm shunt_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs3 vcm shunt_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs4 vcm shunt_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load the drain with a copy of the shift and shunt stack. The copy sits at the
* drain's own DC voltage, so the resistor sets the drain pole without moving the follower current.
XMxu drain_ref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMxl drain_ref drain_ref drain_low vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxs drain_low drain_low vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRx drain drain_ref vss sky130_fd_pr__res_high_po W=0.35 L=10 $ about 10 kohm plus 40 kohm of stack, PM above 60 deg

* replica follower
XMur gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10.5 L=2 ad=3.05 as=3.05 pd=21.58 ps=21.58 $ 5% above a follower unit, cancels the 2 mV from their drain voltage difference
XMfr gate gate replica replica sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one follower finger
XMr1 replica replica_shunt_gate vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ Vgs near 0.9 V, so it copies its diode at equal Vds
XMrdec vss replica vss vss sky130_fd_pr__nfet_01v8 W=40 L=12 ad=0 as=0 pd=0 ps=0 $ 3.6 pF, dominant pole of the replica loop, 65 deg or more

* replica amplifier
XMat1 amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMat2 amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa1 amp_mirror replica amp_tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ weak inversion, 50 uS keeps the current-mismatch offset near 1 mV
XMa2 amp_switch vcm_ref amp_tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMas amp_out pd_b amp_switch vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, fully on with amp_out near 1 V at ss_cold
XMa3 amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4 amp_out amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMao amp_out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10.5 L=2 ad=3.05 as=3.05 pd=21.58 ps=21.58 $ matches the replica pull-up, so the amplifier idles at zero output current
XRrprobe amp_out replica_shunt_gate sky130_fd_pr__res_generic_po W=1 L=20 $ 1 kohm, the series element that the replica loop bench injects across
XMal amp_out amp_out vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* wake detector
XMds sense sense_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.12 uA at tt, trips when a shunt unit falls below about 5% of its 2.5 uA
XMdn sense shunt_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one shunt unit
XMin wake_gate sense wake_stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMie wake_stack pd_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMip wake_gate sense vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMid wake_gate pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wake source
XMw vcm wake_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 270 uA peak at ss_cold, 500 uA at ff_hot

* power-down clamps
XMcv vcm pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcd drain pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcl shift pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ with sense held high, a floating shunt gate would draw current through the detector
XMca amp_out pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcs sense pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sense starts high, so the wake source fires at release
XMcm amp_mirror pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Precharge the replica from vcm_ref and tie the follower gate to it in
* power-down. A gate held at vss would forward-bias the replica's source-tied well.
XMprn replica pd vcm_ref vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMprp replica pd_b vcm_ref vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcgn gate pd replica vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcgp gate pd_b replica vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* isolated p-well junctions
* The followers (body on vcm) and the replica (body on its own source) sit in two deep n-well
* islands of about 500 um2 each. Their junctions are estimated loads (0.38 fF/um2 and 0.37 fF/um
* p-well to deep n-well, 0.077 fF/um2 and 0.82 fF/um deep n-well to substrate) drawn as kit
* capacitors, because the kit's parasitic well diodes gave a false DC solution on the replica node.
Xwell_follower vcm vdd sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ 70 fF, about 140 um2 of p-well
Xwell_replica replica well_quiet sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 $ 30 fF, about 50 um2 of p-well
Xdnw_replica well_quiet vss sky130_fd_pr__cap_mim_m3_1 W=7.3 L=7.3 $ 110 fF, the island to substrate

* Bias the replica's deep n-well from a filtered supply, because its 30 fF couples straight into the replica node
XRwell vdd well_quiet vss sky130_fd_pr__res_high_po W=0.35 L=100 $ about 100 kohm, 80 ns with the well and the capacitor
XMwell vss well_quiet vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 ad=0 as=0 pd=0 ps=0

* decoupling
XMdec vss vcm vss vss sky130_fd_pr__nfet_01v8 W=1000 L=4 ad=0 as=0 pd=0 ps=0 $ 30 pF at 0.9 V in 4000 um2, a quarter of the MIM area
.ends vcm_buffer
