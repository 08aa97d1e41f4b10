* StrongARM comparator with SR latch

.subckt comparator inp inn strobe comp vdd vss

* input pair and tail
XM1 drain_p inp tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ WL 1.5 um2 and regular Vt for 4.7 mV offset, Cin and kickback grow with WL
XM2 drain_n inn tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XM1
XM0 tail strobe vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the tail down within about 100 ps

* integration capacitors
XC1 drain_p vss sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 $ 40 fF stretches the integration to about 1 ns at ff_hot and halves the noise
XC2 drain_n vss sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3

* cross-coupled latch
XM3 out_p out_n drain_p vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ WL 0.6 um2 keeps its offset share near 1 mV
XM4 out_n out_p drain_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while strobe is low
XM7 out_p strobe vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 31 ns of reset is ample
XM8 out_n strobe vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9 drain_p strobe vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 drain_n strobe vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* isolating inverters
* Buffer out_p and out_n through inverters, because the NAND gates load their inputs differently
* in the two latch states, enough to repeat or flip a 0.22 mV decision. Every inverter starts a
* decision in the same state.
XM11 flag_p out_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on out_p
XM12 flag_p out_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM13 flag_n out_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM14 flag_n out_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM15 set_b flag_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM16 set_b flag_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM17 reset_b flag_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM18 reset_b flag_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NAND SR latch
* set_b falls when inp is above inn and sets comp high, reset_b sets it low, and both high hold.
XM19 comp set_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM20 comp comp_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM21 comp comp_b set_stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the pfet for a series pair
XM22 set_stack set_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM23 comp_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM24 comp_b comp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM25 comp_b comp reset_stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM26 reset_stack reset_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Start the operating point with comp low. The latch also has a metastable operating point, which
* Newton finds from a zero start. The power-up state of the silicon is unknown until the first
* strobe, which the logic never reads before.
.nodeset v(comp)=0

.ends comparator
