* Converter array weights for the model

.include ../spice/sample_switch.sp
.include ../spice/cdac.sp
.include ../spice/plate_driver.sp
.include ../spice/comparator.sp
.csparam vdd={vdd}

* Extra bridge-node capacitance for the bridge sweep, zero in the converter
.param bridge_extra=0

* Supplies and references
* Each side's step is applied on its own reference line, so only the plate that its driver
* connects there moves.
Vss vss 0 0
Vdd vdd 0 {vdd}
Vrefp vrefp 0 dc {vrefp} ac 0
Vrefn vrefn 0 dc {vrefn} ac 0
Vcm vcm 0 {vcmref}

* Logic levels through kit cells
Vup8 up_level8 0 0
Vup7 up_level7 0 0
Vup6 up_level6 0 0
Vup5 up_level5 0 0
Vup4 up_level4 0 0
Vup3 up_level3 0 0
Vup2 up_level2 0 0
Vup1 up_level1 0 0
Vup0 up_level0 0 0
Xup8 up_level8 vss vss vdd vdd up8 sky130_fd_sc_hd__buf_2
Xup7 up_level7 vss vss vdd vdd up7 sky130_fd_sc_hd__buf_2
Xup6 up_level6 vss vss vdd vdd up6 sky130_fd_sc_hd__buf_2
Xup5 up_level5 vss vss vdd vdd up5 sky130_fd_sc_hd__buf_2
Xup4 up_level4 vss vss vdd vdd up4 sky130_fd_sc_hd__buf_2
Xup3 up_level3 vss vss vdd vdd up3 sky130_fd_sc_hd__buf_2
Xup2 up_level2 vss vss vdd vdd up2 sky130_fd_sc_hd__buf_2
Xup1 up_level1 vss vss vdd vdd up1 sky130_fd_sc_hd__buf_2
Xup0 up_level0 vss vss vdd vdd up0 sky130_fd_sc_hd__buf_2
Xdn vss vss vss vdd vdd dn sky130_fd_sc_hd__buf_2

* Hold the sampler open and the comparator in reset
Xsample_level vss vss vss vdd vdd sample sky130_fd_sc_hd__buf_4
Xpd_level vss vss vss vdd vdd pd sky130_fd_sc_hd__buf_1
Xstrobe_level vss vss vss vdd vdd strobe sky130_fd_sc_hd__buf_4
Rin_p vcm vin_p 100
Rin_n vcm vin_n 100
Xsample_p vin_p top_p bridge_p vcm sample pd vdd vss sample_switch
Xsample_n vin_n top_n bridge_n vcm sample pd vdd vss sample_switch
Xcomparator top_p top_n strobe comp vdd vss comparator
Cwire_comp comp vss 5f

* Bottom-plate drivers, as in the converter
Xdrive_p8 bp8 up8 dn vrefp vcm vrefn vdd vss plate_driver size=16
Xdrive_p7 bp7 up7 dn vrefp vcm vrefn vdd vss plate_driver size=8
Xdrive_p6 bp6 up6 dn vrefp vcm vrefn vdd vss plate_driver size=4
Xdrive_p5 bp5 up5 dn vrefp vcm vrefn vdd vss plate_driver size=2
Xdrive_p4 bp4 up4 dn vrefp vcm vrefn vdd vss plate_driver size=1
Xdrive_p3 bp3 up3 dn vrefp vcm vrefn vdd vss plate_driver size=8
Xdrive_p2 bp2 up2 dn vrefp vcm vrefn vdd vss plate_driver size=4
Xdrive_p1 bp1 up1 dn vrefp vcm vrefn vdd vss plate_driver size=2
Xdrive_p0 bp0 up0 dn vrefp vcm vrefn vdd vss plate_driver size=1
Xdrive_n8 bn8 dn up8 vrefp vcm vrefn vdd vss plate_driver size=16
Xdrive_n7 bn7 dn up7 vrefp vcm vrefn vdd vss plate_driver size=8
Xdrive_n6 bn6 dn up6 vrefp vcm vrefn vdd vss plate_driver size=4
Xdrive_n5 bn5 dn up5 vrefp vcm vrefn vdd vss plate_driver size=2
Xdrive_n4 bn4 dn up4 vrefp vcm vrefn vdd vss plate_driver size=1
Xdrive_n3 bn3 dn up3 vrefp vcm vrefn vdd vss plate_driver size=8
Xdrive_n2 bn2 dn up2 vrefp vcm vrefn vdd vss plate_driver size=4
Xdrive_n1 bn1 dn up1 vrefp vcm vrefn vdd vss plate_driver size=2
Xdrive_n0 bn0 dn up0 vrefp vcm vrefn vdd vss plate_driver size=1

