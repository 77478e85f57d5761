vanbor glue block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/vanbor_glue.spice
.param vdd=1.8
* the supply as a vector for the control section
.csparam vs={vdd}

* supply and bias
vdd vdd 0 {vdd}
ibias 0 nb_ptat 0.25u
xdiode nb_ptat nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* logic inputs
vpor por_n 0 0
ven en 0 0
vbg bg_ready 0 0
vgood vdd_good 0 0
vrefgood ref_good 0 0
varmed armed 0 0
vhold hold_fall 0 0
vforce force_rise 0 0
vpreset preset 0 0
vmiller miller_on 0 0
vsrc cal_src 0 0
vdone cal_done_i 0 0
vc0 code_i0 0 0
vc1 code_i1 0 0
vc2 code_i2 0 0
vc3 code_i3 0 0
vc4 code_i4 0 0

* reader inputs, oa_out steps across n1 at 5 us
vcal cal 0 dc 0 pwl(0 0 1u 0 1.001u {vdd})
vn1 n1 0 1.25
vstep oa_out 0 dc 1.248 pwl(0 1.248 5u 1.248 5.001u 1.252)

xdut vdd 0 en por_n bg_ready ref_good vdd_good oa_out n1 nb_ptat
+ cal preset miller_on cal_src hold_fall force_rise armed cal_done_i code_i0 code_i1 code_i2 code_i3 code_i4
+ rst_n clear_n decision sel_fall sel_fall_n cal_n preset_n miller_n calsrc_n cal_done code0 code1 code2 code3 code4
+ code_n0 code_n1 code_n2 code_n3 code_n4 vanbor_glue

.control
let halfs = vs/2
set num_threads=1
let errors = 0

* reset and clear gates, every input pattern
let k = 0
while k < 64
  let b0 = k % 2
  let b1 = floor(k/2) % 2
  let b2 = floor(k/4) % 2
  let b3 = floor(k/8) % 2
  let b4 = floor(k/16) % 2
  let b5 = floor(k/32) % 2
  alter vpor dc=$&b0*$&vs
  alter ven dc=$&b1*$&vs
  alter vbg dc=$&b2*$&vs
  alter varmed dc=$&b3*$&vs
  alter vgood dc=$&b4*$&vs
  alter vrefgood dc=$&b5*$&vs
  op
  let want_rst = b0*b1*b2*b3*b4*b5
  let want_clear = b0*b1
  if abs(v(rst_n)/vs - want_rst) > 0.1
    let errors = errors + 1
  end
  if abs(v(clear_n)/vs - want_clear) > 0.1
    let errors = errors + 1
  end
  let k = k + 1
end

* tap select, every input pattern
let k = 0
while k < 8
  let b0 = k % 2
  let b1 = floor(k/2) % 2
  let b2 = floor(k/4) % 2
  alter vforce dc=$&b0*$&vs
  alter vhold dc=$&b1*$&vs
  alter vgood dc=$&b2*$&vs
  op
  let want_sel = (1 - b0)*(1 - (1 - b1)*(1 - b2))
  if abs(v(sel_fall)/vs - want_sel) > 0.1
    let errors = errors + 1
  end
  if abs(v(sel_fall_n)/vs - (1 - want_sel)) > 0.1
    let errors = errors + 1
  end
  let k = k + 1
end

* complements and buffers, both levels
foreach level 0 $&vs
  alter vcal dc=$level
  alter vpreset dc=$level
  alter vmiller dc=$level
  alter vsrc dc=$level
  alter vdone dc=$level
  alter vc0 dc=$level
  alter vc1 dc=$level
  alter vc2 dc=$level
  alter vc3 dc=$level
  alter vc4 dc=$level
  op
  let high = $level/vs
  let low = 1 - high
  let checks = vector(0)
  let checks = abs(v(cal_n)/vs - low) + abs(v(preset_n)/vs - low) + abs(v(miller_n)/vs - low) + abs(v(calsrc_n)/vs - low)
  let checks = checks + abs(v(code_n0)/vs - low) + abs(v(code_n1)/vs - low) + abs(v(code_n2)/vs - low) + abs(v(code_n3)/vs - low) + abs(v(code_n4)/vs - low)
  let checks = checks + abs(v(cal_done)/vs - high) + abs(v(code0)/vs - high) + abs(v(code1)/vs - high) + abs(v(code2)/vs - high) + abs(v(code3)/vs - high) + abs(v(code4)/vs - high)
  if checks > 0.1
    let errors = errors + 1
  end
end
echo "truth_errors = $&errors"

* static current, cal low and logic idle
alter vcal dc=0
alter vpor dc=$&vs
alter ven dc=$&vs
alter vbg dc=$&vs
alter varmed dc=$&vs
alter vgood dc=$&vs
alter vrefgood dc=$&vs
op
let idle_na = -i(vdd)*1e9
echo "static_current_na = $&idle_na"
echo "decision_cal_low_v = $&v(decision)"
alter vcal dc=$&vs
op
let read_ua = -i(vdd)*1e6
echo "current_cal_high_ua = $&read_ua"

* reset held low at 0.9 v with por_n low
alter vdd dc=0.9
alter vpor dc=0
op
echo "rst_n_at_0v9_v = $&v(rst_n)"
alter vdd dc=$&vs

* release delay and assertion delay
alter vpor dc=$&vs
alter vgood pwl = [ 0 0 1u 0 1.001u $&vs 6u $&vs 6.001u 0 ]
tran 5n 8u
meas tran t_release when v(rst_n)=$&halfs rise=1
meas tran t_assert when v(rst_n)=$&halfs fall=1 from=6u
let release_delay_us = (t_release - 1u)*1e6
let assert_delay_ns = (t_assert - 6u)*1e9
echo "release_delay_us = $&release_delay_us"
echo "assert_delay_ns = $&assert_delay_ns"
alter vgood dc=$&vs

* reader, small and large steps both ways
alter vcal pwl = [ 0 0 1u 0 1.001u $&vs ]
foreach delta 0.002 0.2 -0.002 -0.2
  let start = 1.25 - $delta
  let finish = 1.25 + $delta
  alter vstep pwl = [ 0 $&start 5u $&start 5.001u $&finish ]
  tran 5n 10u
  meas tran before find v(decision) at=4.9u
  meas tran after find v(decision) at=8u
  meas tran t_cross when v(decision)=$&halfs cross=1 from=5u
  let settle_ns = (t_cross - 5u)*1e9
  echo "decision_before_$delta = $&before"
  echo "decision_after_$delta = $&after"
  echo "resolve_ns_$delta = $&settle_ns"
end
.endc
.end
