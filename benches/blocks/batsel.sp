vanbor battery select block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/vanbor_batsel.spice
.param vdd=1.8
* Trapezoidal integration rings on the lightly loaded gate outputs. With the default tolerances the hold
* latch flipped for a nanosecond with its gate low at ff, 85 C, where the timer sense switches.
.option method=gear reltol=1e-4 trtol=1
* the supply as a vector for the control section
.csparam vs={vdd}

* supply and bias
* The PTAT unit follows absolute temperature (0.25 ua at 27 c). The resistor corners move it by about
* -15 and +25 percent, which the scale source covers.
vdd vdd 0 {vdd}
vbias_scale bias_scale 0 1
bbias 0 nb_ptat i=v(bias_scale)*0.25u*(temper+273.15)/300.15
xdiode nb_ptat nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* logic inputs through their source resistance, set per run
ven en_drive 0 dc 0 pwl(0 0)
vbat_en bat_en_drive 0 dc 0 pwl(0 0)
vrelease release_drive 0 dc 0 pwl(0 0)
vgood bat_good_drive 0 dc 0 pwl(0 0)
vsel0 bat_sel0_drive 0 dc 0 pwl(0 0)
vsel1 bat_sel1_drive 0 dc 0 pwl(0 0)
vsel2 bat_sel2_drive 0 dc 0 pwl(0 0)
ren en_drive en 2k
rbat_en bat_en_drive bat_en 2k
rrelease release_drive release 2k
rgood bat_good_drive bat_good 5k ; the comparator's output inverter
rsel0 bat_sel0_drive bat_sel0 2k
rsel1 bat_sel1_drive bat_sel1 2k
rsel2 bat_sel2_drive bat_sel2 2k

xdut vdd 0 nb_ptat en bat_en release bat_sel0 bat_sel1 bat_sel2 bat_good on foot_on vb_clear
+ tap0_fall tap0_rise tap1_fall tap1_rise tap2_fall tap2_rise tap3_fall tap3_rise
+ tap4_fall tap4_rise tap5_fall tap5_rise tap6_fall tap6_rise tap7_fall tap7_rise bat_ok vanbor_batsel

* loads: g5v0d10v5 tap switches with the string tap and vb near 0.6 v, the foot switch, the vb pull-down,
* the comparator enable and the bat_ok pin
vstring string 0 0.6
xload0f string tap0_fall string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload0r string tap0_rise string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload1f string tap1_fall string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload1r string tap1_rise string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload2f string tap2_fall string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload2r string tap2_rise string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload3f string tap3_fall string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload3r string tap3_rise string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload4f string tap4_fall string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload4r string tap4_rise string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload5f string tap5_fall string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload5r string tap5_rise string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload6f string tap6_fall string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload6r string tap6_rise string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload7f string tap7_fall string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload7r string tap7_rise string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xloadfoot 0 foot_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xloadclear string vb_clear 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xloadon on 0 0 vdd vdd on_n sky130_fd_sc_hd__inv_1
xloadok bat_ok 0 0 vdd vdd ok_pin sky130_fd_sc_hd__buf_1
cloadok bat_ok 0 20f

.control
set num_threads=1
let halfs = vs/2
let edge = 5n
let high = vs

* enable blanking, bat_en then en, with bat_good held high throughout
alter ven pwl = [ 0 $&high 30u $&high 30.005u 0 32u 0 32.005u $&high ]
alter vbat_en pwl = [ 0 0 2u 0 2.005u $&high ]
alter vrelease pwl = [ 0 $&high ]
alter vgood pwl = [ 0 $&high ]
alter vsel0 pwl = [ 0 0 ]
alter vsel1 pwl = [ 0 0 ]
alter vsel2 pwl = [ 0 0 ]
tran 10n 50u
meas tran t_bat_en when v(bat_en)=$&halfs rise=1
meas tran t_foot when v(foot_on)=$&halfs rise=1
meas tran t_clear when v(vb_clear)=$&halfs fall=1
meas tran t_ok when v(bat_ok)=$&halfs rise=1
meas tran ok_early max v(bat_ok) from=0 to=$&t_clear
meas tran t_en_low when v(en)=$&halfs fall=1
meas tran t_ok_low when v(bat_ok)=$&halfs fall=1
meas tran t_en when v(en)=$&halfs rise=1 from=31u
meas tran t_clear_en when v(vb_clear)=$&halfs fall=1 from=31u
meas tran i_off avg i(vdd) from=0.5u to=1.9u
let ok_level = v(bat_ok) gt halfs
let clear_level = v(vb_clear) gt halfs
let last = length(ok_level) - 1
let before_last = last - 1
let moments = time[1,$&last]
let window = moments lt 29.9u
let transitions_ok = mean(abs(ok_level[1,$&last] - ok_level[0,$&before_last])*window)*length(moments)
let transitions_clear = mean(abs(clear_level[1,$&last] - clear_level[0,$&before_last])*window)*length(moments)
meas tran i_blank avg i(vdd) from=3u to=8u
meas tran i_on avg i(vdd) from=24u to=29.9u
let enable_blank_us = (t_clear - t_bat_en)*1e6
let bat_ok_enable_us = (t_ok - t_bat_en)*1e6
let enable_blank_en_us = (t_clear_en - t_en)*1e6
let foot_on_ns = (t_foot - t_bat_en)*1e9
let bat_ok_en_fall_ns = (t_ok_low - t_en_low)*1e9
let current_disabled_na = -i_off*1e9
let current_blanking_na = -i_blank*1e9
let current_enabled_na = -i_on*1e9
echo "enable_blank_us = $&enable_blank_us"
echo "enable_blank_en_us = $&enable_blank_en_us"
echo "bat_ok_enable_us = $&bat_ok_enable_us"
echo "bat_ok_max_in_blank_v = $&ok_early"
echo "bat_ok_transitions_enable = $&transitions_ok"
echo "vb_clear_transitions_enable = $&transitions_clear"
echo "foot_on_delay_ns = $&foot_on_ns"
echo "bat_ok_en_fall_ns = $&bat_ok_en_fall_ns"
echo "current_disabled_na = $&current_disabled_na"
echo "current_blanking_na = $&current_blanking_na"
echo "current_enabled_na = $&current_enabled_na"

