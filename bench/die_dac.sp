Converter die, array weights for the agreement

.include die_rig.sp
.option klu
.csparam vdd={vdd}
.csparam vcmref={vcmref}

* Hold, with the comparator in reset
Vsample_level xlogic.sample_l 0 0
Vstrobe_level xlogic.strobe_l 0 0
Vin_p vin_p_source 0 {vcmref}
Vin_n vin_n_source 0 {vcmref}

* Bias the held nodes
* Each resistor is 100 Tohm, so the top plates and bridge nodes float at 10 kHz.
Rtop_p vcm xanalog.top_p 1e14
Rtop_n vcm xanalog.top_n 1e14
Rbridge_p vcm xanalog.bridge_p 1e14
Rbridge_n vcm xanalog.bridge_n 1e14

* Probe each top plate's total capacitance
Itop_p 0 xanalog.top_p dc 0 ac 0
Itop_n 0 xanalog.top_n dc 0 ac 0

.control
save v(xanalog.top_p) v(xanalog.top_n) v(vrefp) v(vrefn) v(vcm) v(vcm_ref)
define larger(a, b) ((a)+(b)+abs((a)-(b)))/2
let omega = 2*pi*1e4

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

* Keep the results in the constant plot
let weight_p = vector(9)
let weight_n = vector(9)
let cross_worst = 0*vector(2)
let phase_worst = 0*vector(2)
let top_cap = vector(2)

* Step each plate in turn, one side at a time
* An up request sends the p-side plate to vrefp and the n-side plate to vrefn. Each weight is taken
* against the reference node itself, behind its 50 ohm feed.
echo "die_dac: stepping the eighteen plates"
foreach k 0 1 2 3 4 5 6 7 8
  alter vup$k dc = $&vdd
  alter vrefp_source acmag = 1
  ac lin 1 1e4 1e4
  let ratio = v(xanalog.top_p)/v(vrefp)
  let weight_p[$k] = real(ratio)
  let phase_worst[0] = larger(phase_worst[0], abs(imag(ratio)/real(ratio)))
  let cross_worst[0] = larger(cross_worst[0], abs(v(xanalog.top_n))/abs(v(xanalog.top_p)))
  destroy
  alter vrefp_source acmag = 0
  alter vrefn_source acmag = 1
  ac lin 1 1e4 1e4
  let ratio = v(xanalog.top_n)/v(vrefn)
  let weight_n[$k] = real(ratio)
  let phase_worst[0] = larger(phase_worst[0], abs(imag(ratio)/real(ratio)))
  let cross_worst[0] = larger(cross_worst[0], abs(v(xanalog.top_p))/abs(v(xanalog.top_n)))
  destroy
  alter vrefn_source acmag = 0
  alter vup$k dc = 0
end

* Drive each top plate with a test current
echo "die_dac: top-plate capacitance"
alter itop_p acmag = 1
ac lin 1 1e4 1e4
let top_cap[0] = -1/(omega*imag(v(xanalog.top_p)))
destroy
alter itop_p acmag = 0
alter itop_n acmag = 1
ac lin 1 1e4 1e4
let top_cap[1] = -1/(omega*imag(v(xanalog.top_n)))
destroy

* Report
let phase_max = phase_worst[0]
let cross_max = cross_worst[0]
let ctop_p = top_cap[0]
let ctop_n = top_cap[1]
print phase_max cross_max ctop_p ctop_n
let weight_p_0 = weight_p[0]
let weight_n_0 = weight_n[0]
let weight_p_1 = weight_p[1]
let weight_n_1 = weight_n[1]
let weight_p_2 = weight_p[2]
let weight_n_2 = weight_n[2]
let weight_p_3 = weight_p[3]
let weight_n_3 = weight_n[3]
let weight_p_4 = weight_p[4]
let weight_n_4 = weight_n[4]
let weight_p_5 = weight_p[5]
let weight_n_5 = weight_n[5]
let weight_p_6 = weight_p[6]
let weight_n_6 = weight_n[6]
let weight_p_7 = weight_p[7]
let weight_n_7 = weight_n[7]
let weight_p_8 = weight_p[8]
let weight_n_8 = weight_n[8]
print weight_p_0 weight_n_0 weight_p_1 weight_n_1 weight_p_2 weight_n_2 weight_p_3 weight_n_3 weight_p_4 weight_n_4 weight_p_5 weight_n_5 weight_p_6 weight_n_6 weight_p_7 weight_n_7 weight_p_8 weight_n_8
.endc

.end
