vanbor comparator block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/vanbor_comparator.spice
.param vdd=1.8
* the supply as a vector for the control section
.csparam vs={vdd}

* supply and bias
vdd vdd 0 {vdd}
ibias 0 nb_ptat 0.25u
xdiode nb_ptat nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* inputs, 10 mv overdrive steps around 0.6 v
vinm inm 0 0.6
vinp inp 0 dc 0.59 pulse(0.59 0.61 2u 1n 1n 4u 10u)

* tap select high, the falling tap, so the hysteresis follows the output alone
vsel sel_fall 0 {vdd}
xdut vdd 0 nb_ptat inp inm sel_fall out vanbor_comparator
cload out 0 5f

.control
set num_threads=1
let vsupply = vs
let halfs = vs/2

* offset, swept both ways
dc vinp 0.58 0.62 10u
meas dc vup find v(inp) when v(out)=$&halfs rise=1
dc vinp 0.62 0.58 -10u
meas dc vdown find v(inp) when v(out)=$&halfs fall=1
let offset_mv = (dc1.vup + vdown)/2*1000 - 600
let hysteresis_mv = (dc1.vup - vdown)*1000
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* rising tap selected with the output high, as after calibration: the output falls where it would rise
alter vsel dc=0
dc vinp 0.62 0.58 -10u
meas dc vdown_forced find v(inp) when v(out)=$&halfs fall=1
let forced_fall_mv = (vdown_forced - dc1.vup)*1000
echo "forced_fall_mv = $&forced_fall_mv"
alter vsel dc=$&vs

* current with the output high and low
alter vinp dc=0.61
op
let i_high = -i(vdd)*1e6
echo "current_high_ua = $&i_high"
alter vinp dc=0.59
op
let i_low = -i(vdd)*1e6
echo "current_low_ua = $&i_low"

* delay at 10 mv overdrive
foreach supply 1.62 1.8 1.98
  alter vdd dc=$supply
  let half = $supply/2
  set threshold = "$&half"
  tran 5n 10u
  meas tran t_rise when v(out)=$threshold rise=1
  meas tran t_fall when v(out)=$threshold fall=1
  let delay_rise_ns = (t_rise - 2u)*1e9
  let delay_fall_ns = (t_fall - 6u)*1e9
  echo "delay_rise_ns_$supply = $&delay_rise_ns"
  echo "delay_fall_ns_$supply = $&delay_fall_ns"
end
alter vdd dc=$&vs

* inputs below range, bias on
alter vinp dc=0.02
alter vinm dc=0
op
let out_low_inputs = v(out)
echo "out_below_range_v = $&out_low_inputs"
alter vinp dc=0
alter vinm dc=0
op
let out_zero_inputs = v(out)
echo "out_zero_inputs_v = $&out_zero_inputs"

* no bias, inp above inm
alter ibias dc=0
alter vinp dc=0.7
alter vinm dc=0.6
op
let out_unbiased = v(out)
let i_unbiased = -i(vdd)*1e9
echo "nb_ptat_unbiased_v = $&v(nb_ptat)"
echo "out_unbiased_v = $&out_unbiased"
echo "current_unbiased_na = $&i_unbiased"
.endc
.end
