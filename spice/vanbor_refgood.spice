.subckt vanbor_refgood_eight top bottom nb_ptat vss
xunit1 top nb_ptat m1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit, eight in series for about 30 na
xunit2 m1 nb_ptat m2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xunit3 m2 nb_ptat m3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xunit4 m3 nb_ptat m4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xunit5 m4 nb_ptat m5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xunit6 m5 nb_ptat m6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xunit7 m6 nb_ptat m7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xunit8 m7 nb_ptat bottom vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

.subckt vanbor_refgood vdd vss n1 a b nb_ptat pb_ptat cal_src bg_ready ref_good ready

* output-stage replicas
* The output stage is ten 2/5 lvt units at about 5 ua. A replica of one unit's length and a quarter of
* its width carries a fortieth of that, about 125 na in regulation, and adds only 2.5 um2 of gate to n1:
* a larger gate on n1 moved the last decision of the search by one code.
xreplica_low stage_on n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; fortieth of the output stage
xreplica_high saturated n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; matches xreplica_low

* low limit, a quarter of the replica's run current
xfloor stage_on vss nb_ptat vss vanbor_refgood_eight

* high limit, four times the replica's run current
xceiling1 saturated nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit, 0.25 ua
xceiling2 saturated nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; second unit, 0.5 ua in all

* loop balance
* The pair trips when a leads b by 13 to 25 mV, which happens once the core loses its headroom
* (27 mV at ss_cold, VDD 1.2 V), while the op-amp offset stays within a few mV of zero in regulation.
xbal_a unbalanced_n a bal_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 16 um2 for about 1.5 mv of mismatch
xbal_b bal_mirror b bal_tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; a quarter wider than xbal_a for the trip offset
xbal_load_b bal_mirror bal_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; lvt and wide for headroom at 1.2 v
xbal_load_a unbalanced_n bal_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matches xbal_load_b
xbal_tail bal_tail nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xbal_out unbalanced_n vss vss vdd vdd unbalanced sky130_fd_sc_hd__inv_1

* bias detector
* The pfet stack sources about 0.1 ua at all times, so lost rises whenever nb_ptat is missing
* and the window above would read nothing.
xstack1 stack1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; six in series give about 0.1 ua
xstack2 stack2 vss stack1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xstack3 stack3 vss stack2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xstack4 stack4 vss stack3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xstack5 stack5 vss stack4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xstack6 lost vss stack5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsense1 lost nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xsense2 lost nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit

* window
xstage_off stage_on vss vss vdd vdd stage_off sky130_fd_sc_hd__inv_1
xwindow stage_off saturated lost unbalanced vss vss vdd vdd regulating sky130_fd_sc_hd__nor4_1
xclear regulating cal_src vss vss vdd vdd clear sky130_fd_sc_hd__nor2_1

* calibration start
* A search may start, or start again after an abort, only while the loop regulates, because a
* collapsed reference at 1.2 V can make vdd_good read high. During the search cal_src masks the window.
xready clear bg_ready vss vss vdd vdd ready sky130_fd_sc_hd__and2b_1

* recovery delay
* The timer holds ref_good low for about 20 us after the window closes, longer than the reference
* takes to settle after a dip. The calibration source holds the core top during the search, so
* cal_src stands in for the window there.
xcharge1 charge1 pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; four units in series for about 50 na
xcharge2 charge2 pb_ptat charge1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcharge3 charge3 pb_ptat charge2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcharge4 timer pb_ptat charge3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pf, 20 us to half the supply
xdischarge timer clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; empties the timer in a few ns
xtimer_n timer vss vss vdd vdd timer_n sky130_fd_sc_hd__inv_1
xout timer_n vss vss vdd vdd ref_good sky130_fd_sc_hd__inv_1

* wire load estimates
cwtimer timer vss 2f
cwref ref_good vss 3f
cwn1 n1 vss 2f
cwa a vss 2f
cwb b vss 2f
.ends vanbor_refgood
