Vcm droop over a full-scale conversion

.include sar_logic_cosim.sp
.include converter_rig.sp

* Solve with KLU, which takes about a third less CPU time on the whole converter
.option klu

* Input at the centre of code 1015
.param lsb=2.23m
.param vin_high={(1015+0.5-512)*lsb}

* Clock, power-down release and input
* Conversion 0 wakes the Vcm buffer and is not judged, and conversion 1 is judged. The mirror
* conversion at code 8 gave the same figure within 0.003 mV at every corner and seed, so it is not run.
Vclk clk_source 0 PULSE(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
Vpd pd_source 0 PWL(0 {vdd} 50n {vdd} 50.5n 0)

Vin_p vin_p_source 0 {vcmref+vin_high/2}
Vin_n vin_n_source 0 {vcmref-vin_high/2}

* Step limit
* A window's extremes are read at the solver's time points, so the figure is shown converged by halving
* this limit once (--at step_limit=1n).
.param step_limit=2n
.csparam step_limit={step_limit}

.control
save v(vcm) v(vcm_ref) v(strobe) v(sample) v(vdd)
tran 0.5n 1.96u 0 $&step_limit

* Settled Vcm before the judged hold, then its distance in every strobe window
* The settled value is averaged over 20 ns that end 5 ns before the hold, because the sample edge itself
* kicks vcm. Each window runs on to the strobe's falling edge, where the decision is registered, so it
* covers the comparator's decision with room to spare.
let stroben = v(strobe)/v(vdd)
let samplen = v(sample)/v(vdd)
let worst = 0
meas tran hold_time when samplen=0.5 fall=2
let quiet_from = hold_time - 25n
let quiet_to = hold_time - 5n
meas tran settled avg v(vcm) from=quiet_from to=quiet_to
meas tran reference find v(vcm_ref) at=hold_time
let worst_gap = settled - reference
let strobe_index = 11
repeat 10
  meas tran window_start when stroben=0.5 rise=$&strobe_index
  meas tran window_end when stroben=0.5 fall=$&strobe_index
  meas tran window_high max v(vcm) from=window_start to=window_end
  meas tran window_low min v(vcm) from=window_start to=window_end
  if abs(window_high - settled) > worst
    let worst = abs(window_high - settled)
  end
  if abs(window_low - settled) > worst
    let worst = abs(window_low - settled)
  end
  let strobe_index = strobe_index + 1
end
let worst_mv = worst*1000
let worst_gap_mv = worst_gap*1000
echo "droop_vcm_gap_mv = $&worst_gap_mv"

* A buffer that never settled could show little droop, so the figure needs Vcm at its reference.
if abs(worst_gap_mv) < 10
  echo "vcm_droop_mv = $&worst_mv"
else
  echo "note: vcm is $&worst_gap_mv mV from vcm_ref at a hold, so vcm_droop_mv has no value"
end
.endc
