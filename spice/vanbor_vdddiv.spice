.subckt vanbor_vdddiv_sixteen bottom top vss
xr1 m1 bottom vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 1 um by 36 um keeps the substrate capacitance small
xr2 m2 m1 vss sky130_fd_pr__res_high_po w=1 l=36
xr3 m3 m2 vss sky130_fd_pr__res_high_po w=1 l=36
xr4 m4 m3 vss sky130_fd_pr__res_high_po w=1 l=36
xr5 m5 m4 vss sky130_fd_pr__res_high_po w=1 l=36
xr6 m6 m5 vss sky130_fd_pr__res_high_po w=1 l=36
xr7 m7 m6 vss sky130_fd_pr__res_high_po w=1 l=36
xr8 m8 m7 vss sky130_fd_pr__res_high_po w=1 l=36
xr9 m9 m8 vss sky130_fd_pr__res_high_po w=1 l=36
xr10 m10 m9 vss sky130_fd_pr__res_high_po w=1 l=36
xr11 m11 m10 vss sky130_fd_pr__res_high_po w=1 l=36
xr12 m12 m11 vss sky130_fd_pr__res_high_po w=1 l=36
xr13 m13 m12 vss sky130_fd_pr__res_high_po w=1 l=36
xr14 m14 m13 vss sky130_fd_pr__res_high_po w=1 l=36
xr15 m15 m14 vss sky130_fd_pr__res_high_po w=1 l=36
xr16 top m15 vss sky130_fd_pr__res_high_po w=1 l=36
.ends

.subckt vanbor_vdddiv vdd vss en sel_fall sel_fall_n vd

* foot switch
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; wide so its on-resistance stays under 0.1% of the tap leg

* taps at 33.5 (rising) and 34 (falling) of 85 units
* The taps are half a unit apart, two units in parallel, because the comparator's own
* hysteresis and its delay on a slow ramp add about as much again at VDD.
xlow1 foot s16 vss vanbor_vdddiv_sixteen ; 85 units of 1.7 ua in all
xlow2 s16 s32 vss vanbor_vdddiv_sixteen
xunit33 s33 s32 vss sky130_fd_pr__res_high_po w=1 l=36 ; same unit
xhalf1 tap_rise s33 vss sky130_fd_pr__res_high_po w=1 l=36 ; same unit, pairs for half a unit
xhalf2 tap_rise s33 vss sky130_fd_pr__res_high_po w=1 l=36
xhalf3 tap_fall tap_rise vss sky130_fd_pr__res_high_po w=1 l=36
xhalf4 tap_fall tap_rise vss sky130_fd_pr__res_high_po w=1 l=36
xhigh1 tap_fall s50 vss vanbor_vdddiv_sixteen
xhigh2 s50 s66 vss vanbor_vdddiv_sixteen
xhigh3 s66 s82 vss vanbor_vdddiv_sixteen
xunit83 s83 s82 vss sky130_fd_pr__res_high_po w=1 l=36 ; same unit
xunit84 s84 s83 vss sky130_fd_pr__res_high_po w=1 l=36 ; same unit
xunit85 vdd s84 vss sky130_fd_pr__res_high_po w=1 l=36 ; same unit

* speed-up
* balances the comparator's gate load and the substrate capacitance of the lower leg, so the falling
* tap follows a 116 mV/us edge within 1 mV (0.3 pf left vd 6 mV behind)
xcspeed vdd tap_fall sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.85 pf

* tap select
xfall_n tap_fall sel_fall vd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; no dc current, minimum length
xfall_p tap_fall sel_fall_n vd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as its nfet
xrise_n tap_rise sel_fall_n vd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the falling gate
xrise_p tap_rise sel_fall vd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the falling gate

* wire load estimates
cwrise tap_rise vss 2f
cwfall tap_fall vss 2f
cwvd vd vss 5f ; runs to the comparator
.ends
