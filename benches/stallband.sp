vanbor stallband: VDD stalls just above the rising tap's own level while the controller arms, then crosses both thresholds slowly
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

* stall level, set by each row to the falling threshold plus 27 mV at its corner
.param stall=1.526

* supply profile
* 10 us up to the stall, held through calibration and arming, then 2 mV/us up to 1.56 V and,
* after a short hold, 20 mV/us to 1.52 V and 2 mV/us through the falling threshold
.param t1=70u
.param t2={t1 + (1.56 - stall) / 2k}
.param t3={t2 + 6u}
.param t4={t3 + 0.04 / 20k}
.param t5={t4 + 0.05 / 2k}
.csparam tstop={t5}

* No supply noise: the band between the rising tap's own level and the rising threshold is about
* 10 mV wide, and the stall must stay inside it.
vsupply noisy 0 pwl(0 0 10u {stall} {t1} {stall} {t2} 1.56 {t3} 1.56 {t4} 1.52 {t5} 1.47)

* the clock runs until VDD has passed the rising threshold, which arms the logic
.param clock_start=200n
.include harness.spice
.param clock_pulses={floor((t2 - 200n) / 500n)}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdd rst_n cal_done
tran 100n $&tstop
wrdata stallband.txt v(vdd) v(rst_n) v(cal_done)
.endc
.end
