vanbor stability: bandgap loop gain broken at the op-amp output, run state and hand-over state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vdd vdd 0 {vdd}
ven en 0 {vdd}

* switch controls, run state with code 10000
vcal cal 0 0
vcaln cal_n 0 {vdd}
vpreset preset 0 0
vpresetn preset_n 0 {vdd}
vmiller miller_on 0 {vdd}
vmillern miller_n 0 0
vhandover handover 0 0
bcalsrc cal_src 0 v=v(vdd)*v(handover)
bcalsrcn calsrc_n 0 v=v(vdd)*(1-v(handover))
vcode4 code4 0 {vdd}
vcode4n code_n4 0 0
vcode3 code3 0 0
vcode3n code_n3 0 {vdd}
vcode2 code2 0 0
vcode2n code_n2 0 {vdd}
vcode1 code1 0 0
vcode1n code_n1 0 {vdd}
vcode0 code0 0 0
vcode0n code_n0 0 {vdd}

xbias vdd 0 en vref pb_ptat nb_ptat pb_vref nb_vref vanbor_bias
xstartup vdd 0 en pb_ptat a vref bg_ready vanbor_startup
xbandgap vdd 0 nb_ptat pb_ptat pb_vref nb_vref vref a oa_out oa_ret cal cal_n preset preset_n
+ miller_on miller_n cal_src calsrc_n code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4 b n1
+ vanbor_bandgap
xrefdiv vref 0 vr vanbor_refdiv
xcomparator vdd 0 nb_ptat vtap vr vdd_good vanbor_comparator
vtap vtap 0 0.6

* loop break with voltage and current injection
vinject oa_ret oa_out dc 0 ac 1
iinject 0 oa_out dc 0 ac 0

.control
set num_threads=1

* run state
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 40 10 1g
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 10 1g
let gain = ((-ac1.v(oa_out)/ac1.v(oa_ret))*((1 + i(vinject))/(-i(vinject))) - 1)/((-ac1.v(oa_out)/ac1.v(oa_ret)) + ((1 + i(vinject))/(-i(vinject))) + 2)
let gain_db = db(gain)
let phase = 180*cph(gain)/pi
meas ac crossover_run when gain_db=0 fall=last
meas ac phase_run find phase at=crossover_run
let pm_run = 180 + phase_run
let dc_gain_run = gain_db[0]

* hand-over: loop closed with the calibration source and sink still on
alter vhandover dc=1
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 40 10 1g
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 10 1g
let gain = ((-ac3.v(oa_out)/ac3.v(oa_ret))*((1 + i(vinject))/(-i(vinject))) - 1)/((-ac3.v(oa_out)/ac3.v(oa_ret)) + ((1 + i(vinject))/(-i(vinject))) + 2)
let gain_db = db(gain)
let phase = 180*cph(gain)/pi
meas ac crossover_handover when gain_db=0 fall=last
meas ac phase_handover find phase at=crossover_handover
let pm_handover = 180 + phase_handover
let dc_gain_handover = gain_db[0]

echo "pm_run_deg = $&ac2.pm_run"
echo "loop_gain_run_db = $&ac2.dc_gain_run"
echo "pm_handover_deg = $&pm_handover"
echo "loop_gain_handover_db = $&dc_gain_handover"
.endc
.end
