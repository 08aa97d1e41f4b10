* SAR logic as a Verilator model

.subckt sar_logic clk_in pd_in rst_n_in comp pd sample strobe
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss

* Interface cells
Xio clk_in pd_in rst_n_in comp clk_l pd_l rst_n_l comp_l pd sample_l strobe_l
+ up_l8 up_l7 up_l6 up_l5 up_l4 up_l3 up_l2 up_l1 up_l0
+ dn_l8 dn_l7 dn_l6 dn_l5 dn_l4 dn_l3 dn_l2 dn_l1 dn_l0
+ sample strobe
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ vdd vss sar_io

* Bridges and the model
* Every bridge and the model get an explicit delay, because XSPICE defaults to 1 ns.
Ato_logic [clk_l rst_n_l pd_l comp_l] [d_clk d_rst_n d_pd d_comp] to_digital
Alogic [d_clk d_rst_n d_pd d_comp]
+ [d_sample_l d_strobe_l d_up_l8 d_up_l7 d_up_l6 d_up_l5 d_up_l4 d_up_l3 d_up_l2 d_up_l1 d_up_l0
+ d_dn_l8 d_dn_l7 d_dn_l6 d_dn_l5 d_dn_l4 d_dn_l3 d_dn_l2 d_dn_l1 d_dn_l0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] sar_control_model
Afrom_logic [d_sample_l d_strobe_l d_up_l8 d_up_l7 d_up_l6 d_up_l5 d_up_l4 d_up_l3 d_up_l2 d_up_l1 d_up_l0
+ d_dn_l8 d_dn_l7 d_dn_l6 d_dn_l5 d_dn_l4 d_dn_l3 d_dn_l2 d_dn_l1 d_dn_l0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [sample_l strobe_l up_l8 up_l7 up_l6 up_l5 up_l4 up_l3 up_l2 up_l1 up_l0
+ dn_l8 dn_l7 dn_l6 dn_l5 dn_l4 dn_l3 dn_l2 dn_l1 dn_l0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] to_analog

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_control_model d_cosim simulation="$ROOT/build/cosim/sar_control_cosim.so" delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends sar_logic
