vanbor startup: bias, start-up and bandgap from VDD ramps of 1 us and 1 ms
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

* supply ramp, its duration set by the value of vrise in seconds
vrise rise 0 1u
bsupply supply 0 v={vdd}*min(1, time/v(rise))
rsupply supply vdd 2
cdecouple vdd 0 100p
ren vdd en 10k
cen en 0 50f

* run state with code 10000, as the logic holds it before calibration
bcal cal 0 v=0
bcaln cal_n 0 v=v(vdd)
bpreset preset 0 v=0
bpresetn preset_n 0 v=v(vdd)
bmiller miller_on 0 v=v(vdd)
bmillern miller_n 0 v=0
bcalsrc cal_src 0 v=0
bcalsrcn calsrc_n 0 v=v(vdd)
bcode4 code4 0 v=v(vdd)
bcode4n code_n4 0 v=0
bcode3 code3 0 v=0
bcode3n code_n3 0 v=v(vdd)
bcode2 code2 0 v=0
bcode2n code_n2 0 v=v(vdd)
bcode1 code1 0 v=0
bcode1n code_n1 0 v=v(vdd)
bcode0 code0 0 v=0
bcode0n code_n0 0 v=v(vdd)

xbias vdd 0 en vref pb_ptat nb_ptat pb_vref nb_vref vanbor_bias
xstartup vdd 0 en pb_ptat a vref bg_ready vanbor_startup
xbandgap vdd 0 nb_ptat pb_ptat pb_vref nb_vref vref a oa_out oa_out cal cal_n preset preset_n
+ miller_on miller_n cal_src calsrc_n code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4 b n1 vref
+ vanbor_bandgap
xrefdiv vref 0 vr vanbor_refdiv
xcomparator vdd 0 nb_ptat vtap vr vdd_good vanbor_comparator
vtap vtap 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vref bg_ready
tran 10n 40u
wrdata startup_fast.txt v(vdd) v(vref)
alter vrise dc=1m
tran 1u 1.04m
wrdata startup_slow.txt v(vdd) v(vref)
.endc
.end
