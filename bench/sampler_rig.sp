* Sampling network rig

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
