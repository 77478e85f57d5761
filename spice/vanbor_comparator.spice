.subckt vanbor_comparator vdd vss nb_ptat inp inm sel_fall out

* input pair
xinp first inp common vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 80 um2 for offset, lvt and a wide w/l keep the tail saturated at 0.6 v
xinm mirror inm common vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; matches xinp

* load mirror
xloadm mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; area like the pair for mirror offset
xloadp first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; matches xloadm

* tail, 2 ua
* Eight units instead of four cut the delay on the dip's 116 mV/us edge from 330 to 250 ns at ff, 85 C.
xtail1 common nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xtail2 common nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xtail3 common nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xtail4 common nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xtail5 common nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xtail6 common nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xtail7 common nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xtail8 common nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit

* starved-pair pull-ups
* Equal small currents are fed into both load nodes. They cancel while the pair runs, and they hold the
* first stage high, so the output low, once the inputs fall below the pair's range.
xkeepn keep nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; quarter of a bias unit
xkeepd keep keep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; diode for the pull-ups
xkeepm mirror keep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the diode, about 30 na
xkeepf first keep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches xkeepm

* hysteresis
* While the output is low or the rising tap is selected, a diode copy feeds the first-stage node, so VDD
* must climb a few mV past the rising tap before the output rises. The falling crossing, which calibration
* sets, is left alone. The second switch covers the rising tap forced after calibration, which the output,
* still high from the first report, would leave without this share of the hysteresis.
xhystsrc1 hyst keep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two halves of the diode, about 60 na for 4 mv at the 2 ua tail
xhystsrc2 hyst keep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhystsw first out hyst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; switch, minimum size
xhystsel first sel_fall hyst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as xhystsw

* second stage, 0.5 ua
xcs second first vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; w/l of the load, small gate for speed
xsink1 second nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xsink2 second nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit

* bias detector
* The pfet stack is always on and sources about 0.1 ua, so lost goes to vdd whenever nb_ptat is missing.
* Two bias units overpower it once the bias is present.
xstack1 stack1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; six in series give about 0.1 ua
xstack2 stack2 vss stack1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; six in series give about 0.1 ua
xstack3 stack3 vss stack2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; six in series give about 0.1 ua
xstack4 stack4 vss stack3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; six in series give about 0.1 ua
xstack5 stack5 vss stack4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; six in series give about 0.1 ua
xstack6 lost vss stack5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; six in series give about 0.1 ua
xsense1 lost nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xsense2 lost nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xready lost vss vss vdd vdd ready sky130_fd_sc_hd__inv_1

* clamps without bias
xclampf first ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; only has to beat leakage
xclamps second lost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; only has to beat leakage

* output
xbuf1 second vss vss vdd vdd drive sky130_fd_sc_hd__inv_1
xbuf2 drive vss vss vdd vdd out sky130_fd_sc_hd__inv_1

* wire load estimates
cwfirst first vss 3f
cwmirror mirror vss 3f
cwcommon common vss 2f
cwsecond second vss 2f
cwout out vss 6f ; runs to the reset gate and the tap select
.ends
