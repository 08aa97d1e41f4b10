* Sampler held error for the model

.include ../spice/sample_switch.sp
.include ../spice/cdac.sp
.include ../spice/comparator.sp

* Conversion timing, as in the sampler's own bench
.param clock=62.5n period=1u track_time=281.25n
.param start=100n release={start+clock-1n}
.param first_hold={start+track_time}

* Input at -1 dBFS and 31/64 of the sampling rate
.param amplitude={0.6*pwr(10,-1/20)} frequency={31/64*1e6}
.csparam amplitude={amplitude}
.csparam frequency={frequency}

.include sampler_rig.sp

.control
save v(top_p) v(top_n)

* Run through release and 12 conversions
* The first hold follows power-down and is read but left out of the fit, so the model takes the
* steady error of the later holds.
echo "model_sampler: transient"
let start_time = 100n
let period_time = 1u
let hold_offset = 281.25n
let read_delay = 5n
let stop_time = start_time + 11*period_time + hold_offset + 2*read_delay
tran 0.5n $&stop_time 0 1n

* Print each hold's input, slope and held error
* The error is printed rather than the held value, so that echo's six digits keep microvolts.
echo "model_sampler: held samples"
let held_diff = v(top_p)-v(top_n)
let index = 0
while index < 12
  let hold_time = start_time + index*period_time + hold_offset
  let read_time = hold_time + read_delay
  let held = 1e30
  meas tran held find held_diff at=$&read_time
  let input = 2*amplitude*sin(2*pi*frequency*hold_time)
  let slope = 2*amplitude*2*pi*frequency*cos(2*pi*frequency*hold_time)/1e6
  if held < 1e29
    let error = held - input
    echo "sample_$&index = $&input $&slope $&error"
  else
    echo "note: held sample $&index was not read"
  end
  let index = index + 1
end
.endc

.end
