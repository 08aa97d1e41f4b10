* Comparator testbench
.include ../spice/comparator.sp

.csparam vdd={vdd}
.param step=0.22m

* Tighten reltol for this deck, because at 1e-4 the decision on a ramp flips back and forth within
* about 0.35 mV of zero at ff_hot, wider than the 0.22 mV step.
.option reltol=1e-5

* supplies
Vdd vdd 0 {vdd}
Vcomp vdd_comp 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* strobe, cycles 5 to 14 of one conversion
Vclock clock_source 0 PULSE(0 {vdd} 312.5n 0.2n 0.2n 31n 62.5n 10)
Rclock clock_source clock 1k

* plate feeds around three common modes
Vpos_p feed_pos_p 0 {0.9+step/2}
Vpos_n feed_pos_n 0 {0.9-step/2}
Vlow_p feed_low_p 0 {0.6+step/2}
Vlow_n feed_low_n 0 {0.6-step/2}
Vhigh_p feed_high_p 0 {1.2+step/2}
Vhigh_n feed_high_n 0 {1.2-step/2}

* one top-plate pair per comparator
.subckt plates feed_p feed_n inp inn vss
Rp feed_p inp 1meg
Rn feed_n inn 1meg
XCp inp vss sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCn inn vss sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
.ends plates

* comparator with its strobe driver and comp load
.subckt stage inp inn clock comp vdd vdd_logic vss
Xdriver clock vss vss vdd_logic vdd_logic strobe sky130_fd_sc_hd__buf_4
Xdut inp inn strobe comp vdd vss comparator
Xload comp vss vss vdd_logic vdd_logic comp_buffered sky130_fd_sc_hd__buf_1
.ends stage

* both signs at each common mode
* The operating point starts comp low, so comp_b is set low on the negative ones to make every
* first strobe flip comp.
Xplate_pos feed_pos_p feed_pos_n pos_p pos_n 0 plates
Xplate_neg feed_pos_n feed_pos_p neg_p neg_n 0 plates
Xplate_low_pos feed_low_p feed_low_n low_pos_p low_pos_n 0 plates
Xplate_low_neg feed_low_n feed_low_p low_neg_p low_neg_n 0 plates
Xplate_high_pos feed_high_p feed_high_n high_pos_p high_pos_n 0 plates
Xplate_high_neg feed_high_n feed_high_p high_neg_p high_neg_n 0 plates
Xpos pos_p pos_n clock comp_pos vdd_comp vdd_logic 0 stage
Xneg neg_p neg_n clock comp_neg vdd vdd_logic 0 stage
Xlow_pos low_pos_p low_pos_n clock comp_low_pos vdd vdd_logic 0 stage
Xlow_neg low_neg_p low_neg_n clock comp_low_neg vdd vdd_logic 0 stage
Xhigh_pos high_pos_p high_pos_n clock comp_high_pos vdd vdd_logic 0 stage
Xhigh_neg high_neg_p high_neg_n clock comp_high_neg vdd vdd_logic 0 stage
.ic v(xneg.xdut.comp_b)=0 v(xlow_neg.xdut.comp_b)=0 v(xhigh_neg.xdut.comp_b)=0

* input capacitance probe
* The gate current is read under a 0.5 mV/ns ramp, once in reset and once in the held evaluation
* state. The ramp back down ends before the first strobe so that decision is undisturbed. The probe
* resistor keeps its time constant with the gate near 1 ns, well above the time step, because with
* 1 kohm the trapezoidal rule rings by tens of nA in the gate current.
Vramp ramp 0 PWL(0 0.9 260n 0.9 280n 0.91 290n 0.91 300n 0.9 320n 0.9 340n 0.91)
Rramp ramp cin_p 100k
Vcin_n cin_feed_n 0 0.89
Rcin_n cin_feed_n cin_n 100k
Xcin cin_p cin_n clock comp_cin vdd vdd_logic 0 stage

.control
set num_threads=1
save v(clock) v(xpos.strobe) v(xneg.strobe) v(comp_pos) v(comp_neg) v(comp_low_pos) v(comp_low_neg)
+ v(comp_high_pos) v(comp_high_neg) v(comp_cin) v(pos_p) v(pos_n) v(neg_p) v(neg_n) i(vcomp) i(vramp)
tran 20p 1u 0 50p

