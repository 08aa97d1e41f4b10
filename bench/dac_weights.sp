* DAC binary weights and couplings

.include ../spice/cdac.sp

.include ../spice/plate_driver.sp
.csparam vdd={vdd}

* Supplies and references
* The step is applied on the reference lines, so only the plates that a driver connects to them move.
* The n-side reference runs in antiphase, so each pair steps differentially.
Vss vss 0 0
Vdd vdd 0 {vdd}
Vrefp vrefp 0 dc {vrefp} ac 0
Vrefn vrefn 0 dc {vrefn} ac 0 180
Vcm vcm 0 {vcmref}

* Logic levels through kit cells
* Each up line is raised in turn by the control block, and every dn line stays low.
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

* Bottom-plate drivers, as in the converter
Xdrive_p8 drive_p8 up8 dn vrefp vcm vrefn vdd vss plate_driver size=16
Xdrive_p7 drive_p7 up7 dn vrefp vcm vrefn vdd vss plate_driver size=8
Xdrive_p6 drive_p6 up6 dn vrefp vcm vrefn vdd vss plate_driver size=4
Xdrive_p5 drive_p5 up5 dn vrefp vcm vrefn vdd vss plate_driver size=2
Xdrive_p4 drive_p4 up4 dn vrefp vcm vrefn vdd vss plate_driver size=1
Xdrive_p3 drive_p3 up3 dn vrefp vcm vrefn vdd vss plate_driver size=8
Xdrive_p2 drive_p2 up2 dn vrefp vcm vrefn vdd vss plate_driver size=4
Xdrive_p1 drive_p1 up1 dn vrefp vcm vrefn vdd vss plate_driver size=2
Xdrive_p0 drive_p0 up0 dn vrefp vcm vrefn vdd vss plate_driver size=1
Xdrive_n8 drive_n8 dn up8 vrefp vcm vrefn vdd vss plate_driver size=16
Xdrive_n7 drive_n7 dn up7 vrefp vcm vrefn vdd vss plate_driver size=8
Xdrive_n6 drive_n6 dn up6 vrefp vcm vrefn vdd vss plate_driver size=4
Xdrive_n5 drive_n5 dn up5 vrefp vcm vrefn vdd vss plate_driver size=2
Xdrive_n4 drive_n4 dn up4 vrefp vcm vrefn vdd vss plate_driver size=1
Xdrive_n3 drive_n3 dn up3 vrefp vcm vrefn vdd vss plate_driver size=8
Xdrive_n2 drive_n2 dn up2 vrefp vcm vrefn vdd vss plate_driver size=4
Xdrive_n1 drive_n1 dn up1 vrefp vcm vrefn vdd vss plate_driver size=2
Xdrive_n0 drive_n0 dn up0 vrefp vcm vrefn vdd vss plate_driver size=1

* Sense the bottom-plate currents
Vbp8 bp8 drive_p8 0
Vbp7 bp7 drive_p7 0
Vbp6 bp6 drive_p6 0
Vbp5 bp5 drive_p5 0
Vbp4 bp4 drive_p4 0
Vbp3 bp3 drive_p3 0
Vbp2 bp2 drive_p2 0
Vbp1 bp1 drive_p1 0
Vbp0 bp0 drive_p0 0
Vbn8 bn8 drive_n8 0
Vbn7 bn7 drive_n7 0
Vbn6 bn6 drive_n6 0
Vbn5 bn5 drive_n5 0
Vbn4 bn4 drive_n4 0
Vbn3 bn3 drive_n3 0
Vbn2 bn2 drive_n2 0
Vbn1 bn1 drive_n1 0
Vbn0 bn0 drive_n0 0

* Bias the top plates and bridge nodes
* Each resistor is 100 Tohm while the weights are measured, so the nodes float
* at 1 kHz, and 1 mohm while a coupling is measured, so the node is held.
Vtp tp_src 0 dc {vcmref} ac 0
Rtp tp_src top_p 1e14
Vtn tn_src 0 dc {vcmref} ac 0
Rtn tn_src top_n 1e14
Vbrp brp_src 0 dc {vcmref} ac 0
Rbrp brp_src bridge_p 1e14
Vbrn brn_src 0 dc {vcmref} ac 0
Rbrn brn_src bridge_n 1e14

* Place the array
XDAC top_p top_n bridge_p bridge_n bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss cdac

.control
save v(top_p) v(top_n) i(vtp) i(vtn) i(vbrp) i(vbrn) i(vbp3) i(vbp2) i(vbp1) i(vbp0) i(vbn3) i(vbn2) i(vbn1) i(vbn0)
let omega = 2*pi*1e3

* Keep the results in the constant plot
* Each analysis's plot is destroyed after use, so results are written by
* index, and a one-element result is held in a two-element vector because
* ngspice will not index a scalar.
let weight = vector(9)
let phase_worst = 0*vector(2)
let top_bridge = vector(2)
let lsb_unit = vector(2)
let line_top_p = vector(4)
let line_top_n = vector(4)

