vanbor battery divider and comparator block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/vanbor_refdiv.spice
.include ../../spice/vanbor_vdddiv.spice
.include ../../spice/vanbor_comparator.spice
.include ../../spice/vanbor_batdiv.spice
.include ../../spice/vanbor_batcomp.spice
.param vdd=1.8
.csparam vs={vdd}
.option noinit

* supply and bias
vdd vdd 0 {vdd}
vdd_battery vdd_battery 0 {vdd} ; the battery comparator alone
ibias 0 nb_ptat 0.25u
xdiode nb_ptat nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reference tap, 0.6005 v as calibrated
* vr also carries the VDD comparator, on its falling tap with VDD above its threshold.
vref vref 0 1.2410 ac 1
xrefdiv vref 0 vr_tap vanbor_refdiv
vsense vr_tap vr 0
xvdddiv vdd 0 vdd vdd 0 vd vanbor_vdddiv
xvddcomp vdd 0 nb_ptat vd vr vdd vdd_good vanbor_comparator

* battery through its source resistance
vvbat vbat_source 0 pwl(0 3.3 1u 3.3)
rvbat vbat_source vbat 100

* select lines at VDD level through 2 kohm, 10 ns edges where they move
von on_source 0 {vdd}
ron on_source on 2k
vfoot foot_source 0 pwl(0 {vdd} 1u {vdd})
rfoot foot_source foot_on 2k
vclear clear_source 0 pwl(0 0 1u 0)
rclear clear_source vb_clear 2k
vf0 f0 0 0
rf0 f0 tap0_fall 2k
vr0 r0 0 0
rr0 r0 tap0_rise 2k
vf1 f1 0 0
rf1 f1 tap1_fall 2k
vr1 r1 0 0
rr1 r1 tap1_rise 2k
vf2 f2 0 0
rf2 f2 tap2_fall 2k
vr2 r2 0 0
rr2 r2 tap2_rise 2k
vf3 f3 0 0
rf3 f3 tap3_fall 2k
vr3 r3 0 0
rr3 r3 tap3_rise 2k
vf4 f4 0 0
rf4 f4 tap4_fall 2k
vr4 r4 0 0
rr4 r4 tap4_rise 2k
vf5 f5 0 0
rf5 f5 tap5_fall 2k
vr5 r5 0 0
rr5 r5 tap5_rise 2k
vf6 f6 0 0
rf6 f6 tap6_fall 2k
vr6 r6 0 0
rr6 r6 tap6_rise 2k
vf7 f7 0 0
rf7 f7 tap7_fall 2k
vr7 r7 0 0
rr7 r7 tap7_rise 2k

* blocks
xdivider vbat 0 foot_on vb_clear tap0_fall tap0_rise tap1_fall tap1_rise tap2_fall tap2_rise
+ tap3_fall tap3_rise tap4_fall tap4_rise tap5_fall tap5_rise tap6_fall tap6_rise tap7_fall tap7_rise vb
+ vanbor_batdiv
xcomp vdd_battery 0 nb_ptat on vb vr bat_good vanbor_batcomp
cload bat_good 0 10f ; select logic input

.control
set num_threads=1
let vsupply = vs
let half = vs/2

* operating point sanity
op
let vr_settled = v(vr)
echo "vr_v = $&vr_settled"

