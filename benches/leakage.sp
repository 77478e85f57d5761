vanbor leakage: current into vbat at 4.2 V with bat_en low, then with VDD at 0 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vsupply noisy 0 pwl(0 0 1u 0 3u {vdd} 40u {vdd} 42u 0)
.param clock_start=1
.include harness.spice
.include battery.spice

* VBAT at 4.2 V before VDD, bat_en held low by its driver, code 3
vbattery_drive battery_source 0 pwl(0 0 0.5u 0 1u 4.2)
rbattery_drive battery_source vbat 10
rbat_en_drive 0 bat_en 1k
rsel0_drive vdd bat_sel0 1k
rsel1_drive vdd bat_sel1 1k
rsel2_drive 0 bat_sel2 1k

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdd vbat bat_en en vbattery_drive#branch
tran 100n 80u

* The string floats up to VBAT and settles within a few microseconds, so each current is the mean of its
* last 5 us, and the mean of the 5 us before it is printed beside it as a check of the settling.
let into_vbat = -vbattery_drive#branch
meas tran disabled avg into_vbat from=35u to=40u
meas tran disabled_early avg into_vbat from=30u to=35u
meas tran unpowered avg into_vbat from=75u to=80u
meas tran unpowered_early avg into_vbat from=70u to=75u
meas tran vdd_disabled avg v(vdd) from=35u to=40u
meas tran vdd_unpowered max v(vdd) from=70u to=80u
meas tran bat_en_max max v(bat_en) from=5u to=80u
let disabled_na = disabled*1e9
let disabled_early_na = disabled_early*1e9
let unpowered_na = unpowered*1e9
let unpowered_early_na = unpowered_early*1e9
let vbat_na = disabled_na
if unpowered_na > disabled_na
  let vbat_na = unpowered_na
end
echo "vdd_disabled_v = $&vdd_disabled"
echo "vdd_unpowered_v = $&vdd_unpowered"
echo "bat_en_max_v = $&bat_en_max"
echo "disabled_na = $&disabled_na"
echo "disabled_early_na = $&disabled_early_na"
echo "unpowered_na = $&unpowered_na"
echo "unpowered_early_na = $&unpowered_early_na"
echo "vbat_na = $&vbat_na"
.endc
.end
