* No bridge capacitor inside cdac

.subckt cdac top_p top_n bridge_p bridge_n vss
Cw2 bridge_p top_p 7e-15
Cw3 bridge_n vss 9e-15
.ends

.subckt cdac_unit bridge_p vss
Cunit bridge_p vss 2e-15
.ends

.subckt comparator inp inn outp outn strobe vdd vss
Cload bridge_p vss 1e-12
.ends
