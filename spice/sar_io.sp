* Logic interface cells

.subckt sar_io clk_in pd_in rst_n_in comp clk_l pd_l rst_n_l comp_l pd sample_l strobe_l
+ up_l8 up_l7 up_l6 up_l5 up_l4 up_l3 up_l2 up_l1 up_l0
+ dn_l8 dn_l7 dn_l6 dn_l5 dn_l4 dn_l3 dn_l2 dn_l1 dn_l0
+ sample strobe
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ vdd vss

* Pins into the logic
Xclk_buffer clk_in vss vss vdd vdd clk_l sky130_fd_sc_hd__clkbuf_2
Xpd_buffer pd_in vss vss vdd vdd pd_l sky130_fd_sc_hd__buf_2
Xrst_buffer rst_n_in vss vss vdd vdd rst_n_l sky130_fd_sc_hd__buf_2
Xcomp_buffer comp vss vss vdd vdd comp_l sky130_fd_sc_hd__buf_1

* Power-down to the Vcm buffer
Xpd_analog pd_l vss vss vdd vdd pd sky130_fd_sc_hd__buf_1

* Logic to the analog blocks
* sample and strobe take stronger cells because they switch both sampling gates and the comparator's tail.
Xsample_buffer sample_l vss vss vdd vdd sample sky130_fd_sc_hd__buf_4
Xstrobe_buffer strobe_l vss vss vdd vdd strobe sky130_fd_sc_hd__buf_4
Xup_buffer8 up_l8 vss vss vdd vdd up8 sky130_fd_sc_hd__buf_2
Xup_buffer7 up_l7 vss vss vdd vdd up7 sky130_fd_sc_hd__buf_2
Xup_buffer6 up_l6 vss vss vdd vdd up6 sky130_fd_sc_hd__buf_2
Xup_buffer5 up_l5 vss vss vdd vdd up5 sky130_fd_sc_hd__buf_2
Xup_buffer4 up_l4 vss vss vdd vdd up4 sky130_fd_sc_hd__buf_2
Xup_buffer3 up_l3 vss vss vdd vdd up3 sky130_fd_sc_hd__buf_2
Xup_buffer2 up_l2 vss vss vdd vdd up2 sky130_fd_sc_hd__buf_2
Xup_buffer1 up_l1 vss vss vdd vdd up1 sky130_fd_sc_hd__buf_2
Xup_buffer0 up_l0 vss vss vdd vdd up0 sky130_fd_sc_hd__buf_2
Xdn_buffer8 dn_l8 vss vss vdd vdd dn8 sky130_fd_sc_hd__buf_2
Xdn_buffer7 dn_l7 vss vss vdd vdd dn7 sky130_fd_sc_hd__buf_2
Xdn_buffer6 dn_l6 vss vss vdd vdd dn6 sky130_fd_sc_hd__buf_2
Xdn_buffer5 dn_l5 vss vss vdd vdd dn5 sky130_fd_sc_hd__buf_2
Xdn_buffer4 dn_l4 vss vss vdd vdd dn4 sky130_fd_sc_hd__buf_2
Xdn_buffer3 dn_l3 vss vss vdd vdd dn3 sky130_fd_sc_hd__buf_2
Xdn_buffer2 dn_l2 vss vss vdd vdd dn2 sky130_fd_sc_hd__buf_2
Xdn_buffer1 dn_l1 vss vss vdd vdd dn1 sky130_fd_sc_hd__buf_2
Xdn_buffer0 dn_l0 vss vss vdd vdd dn0 sky130_fd_sc_hd__buf_2

.ends sar_io
