Whole converter, six DC conversions for the model's agreement

.include sar_logic_cosim.sp
.include converter_rig.sp

* Input-referred LSB, replaced by the model's own from the block simulations
.param lsb=2.23m

* Target codes, either side of mid-scale and of an LSB-array carry, each input at the centre of its code
.param vin1={(200+0.5-512)*lsb}
.csparam vin1={vin1}
.param vin2={(511+0.5-512)*lsb}
.csparam vin2={vin2}
.param vin3={(512+0.5-512)*lsb}
.csparam vin3={vin3}
.param vin4={(543+0.5-512)*lsb}
.csparam vin4={vin4}
.param vin5={(544+0.5-512)*lsb}
.csparam vin5={vin5}
.param vin6={(800+0.5-512)*lsb}
.csparam vin6={vin6}

* Clock, power-down release and input
* Conversion 0 wakes the Vcm buffer and is not used. Each later input is set 50 ns after the
* previous hold, so it has settled before its own track phase.
Vclk clk_source 0 PULSE(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
Vpd pd_source 0 PWL(0 {vdd} 50n {vdd} 50.5n 0)
Vin_p vin_p_source 0 PWL(0 {vcmref+vin1/2}
+ 1331n {vcmref+vin1/2} 1341n {vcmref+vin2/2}
+ 2331n {vcmref+vin2/2} 2341n {vcmref+vin3/2}
+ 3331n {vcmref+vin3/2} 3341n {vcmref+vin4/2}
+ 4331n {vcmref+vin4/2} 4341n {vcmref+vin5/2}
+ 5331n {vcmref+vin5/2} 5341n {vcmref+vin6/2}
+ )
Vin_n vin_n_source 0 PWL(0 {vcmref-vin1/2}
+ 1331n {vcmref-vin1/2} 1341n {vcmref-vin2/2}
+ 2331n {vcmref-vin2/2} 2341n {vcmref-vin3/2}
+ 3331n {vcmref-vin3/2} 3341n {vcmref-vin4/2}
+ 4331n {vcmref-vin4/2} 4341n {vcmref-vin5/2}
+ 5331n {vcmref-vin5/2} 5341n {vcmref-vin6/2}
+ )

.control
save v(valid) v(code_value) v(vdd)
tran 0.5n 6.96u 0 2n

* Read the code at each valid
let validn = v(valid)/v(vdd)
let index = 1
repeat 6
  let rise = index + 1
  meas tran valid_time when validn=0.5 rise=$&rise
  let read_time = valid_time + 10n
  meas tran code find v(code_value) at=read_time
  let code_rounded = floor(code + 0.5)
  let input = vin$&index
  echo "code_$&index = $&code_rounded"
  echo "input_$&index = $&input"
  let index = index + 1
end
.endc

.end
