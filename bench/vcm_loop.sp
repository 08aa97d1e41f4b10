Vcm buffer loop gain
.include track_rig.sp

* Start the operating point near the loop's own solution
* Without it, gmin stepping at ss_cold settles the buffer with vcm near 0.78 V.
.nodeset v(pd)=0 v(strobe)=0 v(plates_low)=0 v(vcm)=0.9 v(xanalog.xvcm_buffer.replica)=0.9

* Break the loop at the shunt gate resistor. A current i across a resistor R is a
* series source i*R (run 1), and a current into its driven end is the shunt injection (run 2).
Iseries xanalog.xvcm_buffer.shift xanalog.xvcm_buffer.shunt_gate dc 0 ac 1 pulse(0 50u 1u 1n 1n 10u 20u)
Ishunt 0 xanalog.xvcm_buffer.shift dc 0 ac 0

.control
save v(vcm) v(vcm_ref) v(xanalog.xvcm_buffer.shift) v(xanalog.xvcm_buffer.shunt_gate)

* check the closed-loop operating point
op
let vcm_offset = v(vcm) - v(vcm_ref)
let rprobe = @r.xanalog.xvcm_buffer.xrprobe.rsky130_fd_pr__res_generic_po[resistance]
echo "operating point: vcm $&v(vcm) V, probe resistor $&rprobe ohm"
if abs(vcm_offset) > 0.02
  echo "loop operating point is off, no loop figures"
  quit 1
end

* run 1, series injection
ac dec 40 1k 1g
let return_series = v(xanalog.xvcm_buffer.shift)
let forward_series = v(xanalog.xvcm_buffer.shift) + op1.rprobe

* run 2, shunt injection
alter iseries acmag=0
alter ishunt acmag=1
ac dec 40 1k 1g
let forward_current = (v(xanalog.xvcm_buffer.shift) - v(xanalog.xvcm_buffer.shunt_gate)) / op1.rprobe

* combine the two injections (Middlebrook double injection)
let tv = -ac1.return_series / ac1.forward_series
let ti = 1 / forward_current - 1
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity
meas ac dc_gain find loop_db at=1k
let phase_margin_deg = 180 + phase_at_unity
let loop_unity_mhz = unity / 1e6
let loop_dc_gain_db = dc_gain
print phase_margin_deg loop_unity_mhz loop_dc_gain_db

* step the series source by 50 mV and read the overshoot of vcm and of the return node
alter iseries acmag=0
tran 0.2n 3u 0 0.2n
meas tran vcm_before find v(vcm) at=0.99u
meas tran vcm_after avg v(vcm) from=2.5u to=3u
meas tran return_before find v(xanalog.xvcm_buffer.shift) at=0.99u
meas tran return_after avg v(xanalog.xvcm_buffer.shift) from=2.5u to=3u
let vcm_excess = (v(vcm) - vcm_after) / (vcm_after - vcm_before)
let return_excess = (v(xanalog.xvcm_buffer.shift) - return_after) / (return_after - return_before)
meas tran vcm_peak max vcm_excess from=1u to=2.5u
meas tran return_peak max return_excess from=1u to=2.5u
let step_overshoot_pct = 100 * vcm_peak
let return_overshoot_pct = 100 * return_peak
let step_vcm_mv = 1000 * (vcm_after - vcm_before)
print step_overshoot_pct return_overshoot_pct step_vcm_mv
.endc
.end