* thresholds and response per code
* Values that outlive an analysis are kept as variables, since each analysis starts a new plot.
* Every ramp starts from a level well outside the comparator's hysteresis, so that the operating
* point cannot settle in the wrong state, and steps to the start of its window.
foreach code 0 1 2 3 4 5 6 7
  let nominal = 2.6 + 0.1*$code
  set nominal = "$&nominal"

  * falling threshold, falling tap, 2 mv/us
  alter vf$code dc=$&vsupply
  let outside = $nominal + 0.15
  let start = $nominal + 0.06
  let stop = $nominal - 0.06
  compose ramp values 0 $&outside 2u $&outside 3u $&start 8u $&start 68u $&stop
  alter @vvbat[pwl] = ramp
  tran 20n 70u
  let t_fall = 0
  meas tran t_fall when v(bat_good)=$&half fall=1
  set falling = 0
  if t_fall > 0
    meas tran falling find v(vbat) at=$&t_fall
    set falling = "$&falling"
    let error_pct = (falling/$nominal - 1)*100
    let kick_from = t_fall - 1u
    let kick_to = t_fall + 5u
    meas tran vr_before find v(vr) at=$&kick_from
    meas tran vr_high max v(vr) from=$&kick_from to=$&kick_to
    meas tran vr_low min v(vr) from=$&kick_from to=$&kick_to
    let kick_mv = 1000*max(vr_high - vr_before, vr_before - vr_low)
    echo "falling_v_$code = $falling"
    echo "falling_error_pct_$code = $&error_pct"
    echo "vr_kick_mv_$code = $&kick_mv"
  else
    echo "falling_v_$code = failed"
  end

  * response at 10 mv/us through the measured threshold
  let outside = $nominal + 0.15
  let start = $nominal + 0.05
  let stop = $nominal - 0.10
  compose ramp values 0 $&outside 2u $&outside 3u $&start 8u $&start 23u $&stop
  alter @vvbat[pwl] = ramp
  tran 20n 36u
  let t_cross = 0
  let t_low = 0
  if $falling > 0
    meas tran t_cross when v(vbat)=$falling fall=1
    meas tran t_low when v(bat_good)=$&half fall=1
  end
  let response_us = (t_low - t_cross)*1e6
  if t_cross > 0
    if t_low > 0
      echo "response_us_$code = $&response_us"
    else
      echo "response_us_$code = failed"
    end
  else
    echo "response_us_$code = failed"
  end
  alter vf$code dc=0

  * rising threshold, rising tap, 2 mv/us
  alter vr$code dc=$&vsupply
  let outside = $nominal - 0.05
  let start = $nominal + 0.04
  let stop = $nominal + 0.16
  compose ramp values 0 $&outside 2u $&outside 3u $&start 8u $&start 68u $&stop
  alter @vvbat[pwl] = ramp
  tran 20n 70u
  let t_rise = 0
  meas tran t_rise when v(bat_good)=$&half rise=1
  if t_rise > 0
    meas tran rising find v(vbat) at=$&t_rise
    let hysteresis_mv = (rising - $falling)*1000
    echo "rising_v_$code = $&rising"
    if $falling > 0
      echo "hysteresis_mv_$code = $&hysteresis_mv"
    else
      echo "hysteresis_mv_$code = failed"
    end
  else
    echo "rising_v_$code = failed"
  end
  alter vr$code dc=0
end

* currents at 3.3 v, code 3 falling tap
alter vf3 dc=$&vsupply
compose ramp values 0 3.3 1u 3.3
alter @vvbat[pwl] = ramp
tran 20n 4u
meas tran vbat_current avg i(vvbat) from=2u to=4u
meas tran vdd_current avg i(vdd_battery) from=2u to=4u
let vbat_ua = -vbat_current*1e6
let vdd_ua = -vdd_current*1e6
echo "vbat_current_ua = $&vbat_ua"
echo "vdd_current_ua = $&vdd_ua"

* input capacitance on vr, near balance at code 3
compose ramp values 0 2.9 1u 2.9
alter @vvbat[pwl] = ramp
ac lin 1 100k 100k
let cap_ff = abs(imag(i(vsense)))/(2*pi*100k*abs(v(vr)))*1e15
let cap_value = real(cap_ff)
echo "vr_input_cap_ff = $&cap_value"
alter vf3 dc=0

