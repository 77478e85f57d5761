vanbor_ctrl cosim wrapper at tt, 1.8 V: calibration, clear, and a supply dip during the search

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cosim/vanbor_ctrl_cosim.spice
.model vanbor_ctrl_sim d_cosim simulation="$ROOT/build/cosim/vanbor_ctrl.so" delay=1n

.param tclk=500n
.param vdd=1.8

* supply
* the dip to 1.25 V lasts 20 us and falls in the middle of the second search
vdd vdd 0 pwl(0 0 2u 1.8 52u 1.8 53u 1.25 73u 1.25 74u 1.8)
vss vss 0 0

* stimulus at unit level, scaled to the supply
vclk clk_u 0 pulse(0 1 0 5n 5n {tclk/2 - 5n} {tclk})
vclear clear_u 0 pwl(0 0 3u 0 3.005u 1 40.2u 1 40.205u 0 41.2u 0 41.205u 1)
vready ready_u 0 pwl(0 0 4.2u 0 4.205u 1)
bclk clk_s 0 v = v(vdd) * v(clk_u)
rclk clk_s clk 1k
bclear clear_n 0 v = v(vdd) * v(clear_u)
bready bg_ready 0 v = v(vdd) * v(ready_u)

* vdd_good falls below 1.5 V, as the comparator reports it
bgood vdd_good 0 v = v(vdd) * v(ready_u) / (1 + exp(-200 * (v(vdd) - 1.5)))

