* Comparator noise testbench
.include ../spice/comparator.sp

.csparam vdd={vdd}

* supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* held copy at the evaluation point
* This is a .noise estimate, because ngspice has no periodic noise analysis and its devices are silent
* in transient. The copy has strobe high and both inputs at 0.9 V, its drains held at the mean drain
* level of the integration phase and its out nodes at 0 V, so the input pair is in saturation and the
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

* strobed copy for the integration time
* T runs from strobe 50% until the common mode of the out nodes falls to vdd - |Vtp|, where the latch
* pfets start to conduct. The noise is integrated from 1 MHz, one conversion, to 1/(2 T), the noise
* bandwidth of an integration over T.
Vclock clock_source 0 PULSE(0 {vdd} 5n 0.2n 0.2n 31n 62.5n)
Rclock clock_source clock 1k
Vtime_p time_p 0 0.90011
Vtime_n time_n 0 0.89989
Xtime_driver clock 0 0 vdd_logic vdd_logic time_strobe sky130_fd_sc_hd__buf_4
Xtime time_p time_n time_strobe time_comp vdd 0 comparator
Xtime_load time_comp 0 0 vdd_logic vdd_logic time_buffered sky130_fd_sc_hd__buf_1

* latch pfet threshold at 100 nA times W/L
Xreplica vtp_gate vtp_gate vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ireplica vtp_gate 0 0.667u

.control
set num_threads=1

* time the integration phase
save v(time_strobe) v(xtime.out_p) v(xtime.out_n) v(xtime.drain_p) v(xtime.drain_n) v(vtp_gate)
tran 5p 12n 0 10p
let half = vdd/2
let out_common = (v(xtime.out_p) + v(xtime.out_n))/2
let drain_common = (v(xtime.drain_p) + v(xtime.drain_n))/2
meas tran vtp_level find v(vtp_gate) at=4n
meas tran strobe_edge when v(time_strobe)=$&half rise=1
meas tran integration_end when out_common=$&vtp_level fall=1
meas tran drain_mean avg drain_common from=$&strobe_edge to=$&integration_end
let integration_ns = (integration_end - strobe_edge)*1e9
let noise_bandwidth = 1/(2*integration_ns*1e-9)
let bandwidth_ghz = noise_bandwidth/1e9
let vtp_v = vdd - vtp_level
set noise_bandwidth = $&noise_bandwidth
set drain_mean = $&drain_mean
print vtp_v drain_mean integration_ns bandwidth_ghz

* integrate the input-referred noise
alter vdrain_p dc = $drain_mean
alter vdrain_n dc = $drain_mean
delete all
noise v(noise_out) vnoise_p dec 20 1meg $noise_bandwidth
let comparator_noise_uv = inoise_total*1e6
print comparator_noise_uv
.endc

.end
