* Converter held in its track state

* The Vcm buffer sees its real load: every bottom plate on Vcm through its gate, both bridge resets
* closed, and the top plates tracking the input through the sampling switches.
.include ../spice/vcm_buffer.sp
.include ../spice/sample_switch.sp
.include ../spice/cdac.sp
.include ../spice/plate_driver.sp
.include ../spice/comparator.sp
.include ../spice/sar_analog.sp

* Supplies, references and inputs
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vrefp_source vrefp_feed 0 {vrefp}
Rrefp vrefp_feed vrefp 50
Vrefn_source vrefn_feed 0 {vrefn}
Rrefn vrefn_feed vrefn 50
Vbias vdd_bias 0 {vdd}
Ibias vdd_bias ibias 5u
Vref vcm_ref_source 0 {vcmref}
Rref vcm_ref_source vcm_ref 100k
Vin_p vin_p_source 0 {vcmref}
Rvin_p vin_p_source vin_p 100
Vin_n vin_n_source 0 {vcmref}
Rvin_n vin_n_source vin_n 100

* Logic levels of the track state, through kit cells
Vhigh level_high 0 {vdd}
Vlow level_low 0 0
Xpd level_low 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2
Xsample level_high 0 0 vdd_logic vdd_logic sample sky130_fd_sc_hd__buf_4
Xstrobe level_low 0 0 vdd_logic vdd_logic strobe sky130_fd_sc_hd__buf_4
Xplates level_low 0 0 vdd_logic vdd_logic plates_low sky130_fd_sc_hd__buf_4

* Converter
Xanalog vin_p vin_n vrefp vrefn vcm_ref ibias pd sample strobe
+ plates_low plates_low plates_low plates_low plates_low plates_low plates_low plates_low plates_low
+ plates_low plates_low plates_low plates_low plates_low plates_low plates_low plates_low plates_low
+ comp vcm vdd 0 sar_analog
Xcomp_load comp 0 0 vdd_logic vdd_logic comp_l sky130_fd_sc_hd__buf_1
