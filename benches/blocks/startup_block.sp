vanbor_startup block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/vanbor_bias.spice
.include ../../spice/vanbor_startup.spice
.param vdd=1.8
* the supply as a vector for the control section
.csparam vs={vdd}

.option method=gear reltol=1e-4 abstol=1e-14

vdd vdd 0 pwl 0 0 10u {vdd}
ven en 0 pwl 0 0 10u {vdd}
vref vref 0 1.234
xbias vdd 0 en vref pb_ptat nb_ptat pb_vref nb_vref vanbor_bias
vblock vdd vddstart 0
xstartup vddstart 0 en pb_ptat a top bg_ready vanbor_startup

* core emitter through 100 kohm, top into 300 kohm
vemitter drive 0 pwl 0 0 100u 0 900u 0.8
rsource drive a 100k
rload top load 300k
vload load 0 0
cready bg_ready 0 5f

.control
let halfs = vs/2
set num_threads=1
foreach t -20 27 85
  set temp=$t
  tran 0.2u 1m
  meas tran itop find i(vload) at=90u
  meas tran arise find v(a) when v(bg_ready)=$&halfs rise=1 td=50u
  meas tran aoff find v(a) when v(top)=0.3 fall=1 td=50u
  meas tran istatic find i(vblock) at=990u
  echo temp_c = $t
  let inject_ua = itop*1e6
  let bg_ready_a_v = arise
  let inject_off_a_v = aoff
  let static_ua = istatic*1e6
  print inject_ua bg_ready_a_v inject_off_a_v static_ua
end
.endc
.end
