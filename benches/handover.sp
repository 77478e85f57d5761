vanbor handover: VREF through the end of calibration, loop closed from the calibration state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vsupply noisy 0 pwl(0 0 10u {vdd})
.param clock_start=200n
.include harness.spice

.control
set num_threads=1
save vdd rst_n cal_done xdut.vref xdut.cal
tran 10n 70u

* the loop closes when cal falls
meas tran close_s when v(xdut.cal)=0.9 fall=last
meas tran release_s when v(rst_n)=0.9 rise=1
meas tran vref_final find v(xdut.vref) at=69u
let before_at = close_s - 100n
let after_at = close_s + 10u
meas tran vref_before find v(xdut.vref) at=before_at
meas tran vref_low min v(xdut.vref) from=close_s to=after_at
meas tran vref_high max v(xdut.vref) from=close_s to=after_at
meas tran vref_release find v(xdut.vref) at=release_s
let close_us = close_s * 1e6
let release_us = release_s * 1e6
let dip_mv = (vref_low - vref_final) * 1e3
let peak_mv = (vref_high - vref_final) * 1e3
let release_error_mv = (vref_release - vref_final) * 1e3
let step_mv = (vref_final - vref_before) * 1e3
echo "close_us = $&close_us"
echo "release_us = $&release_us"
echo "vref_final_v = $&vref_final"
echo "step_mv = $&step_mv"
echo "dip_mv = $&dip_mv"
echo "peak_mv = $&peak_mv"
echo "release_error_mv = $&release_error_mv"
.endc
.end
