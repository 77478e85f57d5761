.subckt vanbor_ctrl_cosim vdd vss clk clear_n vdd_good bg_ready decision cal preset miller_on cal_src
+ hold_fall force_rise armed cal_done code0 code1 code2 code3 code4

* input buffers
xbclk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1
xbclear clear_n vss vss vdd vdd clear_n_buf sky130_fd_sc_hd__buf_1
xbgood vdd_good vss vss vdd vdd vdd_good_buf sky130_fd_sc_hd__buf_1
xbready bg_ready vss vss vdd vdd bg_ready_buf sky130_fd_sc_hd__buf_1
xbdec decision vss vss vdd vdd decision_buf sky130_fd_sc_hd__buf_1

* analog to digital
* the kit buffers swing rail to rail, so a 0.5 to 0.6 V window reads them
* correctly from vdd = 1.1 V up and keeps a low supply reading as reset
ain [clk_buf clear_n_buf vdd_good_buf bg_ready_buf decision_buf]
+ [clk_d clear_n_d vdd_good_d bg_ready_d decision_d] ctrl_in
.model ctrl_in adc_bridge in_low=0.5 in_high=0.6 rise_delay=1n fall_delay=1n

* logic
* vlnggen maps vector bit msb first, so in[4] and out[12] come first here
actrl [decision_d bg_ready_d vdd_good_d clear_n_d clk_d]
+ [code4_d code3_d code2_d code1_d code0_d cal_done_d armed_d force_rise_d hold_fall_d
+ cal_src_d miller_on_d preset_d cal_d] vanbor_ctrl_sim

* digital to analog
* the high level is the corner's nominal supply, which keeps the kit buffers
* below free of static current at 1.62 to 1.98 V
aout [cal_d preset_d miller_on_d cal_src_d hold_fall_d force_rise_d armed_d cal_done_d
+ code0_d code1_d code2_d code3_d code4_d]
+ [cal_l preset_l miller_on_l cal_src_l hold_fall_l force_rise_l armed_l cal_done_l
+ code0_l code1_l code2_l code3_l code4_l] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=2n t_fall=2n

* output buffers
xocal cal_l vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xopreset preset_l vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
xomiller miller_on_l vss vss vdd vdd miller_on sky130_fd_sc_hd__buf_2
xocalsrc cal_src_l vss vss vdd vdd cal_src sky130_fd_sc_hd__buf_2
xohold hold_fall_l vss vss vdd vdd hold_fall sky130_fd_sc_hd__buf_2
xoforce force_rise_l vss vss vdd vdd force_rise sky130_fd_sc_hd__buf_2
xoarmed armed_l vss vss vdd vdd armed sky130_fd_sc_hd__buf_2
xodone cal_done_l vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
xocode0 code0_l vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xocode1 code1_l vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xocode2 code2_l vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xocode3 code3_l vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xocode4 code4_l vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2

.ends
