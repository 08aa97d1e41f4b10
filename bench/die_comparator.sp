Converter die, comparator offset for the agreement

.include die_rig.sp
.option klu
.csparam vdd={vdd}
.csparam vcmref={vcmref}

* Tighten reltol, as in the comparator's own bench, so the decision is sharp to a few microvolts
.option reltol=1e-5

* Hold, with one strobe as at cycle 5 of a conversion
Vsample_level xlogic.sample_l 0 0
Vstrobe_level xlogic.strobe_l 0 PULSE(0 {vdd} 1n 0.1n 0.1n 31n 62.5n 1)
Vin_p vin_p_source 0 {vcmref}
Vin_n vin_n_source 0 {vcmref}

* Set the held top plates
* Each plate is fed through 1 Mohm, about 1.2 us with the array, so the comparator's kickback acts
* on the held charge as in a conversion. The bridge nodes float at vcm.
Vforce_p force_p 0 {vcmref}
Vforce_n force_n 0 {vcmref}
Rforce_p force_p xanalog.top_p 1meg
Rforce_n force_n xanalog.top_n 1meg
Rbridge_p vcm xanalog.bridge_p 1e14
Rbridge_n vcm xanalog.bridge_n 1e14

.control
save v(comp) v(vcm) v(vcm_ref)
let half = vdd/2

* Check the Vcm buffer's operating point
op
let vcm_error_mv = 1e3*(v(vcm) - v(vcm_ref))
print vcm_error_mv
destroy

* Print the kit's draws of the comparator's input pair, one array unit and the last interface device
let die_mark_1 = @m.xanalog.xcomparator.xm1.msky130_fd_pr__nfet_01v8[delvto]
let die_mark_2 = @m.xanalog.xcomparator.xm2.msky130_fd_pr__nfet_01v8[delvto]
let die_mark_3 = @c.xanalog.xdac.x0.c1[capacitance]
let die_mark_4 = @m.xlogic.xio.xdn_buffer0.x5.msky130_fd_pr__nfet_01v8[delvto]
print die_mark_1 die_mark_2 die_mark_3 die_mark_4

* Bisect the decision threshold
* Each step starts again from the operating point, where comp is low, so a decision of 1 is a flip.
* A threshold outside the first bracket leaves one bound where it started.
echo "die_comparator: bisecting the threshold"
let bracket = 0.04
let bounds = vector(2)
let bounds[0] = -bracket
let bounds[1] = bracket
repeat 12
  let input = (bounds[0] + bounds[1])/2
  alter vforce_p dc = vcmref+input/2
  alter vforce_n dc = vcmref-input/2
  tran 20p 20n 0 0.2n
  meas tran comp_level find v(comp) at=19n
  if comp_level > half
    let bounds[1] = input
  else
    let bounds[0] = input
  end
  destroy
end
if (bounds[0] = -bracket) | (bounds[1] = bracket)
  echo "note: the decision does not change sign within 40 mV, so no offset is given"
  quit 1
end
let comparator_offset_v = -(bounds[0] + bounds[1])/2
let threshold_step_uv = 1e6*(bounds[1] - bounds[0])
print comparator_offset_v threshold_step_uv
.endc

.end