* decision time at the first strobe
let half = vdd/2
meas tran strobe_pos when v(xpos.strobe)=$&half rise=1
meas tran strobe_neg when v(xneg.strobe)=$&half rise=1
meas tran comp_pos_edge when v(comp_pos)=$&half rise=1
meas tran comp_neg_edge when v(comp_neg)=$&half fall=1
let decide_pos = (comp_pos_edge - strobe_pos)*1e9
let decide_neg = (comp_neg_edge - strobe_neg)*1e9
let decide_ns = max(decide_pos, decide_neg)

* time on the old side at the other common modes
* Integrate the time comp stays on its old side up to the clock fall, so a missing decision reads
* as the whole half cycle and voids nothing.
let stale_low_pos = v(comp_low_pos) lt half
let stale_low_neg = v(comp_low_neg) gt half
let stale_high_pos = v(comp_high_pos) lt half
let stale_high_neg = v(comp_high_neg) gt half
meas tran wait_low_pos integ stale_low_pos from=$&strobe_pos to=343.75n
meas tran wait_low_neg integ stale_low_neg from=$&strobe_pos to=343.75n
meas tran wait_high_pos integ stale_high_pos from=$&strobe_pos to=343.75n
meas tran wait_high_neg integ stale_high_neg from=$&strobe_pos to=343.75n
let decide_cm_low_ns = max(wait_low_pos, wait_low_neg)*1e9
let decide_cm_high_ns = max(wait_high_pos, wait_high_neg)*1e9

* check comp where the logic registers it, at each clock fall
let wrong_decisions = 0
let wrong_decisions_cm_low = 0
let wrong_decisions_cm_high = 0
let count = 0
while count < 10
  let sample = 343.75n + count*62.5n
  meas tran level_pos find v(comp_pos) at=$&sample
  meas tran level_neg find v(comp_neg) at=$&sample
  meas tran level_low_pos find v(comp_low_pos) at=$&sample
  meas tran level_low_neg find v(comp_low_neg) at=$&sample
  meas tran level_high_pos find v(comp_high_pos) at=$&sample
  meas tran level_high_neg find v(comp_high_neg) at=$&sample
  let wrong_decisions = wrong_decisions + (level_pos lt half) + (level_neg gt half)
  let wrong_decisions_cm_low = wrong_decisions_cm_low + (level_low_pos lt half) + (level_low_neg gt half)
  let wrong_decisions_cm_high = wrong_decisions_cm_high + (level_high_pos lt half) + (level_high_neg gt half)
  let count = count + 1
end

* kickback on the plates at the first strobe
* The held step is what the plates carry when the logic registers comp. The peak is a transient
* while the latch regenerates, after its outputs have split. Charge is read on the nominal 1.1 pF.
let diff = v(pos_p) - v(pos_n)
let common = (v(pos_p) + v(pos_n))/2
meas tran diff_before find diff at=312n
meas tran diff_held find diff at=343n
meas tran diff_peak max diff from=312n to=343n
meas tran diff_dip min diff from=312n to=343n
meas tran common_before find common at=312n
meas tran common_held find common at=343n
let kickback_diff_mv = abs(diff_held - diff_before)*1e3
let kickback_diff_peak_mv = max(abs(diff_peak - diff_before), abs(diff_dip - diff_before))*1e3
let kickback_cm_mv = abs(common_held - common_before)*1e3
let kickback_cm_fc = kickback_cm_mv*1.1

* supply current over one conversion
meas tran icomp avg i(vcomp) from=0 to=1u
let icomp_ua = -icomp*1e6

* input capacitance from the ramp current
meas tran iramp_reset avg i(vramp) from=268n to=280n
meas tran iramp_held avg i(vramp) from=328n to=340n
let cin_reset_ff = abs(iramp_reset)/0.5e6*1e15
let cin_held_ff = abs(iramp_held)/0.5e6*1e15
let cin_ff = max(cin_reset_ff, cin_held_ff)

print decide_ns decide_pos decide_neg decide_cm_low_ns decide_cm_high_ns
print wrong_decisions wrong_decisions_cm_low wrong_decisions_cm_high
print kickback_diff_mv kickback_diff_peak_mv kickback_cm_mv kickback_cm_fc
print icomp_ua cin_ff cin_reset_ff cin_held_ff
.endc

.end
