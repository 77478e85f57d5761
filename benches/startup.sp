vanbor startup: bias, start-up and bandgap from VDD ramps of 1 us and 1 ms
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

* supply ramp, its duration set by the value of vrise in seconds
vrise rise 0 1u
bsupply supply 0 v={vdd}*min(1, time/v(rise))
rsupply supply vdd 2
cdecouple vdd 0 100p
ren vdd en 10k
cen en 0 50f

.include reference.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vref bg_ready
tran 10n 40u
wrdata startup_fast.txt v(vdd) v(vref) v(bg_ready)
alter vrise dc=1m

* The extractor wants the last fifth of a run flat, so the slow run goes on 0.3 ms past the ramp. At
* ss_cold VREF sits 0.23% high while VDD is still near 1.5 V, and a run ending 40 us after the ramp
* failed that check.
tran 1u 1.3m
wrdata startup_slow.txt v(vdd) v(vref) v(bg_ready)
.endc
.end
