vanbor ramp10: VDD from 0 V in 10 us, reset held below threshold, release and idle current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vsupply noisy 0 pwl(0 0 10u {vdd})
.param clock_start=200n
.include harness.spice

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdd rst_n cal_done i(vsupply) xdut.cal
tran 100n 80u
meas tran idd avg i(vsupply) from=65u to=80u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* supply current with the loop open, and the time from the loop opening to cal_done
meas tran tcal_open when v(xdut.cal)=0.8 rise=1
meas tran tcal_close when v(xdut.cal)=0.8 fall=1
meas tran tcal_done when v(cal_done)=0.8 rise=1
meas tran idd_search avg i(vsupply) from=tcal_open to=tcal_close
let idd_search_ua = -idd_search * 1e6
let cal_us = (tcal_done - tcal_open) * 1e6
echo "idd_search_ua = $&idd_search_ua"
echo "cal_us = $&cal_us"
wrdata ramp10.txt v(vdd) v(rst_n) v(cal_done)
.endc
.end
