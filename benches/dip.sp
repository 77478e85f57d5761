vanbor dip: after release, a 20 us dip to 1.4 V with 5 us edges
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vsupply noisy 0 pwl(0 0 10u {vdd} 60u {vdd} 65u 1.4 85u 1.4 90u {vdd})
.param clock_start=200n
.include harness.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd rst_n cal_done
tran 20n 110u
wrdata dip.txt v(vdd) v(rst_n)
.endc
.end
