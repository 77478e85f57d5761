vanbor step: after release, supply steps of 0.36 V in 0.5 us between 1.62 and 1.98 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vsupply noisy 0 pwl(0 0 10u {vdd} 60u {vdd} 60.5u 1.98 70u 1.98 70.5u 1.62 80u 1.62 80.5u 1.98
+ 90u 1.98 90.5u 1.62 100u 1.62 100.5u 1.98)
.param clock_start=200n
.include harness.spice
* the clock stops at the first step, the logic being armed
.param clock_pulses={(60u - 200n) / 500n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd rst_n vr xdut.vref xdut.vd
tran 50n 110u

* reference and its tap against their level before the steps
meas tran vref_before avg v(xdut.vref) from=55u to=60u
meas tran vref_low min v(xdut.vref) from=60u to=110u
meas tran vref_high max v(xdut.vref) from=60u to=110u
meas tran vr_before avg v(vr) from=55u to=60u
meas tran vr_low min v(vr) from=60u to=110u
meas tran vr_high max v(vr) from=60u to=110u
let vref_sag_mv = (vref_before - vref_low)*1e3
let vref_rise_mv = (vref_high - vref_before)*1e3
let vr_sag_mv = (vr_before - vr_low)*1e3
let vr_rise_mv = (vr_high - vr_before)*1e3
echo "vref_sag_mv = $&vref_sag_mv"
echo "vref_rise_mv = $&vref_rise_mv"
echo "vr_sag_mv = $&vr_sag_mv"
echo "vr_rise_mv = $&vr_rise_mv"
wrdata step.txt v(vdd) v(rst_n) v(xdut.vd) v(vr) v(xdut.vref)
.endc
.end
