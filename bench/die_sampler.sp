Converter die, held error of DC inputs for the agreement

.include die_rig.sp
.option klu
.csparam vcmref={vcmref}

* Hold timing
* Each period tracks for 4.5 clock cycles, as in a conversion, and holds for 2. The input moves
* to its next level 30 ns into the hold, after the held value is read.
.param start=20n track_time=281.25n period=406.25n
.csparam start={start}
.csparam track_time={track_time}
.csparam period={period}

* Differential input levels
.param level0=-1.0 level1=-0.6 level2=-0.2 level3=0.1 level4=0.4 level5=0.7 level6=1.0
.csparam level0={level0}
.csparam level1={level1}
.csparam level2={level2}
.csparam level3={level3}
.csparam level4={level4}
.csparam level5={level5}
.csparam level6={level6}

* Track and hold, with the comparator in reset
Vsample_level xlogic.sample_l 0 PULSE(0 {vdd} {start} 0.1n 0.1n {track_time-0.1n} {period})
Vstrobe_level xlogic.strobe_l 0 0
Vin_p vin_p_source 0 PWL(0 {vcmref+level0/2}
+ {start+track_time+0*period+30n} {vcmref+level0/2} {start+track_time+0*period+40n} {vcmref+level1/2}
+ {start+track_time+1*period+30n} {vcmref+level1/2} {start+track_time+1*period+40n} {vcmref+level2/2}
+ {start+track_time+2*period+30n} {vcmref+level2/2} {start+track_time+2*period+40n} {vcmref+level3/2}
+ {start+track_time+3*period+30n} {vcmref+level3/2} {start+track_time+3*period+40n} {vcmref+level4/2}
+ {start+track_time+4*period+30n} {vcmref+level4/2} {start+track_time+4*period+40n} {vcmref+level5/2}
+ {start+track_time+5*period+30n} {vcmref+level5/2} {start+track_time+5*period+40n} {vcmref+level6/2}
+ )
Vin_n vin_n_source 0 PWL(0 {vcmref-level0/2}
+ {start+track_time+0*period+30n} {vcmref-level0/2} {start+track_time+0*period+40n} {vcmref-level1/2}
+ {start+track_time+1*period+30n} {vcmref-level1/2} {start+track_time+1*period+40n} {vcmref-level2/2}
+ {start+track_time+2*period+30n} {vcmref-level2/2} {start+track_time+2*period+40n} {vcmref-level3/2}
+ {start+track_time+3*period+30n} {vcmref-level3/2} {start+track_time+3*period+40n} {vcmref-level4/2}
+ {start+track_time+4*period+30n} {vcmref-level4/2} {start+track_time+4*period+40n} {vcmref-level5/2}
+ {start+track_time+5*period+30n} {vcmref-level5/2} {start+track_time+5*period+40n} {vcmref-level6/2}
+ )

.control
save v(xanalog.top_p) v(xanalog.top_n) v(vcm) v(vcm_ref)

* Check the Vcm buffer's operating point
op
let vcm_error_mv = 1e3*(v(vcm) - v(vcm_ref))
print vcm_error_mv
destroy

* Print the kit's draws of the comparator's input pair, one array unit and the last interface device
let die_mark_1 = @m.xanalog.xcomparator.xm1.msky130_fd_pr__nfet_01v8[delvto]
let die_mark_2 = @m.xanalog.xcomparator.xm2.msky130_fd_pr__nfet_01v8[delvto]
let die_mark_3 = @c.xanalog.xdac.x0.c1[capacitance]
let die_mark_4 = @m.xlogic.xio.xdn_buffer0.x5.msky130_fd_pr__nfet_01v8[delvto]
print die_mark_1 die_mark_2 die_mark_3 die_mark_4

* Run through seven holds
echo "die_sampler: transient"
let stop_time = start + 6*period + track_time + 10n
tran 0.5n $&stop_time 0 1n

* Print each hold's input and held error
* The error is printed rather than the held value, so that echo's six digits keep microvolts.
echo "die_sampler: held samples"
let held_diff = v(xanalog.top_p) - v(xanalog.top_n)
let index = 0
while index < 7
  let read_time = start + index*period + track_time + 5n
  let held = 1e30
  meas tran held find held_diff at=$&read_time
  let input = level$&index
  if held < 1e29
    let error = held - input
    echo "hold_$&index = $&input $&error"
  else
    echo "note: hold $&index was not read"
  end
  let index = index + 1
end
.endc

.end