* enable with vbat 20 mv below the code 0 threshold, and 100 mv above it
* The string starts at vbat with the foot off, the falling tap is on throughout, and vb is held
* low for 5 us after the foot turns on.
alter vf0 dc=$&vsupply
compose foot_ramp values 0 0 2u 0 2.01u $&vsupply
compose clear_ramp values 0 $&vsupply 7u $&vsupply 7.01u 0
alter @vfoot[pwl] = foot_ramp
alter @vclear[pwl] = clear_ramp
compose ramp values 0 2.58 1u 2.58
alter @vvbat[pwl] = ramp
tran 20n 30u
meas tran enable_peak max v(bat_good) from=2u to=30u
meas tran vb_final find v(vb) at=30u
let vb_band_high = vb_final + 1m
let vb_band_low = vb_final - 1m
let t_settle = 0
meas tran t_settle when v(vb)=$&vb_band_low rise=last
let settle_us = (t_settle - 7.01u)*1e6
echo "enable_peak_below_v = $&enable_peak"
echo "vb_settle_us = $&settle_us"
compose ramp values 0 2.7 1u 2.7
alter @vvbat[pwl] = ramp
tran 20n 30u
let t_good = 0
meas tran t_good when v(bat_good)=$&half rise=1
let good_us = (t_good - 7.01u)*1e6
if t_good > 0
  echo "enable_rise_us = $&good_us"
else
  echo "enable_rise_us = failed"
end
alter vf0 dc=0

* fail-safe, vb above vr at code 3
alter vf3 dc=$&vsupply
compose ramp values 0 3.3 1u 3.3
alter @vvbat[pwl] = ramp
alter von dc=0
tran 20n 4u
meas tran good_off find v(bat_good) at=4u
meas tran off_current avg i(vdd_battery) from=2u to=4u
let off_na = -off_current*1e9
echo "bat_good_off_v = $&good_off"
echo "vdd_current_off_na = $&off_na"
alter von dc=$&vsupply
alter ibias dc=0
tran 20n 4u
meas tran good_unbiased find v(bat_good) at=4u
echo "bat_good_unbiased_v = $&good_unbiased"
alter ibias dc=0.25u
alter vref dc=0
compose ramp values 0 0 1u 0
alter @vvbat[pwl] = ramp
tran 20n 4u
meas tran good_below find v(bat_good) at=4u
echo "bat_good_below_range_v = $&good_below"
alter vref dc=1.2410
alter vf3 dc=0

* leakage at 4.2 v, disabled with VDD up
* On and the foot are low, vb is held low and no tap is selected.
compose foot_off values 0 0 1u 0
compose clear_on values 0 $&vsupply 1u $&vsupply
alter @vfoot[pwl] = foot_off
alter @vclear[pwl] = clear_on
alter von dc=0
compose ramp values 0 4.2 1u 4.2
alter @vvbat[pwl] = ramp
tran 20n 4u
meas tran leak_disabled avg i(vvbat) from=3u to=4u
let leak_disabled_na = -leak_disabled*1e9
echo "leakage_disabled_na = $&leak_disabled_na"

* step of 3 v in 1 us, disabled
compose ramp values 0 1.2 2u 1.2 3u 4.2
alter @vvbat[pwl] = ramp
tran 10n 10u
meas tran vb_peak max v(vb) from=0 to=10u
echo "vb_max_disabled_v = $&vb_peak"

* VDD at 0 v
alter vdd dc=0
alter vdd_battery dc=0
alter ibias dc=0
alter vref dc=0
compose zero values 0 0 1u 0
alter @vclear[pwl] = zero
compose ramp values 0 4.2 1u 4.2
alter @vvbat[pwl] = ramp
tran 20n 4u
meas tran leak_unpowered avg i(vvbat) from=3u to=4u
let leak_unpowered_na = -leak_unpowered*1e9
meas tran vb_rest find v(vb) at=4u
echo "leakage_unpowered_na = $&leak_unpowered_na"
echo "vb_unpowered_v = $&vb_rest"
compose ramp values 0 1.2 2u 1.2 3u 4.2
alter @vvbat[pwl] = ramp
tran 10n 10u
meas tran vb_peak max v(vb) from=0 to=10u
echo "vb_max_unpowered_v = $&vb_peak"
.endc
.end
