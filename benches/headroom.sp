vanbor headroom: reference and comparator in the run state after a slow ramp to the supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

* supply ramp
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 2
cdecouple vdd 0 100p
ren vdd en 10k
cen en 0 50f

.include reference.spice

.control
set num_threads=1
save vdd vref
tran 50n 60u
.endc
.end
