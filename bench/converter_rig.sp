* Converter testbench rig

* Leaf blocks and the top level
.include ../spice/sample_switch.sp
.include ../spice/cdac.sp
.include ../spice/plate_driver.sp
.include ../spice/comparator.sp
.include ../spice/vcm_buffer.sp
.include ../spice/sar_analog.sp
.include ../spice/sar_io.sp

* Supplies and references
* Each supply has its own source, so the analog, logic, reference and bias currents can be read apart.
Vdd vdd 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}
Vrefp_source vrefp_feed 0 {vrefp}
Rrefp vrefp_feed vrefp 50
Vrefn_source vrefn_feed 0 {vrefn}
Rrefn vrefn_feed vrefn 50
Vcm_reference vcm_ref_feed 0 {vcmref}
Rcm_reference vcm_ref_feed vcm_ref 100k
Vbias_supply bias_supply 0 {vdd}
Ibias bias_supply ibias 5u

* Pins driven through their source impedance
Rclk clk_source clk_in 50
Rpd pd_source pd_in 50
Rrst_n rst_n_source rst_n_in 50

* Power-on reset
* rst_n is held low for the first 10 ns, with pd high, and then stays high.
Vrst_n rst_n_source 0 PWL(0 0 10n 0 10.3n {vdd})
Rvin_p vin_p_source vin_p 100
Rvin_n vin_n_source vin_n 100

* Converter
Xanalog vin_p vin_n vrefp vrefn vcm_ref ibias pd sample strobe
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ comp vcm vdd 0 sar_analog
Xlogic clk_in pd_in rst_n_in comp pd sample strobe
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd_logic 0 sar_logic

* Code reader
* The sum is linear in the output levels, so it reads the exact code whenever the outputs are settled.
Bcode code_value 0 V = (512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5)
+ + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / v(vdd)
