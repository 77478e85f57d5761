vanbor brownout: after release, VDD down to 0.6 V and back at 5 mV/us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

* supply profile
.param slope=5k
.param t1={60u + (vdd - 0.6) / slope}
.param t2={t1 + 5u}
.param t3={t2 + (vdd - 0.6) / slope}
.param tstop={t3 + 10u}
.csparam tstop={tstop}
vsupply noisy 0 pwl(0 0 10u {vdd} 60u {vdd} {t1} 0.6 {t2} 0.6 {t3} {vdd})
.param clock_start=200n
.include harness.spice
* the clock stops when the fall starts, the logic being armed (the extractor checks the release), and
* runs again from the bottom, where the power-on detector has cleared the logic
.param clock_pulses={(60u - 200n) / 500n}
.param clock2_start={t2}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdd rst_n cal_done xdut.cal xdut.por_n xdut.ref_good xdut.vdd_good
tran 100n $&tstop

wrdata brownout.txt v(vdd) v(rst_n)
wrdata brownout_flags.txt v(vdd) v(xdut.por_n) v(xdut.ref_good) v(xdut.vdd_good) v(xdut.cal)
.endc
.end
