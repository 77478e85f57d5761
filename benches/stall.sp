vanbor stall: VDD ramps in 10 us to 1.45 V and stays there, reset must hold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vsupply supply 0 pwl(0 0 10u 1.45)
* seeded supply noise, 2 mV rms in 200 ns steps: a comparator that responds in about 0.25 us sees more
* of it than of shorter steps of the same rms, and every step is a time-step breakpoint
vnoise noisy supply dc 0 trrandom(2 200n 0 2m 0)
.param clock_start=200n
.include harness.spice

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdd rst_n cal_done xdut.cal xdut.vref
tran 100n 80u
meas tran vrefmin min v(xdut.vref) from=20u to=80u
meas tran calmax max v(xdut.cal) from=0 to=80u
let calibrated = calmax gt 0.7
echo "vref_min_v = $&vrefmin"
echo "calibrated = $&calibrated"
wrdata stall.txt v(vdd) v(rst_n)
.endc
.end
