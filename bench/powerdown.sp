Power-down current with the synthesised logic

.include sar_logic_gates.sp
.include converter_rig.sp

* Solve with KLU, which takes about a third less CPU time on the whole converter
.option klu

* Power-down held, clock stopped low, then high, then running at 16 MHz, input at mid-scale
* The running clock is a second source in series, whose first rise comes half a period after the
* stopped clock's last fall, so the change leaves no runt pulse.
Vclk_stopped clk_stopped 0 PWL(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.0003u 0)
Vclk_running clk_source clk_stopped PULSE(0 {vdd} 4.03125u 0.3n 0.3n 30.95n 62.5n)
Vpd pd_source 0 {vdd}
Vin_p vin_p_source 0 {vcmref}
Vin_n vin_n_source 0 {vcmref}

* Start the comparator's SR latch with comp low
* With the clock stopped nothing strobes the latch, and the operating point can settle on its
* metastable point, which draws crowbar current in the latch and in the logic that comp feeds.
.ic v(comp)=0

.control
save i(vdd) i(vdd_logic) i(vrefp_source) i(vrefn_source) v(vcm)
tran 2n 4.75u

* Average the supply over the second half of each stopped clock state, and over 8 cycles of the running one
meas tran idd_clock_low avg i(vdd) from=1u to=2u
meas tran idd_clock_high avg i(vdd) from=3u to=4u
meas tran idd_clock_running avg i(vdd) from=4.25u to=4.75u
meas tran logic_clock_low avg i(vdd_logic) from=1u to=2u
meas tran logic_clock_high avg i(vdd_logic) from=3u to=4u
meas tran logic_clock_running avg i(vdd_logic) from=4.25u to=4.75u
meas tran irefp_pd avg i(vrefp_source) from=3u to=4u
meas tran irefn_pd avg i(vrefn_source) from=3u to=4u
let logic_low = -logic_clock_low*1e6
let logic_high = -logic_clock_high*1e6
let logic_running = -logic_clock_running*1e6
let ipd_low = -idd_clock_low*1e6 + logic_low
let ipd_high = -idd_clock_high*1e6 + logic_high
let ipd_running = -idd_clock_running*1e6 + logic_running
echo "ipd_logic_clock_low_ua = $&logic_low"
echo "ipd_logic_clock_high_ua = $&logic_high"
echo "ipd_logic_clock_running_ua = $&logic_running"
let iref_pd = (abs(irefp_pd) + abs(irefn_pd))*1e6
echo "ipd_clock_low_ua = $&ipd_low"
echo "ipd_clock_high_ua = $&ipd_high"
echo "ipd_clock_running_ua = $&ipd_running"
echo "iref_pd_ua = $&iref_pd"
if ipd_low > ipd_high
  echo "ipd_ua = $&ipd_low"
else
  echo "ipd_ua = $&ipd_high"
end
.endc
