* whole-circuit harness shared by the trip, ramp and dip benches: supply impedance, clock, enable pin, loads
.model vanbor_ctrl_sim d_cosim simulation="$ROOT/build/cosim/vanbor_ctrl.so" delay=1n

* KLU, the sparse solver, ran the tt trip deck in 70 s of one core instead of 108 s, with the
* thresholds within the supply noise (falling 1.4995 against 1.4987 V)
.options klu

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

* battery rail and pins at rest: VBAT at {vbat}, bat_en high, code 3 (3.0 V). A bench that drives them
* itself sets battery_idle=0 after this include, which opens these drives.
.param vbat=3.3
.param battery_idle=1
.param idle_scale={battery_idle > 0.5 ? 1 : 1e12}
vbattery battery_rest 0 {vbat}
rbattery battery_rest vbat {10*idle_scale}
cbattery vbat 0 10p
rbat_en vdd bat_en {10k*idle_scale}
rbat_sel0 vdd bat_sel0 {10k*idle_scale}
rbat_sel1 vdd bat_sel1 {10k*idle_scale}
rbat_sel2 0 bat_sel2 {10k*idle_scale}
cbat_en bat_en 0 50f
cbat_sel0 bat_sel0 0 50f
cbat_sel1 bat_sel1 0 50f
cbat_sel2 bat_sel2 0 50f

xdut vdd 0 clk en rst_n cal_done code0 code1 code2 code3 code4 vbat bat_en bat_sel0 bat_sel1 bat_sel2 bat_ok vanbor

crst rst_n 0 20f
cbat_ok bat_ok 0 20f
cdone cal_done 0 10f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
