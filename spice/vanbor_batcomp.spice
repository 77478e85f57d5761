.subckt vanbor_batcomp vdd vss nb_ptat on vb vr bat_good

* enable
* The bias units return to rail, so a low on leaves the block without current and starves the bias
* detector, which then clamps bat_good low. The second-stage sink returns to vss instead, because
* rail would otherwise drain backwards through it into the clamped second-stage node.
xrail rail on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; about 10 mv at 0.5 ua

* input pair
xinp first vb common vss sky130_fd_pr__nfet_01v8_lvt w=36 l=10 as=10.44 ad=10.44 ps=72.58 pd=72.58 ; 360 um2, 0.41 mv of the 0.6 mv sigma, weak inversion
xinm mirror vr common vss sky130_fd_pr__nfet_01v8_lvt w=36 l=10 as=10.44 ad=10.44 ps=72.58 pd=72.58 ; matches xinp

* load mirror
xloadm mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; strong inversion, gm a third of the pair's, so 0.4 mv of sigma
xloadp first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matches xloadm

* tail, 0.25 ua
xtail common nb_ptat rail vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit

* starved-pair pull-ups
* Equal small currents into both load nodes cancel while the pair runs, and hold the first stage high,
* so bat_good low, once vb and vr fall below the pair's range.
xkeepn1 keep nb_ptat keepmid rail sky130_fd_pr__nfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series, an eighth of a unit
xkeepn2 keepmid nb_ptat rail vss sky130_fd_pr__nfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xkeepn1
xkeepd keep keep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; diode for the pull-ups
xkeepm mirror keep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the diode, about 15 na
xkeepf first keep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches xkeepm

* hysteresis
* While bat_good is low a third copy feeds the first-stage node, so vb must rise a few mV past vr
* before bat_good rises again. The falling crossing carries no extra current.
xhystsrc hyst keep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches xkeepm
xhystsw first bat_good hyst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; switch, minimum size

* second stage, 0.12 ua
xcs second first vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; w/l of the load
xsink1 second nb_ptat sinkmid vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two units in series for half a unit
xsink2 sinkmid nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xsink1

* bias detector
* The pfet stack is always on and sources a few tens of nA, so lost goes to vdd whenever nb_ptat or on
* is missing. One bias unit overpowers it once both are present.
xstack1 stack1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; ten in series
xstack2 stack2 vss stack1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; ten in series
xstack3 stack3 vss stack2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; ten in series
xstack4 stack4 vss stack3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; ten in series
xstack5 stack5 vss stack4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; ten in series
xstack6 stack6 vss stack5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; ten in series
xstack7 stack7 vss stack6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; ten in series
xstack8 stack8 vss stack7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; ten in series
xstack9 stack9 vss stack8 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; ten in series
xstack10 lost vss stack9 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; ten in series
xsense lost nb_ptat rail vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xready lost vss vss vdd vdd ready sky130_fd_sc_hd__inv_1

* clamps without bias
xclampf first ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; only has to beat leakage
xclamps second lost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; only has to beat leakage

* output
xbuf1 second vss vss vdd vdd drive sky130_fd_sc_hd__inv_1
xbuf2 drive vss vss vdd vdd bat_good sky130_fd_sc_hd__inv_1

* wire load estimates
cwfirst first vss 3f
cwmirror mirror vss 3f
cwcommon common vss 2f
cwsecond second vss 2f
cwout bat_good vss 5f ; runs to the select logic
.ends
