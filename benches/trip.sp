vanbor trip: offset, calibration from a started clock, then down to 1.40 V and up to 1.70 V with seeded supply noise, then VBAT down and up at codes 7 and 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

* supply profile
* 20 mV/us outside the windows, 2 mV/us from 1.54 to 1.46 V falling and from 1.50 to 1.60 V rising,
* which hold every threshold inside the specification's limits
.param tdown=70u
.param t1={tdown + (vdd - 1.54) / 20k}
.param t2={t1 + 0.08 / 2k}
.param t3={t2 + 0.06 / 20k}
.param t4={t3 + 0.10 / 20k}
.param t5={t4 + 0.10 / 2k}
.param t6={t5 + 0.10 / 20k}
.csparam residual_stop={tdown - 1u}
vsupply supply 0 pwl(0 0 10u {vdd} {tdown} {vdd} {t1} 1.54 {t2} 1.46 {t3} 1.40 {t4} 1.50 {t5} 1.60 {t6} 1.70)

* seeded supply noise, 2 mv rms in 100 ns steps, on the threshold ramps
vnoise supply_noise 0 dc 0 trrandom(2 100n {tdown} 2m 0)
bnoise noisy supply v=v(supply_noise)*v(supply_noise_on)

* the clock starts 30 us after the supply, so the offset is read with the loop settled at code 10000
.param clock_start=30u
.include harness.spice

* the clock stops at 70 us, about 12 us after armed, because the armed logic gates it anyway
* and its edges would double the run time of the ramps
.param clock_pulses=80

* battery profile
* After the VDD ramps, code 7 and then code 0 are swept down and up at 100 mV/us outside their windows
* and 2 mV/us inside them. The windows hold every threshold that meets the limits: the falling threshold
* within 1.5% of its value, the rising one from 60 mV above the lowest to 140 mV above the highest.
.param tbattery={t6 + 2u}
.param b1={tbattery + 5u}
.param b2={b1 + 10u}
.param b3={b2 + (3.55 - 3.3495) / 100k}
.param b4={b3 + (3.3495 - 3.2505) / 2k}
.param b5={b4 + 1u}
.param b6={b5 + (3.4895 - 3.3105) / 2k}
.param b7={b6 + 1u}
.param b8={b7 + 6u}
.param b9={b8 + 8u}
.param b10={b9 + (3.55 - 2.639) / 100k}
.param b11={b10 + (2.639 - 2.561) / 2k}
.param b12={b11 + 1u}
.param b13={b12 + (2.779 - 2.621) / 2k}
.param b14={b13 + 1u}
.param tstop={b14 + 6u}
.csparam tstop={tstop}
.param battery_idle=0

* The supply noise ends with the VDD ramps, since its 100 ns steps held the solver to about 15 ns steps
* and took a 100 us tail at 1.70 V from 88 to 156 Newton iterations a microsecond.
vsupply_noise_on supply_noise_on 0 pwl(0 1 {tbattery} 1 {tbattery + 10n} 0)

vbattery_ramp battery 0 pwl(0 {vbat} {tbattery} {vbat} {b1} 3.55 {b2} 3.55 {b3} 3.3495 {b4} 3.2505 {b5} 3.3105
+ {b6} 3.4895 {b7} 3.55 {b8} 3.55 {b9} 3.55 {b10} 2.639 {b11} 2.561 {b12} 2.621 {b13} 2.779 {b14} 2.85)

* seeded battery noise, 5 mv rms in 1 us steps
vbattery_noise battery_noisy battery dc 0 trrandom(2 1u {tbattery} 5m 0)
rbattery_source battery_noisy vbat 10

* battery pins: enabled, code 3 at rest, then 7 and 0; the select lines follow the supply
rbat_en_source vdd bat_en 10k
vlow_bits low_bits 0 pwl(0 1 {b8} 1 {b8 + 10n} 0)
vhigh_bit high_bit 0 pwl(0 0 {tbattery} 0 {tbattery + 10n} 1 {b8} 1 {b8 + 10n} 0)
bsel0 sel0_source 0 v=v(supply)*v(low_bits)
bsel1 sel1_source 0 v=v(supply)*v(low_bits)
bsel2 sel2_source 0 v=v(supply)*v(high_bit)
rsel0 sel0_source bat_sel0 10k
rsel1 sel1_source bat_sel1 10k
rsel2 sel2_source bat_sel2 10k

* threshold ramps of the battery measure, one a code
vsweep sweep 0 pwl(0 0 {b2} 0 {b2 + 10n} 1 {b8 - 1u} 1 {b8 - 1u + 10n} 0 {b9} 0 {b9 + 10n} 1 {tstop - 1u} 1 {tstop - 1u + 10n} 0)

* op-amp input voltage, closed loop
boffset offset 0 v=v(xdut.a)-v(xdut.b)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save supply vdd rst_n cal_done code0 code1 code2 code3 code4 offset xdut.cal xdut.vref
save battery bat_ok bat_sel0 bat_sel1 bat_sel2 sweep

tran 100n $&tstop

* offset before calibration
meas tran offset_v avg v(offset) from=20u to=29u
let offset_uv = offset_v * 1e6

* residual after calibration
* The window opens when VREF last enters a band of 0.2 mV about its value at the end of the window,
* 1 us before the threshold ramp. The deviation is held above the band before cal_done and at zero
* after the window, so that moment lies between the two. The hand-over rings for several microseconds
* after cal_done, and a window at a fixed time took in that ringing.
meas tran tdone when v(cal_done)=0.9 rise=1
let cal_done_us = tdone * 1e6
let vref_from = residual_stop - 1u
meas tran vref_end avg v(xdut.vref) from=$&vref_from to=$&residual_stop
let deviation = abs(v(xdut.vref) - vref_end) * (time lt residual_stop) + 0.4m * (time lt tdone)
meas tran tsettle when deviation=0.2m fall=last
let residual_settle_us = (tsettle - tdone) * 1e6
let residual_window_us = (residual_stop - tsettle) * 1e6
meas tran residual_v avg v(offset) from=$&tsettle to=$&residual_stop
let residual_uv = abs(residual_v) * 1e6
meas tran vref_v avg v(xdut.vref) from=$&tsettle to=$&residual_stop

* code at the end of the window
meas tran b0 find v(code0) at=$&residual_stop
meas tran b1 find v(code1) at=$&residual_stop
meas tran b2 find v(code2) at=$&residual_stop
meas tran b3 find v(code3) at=$&residual_stop
meas tran b4 find v(code4) at=$&residual_stop
let code = 16 * (b4 gt 0.9) + 8 * (b3 gt 0.9) + 4 * (b2 gt 0.9) + 2 * (b1 gt 0.9) + (b0 gt 0.9)

echo "offset_uv = $&offset_uv"
echo "residual_uv = $&residual_uv"
echo "vref_v = $&vref_v"
echo "code = $&code"
echo "cal_done_us = $&cal_done_us"
echo "residual_settle_us = $&residual_settle_us"
echo "residual_window_us = $&residual_window_us"
wrdata trip.txt v(supply) v(vdd) v(rst_n)
wrdata trip_battery.txt v(vdd) v(battery) v(bat_ok) v(bat_sel0) v(bat_sel1) v(bat_sel2) v(sweep)

.endc
.end
