vanbor stress: VDD and VBAT in every order, enables high and low, VBAT steps; largest voltage on a 1.8 V battery device
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

* The supply goes to 1.98 V at every corner, the top of the 1.8 V range, where the stress is largest.
.param vtop=1.98
vsupply noisy 0 pwl(0 0 3u 0 5u {vtop} 72u {vtop} 74u 0 79u 0 81u {vtop})
* The clock never starts, so the logic stays idle and rst_n and bat_ok low. A calibration would cost
* several times this run, and the battery select, divider and comparator run without it.
.param clock_start=1
.include harness.spice
.include battery.spice

* battery
* up before VDD, down with VDD up, steps of 3 V in 1 us, held at 4.2 V while the enables are low and
* while VDD falls, down with VDD at 0 V, and up again after VDD
vbattery_drive battery_source 0 pwl(0 0 1u 0 2u 4.2 28u 4.2 30u 0 32u 0 33u 3 36u 3 37u 0 38u 0 39u 1.2
+ 40u 1.2 41u 4.2 44u 4.2 45u 1.2 47u 1.2 48u 4.2 76u 4.2 77u 0 86u 0 87u 4.2)
rbattery_drive battery_source vbat 10

* logic pins
* Each pin is driven by a gate of the 1.8 V domain, so its high level is VDD: a level source times the
* supply, through the driver's output resistance, with 20 ns edges. The code goes 3, 4, 7, 0.
vbat_en_level bat_en_level 0 pwl(0 1 50u 1 50.02u 0 58u 0 58.02u 1)
ven_level en_level 0 pwl(0 1 54u 1 54.02u 0 62u 0 62.02u 1)
vsel0_level sel0_level 0 pwl(0 1 16u 1 16.02u 0 20u 0 20.02u 1 24u 1 24.02u 0)
vsel1_level sel1_level 0 pwl(0 1 16u 1 16.02u 0 20u 0 20.02u 1 24u 1 24.02u 0)
vsel2_level sel2_level 0 pwl(0 0 16u 0 16.02u 1 24u 1 24.02u 0)
bbat_en_drive bat_en_drive 0 v=v(vdd)*v(bat_en_level)
ben_drive en_drive 0 v=v(vdd)*v(en_level)
bsel0_drive sel0_drive 0 v=v(vdd)*v(sel0_level)
bsel1_drive sel1_drive 0 v=v(vdd)*v(sel1_level)
bsel2_drive sel2_drive 0 v=v(vdd)*v(sel2_level)
rbat_en_drive bat_en_drive bat_en 1k
* en also has the harness pull-up of 10 kohm, which this driver overrides to about 90 mV
ren_drive en_drive en 500
rsel0_drive sel0_drive bat_sel0 1k
rsel1_drive sel1_drive bat_sel1 1k
rsel2_drive sel2_drive bat_sel2 1k

* terminals of every 1.8 V device of the battery select and comparator, from python3 -m vanbor.stress save
.save v(en) v(bat_en) v(vdd) v(xbattery.xbatsel.enable) v(xbattery.bat_on) v(xbattery.foot_on)
.save v(bat_sel0) v(xbattery.xbatsel.sel0) v(bat_sel1) v(xbattery.xbatsel.sel1) v(bat_sel2) v(xbattery.xbatsel.sel2)
.save v(xbattery.xbatsel.slow0_up) v(xbattery.xbatsel.slow0) v(xbattery.xbatsel.slow0_down) v(xbattery.xbatsel.slow1_up) v(xbattery.xbatsel.slow1) v(xbattery.xbatsel.slow1_down)
.save v(xbattery.xbatsel.slow2_up) v(xbattery.xbatsel.slow2) v(xbattery.xbatsel.slow2_down) v(xbattery.xbatsel.code0) v(xbattery.xbatsel.code1) v(xbattery.xbatsel.code2)
.save v(xbattery.xbatsel.change0) v(xbattery.xbatsel.change1) v(xbattery.xbatsel.change2) v(xbattery.xbatsel.change) v(xbattery.xbatsel.set_n) v(xbattery.xbatsel.select_timer)
.save v(nb_ptat) v(xbattery.xbatsel.select_idle) v(xbattery.xbatsel.open) v(xbattery.xbatsel.enable_timer) v(xbattery.xbatsel.enable_idle) v(xbattery.xbatsel.ready)
.save v(xbattery.vb_clear) v(xbattery.bat_good) v(xbattery.xbatsel.good) v(xbattery.xbatsel.fall) v(xbattery.xbatsel.rise) v(xbattery.xbatsel.code_n0)
.save v(xbattery.xbatsel.code_n1) v(xbattery.xbatsel.code_n2) v(xbattery.tap0_fall) v(xbattery.tap0_rise) v(xbattery.tap1_fall) v(xbattery.tap1_rise)
.save v(xbattery.tap2_fall) v(xbattery.tap2_rise) v(xbattery.tap3_fall) v(xbattery.tap3_rise) v(xbattery.tap4_fall) v(xbattery.tap4_rise)
.save v(xbattery.tap5_fall) v(xbattery.tap5_rise) v(xbattery.tap6_fall) v(xbattery.tap6_rise) v(xbattery.tap7_fall) v(xbattery.tap7_rise)
.save v(xbattery.xbatsel.held) v(rst_n) v(xbattery.xbatsel.gated) v(bat_ok) v(xbattery.xbatcomp.rail) v(xbattery.xbatcomp.first)
.save v(xbattery.vb) v(xbattery.xbatcomp.common) v(xbattery.xbatcomp.mirror) v(vr) v(xbattery.xbatcomp.keep) v(xbattery.xbatcomp.keepmid)
.save v(xbattery.xbatcomp.hyst) v(xbattery.xbatcomp.second) v(xbattery.xbatcomp.sinkmid) v(xbattery.xbatcomp.stack1) v(xbattery.xbatcomp.stack2) v(xbattery.xbatcomp.stack3)
.save v(xbattery.xbatcomp.stack4) v(xbattery.xbatcomp.stack5) v(xbattery.xbatcomp.stack6) v(xbattery.xbatcomp.stack7) v(xbattery.xbatcomp.stack8) v(xbattery.xbatcomp.stack9)
.save v(xbattery.xbatcomp.lost) v(xbattery.xbatcomp.ready) v(xbattery.xbatcomp.drive)
.save v(vbat)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n 92u

meas tran vdd_max_v max v(vdd)
meas tran vbat_max_v max v(vbat)
meas tran vb_max_v max v(xbattery.vb)
echo "vdd_max_v = $&vdd_max_v"
echo "vbat_max_v = $&vbat_max_v"
echo "vb_max_v = $&vb_max_v"
wrdata stress.txt all
.endc
.end
