vanbor stall152: VDD ramps in 10 us to 1.52 V and stays there, between the thresholds, reset must hold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vsupply supply 0 pwl(0 0 10u 1.52)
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
tran 100n 90u
meas tran vrefmin min v(xdut.vref) from=20u to=90u
meas tran vrefmax max v(xdut.vref) from=20u to=90u
echo "vref_min_v = $&vrefmin"
echo "vref_max_v = $&vrefmax"
wrdata stall152.txt v(vdd) v(rst_n) v(xdut.cal) v(cal_done)
.endc
.end
