* Oxide stress of one sampling switch

.include ../spice/sample_switch.sp

* Feed the supplies and vcm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_pin 0 {vcmref}
Rcm vcm_pin vcm 100

* Start in power-down and release pd at 10 ns
Vpd pd_in 0 PWL(0 {vdd} 9.9n {vdd} 10.1n 0)
Xpd_buffer pd_in vss vss vdd vdd pd sky130_fd_sc_hd__buf_1

* Hold 0.3 V against an input at 1.5 V, then 1.5 V against 0.3 V
Vin vin_pin 0 PWL(0 0.3 110n 0.3 111n 1.5 1290n 1.5 1291n 0.3)
Rin vin_pin vin 100

* Track until 100 ns, then for 281.25 ns of each 1 us period
Vsample sample_in 0 PWL(0 {vdd} 99.9n {vdd} 100.1n 0
+ 999.9n 0 1000.1n {vdd} 1281.15n {vdd} 1281.35n 0
+ 1999.9n 0 2000.1n {vdd} 2281.15n {vdd} 2281.35n 0)
Xsample_buffer sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_4

* Load the top plate with a kit capacitor of about 1.1 pF, as the array does
Xswitch vin top bridge vcm sample pd vdd vss sample_switch
XCtop top vss sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5
XCbridge bridge vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4

.control
define larger(a, b) ((a)+(b)+abs((a)-(b)))/2

save v(vin) v(top) v(vdd) v(xswitch.gate) v(xswitch.boost) v(xswitch.bottom) v(xswitch.pass_gate)
+ v(xswitch.discharge)

* Run through release and both tracks
echo "switch_oxide: transient"
tran 0.5n 2400n 0 0.5n

* Check that each track reached its input
echo "switch_oxide: tracks"
meas tran top_low find v(top) at=99n
meas tran top_high find v(top) at=1281n
meas tran top_low_again find v(top) at=2281n
let track_error_mv = 1000*larger(larger(abs(top_low-0.3), abs(top_high-1.5)), abs(top_low_again-0.3))
print track_error_mv

* Find the largest gate-to-terminal voltage of each device on the boosted nodes
* The terms are those of bench sampler_sine, taken on one switch.
echo "switch_oxide: oxide"
let gate = v(xswitch.gate)
let boost = v(xswitch.boost)
let bottom = v(xswitch.bottom)
let pass_gate = v(xswitch.pass_gate)
let discharge = v(xswitch.discharge)
let input = v(vin)
let top = v(top)
let oxide_switch_v = larger(vecmax(abs(gate-input)), vecmax(abs(gate-top)))
let oxide_input_v = larger(vecmax(abs(gate-input)), vecmax(abs(gate-bottom)))
let oxide_pass_v = larger(vecmax(abs(pass_gate-boost)), vecmax(abs(pass_gate-gate)))
let oxide_pass_pull_v = larger(vecmax(abs(gate-pass_gate)), vecmax(abs(gate-bottom)))
let oxide_charge_v = larger(vecmax(abs(gate-boost)), vecmax(abs(gate-v(vdd))))
let oxide_discharge_v = larger(vecmax(abs(v(vdd)-gate)), vecmax(abs(v(vdd)-discharge)))
let boost_oxide_max_v = larger(larger(larger(oxide_switch_v, oxide_input_v), larger(oxide_pass_v, oxide_pass_pull_v)), larger(oxide_charge_v, oxide_discharge_v))
print oxide_switch_v oxide_input_v oxide_pass_v oxide_pass_pull_v oxide_charge_v oxide_discharge_v boost_oxide_max_v
.endc

.end
