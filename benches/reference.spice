* reference and its next stages as in the top level, sequencer outputs held in the run state with
* code 10000 as the logic holds them before calibration; shared by the startup and headroom benches

* sequencer outputs
bcal cal 0 v=0
bpreset preset 0 v=0
bmiller miller_on 0 v=v(vdd)
bcalsrc cal_src 0 v=0
bhold hold_fall 0 v=v(vdd)
bforce force_rise 0 v=0
barmed armed 0 v=0
bdone cal_done_i 0 v=0
bcode4 code_i4 0 v=v(vdd)
bcode3 code_i3 0 v=0
bcode2 code_i2 0 v=0
bcode1 code_i1 0 v=0
bcode0 code_i0 0 v=0

* reference with its next stages as in the top level
xpor vdd 0 por_raw vanbor_por
xschmitt vdd 0 por_raw por_n vanbor_schmitt
xbias vdd 0 en vref pb_ptat nb_ptat pb_vref nb_vref vanbor_bias
xstartup vdd 0 en pb_ptat a vref bg_ready vanbor_startup
xbandgap vdd 0 nb_ptat pb_ptat pb_vref nb_vref vref a oa_out oa_out cal cal_n preset preset_n
+ miller_on miller_n cal_src calsrc_n code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4 b n1 vref
+ vanbor_bandgap
xrefdiv vref 0 vr vanbor_refdiv
xvdddiv vdd 0 en sel_fall sel_fall_n vd vanbor_vdddiv
xcomparator vdd 0 nb_ptat vd vr sel_fall vdd_good vanbor_comparator
xrefgood vdd 0 n1 a b nb_ptat pb_ptat cal_src bg_ready ref_good ready vanbor_refgood
xglue vdd 0 en por_n bg_ready ref_good vdd_good oa_out n1 nb_ptat
+ cal preset miller_on cal_src hold_fall force_rise armed cal_done_i code_i0 code_i1 code_i2 code_i3 code_i4
+ rst_n clear_n decision sel_fall sel_fall_n cal_n preset_n miller_n calsrc_n cal_done code0 code1 code2 code3 code4
+ code_n0 code_n1 code_n2 code_n3 code_n4
+ vanbor_glue
