vanbor trip: offset, calibration from a started clock, then down to 1.40 V and up to 1.70 V with seeded supply noise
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
.param tstop={t6 + 2u}
.csparam tstop={tstop}
.csparam residual_stop={tdown - 1u}
vsupply supply 0 pwl(0 0 10u {vdd} {tdown} {vdd} {t1} 1.54 {t2} 1.46 {t3} 1.40 {t4} 1.50 {t5} 1.60 {t6} 1.70)

* seeded supply noise on the threshold ramps, 2 mV rms in 200 ns steps: a comparator that responds in
* about 0.25 us sees more of it than of shorter steps of the same rms, and every step is a time-step
* breakpoint
vnoise noisy supply dc 0 trrandom(2 200n {tdown} 2m 0)

* the clock starts 30 us after the supply, so the offset is read with the loop settled at code 10000
.param clock_start=30u
.include harness.spice

* the clock stops at 70 us, about 12 us after armed, because the armed logic gates it anyway
* and its edges would double the run time of the ramps
.param clock_pulses=80

* op-amp input voltage, closed loop
boffset offset 0 v=v(xdut.a)-v(xdut.b)

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save supply vdd rst_n cal_done code0 code1 code2 code3 code4 offset xdut.cal xdut.vref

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

.endc
.end