* offset model
* decision is high while the trial code is below 22.5 lsb, so the search must end at 10110
bsum sum 0 v = (16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / max(v(vdd), 0.1)
bdec decision 0 v = v(vdd) * (0.5 + 0.5 * tanh(10 * (22.5 - v(sum))))

xctrl vdd vss clk clear_n vdd_good bg_ready decision cal preset miller_on cal_src
+ hold_fall force_rise armed cal_done code0 code1 code2 code3 code4 vanbor_ctrl_cosim

.control
set num_threads=1
save vdd clk vdd_good decision cal preset miller_on cal_src hold_fall force_rise armed cal_done
+ code0 code1 code2 code3 code4
tran 2n 106u

let tclk = 500n
let half = 0.9

* reset state before calibration
meas tran r0 find v(code0) at=2.5u
meas tran r1 find v(code1) at=2.5u
meas tran r2 find v(code2) at=2.5u
meas tran r3 find v(code3) at=2.5u
meas tran r4 find v(code4) at=2.5u
meas tran hold_reset find v(hold_fall) at=2.5u
let code_reset = 16*(r4 gt half) + 8*(r3 gt half) + 4*(r2 gt half) + 2*(r1 gt half) + (r0 gt half)
let hold_fall_reset = hold_reset gt half
echo "code_reset = $&code_reset"
echo "hold_fall_reset = $&hold_fall_reset"

* first calibration
meas tran t_cal when v(cal)=0.9 rise=1
meas tran t_search_end when v(miller_on)=0.9 rise=1 td=6u
meas tran t_bit0 when v(preset)=0.9 rise=1
meas tran t_bit1 when v(preset)=0.9 rise=2
meas tran t_bit4 when v(preset)=0.9 rise=5
meas tran t_loop when v(cal)=0.9 fall=1
meas tran t_done when v(cal_done)=0.9 rise=1
meas tran t_armed when v(armed)=0.9 rise=1
meas tran t_force_on when v(force_rise)=0.9 rise=1
meas tran t_force_off when v(force_rise)=0.9 fall=1
meas tran t_hold_off when v(hold_fall)=0.9 fall=1
meas tran t_src_off when v(cal_src)=0.9 fall=1
meas tran c0 find v(code0) at=39u
meas tran c1 find v(code1) at=39u
meas tran c2 find v(code2) at=39u
meas tran c3 find v(code3) at=39u
meas tran c4 find v(code4) at=39u
let code_first = 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
let search_clocks = (t_search_end - t_cal) / tclk
let settle_clocks = (t_bit0 - t_cal) / tclk
let bit_clocks = (t_bit1 - t_bit0) / tclk
let bit_clocks_mean = (t_bit4 - t_bit0) / 4 / tclk
let loop_close_clocks = (t_loop - t_search_end) / tclk
let done_clocks = (t_done - t_cal) / tclk
let source_off_clocks = (t_src_off - t_loop) / tclk
let force_clocks = (t_force_off - t_force_on) / tclk
let armed_clocks = (t_armed - t_force_off) / tclk
let t_done_us = t_done * 1e6
let t_armed_us = t_armed * 1e6
let t_hold_off_us = t_hold_off * 1e6
echo "code_first = $&code_first"
echo "search_clocks = $&search_clocks"
echo "settle_clocks = $&settle_clocks"
echo "bit_clocks = $&bit_clocks"
echo "bit_clocks_mean = $&bit_clocks_mean"
echo "loop_close_clocks = $&loop_close_clocks"
echo "source_off_clocks = $&source_off_clocks"
echo "force_clocks = $&force_clocks"
echo "done_clocks = $&done_clocks"
echo "armed_after_force_clocks = $&armed_clocks"
echo "cal_done_time_us = $&t_done_us"
echo "armed_time_us = $&t_armed_us"
echo "hold_fall_off_time_us = $&t_hold_off_us"

* second calibration after clear, with the dip
meas tran t_cal2 when v(cal)=0.9 rise=2
meas tran t_abort when v(cal)=0.9 fall=2
meas tran t_cal3 when v(cal)=0.9 rise=3
meas tran t_search_end2 when v(miller_on)=0.9 rise=1 td=75u
meas tran t_done2 when v(cal_done)=0.9 rise=2
meas tran t_armed2 when v(armed)=0.9 rise=2
meas tran t_good_low when v(vdd_good)=0.9 fall=1
meas tran t_abort_miller when v(miller_on)=0.9 rise=1 td=50u
let t_abort_after = t_abort_miller + 100n
meas tran t_abort_preset when v(preset)=0.9 fall=1 td=$&t_abort_after
meas tran t_abort_source when v(cal_src)=0.9 fall=1 td=50u
meas tran d0 find v(code0) at=105u
meas tran d1 find v(code1) at=105u
meas tran d2 find v(code2) at=105u
meas tran d3 find v(code3) at=105u
meas tran d4 find v(code4) at=105u
let code_dip = 16*(d4 gt half) + 8*(d3 gt half) + 4*(d2 gt half) + 2*(d1 gt half) + (d0 gt half)
let abort_in_search = (t_abort gt t_cal2) * (t_abort lt t_search_end2) * (t_abort lt t_cal3)
let abort_clocks = (t_abort - t_good_low) / tclk
let search_clocks_dip = (t_search_end2 - t_cal3) / tclk
let done_clocks_dip = (t_done2 - t_cal3) / tclk
let t_done2_us = t_done2 * 1e6
let t_armed2_us = t_armed2 * 1e6
echo "code_dip = $&code_dip"
echo "restart = $&abort_in_search"
echo "abort_after_good_low_clocks = $&abort_clocks"
let abort_preset_clocks = (t_abort_preset - t_abort_miller) / tclk
let abort_loop_clocks = (t_abort - t_abort_miller) / tclk
let abort_source_off_clocks = (t_abort_source - t_abort) / tclk
echo "abort_preset_clocks = $&abort_preset_clocks"
echo "abort_loop_clocks = $&abort_loop_clocks"
echo "abort_source_off_clocks = $&abort_source_off_clocks"
echo "search_clocks_dip = $&search_clocks_dip"
echo "done_clocks_dip = $&done_clocks_dip"
echo "cal_done_time_dip_us = $&t_done2_us"
echo "armed_time_dip_us = $&t_armed2_us"
.endc

.end
