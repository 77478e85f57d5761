vanbor deepdip: after release, 20 us dips to 1.2 V and to 1.0 V at 80 mV/us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

* supply profile
* edges at 80 mV/us, 20 us at the bottom, and 60 us between the dips for a new calibration
.param slope=80k
.param t1={60u + (vdd - 1.2) / slope}
.param t2={t1 + 20u}
.param t3={t2 + (vdd - 1.2) / slope}
.param t4={t3 + 60u}
.param t5={t4 + (vdd - 1.0) / slope}
.param t6={t5 + 20u}
.param t7={t6 + (vdd - 1.0) / slope}
.param tstop={t7 + 5u}
.csparam tstop={tstop}
vsupply noisy 0 pwl(0 0 10u {vdd} 60u {vdd} {t1} 1.2 {t2} 1.2 {t3} {vdd} {t4} {vdd} {t5} 1.0 {t6} 1.0 {t7} {vdd})
.param clock_start=200n
.include harness.spice
* the clock stops at each fall, the logic being armed (the extractor checks the release before each dip),
* and runs again from the end of each bottom, for a new calibration where the dip cleared the logic
.param clock_pulses={(60u - 200n) / 500n}
.param clock2_start={t2}
.param clock2_pulses={floor((t4 - t2) / 500n)}
.param clock3_start={t6}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdd rst_n cal_done xdut.cal xdut.vref xdut.por_n xdut.ref_good xdut.vdd_good xdut.armed xdut.por_raw xdut.n1 xdut.xrefgood.timer xdut.cal_src
tran 50n $&tstop
wrdata deepdip.txt v(vdd) v(rst_n)
wrdata deepdip_nodes.txt v(vdd) v(rst_n) v(xdut.cal) v(xdut.vref) v(xdut.por_n) v(xdut.ref_good) v(xdut.vdd_good) v(xdut.armed) v(xdut.por_raw) v(xdut.n1) v(xdut.xrefgood.timer) v(xdut.cal_src) v(cal_done)
.endc
.end
