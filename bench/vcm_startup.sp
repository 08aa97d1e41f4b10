Vcm buffer start-up from forced levels
.include track_rig.sp

* Force vcm through a transmission gate, released at 0.5, 2.5, 4.5 and 6.5 us
* The levels are 0, 0.6, 1.2 and 1.62 V, each held for 0.5 us before its release.
Vforce force_source 0 PWL(0 0 1.99u 0 2u 0.6 3.99u 0.6 4u 1.2 5.99u 1.2 6u 1.62)
Rforce force_source force 100
Von on_source 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0 2u 0 2.001u {vdd} 2.5u {vdd} 2.501u 0
+ 4u 0 4.001u {vdd} 4.5u {vdd} 4.501u 0 6u 0 6.001u {vdd} 6.5u {vdd} 6.501u 0)
Voff off_source 0 PWL(0 0 0.5u 0 0.501u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd}
+ 4u {vdd} 4.001u 0 4.5u 0 4.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd})
Xon on_source 0 0 vdd_logic vdd_logic force_on sky130_fd_sc_hd__buf_4
Xoff off_source 0 0 vdd_logic vdd_logic force_off sky130_fd_sc_hd__buf_4
XMforce_n force force_on vcm 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMforce_p force force_off vcm vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Start the operating point with vcm forced low and the loops near their own solution
.nodeset v(pd)=0 v(strobe)=0 v(plates_low)=0 v(xanalog.xvcm_buffer.replica)=0.9

.control
save v(vcm) v(vcm_ref)
tran 1n 8u 0 2n

* Judge each release over the 1.5 us that follow it
let error = abs(v(vcm) - v(vcm_ref))
let worst_error = 0
let worst_settle = 0
let settled = 1
let release = 0.5u
let level = 1
repeat 4
  let check_time = release + 1u
  let window_end = release + 1.5u
  meas tran error_at find error at=$&check_time
  meas tran error_end find error at=$&window_end
  let error_mv = 1000 * error_at
  echo "startup_error_mv_$&level = $&error_mv"
  if error_at > worst_error
    let worst_error = error_at
  end
  if error_end < 0.005
    meas tran last_out when error=0.005 cross=LAST from=$&release to=$&window_end
    let settle_us = (last_out - release) * 1e6
    echo "startup_settle_us_$&level = $&settle_us"
    if settle_us > worst_settle
      let worst_settle = settle_us
    end
  else
    let settled = 0
    echo "note: vcm is still more than 5 mV from vcm_ref 1.5 us after release $&level"
  end
  let release = release + 2u
  let level = level + 1
end

* Both figures are the worst of the four releases
let startup_error_mv = 1000 * worst_error
echo "startup_error_mv = $&startup_error_mv"
if settled
  echo "startup_settle_us = $&worst_settle"
else
  echo "note: a release never settled within 5 mV, so startup_settle_us has no value"
end
.endc
.end
