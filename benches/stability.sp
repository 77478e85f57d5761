vanbor stability: main loop broken at the resistor tops, run and hand-over states, bias loop and top-step response
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vdd vdd 0 {vdd}
ven en 0 {vdd}

* sequencer outputs, run state with code 10000; handover=1 keeps the calibration source on with the loop
* closed, as in the clock after the search
vhandover handover 0 0
vcal cal 0 0
vpreset preset 0 0
vmiller miller_on 0 {vdd}
bcalsrc cal_src 0 v=v(vdd)*v(handover)
vhold hold_fall 0 {vdd}
vforce force_rise 0 0
varmed armed 0 {vdd}
vdone cal_done_i 0 {vdd}
vcode4 code_i4 0 {vdd}
vcode3 code_i3 0 0
vcode2 code_i2 0 0
vcode1 code_i1 0 0
vcode0 code_i0 0 0
vpor por_n 0 {vdd}

* reference and its loads as in the top level: dividers, comparator on the vdd tap, reference-good
* window, and the glue with the decision reader on oa_out and the top
xbias vdd 0 en vref_bias pb_ptat nb_ptat pb_vref nb_vref vanbor_bias
xstartup vdd 0 en pb_ptat a vref bg_ready vanbor_startup
xbandgap vdd 0 nb_ptat pb_ptat pb_vref nb_vref vref a oa_out oa_out cal cal_n preset preset_n
+ miller_on miller_n cal_src calsrc_n code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4 b n1 rtop
+ vanbor_bandgap
xrefdiv vref 0 vr vanbor_refdiv
xvdddiv vdd 0 en sel_fall sel_fall_n vd vanbor_vdddiv
xcomparator vdd 0 nb_ptat vd vr sel_fall vdd_good vanbor_comparator
xrefgood vdd 0 n1 a b nb_ptat pb_ptat cal_src bg_ready ref_good ready vanbor_refgood
xglue vdd 0 en por_n bg_ready ref_good vdd_good oa_out n1 nb_ptat
+ cal preset miller_on cal_src hold_fall force_rise armed cal_done_i code_i0 code_i1 code_i2 code_i3 code_i4
+ rst_n clear_n decision sel_fall sel_fall_n cal_n preset_n miller_n calsrc_n cal_done code0 code1 code2 code3 code4
+ code_n0 code_n1 code_n2 code_n3 code_n4
+ vanbor_glue

* main loop break between the core top (driven by the op-amp) and the joined tops of R2a and R2b,
* with voltage and current injection (Tian's method)
vinject rtop vref dc 0 ac 1
iinject 0 vref dc 0 ac 0

* bias loop break: the bias's VREF input, the only other path from the top back into the core
vbias vref_bias vref dc 0 ac 0

* top step: 0.5 ua drawn from the top at 20 us, off again at 40 us
istep vref 0 dc 0 pwl(0 0 20u 0 20.01u 0.5u 40u 0.5u 40.01u 0)

.control
set num_threads=1

* run state (plots ac1, ac2), then hand-over state (ac3, ac4); the voltage ratio comes from the
* voltage injection and the current ratio from the current injection
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 40 10 1g
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 10 1g
let vratio = -ac1.v(vref)/ac1.v(rtop)
let iratio = (1 + i(vinject))/(-i(vinject))
let gain = (vratio*iratio - 1)/(vratio + iratio + 2)
let gain_db = db(gain)
let phase = 180*cph(gain)/pi
meas ac crossover_run when gain_db=0 fall=last
meas ac phase_run find phase at=crossover_run
let pm_run = 180 + phase_run
let loop_gain_run = gain_db[0]
let crossover_run_khz = crossover_run/1e3
echo "pm_run_deg = $&pm_run"
echo "loop_gain_run_db = $&loop_gain_run"
echo "crossover_run_khz = $&crossover_run_khz"

alter vhandover dc=1
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 40 10 1g
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 10 1g
let vratio = -ac3.v(vref)/ac3.v(rtop)
let iratio = (1 + i(vinject))/(-i(vinject))
let gain = (vratio*iratio - 1)/(vratio + iratio + 2)
let gain_db = db(gain)
let phase = 180*cph(gain)/pi
meas ac crossover_handover when gain_db=0 fall=last
meas ac phase_handover find phase at=crossover_handover
let pm_handover = 180 + phase_handover
let loop_gain_handover = gain_db[0]
let crossover_handover_khz = crossover_handover/1e3
echo "pm_handover_deg = $&pm_handover"
echo "loop_gain_handover_db = $&loop_gain_handover"
echo "crossover_handover_khz = $&crossover_handover_khz"

* bias loop: gain from the bias's VREF input round to the top, run state
alter vhandover dc=0
alter @vinject[acmag]=0
alter @iinject[acmag]=0
alter @vbias[acmag]=1
ac dec 40 10 1g
let bias_gain = -v(vref)/v(vref_bias)
let bias_db = db(bias_gain)
let bias_loop_db = bias_db[0]
echo "bias_loop_gain_db = $&bias_loop_db"
alter @vbias[acmag]=0

* top step in both states: drop at its peak, drop once settled, and rise above the level before the step
alter vhandover dc=0
tran 10n 40u
meas tran before_run avg v(vref) from=15u to=19.9u
meas tran low_run min v(vref) from=20u to=39.9u
meas tran high_run max v(vref) from=20u to=39.9u
meas tran final_run avg v(vref) from=35u to=39.9u
let peak_run = (before_run - low_run)*1e3
let settled_run = (before_run - final_run)*1e3
let undershoot_run = (high_run - before_run)*1e3
echo "step_peak_run_mv = $&peak_run"
echo "step_final_run_mv = $&settled_run"
echo "step_undershoot_run_mv = $&undershoot_run"

alter vhandover dc=1
tran 10n 40u
meas tran before_handover avg v(vref) from=15u to=19.9u
meas tran low_handover min v(vref) from=20u to=39.9u
meas tran high_handover max v(vref) from=20u to=39.9u
meas tran final_handover avg v(vref) from=35u to=39.9u
let peak_handover = (before_handover - low_handover)*1e3
let settled_handover = (before_handover - final_handover)*1e3
let undershoot_handover = (high_handover - before_handover)*1e3
echo "step_peak_handover_mv = $&peak_handover"
echo "step_final_handover_mv = $&settled_handover"
echo "step_undershoot_handover_mv = $&undershoot_handover"
.endc
.end
