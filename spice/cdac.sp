* Split capacitive DAC, both sides

.subckt cdac top_p top_n bridge_p bridge_n bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss

* MSB array, p side
XCP8_1 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ 4 x 4 um unit, about 34 fF at tt, 0.11% mismatch
XCP8_2 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_3 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_4 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_5 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_6 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_7 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_8 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_9 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_10 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_11 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_12 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_13 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_14 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_15 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP8_16 top_p bp8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP7_1 top_p bp7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP7_2 top_p bp7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP7_3 top_p bp7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP7_4 top_p bp7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP7_5 top_p bp7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP7_6 top_p bp7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP7_7 top_p bp7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP7_8 top_p bp7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP6_1 top_p bp6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP6_2 top_p bp6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP6_3 top_p bp6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP6_4 top_p bp6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP5_1 top_p bp5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP5_2 top_p bp5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP4_1 top_p bp4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* LSB array, p side
XCP3_1 bridge_p bp3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP3_2 bridge_p bp3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP3_3 bridge_p bp3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP3_4 bridge_p bp3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP3_5 bridge_p bp3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP3_6 bridge_p bp3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP3_7 bridge_p bp3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP3_8 bridge_p bp3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP2_1 bridge_p bp2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP2_2 bridge_p bp2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP2_3 bridge_p bp2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP2_4 bridge_p bp2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP1_1 bridge_p bp1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP1_2 bridge_p bp1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCP0_1 bridge_p bp0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* Bridge, p side
XCPB bridge_p top_p sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ one unit against 15 on the bridge node weighs each LSB-array unit 1/16

* MSB array, n side
XCN8_1 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ 4 x 4 um unit, about 34 fF at tt, 0.11% mismatch
XCN8_2 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_3 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_4 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_5 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_6 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_7 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_8 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_9 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_10 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_11 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_12 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_13 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_14 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_15 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN8_16 top_n bn8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN7_1 top_n bn7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN7_2 top_n bn7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN7_3 top_n bn7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN7_4 top_n bn7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN7_5 top_n bn7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN7_6 top_n bn7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN7_7 top_n bn7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN7_8 top_n bn7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN6_1 top_n bn6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN6_2 top_n bn6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN6_3 top_n bn6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN6_4 top_n bn6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN5_1 top_n bn5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN5_2 top_n bn5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN4_1 top_n bn4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* LSB array, n side
XCN3_1 bridge_n bn3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN3_2 bridge_n bn3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN3_3 bridge_n bn3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN3_4 bridge_n bn3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN3_5 bridge_n bn3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN3_6 bridge_n bn3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN3_7 bridge_n bn3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN3_8 bridge_n bn3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN2_1 bridge_n bn2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN2_2 bridge_n bn2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN2_3 bridge_n bn2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN2_4 bridge_n bn2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN1_1 bridge_n bn1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN1_2 bridge_n bn1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN0_1 bridge_n bn0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* Bridge, n side
XCNB bridge_n top_n sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ one unit against 15 on the bridge node weighs each LSB-array unit 1/16

* Dummies
* A 12 x 9 core holds the 94 live units and 14 dummies, and a ring of 46 dummies surrounds it, so 60 in all.
XCD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD2 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD3 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD4 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD5 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD6 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD7 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD8 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD9 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD10 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD11 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD12 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD13 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD14 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD15 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD16 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD17 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD18 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD19 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD20 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD21 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD22 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD23 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD24 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD25 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD26 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD27 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD28 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD29 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD30 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD31 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD32 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD33 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD34 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD35 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD36 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD37 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD38 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD39 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD40 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD41 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD42 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD43 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD44 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD45 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD46 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD47 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD48 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD49 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD50 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD51 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD52 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD53 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD54 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD55 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD56 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD57 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD58 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD59 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCD60 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4

.ends cdac
