* timer sense
* An inverter whose output pulls the timer node down once it starts to rise, which makes the slow crossing
* regenerative, so supply noise cannot flip it back. The sense has no inner node: a Schmitt trigger of
* long devices here had its stack nodes kicked to 4.5 V by their own channel charge when the timer was set.
.subckt vanbor_batsel_sense vdd vss in out
xinverter in vss vss vdd vdd out sky130_fd_sc_hd__inv_1
xfeedback in out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; 10 to 35 ua, well below the set pfets
.ends

.subckt vanbor_batsel vdd vss nb_ptat en bat_en release bat_sel0 bat_sel1 bat_sel2 bat_good on foot_on vb_clear
+ tap0_fall tap0_rise tap1_fall tap1_rise tap2_fall tap2_rise tap3_fall tap3_rise
+ tap4_fall tap4_rise tap5_fall tap5_rise tap6_fall tap6_rise tap7_fall tap7_rise bat_ok

* enable
xenable en bat_en vss vss vdd vdd enable sky130_fd_sc_hd__and2_1
xon enable vss vss vdd vdd on sky130_fd_sc_hd__buf_1
xfoot enable vss vss vdd vdd foot_on sky130_fd_sc_hd__buf_2

* code inputs, delayed copies and change detect
* Each bit is compared with a copy delayed by about 10 ns through a current-limited inverter, and the
* difference sets the select timer. The decoder takes the delayed copies, so the hold closes before a new
* tap reaches vb.
xsel_in0 bat_sel0 vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_1
xsel_in1 bat_sel1 vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_1
xsel_in2 bat_sel2 vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_1
xslow0_limit_p slow0_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long, a few ua, its gate fixed so that its channel kicks no node
xslow0_p slow0 sel0 slow0_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, little charge into the slow node
xslow0_n slow0 sel0 slow0_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xslow0_limit_n slow0_down vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; twice the length for about the same delay both ways
xslow0_cap slow0 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 55 ff
xslow1_limit_p slow1_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as xslow0_limit_p
xslow1_p slow1 sel1 slow1_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, little charge into the slow node
xslow1_n slow1 sel1 slow1_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xslow1_limit_n slow1_down vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as xslow0_limit_n
xslow1_cap slow1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xslow2_limit_p slow2_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as xslow0_limit_p
xslow2_p slow2 sel2 slow2_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, little charge into the slow node
xslow2_n slow2 sel2 slow2_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xslow2_limit_n slow2_down vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as xslow0_limit_n
xslow2_cap slow2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcode0 slow0 vss vss vdd vdd code0 sky130_fd_sc_hd__inv_1
xcode1 slow1 vss vss vdd vdd code1 sky130_fd_sc_hd__inv_1
xcode2 slow2 vss vss vdd vdd code2 sky130_fd_sc_hd__inv_1
xchange0 sel0 code0 vss vss vdd vdd change0 sky130_fd_sc_hd__xor2_1
xchange1 sel1 code1 vss vss vdd vdd change1 sky130_fd_sc_hd__xor2_1
xchange2 sel2 code2 vss vss vdd vdd change2 sky130_fd_sc_hd__xor2_1
* an or3 and an inverter rather than a nor3, whose three-high pull-up let its inputs lift set_n 0.3 V above vdd
xchange change0 change1 change2 vss vss vdd vdd change sky130_fd_sc_hd__or3_1
xchange_n change vss vss vdd vdd set_n sky130_fd_sc_hd__inv_1

* select blanking timer
xselect_set select_timer set_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fills the capacitor in 5 ns at ss, inside the shortest change pulse, long against leakage into the sink at 85 c
xselect_sink select_timer nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; one device, so that no inner node takes its channel charge when nb_ptat collapses, and as long as the kit allows, for about 50 na
xselect_cap select_timer vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4 ; about 0.32 pf, for about 6 us at ss from vdd to the sense threshold
xselect_sense vdd vss select_timer select_idle vanbor_batsel_sense
xselect_open select_idle vss vss vdd vdd open sky130_fd_sc_hd__buf_1

* enable blanking timer
* The node is held at vdd while disabled and runs down after every rise of en and bat_en, which holds vb
* low long enough for a string that floated up to VBAT to come down. The sink has no series switch and
* draws its 50 nA through the set pfet while bat_en is low, because the node between a switch and the sink
* was kicked 0.4 V below vss when en fell and the bias collapsed, with the timer already back at vdd.
xenable_set enable_timer enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; refills in tens of ns against the sense feedback
xenable_sink enable_timer nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as xselect_sink
xenable_cap enable_timer vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; about 0.52 pf
xenable_sense vdd vss enable_timer enable_idle vanbor_batsel_sense
xready enable enable_idle vss vss vdd vdd ready sky130_fd_sc_hd__and2_1
xclear ready vss vss vdd vdd vb_clear sky130_fd_sc_hd__inv_1

