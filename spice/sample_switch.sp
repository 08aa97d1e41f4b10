* Bootstrapped top-plate sampling switch

.subckt sample_switch vin top bridge vcm sample pd vdd vss

* Invert sample
XIN sample_b sample vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Track only while sample is high and pd is low
XTN1 track sample_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTN2 track pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP1 track_stack pd vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XTP2 track sample_b track_stack vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XBN track_b track vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBP track_b track vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* Delay the track edge
* The third stage is long-channel, for about 0.3 ns, the time the gate takes to charge.
XC1N delay1 track_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1P delay1 track_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC2N delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2P delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC3N delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3P delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Sequence the controls
* A track starts with the discharge off and a pulse that pulls the pass gate low while its pull-up is
* still on, so that no edge kicks the pass gate above vdd. The bottom plate stays grounded until the
* gate has charged from the capacitor. A track ends with the gate discharge, the bottom-plate reset and
* the pass gate pull-up together, so that the boosted node falls with the gate.

* Pulse from the track edge to the delayed edge
XPLN1 pulse track_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPLN2 pulse delay3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPLP1 pulse_stack delay3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPLP2 pulse track_b pulse_stack vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Release the pass gate pull-up two gates after the pulse
XPUN1 pull_up_off track_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPUN2 pull_up_off delay2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPUP1 pull_up_off_stack delay2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XPUP2 pull_up_off track_b pull_up_off_stack vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XLUN pull_up_late discharge_on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLUP pull_up_late discharge_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Hold the gate discharge on through the pulse edge
XDSN1 discharge_on pulse vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall keeps the gate clamped while the pass gate falls
XDSN2 discharge_on pull_up_off vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDSP1 discharge_on_stack pull_up_off vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDSP2 discharge_on pulse discharge_on_stack vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* Ground the bottom plate, released after the delay and reset at once
XGBN1 ground_bottom pull_up_off ground_bottom_stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGBN2 ground_bottom_stack delay3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGBP1 ground_bottom pull_up_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGBP2 ground_bottom delay3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHBN hold_bottom delay3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHBP hold_bottom delay3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Charge the bootstrap capacitor while the switch is open
XCB boost bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ about 420 fF against about 35 fF on the gate and boosted nodes, for a Vgs of 0.92 vdd
XCHG boost gate vdd boost sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well on the boosted node
XBOT bottom ground_bottom vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the boosted node down no faster than the gate discharge
XHOLD bottom hold_bottom vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the bottom plate while the gate charges from the capacitor

* Lift the gate by the capacitor while tracking
XPASS gate pass_gate boost boost sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps the gate on the boosted node while both fall at the end of a track
XPGU pass_gate pull_up_late vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGD0 pass_gate pulse vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow pass gate fall limits the kick on the gate node
XPGD1 pass_gate pull_up_off bottom vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGD2 pass_gate gate bottom vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIND bottom gate vin vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so that the boost rises over a few ns

* Discharge the gate through a cascode
XDIS1 gate vdd discharge vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the pass gate's edge dips the held gate by only a few mV
XDIS2 discharge discharge_on vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Track the input
XSW top gate vin vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um, because the hold injection of a 6 um switch reaches vcm through the array and left it 0.35 mV low at the first decision

* Keep the top plate near the input in power-down
* The capacitor is held in its charge phase through power-down, so it is full at the first track
* whatever the sleep, and this device keeps the top plate close to the input meanwhile.
XPD top pd vin vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Reset the bridge node
XRST bridge sample_b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum lvt pfet, 69 kohm at 0.9 V at ss_cold against about 1.3 Mohm for a minimum nfet_01v8_lvt
XRSTN bridge pd vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the bridge at vcm in power-down, where vcm sits at vss
.ends sample_switch
