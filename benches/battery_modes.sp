vanbor battery_modes: bat_sel changes at three VBAT levels, bat_en and en rises, and the battery current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vsupply noisy 0 pwl(0 0 10u {vdd})
.param clock_start=200n
.include harness.spice

* select changes
* Each change is watched for 11 us. The levels lie between the thresholds of both codes of every change
* (2.95 V), above both (3.55 V) and below both (2.5 V).
.param m0=60u
.param a0={m0 + 10u}
.param a1={a0 + 11u}
.param a2={a1 + 11u}
.param a3={a2 + 11u}
.param b0={a0 + 55u}
.param b1={b0 + 11u}
.param b2={b1 + 11u}
.param b3={b2 + 11u}
.param c0={b0 + 62u}
.param c1={c0 + 11u}
.param c2={c1 + 11u}
.param c3={c2 + 11u}
.param c4={c3 + 11u}

* enable rises at code 3
* bat_en falls with VBAT 20 mV below the 2.9 V threshold and again 50 mV above it, then en falls with
* VBAT below it; each low lasts long enough for the string to float up to VBAT.
.param e0={c4 + 11u}
.param e1={e0 + 8u}
.param e2={e1 + 25u}
.param e3={e2 + 8u}
.param e4={e3 + 25u}
.param e5={e4 + 6u}
.param tstop={e5 + 60u}
.csparam tstop={tstop}

* the clock stops at 55 us, the logic being armed, and runs again from the rise of en for a new calibration
.param clock_pulses={(55u - 200n) / 500n}
.param clock2_start={e5}
.param clock2_pulses={floor((tstop - e5) / 500n)}

.include battery.spice
vbattery_ramp battery 0 pwl(0 3.3 {m0} 3.3 {m0 + 3.5u} 2.95 {a0 + 44u} 2.95 {a0 + 50u} 3.55 {b0 + 44u} 3.55
+ {b0 + 54.5u} 2.5 {e0} 2.5 {e0 + 4u} 2.88 {e2} 2.88 {e2 + 1u} 2.95 {e4} 2.95 {e4 + 1u} 2.88)
rbattery_source battery vbat 10

* pins, at the supply's level through their source resistance
* Codes run 3, 4, 0, 7, 0 at 2.95 V, 7, 0, 3, 4 at 3.55 V, 0, 7, 0, 3, 4 at 2.5 V, and 3 for the enables.
vlow_bits low_bits 0 pwl(0 1 {a0} 1 {a0 + 10n} 0 {a2} 0 {a2 + 10n} 1 {a3} 1 {a3 + 10n} 0 {b0} 0 {b0 + 10n} 1
+ {b1} 1 {b1 + 10n} 0 {b2} 0 {b2 + 10n} 1 {b3} 1 {b3 + 10n} 0 {c1} 0 {c1 + 10n} 1 {c2} 1 {c2 + 10n} 0
+ {c3} 0 {c3 + 10n} 1 {c4} 1 {c4 + 10n} 0 {e0} 0 {e0 + 10n} 1)
vhigh_bit high_bit 0 pwl(0 0 {a0} 0 {a0 + 10n} 1 {a1} 1 {a1 + 10n} 0 {a2} 0 {a2 + 10n} 1 {a3} 1 {a3 + 10n} 0
+ {b0} 0 {b0 + 10n} 1 {b1} 1 {b1 + 10n} 0 {b3} 0 {b3 + 10n} 1 {c0} 1 {c0 + 10n} 0 {c1} 0 {c1 + 10n} 1
+ {c2} 1 {c2 + 10n} 0 {c4} 0 {c4 + 10n} 1 {e0} 1 {e0 + 10n} 0)
vbat_en_level bat_en_level 0 pwl(0 1 {e0} 1 {e0 + 10n} 0 {e1} 0 {e1 + 10n} 1 {e2} 1 {e2 + 10n} 0 {e3} 0 {e3 + 10n} 1)
ven_level en_level 0 pwl(0 1 {e4} 1 {e4 + 10n} 0 {e5} 0 {e5 + 10n} 1)
bsel0 sel0_source 0 v=v(noisy)*v(low_bits)
bsel1 sel1_source 0 v=v(noisy)*v(low_bits)
bsel2 sel2_source 0 v=v(noisy)*v(high_bit)
bbat_en bat_en_source 0 v=v(noisy)*v(bat_en_level)
ben en_source 0 v=v(noisy)*v(en_level)
rsel0 sel0_source bat_sel0 10k
rsel1 sel1_source bat_sel1 10k
rsel2 sel2_source bat_sel2 10k
rbat_en_source bat_en_source bat_en 10k
* 100 ohm overrides the harness's 10 kohm pull-up
ren_source en_source en 100

* intervals of the battery measure
vselect select 0 pwl(0 0 {a0 - 1u} 0 {a0 - 1u + 10n} 1 {a0 + 43.5u} 1 {a0 + 43.5u + 10n} 0
+ {b0 - 1u} 0 {b0 - 1u + 10n} 1 {b0 + 43.5u} 1 {b0 + 43.5u + 10n} 0
+ {c0 - 1u} 0 {c0 - 1u + 10n} 1 {c0 + 54.5u} 1 {c0 + 54.5u + 10n} 0)
venable enable 0 pwl(0 0 {e0 + 1u} 0 {e0 + 1u + 10n} 1 {e2 - 0.5u} 1 {e2 - 0.5u + 10n} 0
+ {e2 + 0.5u} 0 {e2 + 0.5u + 10n} 1 {e4 - 0.5u} 1 {e4 - 0.5u + 10n} 0
+ {e4 + 0.5u} 0 {e4 + 0.5u + 10n} 1 {tstop - 0.5u} 1 {tstop - 0.5u + 10n} 0)

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdd battery bat_ok bat_sel0 bat_sel1 bat_sel2 cal_done en bat_en rst_n select enable i(vbattery_ramp)
tran 100n $&tstop

* current into vbat at 3.3 V, enabled, after release
meas tran ibattery avg i(vbattery_ramp) from=56u to=60u
let bat_current_ua = -ibattery * 1e6
echo "bat_current_ua = $&bat_current_ua"
wrdata battery_modes.txt v(vdd) v(battery) v(bat_ok) v(bat_sel0) v(bat_sel1) v(bat_sel2) v(cal_done) v(en) v(bat_en) v(rst_n) v(select) v(enable)
.endc
.end