* Bias the floating nodes
* Each resistor is 100 Tohm, so the top plates and bridge nodes float at 10 kHz.
Rtp vcm top_p 1e14
Rtn vcm top_n 1e14
Rbrp vcm bridge_p 1e14
Rbrn vcm bridge_n 1e14

* Probe each top plate's total capacitance
Itop_p 0 top_p dc 0 ac 0
Itop_n 0 top_n dc 0 ac 0

* Array, with the sweep's extra bridge capacitance
XDAC top_p top_n bridge_p bridge_n bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss cdac
Cbridge_extra_p bridge_p vss {bridge_extra}
Cbridge_extra_n bridge_n vss {bridge_extra}

.control
save v(top_p) v(top_n)
define larger(a, b) ((a)+(b)+abs((a)-(b)))/2
let omega = 2*pi*1e4

* Keep the results in the constant plot
* Each analysis's plot is destroyed after use, so results are written by index.
let weight_p = vector(9)
let weight_n = vector(9)
let cross_worst = 0*vector(2)
let phase_worst = 0*vector(2)
let top_cap = vector(2)

* Step each plate in turn, one side at a time
* An up request sends the p-side plate to vrefp and the n-side plate to vrefn.
* Run at 10 kHz, where the leakage of the held top plates and the Vcm gates of the held plates
* (about 11 ns at ss_cold) both leave the steps in phase within a few parts in 1e3.
echo "model_dac: stepping the eighteen plates"
foreach k 0 1 2 3 4 5 6 7 8
  alter vup$k dc = $&vdd
  alter vrefp acmag = 1
  ac lin 1 1e4 1e4
  let weight_p[$k] = real(v(top_p))
  let phase_worst[0] = larger(phase_worst[0], abs(imag(v(top_p))/real(v(top_p))))
  let cross_worst[0] = larger(cross_worst[0], abs(v(top_n))/abs(v(top_p)))
  destroy
  alter vrefp acmag = 0
  alter vrefn acmag = 1
  ac lin 1 1e4 1e4
  let weight_n[$k] = real(v(top_n))
  let phase_worst[0] = larger(phase_worst[0], abs(imag(v(top_n))/real(v(top_n))))
  let cross_worst[0] = larger(cross_worst[0], abs(v(top_p))/abs(v(top_n)))
  destroy
  alter vrefn acmag = 0
  alter vup$k dc = 0
end

* Drive each top plate with a test current
echo "model_dac: top-plate capacitance"
alter itop_p acmag = 1
ac lin 1 1e4 1e4
let top_cap[0] = -1/(omega*imag(v(top_p)))
destroy
alter itop_p acmag = 0
alter itop_n acmag = 1
ac lin 1 1e4 1e4
let top_cap[1] = -1/(omega*imag(v(top_n)))
destroy

* Report
let phase_max = phase_worst[0]
let cross_max = cross_worst[0]
let ctop_p = top_cap[0]
let ctop_n = top_cap[1]
print phase_max cross_max ctop_p ctop_n
let weight_p_0 = weight_p[0]
let weight_n_0 = weight_n[0]
let weight_p_1 = weight_p[1]
let weight_n_1 = weight_n[1]
let weight_p_2 = weight_p[2]
let weight_n_2 = weight_n[2]
let weight_p_3 = weight_p[3]
let weight_n_3 = weight_n[3]
let weight_p_4 = weight_p[4]
let weight_n_4 = weight_n[4]
let weight_p_5 = weight_p[5]
let weight_n_5 = weight_n[5]
let weight_p_6 = weight_p[6]
let weight_n_6 = weight_n[6]
let weight_p_7 = weight_p[7]
let weight_n_7 = weight_n[7]
let weight_p_8 = weight_p[8]
let weight_n_8 = weight_n[8]
print weight_p_0 weight_n_0 weight_p_1 weight_n_1 weight_p_2 weight_n_2 weight_p_3 weight_n_3 weight_p_4 weight_n_4 weight_p_5 weight_n_5 weight_p_6 weight_n_6 weight_p_7 weight_n_7 weight_p_8 weight_n_8
.endc

.end
