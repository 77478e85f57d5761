vanbor caldip: a 20 us dip to 1.25 V during the calibration search, then the residual offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

* the clock starts at 20 us, so cal rises near 21 us and the search near 23 us at every corner
* the dip starts at 26 us and lasts 20 us, with 1 us edges
vsupply noisy 0 pwl(0 0 10u {vdd} 26u {vdd} 27u 1.25 47u 1.25 48u {vdd})
.param clock_start=20u
.include harness.spice

* op-amp input voltage, closed loop
boffset offset 0 v=v(xdut.a)-v(xdut.b)

.csparam residual_stop=99u

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdd rst_n cal_done code0 code1 code2 code3 code4 offset xdut.cal xdut.vref
tran 100n 100u

* the search must start again after the dip and end near the offset
* residual from VREF settled within 0.2 mV until 1 us before the end of the run, as on the trip bench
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
meas tran b0 find v(code0) at=$&residual_stop
meas tran b1 find v(code1) at=$&residual_stop
meas tran b2 find v(code2) at=$&residual_stop
meas tran b3 find v(code3) at=$&residual_stop
meas tran b4 find v(code4) at=$&residual_stop
let code = 16 * (b4 gt 0.9) + 8 * (b3 gt 0.9) + 4 * (b2 gt 0.9) + 2 * (b1 gt 0.9) + (b0 gt 0.9)

echo "cal_done_us = $&cal_done_us"
echo "code = $&code"
echo "residual_uv = $&residual_uv"
echo "residual_settle_us = $&residual_settle_us"
echo "residual_window_us = $&residual_window_us"
wrdata caldip.txt v(vdd) v(xdut.cal) v(cal_done)
.endc
.end
