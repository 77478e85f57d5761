.subckt vanbor_por vdd vss por_raw

* vtn plus vtp branch
xmpdiode1 m m pdiode vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; two in series, the branch stays near 0.1 uA
xmpdiode2 pdiode m vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; same as mpdiode1
xmndiode1 m m ndiode vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; lvt pulls the rising threshold down to about 1.3 V
xmndiode2 ndiode m vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; same as mndiode1

* current comparison
* the lvt pull-up keeps por_raw at vdd from about 0.5 V, so reset is asserted before the branch conducts
xmnmirror por_raw m vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=5 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; short, its gate load sets how fast the branch follows a ramp
xmnextra extra m vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; switched in once tripped, for hysteresis
xmnswitch por_raw raw_n extra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; switch, minimum size
xmppull1 por_raw vss pull1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; six in series for about 0.1 uA at 1.8 V
xmppull2 pull1 vss pull2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; same as mppull1
xmppull3 pull2 vss pull3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; same as mppull1
xmppull4 pull3 vss pull4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; same as mppull1
xmppull5 pull4 vss pull5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; same as mppull1
xmppull6 pull5 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; same as mppull1

* hysteresis
xmpinvert raw_n por_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long, the input moves slowly
xmninvert raw_n por_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same length as mpinvert

xcraw por_raw vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; couples a fast ramp onto por_raw, so reset holds while the branch is still charging
cwraw por_raw vss 2f ; wire load estimate
.ends vanbor_por
