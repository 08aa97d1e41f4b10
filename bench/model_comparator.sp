* Comparator offset and noise for the model

.include ../spice/comparator.sp

.csparam vdd={vdd}

* Tighten reltol, as in the comparator's own bench, so the decision is sharp to a few microvolts
.option reltol=1e-5

* Supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* One strobe, as at cycle 5 of a conversion
Vclock clock_source 0 PULSE(0 {vdd} 20n 0.2n 0.2n 31n 62.5n 1)
Rclock clock_source clock 1k
Xdriver clock 0 0 vdd_logic vdd_logic strobe sky130_fd_sc_hd__buf_4

* Top plates held at 0.9 V with the differential input between them
Vinput_p feed_p 0 0.9
Vinput_n feed_n 0 0.9
Rp feed_p inp 1meg
Rn feed_n inn 1meg
XCp inp 0 sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCn inn 0 sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3

* Comparator and its comp load
Xdut inp inn strobe comp vdd 0 comparator
Xload comp 0 0 vdd_logic vdd_logic comp_buffered sky130_fd_sc_hd__buf_1

* Held copy at the evaluation point
* This is a .noise estimate, because ngspice has no periodic noise analysis and its devices are silent
* in transient. The copy has strobe high and both inputs at 0.9 V, its drains held at the mean drain
* level of each integration window and its out nodes at 0 V, so the input pair is in saturation and the
* latch is off. The difference of the two drain currents is the output. Both inputs come straight
* from sources so that only the comparator's own noise is counted, and the latch devices' noise is
* left out.
Vnoise_p noise_p 0 dc 0.9 ac 1
Vnoise_n noise_n 0 0.9
Xhold_driver vdd_logic 0 0 vdd_logic vdd_logic hold_strobe sky130_fd_sc_hd__buf_4
Xhold noise_p noise_n hold_strobe hold_comp vdd 0 comparator
Xhold_load hold_comp 0 0 vdd_logic vdd_logic hold_buffered sky130_fd_sc_hd__buf_1
Vout_p xhold.out_p 0 0
Vout_n xhold.out_n 0 0
Vdrain_p drain_level_p 0 0.9
Vdrain_n drain_level_n 0 0.9
Vsense_p drain_level_p xhold.drain_p 0
Vsense_n drain_level_n xhold.drain_n 0
Hsense_p sense_mid 0 Vsense_p 1k
Hsense_n noise_out sense_mid Vsense_n -1k

* Latch pfet threshold at 100 nA times W/L
Xreplica vtp_gate vtp_gate vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ireplica vtp_gate 0 0.667u

* Latch nfet onset at 100 nA times W/L
* The latch nfets have their gates and drains on the out nodes, still at vdd, so they start to conduct
* when the drain nodes fall to vdd - Vtn, with the body effect of a source near 1 V.
Xreplica_n vdd vdd vtn_source 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ireplica_n vtn_source 0 0.667u

.control
save v(comp) v(strobe) v(xdut.out_p) v(xdut.out_n) v(xdut.drain_p) v(xdut.drain_n) v(vtp_gate) v(vtn_source)
let half = vdd/2

* Bisect the decision threshold
* Each step starts again from the operating point, where comp is low, so a decision of 1 is a flip.
echo "model_comparator: bisecting the threshold"
let bounds = vector(2)
let bounds[0] = -0.03
let bounds[1] = 0.03
let decided = vector(2)
foreach limit 0 1
  let input = bounds[$limit]
  alter vinput_p dc = 0.9+input/2
  alter vinput_n dc = 0.9-input/2
  tran 20p 60n 0 50p
  meas tran comp_level find v(comp) at=58n
  if comp_level > half
    let decided[$limit] = 1
  else
    let decided[$limit] = 0
  end
  destroy
end
if (decided[0] = 1) | (decided[1] = 0)
  echo "note: the decision does not change sign within 30 mV, so no offset is given"
  quit 1
end
repeat 12
  let input = (bounds[0] + bounds[1])/2
  alter vinput_p dc = 0.9+input/2
  alter vinput_n dc = 0.9-input/2
  tran 20p 60n 0 50p
  meas tran comp_level find v(comp) at=58n
  if comp_level > half
    let bounds[1] = input
  else
    let bounds[0] = input
  end
  destroy
end
let comparator_offset_v = -(bounds[0] + bounds[1])/2
let threshold_step_uv = 1e6*(bounds[1] - bounds[0])
print comparator_offset_v threshold_step_uv

* Time the integration phase 0.22 mV past the threshold
* T runs from strobe 50% until the common mode of the out nodes falls to vdd - |Vtp|, where the latch
* pfets start to conduct. Balancing the input on the threshold keeps both out nodes falling together
* under mismatch, where a fixed input would let the latch take one side early. The noise is
* integrated from 244 Hz, one over a record of 4096 conversions, so that flicker noise is counted,
* to 1/(2 T), the noise bandwidth of an integration over T. The pessimistic figure ends T earlier,
* when the drain nodes' common mode reaches the latch nfets' onset.
echo "model_comparator: integration time"
let input = bounds[1] + 0.22m
alter vinput_p dc = 0.9+input/2
alter vinput_n dc = 0.9-input/2
tran 5p 40n 0 10p
let out_common = (v(xdut.out_p) + v(xdut.out_n))/2
let drain_common = (v(xdut.drain_p) + v(xdut.drain_n))/2
meas tran vtp_level find v(vtp_gate) at=10n
meas tran vtn_level find v(vtn_source) at=10n
meas tran strobe_edge when v(strobe)=$&half rise=1
meas tran integration_end when out_common=$&vtp_level fall=1
meas tran nfet_end when drain_common=$&vtn_level fall=1
meas tran drain_mean avg drain_common from=$&strobe_edge to=$&integration_end
meas tran drain_mean_nfet avg drain_common from=$&strobe_edge to=$&nfet_end
let integration_ns = (integration_end - strobe_edge)*1e9
let integration_nfet_ns = (nfet_end - strobe_edge)*1e9
if (integration_nfet_ns <= 0) | (integration_nfet_ns >= integration_ns)
  echo "note: the latch nfets' onset does not fall between strobe and the latch pfets' onset"
  quit 1
end
let noise_low_hz = 1e6/4096
let noise_high_hz = 1/(2*integration_ns*1e-9)
let noise_nfet_high_hz = 1/(2*integration_nfet_ns*1e-9)
let noise_high_mhz = noise_high_hz/1e6
let noise_nfet_high_mhz = noise_nfet_high_hz/1e6
let vtp_v = vdd - vtp_level
let vtn_v = vdd - vtn_level
set noise_low = $&noise_low_hz
set noise_high = $&noise_high_hz
set noise_nfet_high = $&noise_nfet_high_hz
set drain_mean = $&drain_mean
set drain_mean_nfet = $&drain_mean_nfet
print vtp_v vtn_v drain_mean drain_mean_nfet integration_ns integration_nfet_ns
print noise_low_hz noise_high_mhz noise_nfet_high_mhz
destroy
delete all

* Integrate the input-referred noise over both windows
alter vdrain_p dc = $drain_mean
alter vdrain_n dc = $drain_mean
noise v(noise_out) vnoise_p dec 20 $noise_low $noise_high
let comparator_noise_uv = inoise_total*1e6
print comparator_noise_uv
alter vdrain_p dc = $drain_mean_nfet
alter vdrain_n dc = $drain_mean_nfet
noise v(noise_out) vnoise_p dec 20 $noise_low $noise_nfet_high
let comparator_noise_nfet_uv = inoise_total*1e6
print comparator_noise_nfet_uv
.endc

.end
