* ILOBURSTSAR analog top level

.subckt sar_analog vin_p vin_n vrefp vrefn vcm_ref ibias pd sample strobe
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ comp vcm vdd vss

* Top-plate sampling, bridge reset
Xsample_p vin_p top_p bridge_p vcm sample pd vdd vss sample_switch
Xsample_n vin_n top_n bridge_n vcm sample pd vdd vss sample_switch

* Split DAC, both sides
Xdac top_p top_n bridge_p bridge_n bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss cdac

* Bottom-plate drivers, p side
Xdrive_p8 bp8 up8 dn8 vrefp vcm vrefn vdd vss plate_driver size=16
Xdrive_p7 bp7 up7 dn7 vrefp vcm vrefn vdd vss plate_driver size=8
Xdrive_p6 bp6 up6 dn6 vrefp vcm vrefn vdd vss plate_driver size=4
Xdrive_p5 bp5 up5 dn5 vrefp vcm vrefn vdd vss plate_driver size=2
Xdrive_p4 bp4 up4 dn4 vrefp vcm vrefn vdd vss plate_driver size=1
Xdrive_p3 bp3 up3 dn3 vrefp vcm vrefn vdd vss plate_driver size=8
Xdrive_p2 bp2 up2 dn2 vrefp vcm vrefn vdd vss plate_driver size=4
Xdrive_p1 bp1 up1 dn1 vrefp vcm vrefn vdd vss plate_driver size=2
Xdrive_p0 bp0 up0 dn0 vrefp vcm vrefn vdd vss plate_driver size=1

* Bottom-plate drivers, n side
* The n side takes up and dn swapped, so the two arrays always move in opposite directions.
Xdrive_n8 bn8 dn8 up8 vrefp vcm vrefn vdd vss plate_driver size=16
Xdrive_n7 bn7 dn7 up7 vrefp vcm vrefn vdd vss plate_driver size=8
Xdrive_n6 bn6 dn6 up6 vrefp vcm vrefn vdd vss plate_driver size=4
Xdrive_n5 bn5 dn5 up5 vrefp vcm vrefn vdd vss plate_driver size=2
Xdrive_n4 bn4 dn4 up4 vrefp vcm vrefn vdd vss plate_driver size=1
Xdrive_n3 bn3 dn3 up3 vrefp vcm vrefn vdd vss plate_driver size=8
Xdrive_n2 bn2 dn2 up2 vrefp vcm vrefn vdd vss plate_driver size=4
Xdrive_n1 bn1 dn1 up1 vrefp vcm vrefn vdd vss plate_driver size=2
Xdrive_n0 bn0 dn0 up0 vrefp vcm vrefn vdd vss plate_driver size=1

* Comparator
Xcomparator top_p top_n strobe comp vdd vss comparator

* Vcm buffer with its decoupling
Xvcm_buffer vcm_ref vcm ibias pd vdd vss vcm_buffer

* Reference decoupling
* Seven 30 um squares give 12.6 pF, and still 11.2 pF at the low cap corner.
Xdecouple_vrefp0 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefp1 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefp2 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefp3 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefp4 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefp5 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefp6 vrefp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefn0 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefn1 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefn2 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefn3 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefn4 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefn5 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xdecouple_vrefn6 vrefn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* Estimated wire loads
Cwire_sample sample vss 20f $ 250 um of metal2 to both switches
Cwire_strobe strobe vss 10f $ 120 um of metal2 to the comparator
Cwire_vrefp vrefp vss 40f $ reference spine along 18 drivers
Cwire_vrefn vrefn vss 40f $ reference spine along 18 drivers
Cwire_vcm vcm vss 40f $ Vcm spine along 18 drivers and both reset switches
Cwire_comp comp vss 5f $ comparator output to the logic

.ends sar_analog
