* Comparator offset and pair thresholds under mismatch

.include ../spice/comparator.sp

.csparam vdd={vdd}

* Tighten reltol, as in the comparator's own bench, so the decision is sharp to a few microvolts
.option reltol=1e-5

* Supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* One strobe, as at cycle 5 of a conversion
* The strobe driver and the plates come before the comparator, in the order of the model's own
* comparator deck, so that a seed draws the same comparator in both decks.
Vclock clock_source 0 PULSE(0 {vdd} 20n 0.2n 0.2n 31n 62.5n 1)
Rclock clock_source clock 1k
Xdriver clock 0 0 vdd_logic vdd_logic strobe sky130_fd_sc_hd__buf_4

* Top plates held at 0.9 V with the differential input between them
Vinput_p feed_p 0 0.9
Vinput_n feed_n 0 0.9
Rp feed_p inp 1meg
Rn feed_n inn 1meg
XCp inp 0 sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCn inn 0 sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3

* Comparator and its comp load
Xdut inp inn strobe comp vdd 0 comparator
Xload comp 0 0 vdd_logic vdd_logic comp_buffered sky130_fd_sc_hd__buf_1

.control
save v(comp)
let half = vdd/2

* Read each matched pair in reset
* With strobe low both devices of a pair sit at the same bias, so the difference of their
* operating-point thresholds is their mismatch. The kit draws mismatch as delvto alone.
op
let vth_input = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vth] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vth]
let vth_latch_n = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vth] - @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vth]
let vth_latch_p = @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vth] - @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vth]
let vth_reset_out = @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vth] - @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vth]
let vth_reset_drain = @m.xdut.xm9.msky130_fd_pr__pfet_01v8[vth] - @m.xdut.xm10.msky130_fd_pr__pfet_01v8[vth]
let vth_buffer_n = @m.xdut.xm11.msky130_fd_pr__nfet_01v8[vth] - @m.xdut.xm13.msky130_fd_pr__nfet_01v8[vth]
let vth_buffer_p = @m.xdut.xm12.msky130_fd_pr__pfet_01v8[vth] - @m.xdut.xm14.msky130_fd_pr__pfet_01v8[vth]
let draw_input = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[delvto] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[delvto]
let draw_latch_n = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[delvto] - @m.xdut.xm4.msky130_fd_pr__nfet_01v8[delvto]
let draw_latch_p = @m.xdut.xm5.msky130_fd_pr__pfet_01v8[delvto] - @m.xdut.xm6.msky130_fd_pr__pfet_01v8[delvto]
let cap_integration = @c.xdut.xc1.c1[capacitance]/@c.xdut.xc2.c1[capacitance] - 1
let pair_vth_input_mv = 1e3*vth_input
let pair_vth_latch_n_mv = 1e3*vth_latch_n
let pair_vth_latch_p_mv = 1e3*vth_latch_p
let pair_vth_reset_out_mv = 1e3*vth_reset_out
let pair_vth_reset_drain_mv = 1e3*vth_reset_drain
let pair_vth_buffer_n_mv = 1e3*vth_buffer_n
let pair_vth_buffer_p_mv = 1e3*vth_buffer_p
let pair_cap_integration_pct = 100*cap_integration
let draw_input_mv = 1e3*draw_input
let draw_latch_n_mv = 1e3*draw_latch_n
let draw_latch_p_mv = 1e3*draw_latch_p
print pair_vth_input_mv pair_vth_latch_n_mv pair_vth_latch_p_mv pair_vth_reset_out_mv
print pair_vth_reset_drain_mv pair_vth_buffer_n_mv pair_vth_buffer_p_mv pair_cap_integration_pct
print draw_input_mv draw_latch_n_mv draw_latch_p_mv
destroy

* Bisect the decision threshold
* Each step starts again from the operating point, where comp is low, so a decision of 1 is a flip.
* The bracket is 60 mV wide, about eight times the sigma of the first ten seeds, because forty
* seeds can reach four sigma.
echo "comparator_mismatch: bisecting the threshold"
let bracket = 0.06
let bounds = vector(2)
let bounds[0] = -bracket
let bounds[1] = bracket
repeat 14
  let input = (bounds[0] + bounds[1])/2
  alter vinput_p dc = 0.9+input/2
  alter vinput_n dc = 0.9-input/2
  tran 20p 60n 0 50p
  meas tran comp_level find v(comp) at=58n
  if comp_level > half
    let bounds[1] = input
  else
    let bounds[0] = input
  end
  destroy
end
if (bounds[0] = -bracket) | (bounds[1] = bracket)
  echo "note: the decision does not change sign within 60 mV, so no offset is given"
  quit 1
end
let comparator_offset_mv = -1e3*(bounds[0] + bounds[1])/2
let threshold_step_uv = 1e6*(bounds[1] - bounds[0])
print comparator_offset_mv threshold_step_uv
.endc

.end
