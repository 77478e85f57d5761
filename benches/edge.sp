vanbor edge: after release, a dip to 1.0 V at a set edge rate, reset response against the rate
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

* edge rate in V/s, set by the run
.param edge_rate=1e6
.param t_low={60u + (vdd - 1.0) / edge_rate}
vsupply noisy 0 pwl(0 0 10u {vdd} 60u {vdd} {t_low} 1.0 {t_low + 10u} 1.0 {t_low + 10u + (vdd - 1.0) / edge_rate} {vdd})
.param clock_start=200n
.include harness.spice
* the clock stops when the dip starts, the logic being armed
.param clock_pulses={(60u - 200n) / 500n}
.csparam tstop={t_low + 5u}
.csparam rate={edge_rate}

.control
set num_threads=1
save vdd rst_n
tran 10n $&tstop

* delay from VDD at the bottom of the falling threshold's window, and VDD when rst_n falls
meas tran trelease when v(rst_n)=0.9 rise=1
meas tran tcross when v(vdd)=1.46 fall=1 from=60u
meas tran tfall when v(rst_n)=0.5 fall=1 from=60u
meas tran vdd_fall find v(vdd) at=tfall
let delay_ns = (tfall - tcross)*1e9
let rate_v_us = 1e-6*rate
echo "rate_v_us = $&rate_v_us"
echo "fall_vdd_v = $&vdd_fall"
echo "delay_ns = $&delay_ns"
.endc
.end
