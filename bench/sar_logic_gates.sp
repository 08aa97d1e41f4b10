* SAR logic on kit transistors

.include ../build/logic/sar_control.sp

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

* Synthesised control
Xcontrol clk_l rst_n_l pd_l comp_l sample_l strobe_l up_l8 up_l7 up_l6 up_l5 up_l4 up_l3 up_l2 up_l1 up_l0
+ dn_l8 dn_l7 dn_l6 dn_l5 dn_l4 dn_l3 dn_l2 dn_l1 dn_l0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss sar_control

.ends sar_logic