* hysteresis select
xgood bat_good vss vss vdd vdd good sky130_fd_sc_hd__buf_1
* The falling tap is held through the enable blanking, so a battery between the two thresholds reads good
* once the comparator has settled, and one 20 mV below the falling threshold never does.
xfall good vb_clear enable vss vss vdd vdd fall sky130_fd_sc_hd__o21a_1
xrise good enable ready vss vss vdd vdd rise sky130_fd_sc_hd__and3b_1

* decoder and tap drivers
xcode_n0 code0 vss vss vdd vdd code_n0 sky130_fd_sc_hd__inv_1
xcode_n1 code1 vss vss vdd vdd code_n1 sky130_fd_sc_hd__inv_1
xcode_n2 code2 vss vss vdd vdd code_n2 sky130_fd_sc_hd__inv_1
xtap0_fall code_n0 code_n1 code_n2 fall vss vss vdd vdd tap0_fall sky130_fd_sc_hd__and4_1
xtap0_rise code_n0 code_n1 code_n2 rise vss vss vdd vdd tap0_rise sky130_fd_sc_hd__and4_1
xtap1_fall code0 code_n1 code_n2 fall vss vss vdd vdd tap1_fall sky130_fd_sc_hd__and4_1
xtap1_rise code0 code_n1 code_n2 rise vss vss vdd vdd tap1_rise sky130_fd_sc_hd__and4_1
xtap2_fall code_n0 code1 code_n2 fall vss vss vdd vdd tap2_fall sky130_fd_sc_hd__and4_1
xtap2_rise code_n0 code1 code_n2 rise vss vss vdd vdd tap2_rise sky130_fd_sc_hd__and4_1
xtap3_fall code0 code1 code_n2 fall vss vss vdd vdd tap3_fall sky130_fd_sc_hd__and4_1
xtap3_rise code0 code1 code_n2 rise vss vss vdd vdd tap3_rise sky130_fd_sc_hd__and4_1
xtap4_fall code_n0 code_n1 code2 fall vss vss vdd vdd tap4_fall sky130_fd_sc_hd__and4_1
xtap4_rise code_n0 code_n1 code2 rise vss vss vdd vdd tap4_rise sky130_fd_sc_hd__and4_1
xtap5_fall code0 code_n1 code2 fall vss vss vdd vdd tap5_fall sky130_fd_sc_hd__and4_1
xtap5_rise code0 code_n1 code2 rise vss vss vdd vdd tap5_rise sky130_fd_sc_hd__and4_1
xtap6_fall code_n0 code1 code2 fall vss vss vdd vdd tap6_fall sky130_fd_sc_hd__and4_1
xtap6_rise code_n0 code1 code2 rise vss vss vdd vdd tap6_rise sky130_fd_sc_hd__and4_1
xtap7_fall code0 code1 code2 fall vss vss vdd vdd tap7_fall sky130_fd_sc_hd__and4_1
xtap7_rise code0 code1 code2 rise vss vss vdd vdd tap7_rise sky130_fd_sc_hd__and4_1

* hold and output gate
* The hold sits ahead of the gate, so a fall of release, en or bat_en during a hold still takes bat_ok low.
xhold good open vss vss vdd vdd held sky130_fd_sc_hd__dlxtp_1
xgate held release ready vss vss vdd vdd gated sky130_fd_sc_hd__and3_1
xbat_ok gated vss vss vdd vdd bat_ok sky130_fd_sc_hd__buf_2

* wire load estimates
cwenable enable vss 4f
cwgood good vss 4f
cwfall fall vss 8f ; fans out to eight drivers
cwrise rise vss 8f
cwcode0 code0 vss 6f
cwcode1 code1 vss 6f
cwcode2 code2 vss 6f
cwcode_n0 code_n0 vss 6f
cwcode_n1 code_n1 vss 6f
cwcode_n2 code_n2 vss 6f
cwready ready vss 2f
cwopen open vss 2f
cwon on vss 4f
cwfoot foot_on vss 6f
cwclear vb_clear vss 6f
cwtap0_fall tap0_fall vss 6f ; each runs to its switch in the string
cwtap0_rise tap0_rise vss 6f
cwtap1_fall tap1_fall vss 6f
cwtap1_rise tap1_rise vss 6f
cwtap2_fall tap2_fall vss 6f
cwtap2_rise tap2_rise vss 6f
cwtap3_fall tap3_fall vss 6f
cwtap3_rise tap3_rise vss 6f
cwtap4_fall tap4_fall vss 6f
cwtap4_rise tap4_rise vss 6f
cwtap5_fall tap5_fall vss 6f
cwtap5_rise tap5_rise vss 6f
cwtap6_fall tap6_fall vss 6f
cwtap6_rise tap6_rise vss 6f
cwtap7_fall tap7_fall vss 6f
cwtap7_rise tap7_rise vss 6f
.ends
