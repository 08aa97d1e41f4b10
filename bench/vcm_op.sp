Vcm buffer wake, operating point and power-down
.include ../spice/vcm_buffer.sp
.options method=gear

* supplies and bias
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vbias vdd_bias 0 {vdd}
Ibias vdd_bias ibias 5u
Vref vcm_ref_source 0 {vcmref}
Rref vcm_ref_source vcm_ref 100k

* power-down: released at 0.1 us, asserted again at 3 us
Vpd pd_source 0 pulse({vdd} 0 0.1u 0.3n 0.3n 2.9u 10u)
Rpd pd_source pd_in 1k
Xpd pd_in 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2

Xdut vcm_ref vcm ibias pd vdd 0 vcm_buffer

* DAC load with every bottom plate at Vcm
XRdac vcm dac sky130_fd_pr__res_generic_po W=1 L=4
XCdac1 dac 0 sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCdac2 dac 0 sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3

.control
save v(vcm) v(vcm_ref) v(pd) v(vdd) i(vdd) v(xdut.gate) v(xdut.drain)
tran 0.5n 4.5u

* find the release and the settled value
let pd_half = v(vdd)[0] / 2
meas tran release when v(pd)=$&pd_half fall=1
meas tran vcm_final avg v(vcm) from=2.5u to=3u
meas tran vcm_high max v(vcm) from=2.5u to=3u
meas tran vcm_low min v(vcm) from=2.5u to=3u
meas tran vref_settled avg v(vcm_ref) from=2.5u to=3u
let vcm_drift_mv = 1000 * (vcm_high - vcm_low)
let vcm_error_mv = 1000 * (vcm_final - vref_settled)
echo "vcm_error_mv = $&vcm_error_mv"

* Vcm must have settled before the offset and the hold error mean anything
if vcm_drift_mv < 2
  let vcm_offset_mv = abs(vcm_error_mv)
  echo "vcm_offset_mv = $&vcm_offset_mv"
else
  echo "note: vcm moves by $&vcm_drift_mv mV over 2.5 to 3 us, so vcm_offset_mv has no value"
end

* earliest first hold, 0.219 us after release
let hold_time = release + 0.219u
meas tran vcm_hold find v(vcm) at=$&hold_time
let vcm_hold_mv = 1000 * vcm_hold
echo "vcm_hold_mv = $&vcm_hold_mv"
if vcm_drift_mv < 2 & abs(vcm_error_mv) < 50
  let vcm_hold_error_mv = 1000 * abs(vcm_hold - vcm_final)
  echo "vcm_hold_error_mv = $&vcm_hold_error_mv"
else
  echo "note: vcm did not settle near vcm_ref, so vcm_hold_error_mv has no value"
end

* wake peak
let wake_end = release + 0.5u
meas tran supply_min min i(vdd) from=$&release to=$&wake_end
let wake_peak_ua = -1e6 * supply_min
print wake_peak_ua

* settled operating point
meas tran supply_settled avg i(vdd) from=2.5u to=3u
meas tran gate_settled avg v(xdut.gate) from=2.5u to=3u
meas tran drain_settled avg v(xdut.drain) from=2.5u to=3u
meas tran vdd_settled avg v(vdd) from=2.5u to=3u
let iq_ua = -1e6 * supply_settled
let gate_headroom_mv = 1000 * (vdd_settled - gate_settled)
let drain_above_vcm_mv = 1000 * (drain_settled - vcm_final)
let drain_below_vdd_mv = 1000 * (vdd_settled - drain_settled)
* the replica pull-up drives the follower gate, so its headroom is the gate headroom
let replica_headroom_mv = gate_headroom_mv
print iq_ua gate_headroom_mv drain_above_vcm_mv drain_below_vdd_mv replica_headroom_mv

* power-down
meas tran supply_off avg i(vdd) from=4u to=4.5u
meas tran vcm_off avg v(vcm) from=4u to=4.5u
let ipd_ua = -1e6 * supply_off
let vcm_pd_mv = 1000 * vcm_off
print ipd_ua vcm_pd_mv
.endc
.end