* select blanking: 0 to 7 with bat_good falling and bouncing, 7 to 0 with it rising, 0 to 3 with a
* glitch on bat_good, and 3 to 4 with the bits 1 us apart
alter ven pwl = [ 0 $&high ]
alter vbat_en pwl = [ 0 $&high ]
alter vgood pwl = [ 0 $&high 15.5u $&high 15.505u 0 16u 0 16.005u $&high 16.2u $&high 16.205u 0 30.6u 0 30.605u $&high 45.3u $&high 45.305u 0 45.6u 0 45.605u $&high 61.5u $&high 61.505u 0 ]
alter vsel0 pwl = [ 0 0 15u 0 15.005u $&high 30u $&high 30.005u 0 45u 0 45.005u $&high 60.3u $&high 60.305u 0 ]
alter vsel1 pwl = [ 0 0 15u 0 15.005u $&high 30u $&high 30.005u 0 45u 0 45.005u $&high 61u $&high 61.005u 0 ]
alter vsel2 pwl = [ 0 0 15u 0 15.005u $&high 30u $&high 30.005u 0 60u 0 60.005u $&high ]
tran 10n 75u
meas tran t_change when v(bat_sel2)=$&halfs rise=1
meas tran t_tap when v(tap7_fall)=$&halfs rise=1
meas tran t_fall when v(bat_ok)=$&halfs fall=1 from=14u
meas tran t_back when v(bat_sel2)=$&halfs fall=1
meas tran t_rise when v(bat_ok)=$&halfs rise=1 from=29u
meas tran t_last when v(bat_sel1)=$&halfs fall=1 from=59u
meas tran t_fall_last when v(bat_ok)=$&halfs fall=1 from=59u
let tap_delay_ns = (t_tap - t_change)*1e9
let select_blank_fall_us = (t_fall - t_change)*1e6
let select_blank_rise_us = (t_rise - t_back)*1e6
let select_blank_last_us = (t_fall_last - t_last)*1e6
echo "tap_delay_ns = $&tap_delay_ns"
echo "select_blank_fall_us = $&select_blank_fall_us"
echo "select_blank_rise_us = $&select_blank_rise_us"
echo "select_blank_after_last_bit_us = $&select_blank_last_us"
let ok_level = v(bat_ok) gt halfs
let last = length(ok_level) - 1
let before_last = last - 1
let changes = abs(ok_level[1,$&last] - ok_level[0,$&before_last])
let moments = time[1,$&last]
let window = (moments gt 14.9u) * (moments lt 29.9u)
let transitions_0to7 = mean(changes*window)*length(changes)
let window = (moments gt 29.9u) * (moments lt 44.9u)
let transitions_7to0 = mean(changes*window)*length(changes)
let window = (moments gt 44.9u) * (moments lt 59.9u)
let transitions_0to3 = mean(changes*window)*length(changes)
let window = (moments gt 59.9u)
let transitions_3to4 = mean(changes*window)*length(changes)
echo "bat_ok_transitions_0to7 = $&transitions_0to7"
echo "bat_ok_transitions_7to0 = $&transitions_7to0"
echo "bat_ok_transitions_0to3 = $&transitions_0to3"
echo "bat_ok_transitions_3to4 = $&transitions_3to4"

