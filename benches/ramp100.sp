vanbor ramp100: VDD from 0 V in 100 us, reset held below threshold, release, and the offset left by a calibration whose search may start while VDD still rises
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vsupply noisy 0 pwl(0 0 100u {vdd})
.param clock_start=200n
.include harness.spice

* op-amp input voltage, closed loop
boffset offset 0 v=v(xdut.a)-v(xdut.b)

* the residual window ends with the run, at least 22 us after release at every corner
.param tstop=150u
.csparam tstop={tstop}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdd rst_n cal_done offset code0 code1 code2 code3 code4 xdut.vref
tran 100n $&tstop

* residual after calibration, as in the trip bench: the window opens when VREF last enters a band of
* 0.2 mV about its value over the last microsecond, and closes at the end of the run
meas tran tdone when v(cal_done)=0.9 rise=1
let vref_from = tstop - 1u
meas tran vref_end avg v(xdut.vref) from=$&vref_from to=$&tstop
let deviation = abs(v(xdut.vref) - vref_end) + 0.4m * (time lt tdone)
meas tran tsettle when deviation=0.2m fall=last
let residual_window_us = (tstop - tsettle) * 1e6
meas tran residual_v avg v(offset) from=$&tsettle to=$&tstop
let residual_uv = abs(residual_v) * 1e6
let residual_signed_uv = residual_v * 1e6

* code at the end of the run
meas tran b0 find v(code0) at=$&tstop
meas tran b1 find v(code1) at=$&tstop
meas tran b2 find v(code2) at=$&tstop
meas tran b3 find v(code3) at=$&tstop
meas tran b4 find v(code4) at=$&tstop
let code = 16 * (b4 gt 0.9) + 8 * (b3 gt 0.9) + 4 * (b2 gt 0.9) + 2 * (b1 gt 0.9) + (b0 gt 0.9)

echo "residual_uv = $&residual_uv"
echo "residual_signed_uv = $&residual_signed_uv"
echo "residual_window_us = $&residual_window_us"
echo "code = $&code"
wrdata ramp100.txt v(vdd) v(rst_n) v(cal_done)
.endc
.end
