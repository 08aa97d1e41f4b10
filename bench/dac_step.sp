* MSB step settling

.include ../spice/sample_switch.sp
.include ../spice/plate_driver.sp
.include ../spice/cdac.sp

* Feed the supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Feed the references and vcm
Vrefp vrefp_pin 0 {vrefp}
Rrefp vrefp_pin vrefp 50
Vrefn vrefn_pin 0 {vrefn}
Rrefn vrefn_pin vrefn 50
Vcm vcm_pin 0 {vcmref}
Rcm vcm_pin vcm 100

* Decouple vrefp
XCDvrefp1 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ ten 25 x 25 um units keep 11 pF at cap low
XCDvrefp2 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefp3 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefp4 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefp5 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefp6 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefp7 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefp8 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefp9 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefp10 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* Decouple vrefn
XCDvrefn1 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefn2 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefn3 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefn4 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefn5 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefn6 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefn7 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefn8 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefn9 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvrefn10 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* Decouple vcm in place of its buffer
XCDvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm5 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm6 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm7 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm8 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm9 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCDvcm10 vcm vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
* Hold the input at mid-scale
Vinp vinp_pin 0 {vcmref}
Vinn vinn_pin 0 {vcmref}
Rinp vinp_pin vinp 100
Rinn vinn_pin vinn 100

* Start in power-down, as the converter does, and release pd at 5 ns
Vpd pd_in 0 PWL(0 {vdd} 4.9n {vdd} 5.1n 0)
XBP pd_in vss vss vdd vdd pd sky130_fd_sc_hd__buf_1

* Keep sample high for the operating point, then hold from 20 ns
Vsample sample_in 0 PWL(0 {vdd} 20n {vdd} 20.2n 0)
XBS sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_2

* Sample both sides
XSWP vinp top_p bridge_p vcm sample pd vdd vss sample_switch
XSWN vinn top_n bridge_n vcm sample pd vdd vss sample_switch

* Load the top plates with the comparator input
CWCP top_p vss 15f $ wire load, comparator input estimate
CWCN top_n vss 15f $ wire load, comparator input estimate

* Place the array
XDAC top_p top_n bridge_p bridge_n bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss cdac

* Step dn8 at the clock falling edge (50% at 62.5 ns), every other control low
Vctl ctl_low 0 0
Vdn8 ctl_dn8 0 PWL(0 0 62.4n 0 62.6n {vdd})
* Buffer the bit controls
XBU8 ctl_low vss vss vdd vdd up8 sky130_fd_sc_hd__buf_2
XBD8 ctl_dn8 vss vss vdd vdd dn8 sky130_fd_sc_hd__buf_2
XBU7 ctl_low vss vss vdd vdd up7 sky130_fd_sc_hd__buf_2
XBD7 ctl_low vss vss vdd vdd dn7 sky130_fd_sc_hd__buf_2
XBU6 ctl_low vss vss vdd vdd up6 sky130_fd_sc_hd__buf_2
XBD6 ctl_low vss vss vdd vdd dn6 sky130_fd_sc_hd__buf_2
XBU5 ctl_low vss vss vdd vdd up5 sky130_fd_sc_hd__buf_2
XBD5 ctl_low vss vss vdd vdd dn5 sky130_fd_sc_hd__buf_2
XBU4 ctl_low vss vss vdd vdd up4 sky130_fd_sc_hd__buf_2
XBD4 ctl_low vss vss vdd vdd dn4 sky130_fd_sc_hd__buf_2
XBU3 ctl_low vss vss vdd vdd up3 sky130_fd_sc_hd__buf_2
XBD3 ctl_low vss vss vdd vdd dn3 sky130_fd_sc_hd__buf_2
XBU2 ctl_low vss vss vdd vdd up2 sky130_fd_sc_hd__buf_2
XBD2 ctl_low vss vss vdd vdd dn2 sky130_fd_sc_hd__buf_2
XBU1 ctl_low vss vss vdd vdd up1 sky130_fd_sc_hd__buf_2
XBD1 ctl_low vss vss vdd vdd dn1 sky130_fd_sc_hd__buf_2
XBU0 ctl_low vss vss vdd vdd up0 sky130_fd_sc_hd__buf_2
XBD0 ctl_low vss vss vdd vdd dn0 sky130_fd_sc_hd__buf_2

* Drive the p-side plates
XDP8 bp8 up8 dn8 vrefp vcm vrefn vdd vss plate_driver size=16
XDP7 bp7 up7 dn7 vrefp vcm vrefn vdd vss plate_driver size=8
XDP6 bp6 up6 dn6 vrefp vcm vrefn vdd vss plate_driver size=4
XDP5 bp5 up5 dn5 vrefp vcm vrefn vdd vss plate_driver size=2
XDP4 bp4 up4 dn4 vrefp vcm vrefn vdd vss plate_driver size=1
XDP3 bp3 up3 dn3 vrefp vcm vrefn vdd vss plate_driver size=8
XDP2 bp2 up2 dn2 vrefp vcm vrefn vdd vss plate_driver size=4
XDP1 bp1 up1 dn1 vrefp vcm vrefn vdd vss plate_driver size=2
XDP0 bp0 up0 dn0 vrefp vcm vrefn vdd vss plate_driver size=1

* Drive the n-side plates, with up and dn swapped
XDN8 bn8 dn8 up8 vrefp vcm vrefn vdd vss plate_driver size=16
XDN7 bn7 dn7 up7 vrefp vcm vrefn vdd vss plate_driver size=8
XDN6 bn6 dn6 up6 vrefp vcm vrefn vdd vss plate_driver size=4
XDN5 bn5 dn5 up5 vrefp vcm vrefn vdd vss plate_driver size=2
XDN4 bn4 dn4 up4 vrefp vcm vrefn vdd vss plate_driver size=1
XDN3 bn3 dn3 up3 vrefp vcm vrefn vdd vss plate_driver size=8
XDN2 bn2 dn2 up2 vrefp vcm vrefn vdd vss plate_driver size=4
XDN1 bn1 dn1 up1 vrefp vcm vrefn vdd vss plate_driver size=2
XDN0 bn0 dn0 up0 vrefp vcm vrefn vdd vss plate_driver size=1

.control
save v(top_p) v(top_n)
echo "dac_step: MSB step"
tran 0.05n 290n

* Measure the residue 25 ns after the edge against the value 200 ns later
let diff = v(top_p)-v(top_n)
meas tran diff_hold find diff at=62n
meas tran diff_25 find diff at=87.5n
meas tran diff_final find diff at=287.5n
meas tran diff_a find diff at=66.5n
meas tran diff_b find diff at=70.5n
let msb_step_mv = 1000*(diff_final-diff_hold)
let msb_settle_error_mv = 1000*abs(diff_25-diff_final)
print msb_step_mv msb_settle_error_mv

* Estimate tau from the residue 4 and 8 ns after the edge
let res_a = abs(diff_a-diff_final)
let res_b = abs(diff_b-diff_final)
if res_b > 1e-6
  if res_a > res_b
    let msb_tau_ns = 4/ln(res_a/res_b)
    print msb_tau_ns
  end
end
.endc

.end
