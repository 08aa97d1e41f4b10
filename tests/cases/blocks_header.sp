* Corner header
.lib /pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp 27