* gating by release, bat_en and en, also during a hold
alter ven pwl = [ 0 $&high 30u $&high 30.005u 0 32u 0 32.005u $&high ]
alter vbat_en pwl = [ 0 $&high 16u $&high 16.005u 0 18u 0 18.005u $&high 46u $&high 46.005u 0 48u 0 48.005u $&high ]
alter vrelease pwl = [ 0 $&high 12u $&high 12.005u 0 14u 0 14.005u $&high 61u $&high 61.005u 0 63u 0 63.005u $&high ]
alter vgood pwl = [ 0 $&high ]
alter vsel0 pwl = [ 0 0 45u 0 45.005u $&high 60u $&high 60.005u 0 ]
alter vsel1 pwl = [ 0 0 60u 0 60.005u $&high ]
alter vsel2 pwl = [ 0 0 ]
tran 10n 68u
meas tran t_release_low when v(release)=$&halfs fall=1
meas tran t_ok_release when v(bat_ok)=$&halfs fall=1
meas tran t_hold_low when v(bat_en)=$&halfs fall=2
meas tran t_ok_hold when v(bat_ok)=$&halfs fall=4
let bat_ok_release_fall_ns = (t_ok_release - t_release_low)*1e9
let bat_ok_hold_fall_ns = (t_ok_hold - t_hold_low)*1e9
echo "bat_ok_release_fall_ns = $&bat_ok_release_fall_ns"
echo "bat_ok_fall_in_hold_ns = $&bat_ok_hold_fall_ns"
linearize v(bat_ok)
let errors = 0
* sample times and the bat_ok level wanted there
compose sample_us values 11.9 13 14.9 17 29 31 44.9 45.5 47 59 60.5 62 63.5
compose wanted values 1 0 1 0 1 0 1 1 0 1 1 0 1
let k = 0
while k < length(sample_us)
  let index = floor(sample_us[k]*100 + 0.5)
  let level = v(bat_ok)[index]/vs
  if abs(level - wanted[k]) > 0.1
    let errors = errors + 1
  end
  let k = k + 1
end
echo "gating_errors = $&errors"

* timers at the ends of the bias range
foreach scale 0.8 1.25
  alter vbias_scale dc=$scale
  alter ven pwl = [ 0 $&high ]
  alter vbat_en pwl = [ 0 0 1u 0 1.005u $&high ]
  alter vrelease pwl = [ 0 $&high ]
  alter vgood pwl = [ 0 $&high 20.5u $&high 20.505u 0 ]
  alter vsel0 pwl = [ 0 0 20u 0 20.005u $&high ]
  tran 10n 35u
  meas tran t_bat_en when v(bat_en)=$&halfs rise=1
  meas tran t_clear when v(vb_clear)=$&halfs fall=1
  meas tran t_change when v(bat_sel0)=$&halfs rise=1
  meas tran t_fall when v(bat_ok)=$&halfs fall=1
  let enable_blank_us = (t_clear - t_bat_en)*1e6
  let select_blank_us = (t_fall - t_change)*1e6
  if $scale < 1
    echo "enable_blank_us_bias_low = $&enable_blank_us"
    echo "select_blank_us_bias_low = $&select_blank_us"
  else
    echo "enable_blank_us_bias_high = $&enable_blank_us"
    echo "select_blank_us_bias_high = $&select_blank_us"
  end
end
* decode: every code with bat_good low then high, 1 us each, then bat_en low and en low
alter ven pwl = [ 0 $&high 20u $&high 20.005u 0 ]
alter vbat_en pwl = [ 0 $&high 18u $&high 18.005u 0 20u 0 20.005u $&high ]
alter vrelease pwl = [ 0 $&high ]
alter vgood pulse = [ 0 $&high 3u $&edge $&edge 0.995u 2u ]
alter vsel0 pulse = [ 0 $&high 4u $&edge $&edge 1.995u 4u ]
alter vsel1 pulse = [ 0 $&high 6u $&edge $&edge 3.995u 8u ]
alter vsel2 pulse = [ 0 $&high 10u $&edge $&edge 7.995u 16u ]
tran 10n 22u
linearize
let wrong = 0
let disabled_high = 0
let high_min = vs
let low_max = 0
let step = 0
while step < 20
  let index = floor((2.9 + step)*100 + 0.5)
  let count = 0
  let found = -1
  let line = 0
  foreach name tap0_fall tap0_rise tap1_fall tap1_rise tap2_fall tap2_rise tap3_fall tap3_rise tap4_fall tap4_rise tap5_fall tap5_rise tap6_fall tap6_rise tap7_fall tap7_rise
    let level = v($name)[index]
    if level > halfs
      let count = count + 1
      let found = line
      if level < high_min
        let high_min = level
      end
    else
      if level > low_max
        let low_max = level
      end
    end
    let line = line + 1
  end
  if step < 16
    let code = floor(step/2)
    let good = step % 2
    let expected = 2*code + 1 - good
    if count ne 1 or found ne expected
      let wrong = wrong + 1
    end
    if good > 0.5
      echo "decode_good_code$&code = $&found"
    else
      echo "decode_bad_code$&code = $&found"
    end
  else
    let disabled_high = disabled_high + count
  end
  let step = step + 1
end
echo "decode_errors = $&wrong"
echo "taps_high_disabled = $&disabled_high"
echo "tap_high_min_v = $&high_min"
echo "tap_low_max_v = $&low_max"

.endc
.end
