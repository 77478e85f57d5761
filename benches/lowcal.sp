vanbor lowcal: calibration on a supply that creeps up through the first report, then the trip ramps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

* supply profile
* 1.45 V after 10 us, then 2 mV/us up to 1.62 V, so the search runs within about 50 mV of the first
* report on a rising supply. Then up to {vdd}, and from 120 us, or 16 us after the supply reaches
* {vdd} if that is later, the falling ramp of the trip bench. The way back up is fast, because only
* the falling threshold is judged here.
.param tlow=10u
.param thigh={tlow + 0.17 / 2k}
.param ttop={thigh + (vdd - 1.62) / 20k}
.param tdown={max(120u, ttop + 16u)}
.param t1={tdown + (vdd - 1.54) / 20k}
.param t2={t1 + 0.08 / 2k}
.param t3={t2 + 0.06 / 20k}
.param t4={t3 + 0.10 / 20k}
.param t5={t4 + 0.10 / 20k}
.param t6={t5 + 0.10 / 20k}
.param tstop={t6 + 2u}
.csparam tstop={tstop}
.csparam residual_stop={tdown - 1u}
.csparam supply_top={ttop}
vsupply supply 0 pwl(0 0 {tlow} 1.45 {thigh} 1.62 {ttop} {vdd} {tdown} {vdd} {t1} 1.54 {t2} 1.46 {t3} 1.40
+ {t4} 1.50 {t5} 1.60 {t6} 1.70)

* seeded supply noise, 2 mV rms in 200 ns steps: a comparator that responds in about 0.25 us sees more
* of it than of shorter steps of the same rms, and every step is a time-step breakpoint
vnoise noisy supply dc 0 trrandom(2 200n 0 2m 0)

.include harness.spice

* the clock runs from the start, so the search begins at the first report, and stops at the falling
* ramp, the logic being armed (the extractor fails unless reset_n is high when the ramp starts)
.param clock_start=1u
.param clock_pulses={(tdown - 1u) / 500n}

* op-amp input voltage, closed loop
boffset offset 0 v=v(xdut.a)-v(xdut.b)

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdd rst_n cal_done code0 code1 code2 code3 code4 offset xdut.cal xdut.vref

tran 100n $&tstop

* where the search ran
meas tran tcal when v(xdut.cal)=0.9 rise=1
meas tran tdone when v(cal_done)=0.9 rise=1
meas tran vdd_cal_start_v find v(vdd) when v(xdut.cal)=0.9 rise=1
meas tran vdd_cal_done_v find v(vdd) when v(cal_done)=0.9 rise=1
let cal_start_us = tcal * 1e6
let cal_done_us = tdone * 1e6

* residual at full supply
* The window opens 8 us after the later of cal_done and the supply reaching {vdd}, and closes 1 us
* before the threshold ramp. The supply noise moves VREF by about 1 mV rms, too much for the settling
* band of the trip bench, whose hand-over settles within 7 us at every corner.
let window_start = (tdone gt supply_top) * tdone + (tdone le supply_top) * supply_top + 8u
let residual_window_us = (residual_stop - window_start) * 1e6
meas tran residual_v avg v(offset) from=$&window_start to=$&residual_stop
let residual_uv = abs(residual_v) * 1e6
meas tran vref_v avg v(xdut.vref) from=$&window_start to=$&residual_stop

* code at the end of the window
meas tran b0 find v(code0) at=$&residual_stop
meas tran b1 find v(code1) at=$&residual_stop
meas tran b2 find v(code2) at=$&residual_stop
meas tran b3 find v(code3) at=$&residual_stop
meas tran b4 find v(code4) at=$&residual_stop
let code = 16 * (b4 gt 0.9) + 8 * (b3 gt 0.9) + 4 * (b2 gt 0.9) + 2 * (b1 gt 0.9) + (b0 gt 0.9)

echo "cal_start_us = $&cal_start_us"
echo "cal_done_us = $&cal_done_us"
echo "vdd_cal_start_v = $&vdd_cal_start_v"
echo "vdd_cal_done_v = $&vdd_cal_done_v"
echo "residual_uv = $&residual_uv"
echo "residual_window_us = $&residual_window_us"
echo "vref_v = $&vref_v"
echo "code = $&code"
wrdata lowcal.txt v(vdd) v(rst_n)

.endc
.end
