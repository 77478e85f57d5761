* The core's own resistor unit sets the ptat current, so one core branch carries exactly eight ptat units
* at any resistor corner and temperature, which is what the calibration source relies on.
.subckt vanbor_bias_ptat_segment top bottom vss
xunit1 top mid1 vss sky130_fd_pr__res_high_po_2p85 l=111
xunit2 mid1 mid2 vss sky130_fd_pr__res_high_po_2p85 l=111
xunit3 mid2 mid3 vss sky130_fd_pr__res_high_po_2p85 l=111
xunit4 mid3 bottom vss sky130_fd_pr__res_high_po_2p85 l=111
.ends

* four equal res_high_po units of the VREF resistor
.subckt vanbor_bias_vref_segment top bottom vss
xunit1 top mid1 vss sky130_fd_pr__res_high_po_0p69 l=656 ; narrow for little substrate capacitance, 0.8 pF in all, so the string charges in about 2 us
xunit2 mid1 mid2 vss sky130_fd_pr__res_high_po_0p69 l=656
xunit3 mid2 mid3 vss sky130_fd_pr__res_high_po_0p69 l=656
xunit4 mid3 bottom vss sky130_fd_pr__res_high_po_0p69 l=656
.ends

* sense is the amplifier input and rv the resistor top. They are separate ports so that the loop can be
* broken at the amplifier input, and vanbor_bias joins them.
.subckt vanbor_bias_vref vdd vss en en_n vref sense rv pb_ptat nb_ptat pb_vref nb_vref

* amplifier
xmntail1 tail nb_ptat tailmid vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two units in series for about 0.12 uA
xmntail2 tailmid nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; unit
xmninput1 gate sense tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; narrow and long for a high vgs, so the tail sits low
xmninput2 load vref tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as mninput1
xmpload1 gate load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; lvt so the load node stays above the tail at 1.62 V
xmpload2 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as mpload1

* compensation
* The capacitor returns to a copy of the gate voltage instead of vss. It then holds almost no charge in
* regulation, so the tail need not charge it at start-up, and 1/gm of the copy is the resistor of the zero.
xccomp gate hold sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, dominant pole near 1 kHz at tt
xmphold hold pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy
xmnhold hold hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as mnvref, about 0.45 Mohm with 1.8 pF puts the zero near 200 kHz

* pb_vref and nb_vref
xmnvref pb_vref gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; high vgs keeps the amplifier output above its tail
xmpvrefdiode pb_vref pb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit diode
xmpvrefline nb_vref pb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy
xmnvrefline nb_vref nb_vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; unit diode

* resistor
xmppass rv pb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy feeds the resistor
xrvref1 rv rv1 vss vanbor_bias_vref_segment ; sixteen units in all, about 4.96 Mohm, which centres the unit current between ss cold and ff hot
xrvref2 rv1 rv2 vss vanbor_bias_vref_segment
xrvref3 rv2 rv3 vss vanbor_bias_vref_segment
xrvref4 rv3 vss vss vanbor_bias_vref_segment

* power-down
xmnoffgate gate en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; switch, minimum size
xmnoffhold hold en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; switch, minimum size
xmpoffvref pb_vref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; switch, minimum size
xmnoffvref nb_vref en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; switch, minimum size
.ends

.subckt vanbor_bias vdd vss en vref pb_ptat nb_ptat pb_vref nb_vref

* enable
xmpenable en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; logic inverter, speed irrelevant
xmnenable en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum logic device

* ptat core
xmpcore1 x1 pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy so the lines match every mirror
xmpcore2 y pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy so the lines match every mirror
xmncore1 x1 x1 e1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; lvt and wide, deep in weak inversion, so the diode pfet keeps 50 mv over vdsat at 1.46 v, ss, -20 c
xmncore2 y x1 rt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; same as mncore1
xqcore1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit emitter
xqcore2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; eight units for a ratio of 8
xqcore2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; eight units for a ratio of 8
xqcore2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; eight units for a ratio of 8
xqcore2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; eight units for a ratio of 8
xqcore2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; eight units for a ratio of 8
xqcore2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; eight units for a ratio of 8
xqcore2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; eight units for a ratio of 8
xqcore2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; eight units for a ratio of 8
xrptat1 rt rp1 vss vanbor_bias_ptat_segment ; sixteen core resistor units in all, vt*ln8 over 214 kohm gives 0.25 ua
xrptat2 rp1 rp2 vss vanbor_bias_ptat_segment
xrptat3 rp2 rp3 vss vanbor_bias_ptat_segment
xrptat4 rp3 e2 vss vanbor_bias_ptat_segment

* gate follower
* the follower carries pb_ptat because a diode-connected pfet would sit below the emitter at 1.62 V
xmnfollow vdd y pb_ptat vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; regular vt keeps y above the emitter of q2
xmnsink1 pb_ptat nb_ptat sink vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two units in series for about 0.12 uA
xmnsink2 sink nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; unit

* nb_ptat
xmpnline nb_ptat pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy
xmnnline nb_ptat nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; unit diode

* start-up
xmpkickpull1 kick nb_ptat pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; three in series, weak once running
xmpkickpull2 pull1 nb_ptat pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; l=8 a piece because w=0.42 l=20 has no valid ss model
xmpkickpull3 pull2 nb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as mpkickpull1
xmnkicksense kick nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; unit copy outruns the pull-up
xmnkick pb_ptat kick kickfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; pulls pb_ptat down while the core is dead
xmnkickenable kickfoot en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; no kick while disabled

* vref over resistor
xvref vdd vss en en_n vref rv rv pb_ptat nb_ptat pb_vref nb_vref vanbor_bias_vref

* power-down
xmpoffptat pb_ptat en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; switch, minimum size
xmnoffptat nb_ptat en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; switch, minimum size
xmnoffx1 x1 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; switch, minimum size
xmnoffy y en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; switch, minimum size

cwptat pb_ptat vss 5f ; wire load estimate
cwvref pb_vref vss 5f ; wire load estimate
.ends vanbor_bias