* Step each driver pair in turn
* Run at 1 kHz, because the Vcm gates of the held plates are in weak inversion at ss_cold (about
* 11 ns with their plates), and their phase would otherwise hide a loaded step from the check below.
echo "dac_weights: stepping the nine driver pairs"
alter vrefp acmag = 0.5
alter vrefn acmag = 0.5
foreach k 0 1 2 3 4 5 6 7 8
  alter vup$k dc = $&vdd
  ac lin 1 1e3 1e3
  let step = v(top_p) - v(top_n)
  let weight[$k] = real(step)
  if abs(imag(step)/real(step)) > phase_worst[0]
    let phase_worst[0] = abs(imag(step)/real(step))
  end
  alter vup$k dc = 0
  destroy
end

* Hold the bridge nodes, then drive each top plate in turn
echo "dac_weights: measuring the couplings"
alter vrefp acmag = 0
alter vrefn acmag = 0
alter rbrp = 1e-3
alter rbrn = 1e-3
alter rtp = 1e-3
alter vtp acmag = 1
ac lin 1 1e3 1e3
let top_bridge[0] = imag(i(vbrp))/omega
let line_top_p[3] = imag(i(vbp3))/omega
let line_top_p[2] = imag(i(vbp2))/omega
let line_top_p[1] = imag(i(vbp1))/omega
let line_top_p[0] = imag(i(vbp0))/omega
destroy
alter rtp = 1e14
alter vtp acmag = 0
alter rtn = 1e-3
alter vtn acmag = 1
ac lin 1 1e3 1e3
let top_bridge[1] = imag(i(vbrn))/omega
let line_top_n[3] = imag(i(vbn3))/omega
let line_top_n[2] = imag(i(vbn2))/omega
let line_top_n[1] = imag(i(vbn1))/omega
let line_top_n[0] = imag(i(vbn0))/omega
destroy
alter vtn acmag = 0

* Hold the top plates, then drive both bridge nodes for the LSB-array units
alter rtp = 1e-3
alter vbrp acmag = 1
alter vbrn acmag = 1
ac lin 1 1e3 1e3
let lsb_unit[0] = imag(i(vbp3)+i(vbp2)+i(vbp1)+i(vbp0))/omega/15
let lsb_unit[1] = imag(i(vbn3)+i(vbn2)+i(vbn1)+i(vbn0))/omega/15
destroy

* Check that the bias resistors leave the steps unloaded
let step_gain = weight[0]+weight[1]+weight[2]+weight[3]+weight[4]+weight[5]+weight[6]+weight[7]+weight[8]
let step_phase = phase_worst[0]
print step_gain step_phase

* Report the weights and the carry errors
* The LSB is the array's own, the nine weights over 511.
if (step_gain > 0.8) & (step_gain < 1.001) & (step_phase < 1e-4)
  let weight_lsb = weight*511/step_gain
  let worst = 0*vector(2)
  let lower = 0*vector(2)
  foreach k 0 1 2 3 4 5 6 7 8
    if abs(weight_lsb[$k] - lower[0] - 1) > worst[0]
      let worst[0] = abs(weight_lsb[$k] - lower[0] - 1)
    end
    let lower[0] = lower[0] + weight_lsb[$k]
  end
  let weight_8_lsb = weight_lsb[8]
  let weight_7_lsb = weight_lsb[7]
  let weight_6_lsb = weight_lsb[6]
  let weight_5_lsb = weight_lsb[5]
  let weight_4_lsb = weight_lsb[4]
  let weight_3_lsb = weight_lsb[3]
  let weight_2_lsb = weight_lsb[2]
  let weight_1_lsb = weight_lsb[1]
  let weight_0_lsb = weight_lsb[0]
  let carry_dnl_max_lsb = worst[0]
  print weight_8_lsb weight_7_lsb weight_6_lsb weight_5_lsb weight_4_lsb weight_3_lsb weight_2_lsb weight_1_lsb weight_0_lsb
  print carry_dnl_max_lsb
else
  echo "note: the differential step gain or its phase is out of range, so the weights are not reported"
end

* Report the couplings, the larger side of each
* The bridge capacitor is taken out as the mean LSB-array unit, as extracted.
let lsb_unit_ff = 1e15*lsb_unit[0]
print lsb_unit_ff
if (lsb_unit_ff > 20) & (lsb_unit_ff < 50)
  let top_bridge_coupling_ff = 1e15*vecmax(top_bridge - lsb_unit)
  let lsb_line_top_coupling_ff = 1e15*vecmax(line_top_p)
  if vecmax(line_top_n) > vecmax(line_top_p)
    let lsb_line_top_coupling_ff = 1e15*vecmax(line_top_n)
  end
  print top_bridge_coupling_ff lsb_line_top_coupling_ff
else
  echo "note: the LSB-array unit is out of range, so the couplings are not reported"
end
.endc

.end
