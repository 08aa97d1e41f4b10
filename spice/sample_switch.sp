* Top-plate sampling switch with bridge reset

.subckt sample_switch vin top bridge vcm sample vdd vss

* Invert sample for the pfet gates
XIN sample_b sample vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 32 um pfet gate

* Track the input
XSN top sample vin vss sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ carries the range up to about 0.9 V, sized with XSP to hold the switch near 28 fF on top at tt
XSP top sample_b vin vdd sky130_fd_pr__pfet_01v8 W=32 L=0.17 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ L=0.17 because at L=0.15 the held switch leaks about 5 LSB in 600 ns at ff, 1.62 V, 85 C

* Reset the bridge node
XRST bridge sample_b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum lvt pfet, 69 kohm at 0.9 V at ss_cold against about 1.3 Mohm for a minimum nfet_01v8_lvt
.ends sample_switch
