* whole-circuit harness shared by the trip, ramp and dip benches: supply impedance, clock, enable pin, loads
.model vanbor_ctrl_sim d_cosim simulation="$ROOT/build/cosim/vanbor_ctrl.so" delay=1n

rsupply noisy vdd 2
cdecouple vdd 0 100p

* the clock runs to the end unless a deck sets clock_pulses after this include
* Its edges take 20 ns, as from a slow always-on oscillator. Edges of 5 ns cost about a quarter more
* run time in the ramp10 bench and moved the release by 8 ns.
.param clock_pulses=1e9
vclock clock_source 0 pulse(0 {vdd} {clock_start} 20n 20n 230n 500n {clock_pulses})
rclock clock_source clk 1k
ren vdd en 10k
cen en 0 50f

xdut vdd 0 clk en rst_n cal_done code0 code1 code2 code3 code4 vanbor

crst rst_n 0 20f
cdone cal_done 0 10f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
