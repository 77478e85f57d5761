vanbor battery select stress bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/vanbor_batsel.spice
.param vdd=1.8
.csparam vs={vdd}
.option method=gear reltol=1e-4 trtol=1

* the supply comes up after the logic inputs, falls with them high and comes back
vdd vdd 0 pwl(0 0 2u 0 3u {vdd} 12u {vdd} 13u 0 15u 0 16u {vdd})
ibias 0 nb_ptat 0.25u
xdiode nb_ptat nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* logic inputs at the supply's full value whatever vdd does
ven en_drive 0 pwl(0 0 1u 0 1.005u {vdd} 18u {vdd} 18.005u 0)
vbat_en bat_en_drive 0 pwl(0 0 1u 0 1.005u {vdd} 18u {vdd} 18.005u 0)
vrelease release_drive 0 pwl(0 0 1u 0 1.005u {vdd})
vgood bat_good_drive 0 pwl(0 0 6u 0 6.005u {vdd} 14u {vdd} 14.005u 0)
vsel0 bat_sel0_drive 0 pwl(0 0 4u 0 4.005u {vdd})
vsel1 bat_sel1_drive 0 pwl(0 0 4u 0 4.005u {vdd} 17u {vdd} 17.005u 0)
vsel2 bat_sel2_drive 0 pwl(0 0 4u 0 4.005u {vdd})
ren en_drive en 2k
rbat_en bat_en_drive bat_en 2k
rrelease release_drive release 2k
rgood bat_good_drive bat_good 5k
rsel0 bat_sel0_drive bat_sel0 2k
rsel1 bat_sel1_drive bat_sel1 2k
rsel2 bat_sel2_drive bat_sel2 2k

xdut vdd 0 nb_ptat en bat_en release bat_sel0 bat_sel1 bat_sel2 bat_good on foot_on vb_clear
+ tap0_fall tap0_rise tap1_fall tap1_rise tap2_fall tap2_rise tap3_fall tap3_rise
+ tap4_fall tap4_rise tap5_fall tap5_rise tap6_fall tap6_rise tap7_fall tap7_rise bat_ok vanbor_batsel

* tap switch gates with the string near 0.6 v
vstring string 0 0.6
xload7f string tap7_fall string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload7r string tap7_rise string 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xloadfoot 0 foot_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
cloadok bat_ok 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 20u
wrdata batsel_stress.txt all
meas tran vdd_max max v(vdd)
echo "vdd_max_v = $&vdd_max"
.endc
.end
