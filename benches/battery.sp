vanbor battery: after release, VBAT down and up at code 3 with seeded noise, then through the threshold at 10 mV/us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vsupply noisy 0 pwl(0 0 10u {vdd})
.param clock_start=200n
.include harness.spice
* the clock stops at 55 us, the logic being armed by then (the measure fails unless bat_ok is high
* when the first ramp starts)
.param clock_pulses={(55u - 200n) / 500n}

* battery profile
* Code 3 falls from 2.9435 to 2.8565 V and rises from 2.9165 to 3.0835 V at 2 mV/us, which holds every
* threshold that meets the limits, and moves at 100 mV/us outside. The response ramp then runs at
* 10 mV/us from 3.0 V, 10 us ahead of the threshold.
.param s0=60u
.param s1={s0 + (3.3 - 2.9435) / 100k}
.param s2={s1 + (2.9435 - 2.8565) / 2k}
.param s3={s2 + 1u}
.param s4={s3 + (3.0835 - 2.9165) / 2k}
.param s5={s4 + 1u}
.param s6={s5 + 6u}
.param r1={s6 + 1.5u}
.param r2={r1 + (3.0 - 2.75) / 10k}
.param tstop={r2 + 3u}
.csparam tstop={tstop}
.include battery.spice
vbattery_ramp battery 0 pwl(0 3.3 {s0} 3.3 {s1} 2.9435 {s2} 2.8565 {s3} 2.9165 {s4} 3.0835 {s5} 3.15 {s6} 3.15
+ {r1} 3.0 {r2} 2.75)

* seeded battery noise, 5 mv rms in 1 us steps, on the threshold ramps only
vnoise_source noise 0 dc 0 trrandom(2 1u {s0} 5m 0)
vnoise_window noise_on 0 pwl(0 0 {s0} 0 {s0 + 10n} 1 {s6} 1 {s6 + 10n} 0)
bnoise battery_noisy battery v=v(noise)*v(noise_on)
rbattery_source battery_noisy vbat 10

* battery pins: enabled, code 3
rbat_en_source vdd bat_en 10k
rsel0 vdd bat_sel0 10k
rsel1 vdd bat_sel1 10k
rsel2 0 bat_sel2 10k

* intervals of the battery measure
vsweep sweep 0 pwl(0 0 {s0} 0 {s0 + 10n} 1 {s6} 1 {s6 + 10n} 0)
vrespond respond 0 pwl(0 0 {s6 + 0.5u} 0 {s6 + 0.5u + 10n} 1 {tstop - 0.5u} 1 {tstop - 0.5u + 10n} 0)

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdd battery bat_ok bat_sel0 bat_sel1 bat_sel2 sweep respond
tran 100n $&tstop
wrdata battery.txt v(vdd) v(battery) v(bat_ok) v(bat_sel0) v(bat_sel1) v(bat_sel2) v(sweep) v(respond)
.endc
.end
