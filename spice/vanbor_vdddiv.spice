.subckt vanbor_vdddiv vdd vss en sel_fall sel_fall_n vd

* foot switch
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; wide so its on-resistance stays under 0.1% of the tap leg

* taps at 33 (rising) and 34 (falling) of 85 units
xunit1 s1 foot vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit2 s2 s1 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit3 s3 s2 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit4 s4 s3 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit5 s5 s4 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit6 s6 s5 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit7 s7 s6 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit8 s8 s7 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit9 s9 s8 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit10 s10 s9 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit11 s11 s10 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit12 s12 s11 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit13 s13 s12 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit14 s14 s13 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit15 s15 s14 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit16 s16 s15 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit17 s17 s16 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit18 s18 s17 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit19 s19 s18 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit20 s20 s19 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit21 s21 s20 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit22 s22 s21 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit23 s23 s22 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit24 s24 s23 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit25 s25 s24 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit26 s26 s25 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit27 s27 s26 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit28 s28 s27 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit29 s29 s28 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit30 s30 s29 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit31 s31 s30 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit32 s32 s31 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit33 tap_rise s32 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit34 tap_fall tap_rise vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit35 s35 tap_fall vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit36 s36 s35 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit37 s37 s36 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit38 s38 s37 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit39 s39 s38 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit40 s40 s39 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit41 s41 s40 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit42 s42 s41 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit43 s43 s42 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit44 s44 s43 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit45 s45 s44 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit46 s46 s45 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit47 s47 s46 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit48 s48 s47 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit49 s49 s48 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit50 s50 s49 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit51 s51 s50 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit52 s52 s51 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit53 s53 s52 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit54 s54 s53 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit55 s55 s54 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit56 s56 s55 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit57 s57 s56 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit58 s58 s57 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit59 s59 s58 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit60 s60 s59 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit61 s61 s60 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit62 s62 s61 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit63 s63 s62 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit64 s64 s63 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit65 s65 s64 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit66 s66 s65 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit67 s67 s66 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit68 s68 s67 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit69 s69 s68 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit70 s70 s69 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit71 s71 s70 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit72 s72 s71 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit73 s73 s72 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit74 s74 s73 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit75 s75 s74 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit76 s76 s75 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit77 s77 s76 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit78 s78 s77 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit79 s79 s78 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit80 s80 s79 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit81 s81 s80 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit82 s82 s81 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit83 s83 s82 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit84 s84 s83 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance
xunit85 vdd s84 vss sky130_fd_pr__res_high_po w=1 l=36 ; equal unit, 85 in series give 1.7 ua, short and narrow for little substrate capacitance

* speed-up
* balances the comparator's gate load on the falling tap, so a 5 us dip is followed within a few mV
xcspeed vdd tap_fall sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; about 0.3 pf against 0.45 pf of comparator input

* tap select
xfall_n tap_fall sel_fall vd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; no dc current, minimum length
xfall_p tap_fall sel_fall_n vd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as its nfet
xrise_n tap_rise sel_fall_n vd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the falling gate
xrise_p tap_rise sel_fall vd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the falling gate

.ends
