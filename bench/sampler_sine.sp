* Sampling network on a sine near Nyquist

.include ../spice/sample_switch.sp
.include ../spice/cdac.sp
.include ../spice/comparator.sp

* Conversion timing, 16 MHz clock
* pd falls 1 ns before a clock rise. The logic restarts at cycle 2 two rises later, so the conversion
* that it resumes began at start, and its hold falls at the fall of cycle 4.
.param clock=62.5n period=1u track_time=281.25n
.param start=100n release={start+clock-1n}
.param first_hold={start+track_time}

* Input at -1 dBFS and 31/64 of the sampling rate
.param amplitude={0.6*pwr(10,-1/20)} frequency={31/64*1e6}

.include sampler_rig.sp

.control
define larger(a, b) ((a)+(b)+abs((a)-(b)))/2

save v(top_p) v(top_n) v(vin_p) v(vin_n) v(bridge_p) v(bridge_n) v(vcm) v(vdd) v(pd)
+ v(xsample_p.gate) v(xsample_p.boost) v(xsample_p.bottom) v(xsample_p.pass_gate) v(xsample_p.discharge)
+ v(xsample_n.gate) v(xsample_n.boost) v(xsample_n.bottom) v(xsample_n.pass_gate) v(xsample_n.discharge)

* Run through release and 64 conversions
echo "sampler_sine: transient"
let start_time = 100n
let period_time = 1u
let hold_offset = 281.25n
let read_delay = 5n
let stop_time = start_time + 63*period_time + hold_offset + 2*read_delay
tran 0.5n $&stop_time 0 1n

* Read the held differential samples
echo "sampler_sine: held samples"
let held_diff = v(top_p)-v(top_n)
let index = 0
while index < 64
  let read_time = start_time + index*period_time + hold_offset + read_delay
  let held = 1e30
  meas tran held find held_diff at=$&read_time
  if held < 1e29
    echo "held_$&index = $&held"
  else
    echo "note: held_$&index was not read"
  end
  let index = index + 1
end

* Check the bridge nodes in power-down, at the first hold and at the last
echo "sampler_sine: bridge nodes"
let release_time = start_time + 62.5n - 1n
let pd_read = release_time - 1n
let first_hold_time = start_time + hold_offset
let last_hold_time = start_time + 63*period_time + hold_offset
let bridge_dev_p = v(bridge_p)-v(vcm)
let bridge_dev_n = v(bridge_n)-v(vcm)
meas tran bridge_pd_p find bridge_dev_p at=$&pd_read
meas tran bridge_pd_n find bridge_dev_n at=$&pd_read
meas tran bridge_first_p find bridge_dev_p at=$&first_hold_time
meas tran bridge_first_n find bridge_dev_n at=$&first_hold_time
meas tran bridge_last_p find bridge_dev_p at=$&last_hold_time
meas tran bridge_last_n find bridge_dev_n at=$&last_hold_time
let bridge_pd_mv = 1000*larger(abs(bridge_pd_p), abs(bridge_pd_n))
let bridge_first_mv = 1000*larger(abs(bridge_first_p), abs(bridge_first_n))
let bridge_track_mv = 1000*larger(abs(bridge_last_p), abs(bridge_last_n))
let bridge_peak_v = larger(vecmax(v(bridge_p)), vecmax(v(bridge_n)))
print bridge_pd_mv bridge_first_mv bridge_track_mv bridge_peak_v

* Find the largest gate-to-terminal voltage of each device on the boosted nodes
echo "sampler_sine: oxide"
let oxide_switch_v = 0
let oxide_input_v = 0
let oxide_pass_v = 0
let oxide_pass_pull_v = 0
let oxide_charge_v = 0
let oxide_discharge_v = 0
foreach side p n
  let gate = v(xsample_{$side}.gate)
  let boost = v(xsample_{$side}.boost)
  let bottom = v(xsample_{$side}.bottom)
  let pass_gate = v(xsample_{$side}.pass_gate)
  let discharge = v(xsample_{$side}.discharge)
  let input = v(vin_{$side})
  let top = v(top_{$side})
  let oxide_switch_v = larger(oxide_switch_v, larger(vecmax(abs(gate-input)), vecmax(abs(gate-top))))
  let oxide_input_v = larger(oxide_input_v, larger(vecmax(abs(gate-input)), vecmax(abs(gate-bottom))))
  let oxide_pass_v = larger(oxide_pass_v, larger(vecmax(abs(pass_gate-boost)), vecmax(abs(pass_gate-gate))))
  let oxide_pass_pull_v = larger(oxide_pass_pull_v, larger(vecmax(abs(gate-pass_gate)), vecmax(abs(gate-bottom))))
  let oxide_charge_v = larger(oxide_charge_v, larger(vecmax(abs(gate-boost)), vecmax(abs(gate-v(vdd)))))
  let oxide_discharge_v = larger(oxide_discharge_v, larger(vecmax(abs(v(vdd)-gate)), vecmax(abs(v(vdd)-discharge))))
end
let boost_oxide_max_v = larger(larger(larger(oxide_switch_v, oxide_input_v), larger(oxide_pass_v, oxide_pass_pull_v)), larger(oxide_charge_v, oxide_discharge_v))
print oxide_switch_v oxide_input_v oxide_pass_v oxide_pass_pull_v oxide_charge_v oxide_discharge_v boost_oxide_max_v
.endc

.end
