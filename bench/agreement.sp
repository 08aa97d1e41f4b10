Whole converter, six DC conversions for the model's agreement

.include sar_logic_cosim.sp
.include converter_rig.sp

* Solve with KLU, which takes about a third less CPU time on the whole converter
.option klu

* Inputs, replaced by half an LSB either side of the model's own transitions into 512, 544 and 800
.param lsb=2.29m
.param vin1={-0.5*lsb}
.param vin2={0.5*lsb}
.param vin3={31.5*lsb}
.param vin4={32.5*lsb}
.param vin5={287.5*lsb}
.param vin6={288.5*lsb}
.csparam vin1={vin1}
.csparam vin2={vin2}
.csparam vin3={vin3}
.csparam vin4={vin4}
.csparam vin5={vin5}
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
  echo "code_$&index = $&code_rounded"
  let index = index + 1
end

* Print the inputs in full
let input_1 = vin1
let input_2 = vin2
let input_3 = vin3
let input_4 = vin4
let input_5 = vin5
let input_6 = vin6
print input_1 input_2 input_3 input_4 input_5 input_6

* Print the kit's draws of the comparator's input pair, one array unit and the last interface device
let die_mark_1 = @m.xanalog.xcomparator.xm1.msky130_fd_pr__nfet_01v8[delvto]
let die_mark_2 = @m.xanalog.xcomparator.xm2.msky130_fd_pr__nfet_01v8[delvto]
let die_mark_3 = @c.xanalog.xdac.x0.c1[capacitance]
let die_mark_4 = @m.xlogic.xio.xdn_buffer0.x5.msky130_fd_pr__nfet_01v8[delvto]
print die_mark_1 die_mark_2 die_mark_3 die_mark_4
.endc

.end
