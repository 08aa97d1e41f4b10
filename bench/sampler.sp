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

* Start in power-down and release pd at 10 ns
Vpd pd_in 0 PWL(0 {vdd} 9.9n {vdd} 10.1n 0)
XBP pd_in vss vss vdd vdd pd sky130_fd_sc_hd__buf_1

* Hold 0.33 V against an input at 1.47 V, then 1.47 V against 0.33 V
Vin vin_pin 0 PWL(0 0.33 110n 0.33 111n 1.47 1091n 1.47 1092n 0.33)
Rin vin_pin vin 100

* Hold from 100 ns, track for 281 ns from 800 ns, then hold again
Vsample sample_in 0 PWL(0 {vdd} 99.9n {vdd} 100.1n 0 799.9n 0 800.1n {vdd} 1080.9n {vdd} 1081.1n 0)
XBS sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_2

* Load the switch with one side of the array, bottom plates at vcm
XSW vin top bridge vcm sample pd vdd vss sample_switch
XDAC top vcm bridge vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vss cdac
CWC top vss 15f $ wire load, comparator input estimate

* Ramp the input of a tracking copy with a test current into its top plate
* The bootstrapped gate has no DC level of its own, so the on resistance is read in a transient, with
* the current in both directions to cancel the array's charging current.
Vramp ramp_pin 0 PWL(0 0.3 60n 0.3 1260n 1.5)
Rramp ramp_pin ramp 100
Vtrack track_in 0 {vdd}
XBT track_in vss vss vdd vdd track sky130_fd_sc_hd__buf_2
XSWR ramp top_ramp bridge_ramp vcm track pd vdd vss sample_switch
XDACR top_ramp vcm bridge_ramp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vss cdac
CWCR top_ramp vss 15f $ wire load, comparator input estimate
Itest vss top_ramp dc 20u

* Hold a copy of the switch for the capacitance probe
Vctl ctl_low 0 0
XBH ctl_low vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
Vcin vcin_pin 0 0.9
Rcin vcin_pin vcin 100
XSWC vcin top_probe bridge_probe vcm hold hold vdd vss sample_switch
Vbprobe bridge_probe 0 dc {vcmref} ac 1
Vprobe top_probe 0 dc 0.9 ac 1
.nodeset v(hold)=0

.control
save v(top) v(vin) v(vin_pin) v(top_ramp) v(ramp) i(vprobe) i(vbprobe)

* Probe the held switch capacitance over the input range, and the reset switches on the bridge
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

* Run the hold sequence, and the ramp with the test current in each direction
echo "sampler: hold droop and on resistance"
tran 0.1n 1710n 0 1n
linearize v(top_ramp) v(ramp)
let drop_forward = v(top_ramp)-v(ramp)
set forward_plot = $curplot
alter itest dc = -20u
tran 0.1n 1710n 0 1n
let track_gap = v(top)-v(vin_pin)
meas tran track_end find track_gap at=1080.9n
meas tran top_low_start find v(top) at=120n
meas tran top_low_end find v(top) at=720n
meas tran top_high_start find v(top) at=1101n
meas tran top_high_end find v(top) at=1701n
meas tran top_low_held find v(top) at=109n
meas tran top_high_held find v(top) at=1090n

* Judge the hold at each end of the range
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

* Read the on resistance over the input range
linearize v(top_ramp) v(ramp)
let ron = ({$forward_plot}.drop_forward-(v(top_ramp)-v(ramp)))/40u
meas tran ron_max_ohm max ron from=100n to=1250n
meas tran ron_min_ohm min ron from=100n to=1250n
meas tran ron_0p9_ohm find ron when v(ramp)=0.9
.endc

.end
