* Vcm buffer
.subckt vcm_buffer vcm_ref vcm ibias pd vdd vss

* power-down inverter
XMpdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias input, kept in power-down so the pin current always has its path to vss
XMb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units of the 2.5 uA mirror cell
XMb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias line switches
XMnpass nbias pd_b ibias vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
XMur gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMfr gate gate replica replica sky130_fd_pr__nfet_01v8_lvt W=9 L=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 10% narrower than a follower finger, cancels the 3 to 5 mV from their drain voltage difference
XMr1 replica amp_out vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ Vgs near 0.9 V, so it copies its diode at equal Vds
XMrdec vss replica vss vss sky130_fd_pr__nfet_01v8 W=10 L=12 ad=0 as=0 pd=0 ps=0 $ 0.9 pF, dominant pole of the replica loop

* replica amplifier
XMat1 amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMat2 amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa1 amp_mirror replica amp_tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ weak inversion, 50 uS keeps the current-mismatch offset near 1 mV
XMa2 amp_switch vcm_ref amp_tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMas amp_out pd_b amp_switch vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa3 amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4 amp_out amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMao amp_out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the replica pull-up, so the amplifier idles at zero output current
XMal amp_out amp_out vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* wake detector
XMds sense sense_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.12 uA at tt, trips when a shunt unit falls below about 5% of its 2.5 uA
XMdn sense shunt_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one shunt unit
XMin wake_gate sense vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMip wake_gate sense vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wake source
XMw vcm wake_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 270 uA peak at ss_cold, 500 uA at ff_hot

* power-down clamps
XMcv vcm pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcd drain pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMca amp_out pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcs sense pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcm amp_mirror pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Precharge the replica from vcm_ref and tie the follower gate to it in
* power-down. A gate held at vss would forward-bias the replica's source-tied well.
XMprn replica pd vcm_ref vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMprp replica pd_b vcm_ref vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcgn gate pd replica vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcgp gate pd_b replica vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* decoupling
XMdec vss vcm vss vss sky130_fd_pr__nfet_01v8 W=1000 L=4 ad=0 as=0 pd=0 ps=0 $ 30 pF at 0.9 V in 4000 um2, a quarter of the MIM area
.ends vcm_buffer
