* vanbor top level, included by the benches. The d_cosim model vanbor_ctrl_sim is defined by each deck.
.include vanbor_por.spice
.include vanbor_schmitt.spice
.include vanbor_bias.spice
.include vanbor_startup.spice
.include vanbor_opamp.spice
.include vanbor_trimdac.spice
.include vanbor_bandgap.spice
.include vanbor_refdiv.spice
.include vanbor_vdddiv.spice
.include vanbor_comparator.spice
.include vanbor_refgood.spice
.include vanbor_glue.spice
.include vanbor_batdiv.spice
.include vanbor_batcomp.spice
.include vanbor_batsel.spice
.include ../cosim/vanbor_ctrl_cosim.spice

.subckt vanbor vdd vss clk en rst_n cal_done code0 code1 code2 code3 code4
+ vbat bat_en bat_sel0 bat_sel1 bat_sel2 bat_ok
xreset vdd vss clk en rst_n cal_done code0 code1 code2 code3 code4 nb_ptat vr vanbor_reset
xbattery vdd vss nb_ptat en rst_n vr vbat bat_en bat_sel0 bat_sel1 bat_sel2 bat_ok vanbor_battery
.ends

* The reset path and the battery threshold are split so that benches of the reset rows can run the reset
* path alone: the battery blocks more than double the run time of every whole-circuit bench.
.subckt vanbor_reset vdd vss clk en rst_n cal_done code0 code1 code2 code3 code4 nb_ptat vr

* power-on detector
xpor vdd vss por_raw vanbor_por
xschmitt vdd vss por_raw por_n vanbor_schmitt

* bias, start-up and reference
xbias vdd vss en vref pb_ptat nb_ptat pb_vref nb_vref vanbor_bias
xstartup vdd vss en pb_ptat a vref bg_ready vanbor_startup
xbandgap vdd vss nb_ptat pb_ptat pb_vref nb_vref vref a oa_out oa_out cal cal_n preset preset_n
+ miller_on miller_n cal_src calsrc_n code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4 b n1 vref
+ vanbor_bandgap

* dividers and comparator
xrefdiv vref vss vr vanbor_refdiv
xvdddiv vdd vss en sel_fall sel_fall_n vd vanbor_vdddiv
xcomparator vdd vss nb_ptat vd vr sel_fall vdd_good vanbor_comparator

* reference in regulation, calibration start
xrefgood vdd vss n1 a b nb_ptat pb_ptat cal_src bg_ready ref_good ready vanbor_refgood

* reset gate, tap select, decision reader, buffers
xglue vdd vss en por_n bg_ready ref_good vdd_good oa_out n1 nb_ptat
+ cal preset miller_on cal_src hold_fall force_rise armed cal_done_i code_i0 code_i1 code_i2 code_i3 code_i4
+ rst_n clear_n decision sel_fall sel_fall_n cal_n preset_n miller_n calsrc_n cal_done code0 code1 code2 code3 code4
+ code_n0 code_n1 code_n2 code_n3 code_n4
+ vanbor_glue

* sequencer and search
xctrl vdd vss clk clear_n vdd_good ready decision cal preset miller_on cal_src
+ hold_fall force_rise armed cal_done_i code_i0 code_i1 code_i2 code_i3 code_i4
+ vanbor_ctrl_cosim
.ends

* battery threshold, gated by the reset pin so that bat_ok is low whenever reset is asserted
.subckt vanbor_battery vdd vss nb_ptat en rst_n vr vbat bat_en bat_sel0 bat_sel1 bat_sel2 bat_ok
xbatsel vdd vss nb_ptat en bat_en rst_n bat_sel0 bat_sel1 bat_sel2 bat_good bat_on foot_on vb_clear
+ tap0_fall tap0_rise tap1_fall tap1_rise tap2_fall tap2_rise tap3_fall tap3_rise tap4_fall tap4_rise tap5_fall tap5_rise tap6_fall tap6_rise tap7_fall tap7_rise bat_ok
+ vanbor_batsel
xbatdiv vbat vss foot_on vb_clear
+ tap0_fall tap0_rise tap1_fall tap1_rise tap2_fall tap2_rise tap3_fall tap3_rise tap4_fall tap4_rise tap5_fall tap5_rise tap6_fall tap6_rise tap7_fall tap7_rise vb
+ vanbor_batdiv
xbatcomp vdd vss nb_ptat bat_on vb vr bat_good vanbor_batcomp
.ends
