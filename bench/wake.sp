Wake-up from power-down with Vcm discharged

.include sar_logic_cosim.sp
.include converter_rig.sp

* Solve with KLU, which takes about a third less CPU time on the whole converter
.option klu

* Input at the centre of code 890, near three-quarter scale and clear of the 896 transition
.param lsb=2.23m
.param vin_wake={(890+0.5-512)*lsb}
.csparam vrefp={vrefp}
.csparam vrefn={vrefn}
.csparam vcmref={vcmref}

* Clock, power-down release and input
* pd is high from the start, so the operating point has vcm pulled to vss. Its release falls about
* 1 ns before a clock rise, which gives the earliest first hold, 0.219 us after release.
Vclk clk_source 0 PULSE(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
Vpd pd_source 0 PWL(0 {vdd} 61.35n {vdd} 61.65n 0)
Vin_p vin_p_source 0 {vcmref+vin_wake/2}
Vin_n vin_n_source 0 {vcmref-vin_wake/2}

.control
save v(valid) v(code_value) v(vdd) v(vcm) v(vcm_ref) v(strobe) v(sample) v(pd_in) v(xanalog.top_p) v(xanalog.top_n)
tran 0.5n 1.98u 0 2n

* Keep the waveform for the datasheet's plot
wrdata wake_waveform.txt v(vcm) v(code_value) v(valid) v(pd_in) v(vdd)

* Release time and first code
let validn = v(valid)/v(vdd)
let pdn = v(pd_in)/v(vdd)
meas tran release_time when pdn=0.5 fall=1
meas tran first_valid when validn=0.5 rise=1
let first_read = first_valid + 10n
meas tran first_code find v(code_value) at=first_read
let first_code_time = (first_valid - release_time)*1e6
echo "first_code_time_us = $&first_code_time"

* Vcm and top-plate common mode at each strobe of the first conversion
let stroben = v(strobe)/v(vdd)
let top_cm = (v(xanalog.top_p) + v(xanalog.top_n))/2
let index = 1
repeat 10
  meas tran strobe_time when stroben=0.5 rise=$&index
  meas tran vcm_at find v(vcm) at=strobe_time
  meas tran top_cm_at find top_cm at=strobe_time
  let vcm_mv = vcm_at*1000
  let top_cm_mv = top_cm_at*1000
  echo "wake_vcm_mv_$&index = $&vcm_mv"
  echo "wake_top_cm_mv_$&index = $&top_cm_mv"
  let index = index + 1
end

* Vcm at the first hold
let samplen = v(sample)/v(vdd)
meas tran first_hold when samplen=0.5 fall=1
meas tran vcm_first_hold find v(vcm) at=first_hold
let first_hold_us = (first_hold - release_time)*1e6
echo "wake_first_hold_us = $&first_hold_us"

* Second code and the settled Vcm
* Vcm has settled well before the second hold, which the gap below checks, so the second code is
* the settled one.
meas tran last_valid when validn=0.5 rise=2
let last_read = last_valid + 10n
meas tran last_code find v(code_value) at=last_read
meas tran vcm_last find v(vcm) at=last_valid
meas tran vcm_ref_last find v(vcm_ref) at=last_valid
let vcm_gap_mv = (vcm_last - vcm_ref_last)*1000
echo "wake_vcm_gap_mv = $&vcm_gap_mv"
let vcm_hold_gap_mv = (vcm_first_hold - vcm_last)*1000
echo "wake_vcm_hold_gap_mv = $&vcm_hold_gap_mv"
let first_rounded = floor(first_code + 0.5)
let last_rounded = floor(last_code + 0.5)
echo "wake_first_code = $&first_rounded"
echo "wake_last_code = $&last_rounded"

* Judge the first code only against a settled buffer that was ready at the first hold
* A dead buffer gives equal codes too, and so does a late one, which only lifts the top plates.
let code_error = abs(first_rounded - last_rounded)
if abs(vcm_gap_mv) >= 10
  echo "note: vcm is $&vcm_gap_mv mV from vcm_ref at the last conversion, so first_code_error_lsb has no value"
else
  if abs(vcm_hold_gap_mv) >= 50
    echo "note: vcm is $&vcm_hold_gap_mv mV from its settled value at the first hold, so first_code_error_lsb has no value"
  else
    echo "first_code_error_lsb = $&code_error"
  end
end
.endc
