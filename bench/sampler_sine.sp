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

* Feed the supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Feed vcm as the buffer gives it: at vss in power-down, then rising at 5 mV/ns
Vcm vcm_pin 0 PWL(0 0 {release} 0 {release+180n} {vcmref})
Rcm vcm_pin vcm 100
XCDvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* Drive the differential input through 100 ohm per side
Vin_p vin_p_source 0 SIN({vcmref} {amplitude} {frequency} 0 0 0)
Vin_n vin_n_source 0 SIN({vcmref} {amplitude} {frequency} 0 0 180)
Rin_p vin_p_source vin_p 100
Rin_n vin_n_source vin_n 100

* Release pd
Vpd pd_in 0 PWL(0 {vdd} {release-0.15n} {vdd} {release+0.15n} 0)
Xpd_buffer pd_in vss vss vdd vdd pd sky130_fd_sc_hd__buf_1

* Track through power-down until the first hold, then for 281.25 ns of every period
Vsample_first sample_in sample_later PWL(0 {vdd} {first_hold-0.1n} {vdd} {first_hold+0.1n} 0)
Vsample_later sample_later 0 PULSE(0 {vdd} {start+period-0.1n} 0.2n 0.2n {track_time-0.2n} {period})
Xsample_buffer sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_4

* Hold the strobe low
Vlow level_low 0 0
Xstrobe_buffer level_low vss vss vdd vdd strobe sky130_fd_sc_hd__buf_4
.nodeset v(strobe)=0

* Sample both sides
Xsample_p vin_p top_p bridge_p vcm sample pd vdd vss sample_switch
Xsample_n vin_n top_n bridge_n vcm sample pd vdd vss sample_switch

* Place the array with every bottom plate at vcm
XDAC top_p top_n bridge_p bridge_n vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vss cdac

* Load the top plates with the comparator
Xcomparator top_p top_n strobe comp vdd vss comparator

* Estimated wire loads, as in the analog top level
Cwire_sample sample vss 20f
Cwire_strobe strobe vss 10f
Cwire_comp comp vss 5f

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
