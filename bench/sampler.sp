* Sampling switch on its top plate

.include ../spice/sample_switch.sp
.include ../spice/cdac.sp

* Feed the supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Feed vcm
Vcm vcm_pin 0 {vcmref}
Rcm vcm_pin vcm 100
XCDvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* Hold 0.33 V against an input at 1.47 V, then 1.47 V against 0.33 V
Vin vin_pin 0 PWL(0 0.33 110n 0.33 111n 1.47 1091n 1.47 1092n 0.33)
Rin vin_pin vin 100

* Hold from 100 ns, track for 281 ns from 800 ns, then hold again
Vsample sample_in 0 PWL(0 {vdd} 99.9n {vdd} 100.1n 0 799.9n 0 800.1n {vdd} 1080.9n {vdd} 1081.1n 0)
XBS sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_2

* Load the switch with one side of the array, bottom plates at vcm
XSW vin top bridge vcm sample vdd vss sample_switch
XDAC top vcm bridge vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vss cdac
CWC top vss 15f $ wire load, comparator input estimate

* Force a test current into top for the on resistance, switched off for the transient
Itest vss top dc 0.5u

* Hold a copy of the switch for the capacitance probe
Vctl ctl_low 0 0
XBH ctl_low vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
Vcin vcin_pin 0 0.9
Rcin vcin_pin vcin 100
XSWC vcin top_probe bridge_probe vcm hold vdd vss sample_switch
Vbprobe bridge_probe 0 dc {vcmref} ac 1
Vprobe top_probe 0 dc 0.9 ac 1

.control
save v(top) v(vin) v(vin_pin) i(vprobe) i(vbprobe)

* Sweep the on resistance with the test current in both directions to cancel leakage
echo "sampler: on resistance sweep"
dc Vin 0.3 1.5 0.01
let drop_fwd = v(top)-v(vin)
alter itest dc = -0.5u
dc Vin 0.3 1.5 0.01
let drop_rev = v(top)-v(vin)
let ron = (dc1.drop_fwd-drop_rev)/1u
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
meas dc ron_at_0p9 find ron at=0.9
print ron_max_ohm ron_min_ohm
let ron_0p9_ohm = ron_at_0p9
print ron_0p9_ohm

* Probe the held switch capacitance over the input range, and the reset switch on the bridge
echo "sampler: held capacitance"
set cjmax = 0
foreach level 0.3 0.6 0.9 1.2 1.5
  alter vprobe dc = $level
  alter vcin dc = $level
  ac lin 1 1meg 1meg
  let cj = abs(imag(i(vprobe)))/(2*pi*1e6)*1e15
  if cj > $cjmax
    set cjmax = "$&cj"
  end
end
let cj_top_ff = $cjmax
let cj_bridge_ff = abs(imag(i(vbprobe)))/(2*pi*1e6)*1e15
print cj_top_ff cj_bridge_ff

* Hold at each end of the range with the input moved to the other end
echo "sampler: hold droop"
alter itest dc = 0
tran 0.1n 1710n
let track_gap = v(top)-v(vin_pin)
meas tran track_end find track_gap at=1080.9n
meas tran top_low_start find v(top) at=120n
meas tran top_low_end find v(top) at=720n
meas tran top_high_start find v(top) at=1101n
meas tran top_high_end find v(top) at=1701n
meas tran top_low_held find v(top) at=109n
meas tran top_high_held find v(top) at=1090n
let droop_low = abs(top_low_end-top_low_start)/2.23e-3
let droop_high = abs(top_high_end-top_high_start)/2.23e-3
let hold_droop_lsb = droop_low
if droop_high > droop_low
  let hold_droop_lsb = droop_high
end
let feed_low = abs(top_low_start-top_low_held)/2.23e-3
let feed_high = abs(top_high_start-top_high_held)/2.23e-3
let hold_feedthrough_lsb = feed_low
if feed_high > feed_low
  let hold_feedthrough_lsb = feed_high
end
let track_settle_mv = 1000*abs(track_end)
let pedestal_low_mv = 1000*(top_low_held-0.33)
let pedestal_high_mv = 1000*(top_high_held-1.47)
print hold_droop_lsb hold_feedthrough_lsb track_settle_mv pedestal_low_mv pedestal_high_mv
.endc

.end
