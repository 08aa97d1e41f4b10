Supply currents at 1 MS/s with the synthesised logic

.include sar_logic_gates.sp
.include converter_rig.sp

* Solve with KLU, which takes about a third less CPU time on the whole converter
.option klu

* Input at the centre of code 700
.param lsb=2.23m
.param vin_supply={(700+0.5-512)*lsb}

* Clock, power-down release and input
* Conversion 0 wakes the Vcm buffer. The currents are averaged over conversions 1 and 2, whose input
* and codes are the same.
Vclk clk_source 0 PULSE(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
Vpd pd_source 0 PWL(0 {vdd} 50n {vdd} 50.5n 0)
Vin_p vin_p_source 0 {vcmref+vin_supply/2}
Vin_n vin_n_source 0 {vcmref-vin_supply/2}

* Relax the tolerance to 1e-3 in this deck only. Its figures are averages over two conversions,
* and the 2,100 transistors of the synthesised logic would otherwise set the CPU time of the whole test.
.option reltol=1e-3

.control
save i(vdd) i(vdd_logic) i(vrefp_source) i(vrefn_source) i(vbias_supply)
tran 0.5n 3u 0 2n

* Average each supply over two conversions
meas tran idd_average avg i(vdd) from=1u to=3u
meas tran idd_logic_average avg i(vdd_logic) from=1u to=3u
meas tran irefp_average avg i(vrefp_source) from=1u to=3u
meas tran irefn_average avg i(vrefn_source) from=1u to=3u
meas tran ibias_average avg i(vbias_supply) from=1u to=3u
let idd_logic = -idd_logic_average*1e6
let idd = -idd_average*1e6 + idd_logic
let iref = (abs(irefp_average) + abs(irefn_average))*1e6
let ibias = -ibias_average*1e6
echo "idd_ua = $&idd"
echo "idd_logic_ua = $&idd_logic"
echo "iref_ua = $&iref"
echo "ibias_ua = $&ibias"
.endc
