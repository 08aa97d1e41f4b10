Vcm buffer replica loop gain
.include track_rig.sp

* Start the operating point near the loops' own solution
.nodeset v(pd)=0 v(strobe)=0 v(plates_low)=0 v(vcm)=0.9 v(xanalog.xvcm_buffer.replica)=0.9

* Break the loop at the replica shunt's gate resistor. A current i across a resistor R is a
* series source i*R (run 1), and a current into its driven end is the shunt injection (run 2).
Iseries xanalog.xvcm_buffer.amp_out xanalog.xvcm_buffer.replica_shunt_gate dc 0 ac 1
Ishunt 0 xanalog.xvcm_buffer.amp_out dc 0 ac 0

.control
save v(vcm) v(vcm_ref) v(xanalog.xvcm_buffer.replica) v(xanalog.xvcm_buffer.amp_out) v(xanalog.xvcm_buffer.replica_shunt_gate)

* check the closed-loop operating point
op
let vcm_offset = v(vcm) - v(vcm_ref)
let replica_offset = v(xanalog.xvcm_buffer.replica) - v(vcm_ref)
let rprobe = @r.xanalog.xvcm_buffer.xrrprobe.rsky130_fd_pr__res_generic_po[resistance]
echo "operating point: vcm $&v(vcm) V, replica $&v(xanalog.xvcm_buffer.replica) V, probe resistor $&rprobe ohm"
if abs(vcm_offset) > 0.02 | abs(replica_offset) > 0.02
  echo "note: loop operating point is off, no loop figures"
  quit 1
end

* run 1, series injection
ac dec 40 1k 1g
let return_series = v(xanalog.xvcm_buffer.amp_out)
let forward_series = v(xanalog.xvcm_buffer.amp_out) + op1.rprobe

* run 2, shunt injection
alter iseries acmag=0
alter ishunt acmag=1
ac dec 40 1k 1g
let forward_current = (v(xanalog.xvcm_buffer.amp_out) - v(xanalog.xvcm_buffer.replica_shunt_gate)) / op1.rprobe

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
.endc
.end
