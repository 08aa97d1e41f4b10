Whole converter, four DC conversions

.include sar_logic_cosim.sp
.include converter_rig.sp

* Solve with KLU, which takes about a third less CPU time on the whole converter
.option klu

* Expected input-referred LSB, with the top-plate parasitic budget
.param lsb=2.23m
.csparam vrefp={vrefp}
.csparam vrefn={vrefn}

* Inputs at the centres of four codes on the budgeted LSB
* Both ends of the range and either side of mid-scale. The agreement holds an LSB-array carry on
* transistors at every corner, so this bench keeps to the four conversions that its line fit needs.
* The converter's own LSB is about 2.29 mV at tt, so its codes land nearer mid-scale than these.
.param vin1={(64+0.5-512)*lsb}
.csparam vin1={vin1}
.param vin2={(511+0.5-512)*lsb}
.csparam vin2={vin2}
.param vin3={(512+0.5-512)*lsb}
.csparam vin3={vin3}
.param vin4={(960+0.5-512)*lsb}
.csparam vin4={vin4}

* Clock, power-down release and input
* Conversion 0 wakes the Vcm buffer and is not used. Each later input is set 50 ns after the
* previous hold, so it has settled before its own track phase.
Vclk clk_source 0 PULSE(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
Vpd pd_source 0 PWL(0 {vdd} 50n {vdd} 50.5n 0)
Vin_p vin_p_source 0 PWL(0 {vcmref+vin1/2}
+ 1331n {vcmref+vin1/2} 1341n {vcmref+vin2/2}
+ 2331n {vcmref+vin2/2} 2341n {vcmref+vin3/2}
+ 3331n {vcmref+vin3/2} 3341n {vcmref+vin4/2}
+ )
Vin_n vin_n_source 0 PWL(0 {vcmref-vin1/2}
+ 1331n {vcmref-vin1/2} 1341n {vcmref-vin2/2}
+ 2331n {vcmref-vin2/2} 2341n {vcmref-vin3/2}
+ 3331n {vcmref-vin3/2} 3341n {vcmref-vin4/2}
+ )

.control
save v(valid) v(code_value) v(vdd)
tran 0.5n 4.96u 0 2n

* Read the code at each valid
let validn = v(valid)/v(vdd)
let lsb_ideal = 2*(vrefp - vrefn)/1024
let ideal_lsb_mv = 1e3*lsb_ideal
print ideal_lsb_mv
let index = 1
repeat 4
  let rise = index + 1
  meas tran valid_time when validn=0.5 rise=$&rise
  let read_time = valid_time + 10n
  meas tran code find v(code_value) at=read_time
  let vin_lsb = vin$&index/lsb_ideal
  let code_rounded = floor(code + 0.5)
  echo "code_$&index = $&code_rounded"
  echo "input_lsb_$&index = $&vin_lsb"
  let index = index + 1
end
.endc
