* Two bridge capacitors inside cdac and one outside it

.subckt cdac top_p top_n bridge_p bridge_n vss
X0 bridge_p bp3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 bridge_p vss 1.5e-15
Cw1 VSS Bridge_P 2.5e-15
Cw2 bridge_p top_p 7e-15
Cw3 bridge_n vss 9e-15
.ends

.subckt comparator inp inn outp outn strobe vdd vss
Cload bridge_p vss 1e-12
.ends

.SUBCKT Sample_Switch in out sample vdd vss
.ends
