* whole-circuit harness shared by the trip, ramp and dip benches: supply impedance, clock, enable pin, loads
.model vanbor_ctrl_sim d_cosim simulation="$ROOT/build/cosim/vanbor_ctrl.so" delay=1n

* KLU, the sparse solver, ran the tt trip deck in 70 s of one core instead of 108 s, with the
* thresholds within the supply noise (falling 1.4995 against 1.4987 V)
.options klu

* The controller's XSPICE devices make ngspice lower the truncation tolerance trtol from 7 to 1 for
* the whole circuit. Most decks set xtrtol=7 in their control section to keep the default: the tt
* trip deck then took 24,634 Newton iterations instead of 45,109, its thresholds moved by less than
* 0.1 mV and its residual by 0.02 uV (doc/runtime.rst). The decks whose figure is the response to a
* fast supply edge within nanoseconds of its limit (dip, step, edge, handover) and the stress deck
* keep trtol at 1: on the dip at ff_hot rst_n fell at 1.4404 V with it and at 1.4417 V with
* xtrtol=7, against 1.4402 V with 5 ns steps. The deep-dip rows leave microseconds, so that deck
* sets xtrtol=7.

rsupply noisy vdd 2
cdecouple vdd 0 100p

* The clock runs to the end unless a deck sets clock_pulses after this include. A deck may stop it
* while the logic is armed, which gates its own clock, and start it again with a second and third
* burst (clock2_*, clock3_*) where a deep dip may have cleared the logic; its extractor then checks
* that reset_n was released before each dip, so a burst that ends too early fails the bench.
* Its edges take 20 ns, as from a slow always-on oscillator. Edges of 5 ns cost about a quarter more
* run time in the ramp10 bench and moved the release by 8 ns.
.param clock_pulses=1e9
.param clock2_start=1
.param clock2_pulses=1
.param clock3_start=1
.param clock3_pulses=1
vclock clock_first 0 pulse(0 {vdd} {clock_start} 20n 20n 230n 500n {clock_pulses})
vclock2 clock_second clock_first pulse(0 {vdd} {clock2_start} 20n 20n 230n 500n {clock2_pulses})
vclock3 clock_source clock_second pulse(0 {vdd} {clock3_start} 20n 20n 230n 500n {clock3_pulses})
rclock clock_source clk 1k
ren vdd en 10k
cen en 0 50f

* the reset path of the macro; a bench of the battery threshold adds it with battery.spice
xdut vdd 0 clk en rst_n cal_done code0 code1 code2 code3 code4 nb_ptat vr vanbor_reset

crst rst_n 0 20f
cdone cal_done 0 10f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
