vanbor ramp100: VDD from 0 V in 100 us, reset held below threshold and release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vsupply noisy 0 pwl(0 0 100u {vdd})
.param clock_start=200n
.include harness.spice

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdd rst_n cal_done
tran 100n 140u
wrdata ramp100.txt v(vdd) v(rst_n) v(cal_done)
.endc
.end
