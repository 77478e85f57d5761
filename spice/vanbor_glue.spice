.subckt vanbor_glue vdd vss en por_n bg_ready ref_good vdd_good oa_out n1 nb_ptat
+ cal preset miller_on cal_src hold_fall force_rise armed cal_done_i code_i0 code_i1 code_i2 code_i3 code_i4
+ rst_n clear_n decision sel_fall sel_fall_n cal_n preset_n miller_n calsrc_n cal_done code0 code1 code2 code3 code4
+ code_n0 code_n1 code_n2 code_n3 code_n4

* reset gate
xclear por_n en vss vss vdd vdd clear_n sky130_fd_sc_hd__and2_1
xqualify ref_good vdd_good vss vss vdd vdd good sky130_fd_sc_hd__and2_1
xreset clear_n bg_ready armed late vss vss vdd vdd release sky130_fd_sc_hd__and4_1

* release delay
* good must stay high for about 2 us before rst_n rises, while its fall passes in a few ns. In a deep
* dip at ss_cold the collapsed reference lets vdd_good rise up to 0.8 us before ref_good falls.
xlate_set late_n good vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; switch, minimum length
xlate_on late_n good slow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; switch, minimum length
xlate_sink1 slow nb_ptat sink_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit, two in series for about 0.12 ua
xlate_sink2 sink_mid nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xlate_cap late_n vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; about 0.3 pf, 2 us to half the supply
xlate late_n vss vss vdd vdd late sky130_fd_sc_hd__inv_1
xreset_buf release vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2

* tap select
xselect hold_fall vdd_good force_rise vss vss vdd vdd sel_fall_n sky130_fd_sc_hd__o21bai_1
xselect_inv sel_fall_n vss vss vdd vdd sel_fall sky130_fd_sc_hd__inv_1

* switch complements
xcal_n cal vss vss vdd vdd cal_n sky130_fd_sc_hd__inv_1
xpreset_n preset vss vss vdd vdd preset_n sky130_fd_sc_hd__inv_1
xmiller_n miller_on vss vss vdd vdd miller_n sky130_fd_sc_hd__inv_1
xcalsrc_n cal_src vss vss vdd vdd calsrc_n sky130_fd_sc_hd__inv_1
xcode_n0 code_i0 vss vss vdd vdd code_n0 sky130_fd_sc_hd__inv_1
xcode_n1 code_i1 vss vss vdd vdd code_n1 sky130_fd_sc_hd__inv_1
xcode_n2 code_i2 vss vss vdd vdd code_n2 sky130_fd_sc_hd__inv_1
xcode_n3 code_i3 vss vss vdd vdd code_n3 sky130_fd_sc_hd__inv_1
xcode_n4 code_i4 vss vss vdd vdd code_n4 sky130_fd_sc_hd__inv_1

* output buffers
xcal_done cal_done_i vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_1
xcode0 code_i0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
xcode1 code_i1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
xcode2 code_i2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
xcode3 code_i3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
xcode4 code_i4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1

* decision reader, pair
* The reader compares the op-amp output with n1, which preset ties to it at the start of every bit, so
* it reads which way the output has moved from there. Against the core top it read from a start point
* that moves with VDD, 0.27 V below the top at ff, 85 C and 1.52 V, which cost two codes.
xread_out mirror oa_out common vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; small, its offset is divided by the op-amp gain
xread_n1 first n1 common vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matches xread_out
xload_out mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; lvt for headroom with inputs at 1.4 v
xload_n1 first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; matches xload_out

* reader tail, 0.5 ua while cal is high
xtail1 common nb_ptat foot vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xtail2 common nb_ptat foot vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xtail_on foot cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; switch, drop under 10 mv

* reader second stage
xgain second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy of the load, balances the sink at zero input
xsink second nb_ptat sink vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias unit
xsink_on sink cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; switch, drop under 10 mv
xpark second cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, holds decision low while cal is low
xdecision second vss vss vdd vdd decision sky130_fd_sc_hd__inv_1

* wire load estimates
cwgood good vss 2f
cwrelease release vss 2f
cwselect sel_fall vss 6f ; runs to the divider switches
cwselect_n sel_fall_n vss 6f
cwfirst first vss 2f
cwmirror mirror vss 2f
cwsecond second vss 2f
.ends
