vanbor_bias block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/vanbor_bias.spice
.param vdd=1.8

.param ramp=10u
.option method=gear reltol=1e-4 abstol=1e-14

vdd vdd 0 pwl 0 0 {ramp} {vdd}
vblock vdd vddblock 0
ven en 0 pwl 0 0 {ramp} {vdd}
vref vref 0 1.234
xbias vddblock 0 en vref pb_ptat nb_ptat pb_vref nb_vref vanbor_bias

* unit copies into fixed drains
xcopyptatp dptatp pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vptatp dptatp 0 0.9
xcopyptatn dptatn nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
vptatn dptatn 0 0.9
xcopyvrefp dvrefp pb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vvrefp dvrefp 0 0.9
xcopyvrefn dvrefn nb_vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
vvrefn dvrefn 0 0.9

* line loads of the other blocks
cline1 pb_ptat vdd 0.5p
cline2 nb_ptat 0 0.5p

* next stages of the vref lines as in the core, two trim dac units and four calibration sink units
* The copies above stand for one unit of each.
xdaccg daccg pb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vdaccg daccg 0 0.7
xsink2 sink nb_vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink3 sink nb_vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink4 sink nb_vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
vsink sink 0 0.9
cwirep pb_vref vdd 20f
cwiren nb_vref 0 20f

.control
set num_threads=1

* unit currents over temperature
foreach t -20 27 85
  set temp=$t
  tran 0.1u 300u
  meas tran ptatp find i(vptatp) at=299u
  meas tran ptatn find i(vptatn) at=299u
  meas tran vrefp find i(vvrefp) at=299u
  meas tran vrefn find i(vvrefn) at=299u
  meas tran idd find i(vblock) at=299u
  let ptat_p_ua = ptatp*1e6
  let ptat_n_ua = -ptatn*1e6
  let vref_p_ua = vrefp*1e6
  let vref_n_ua = -vrefn*1e6
  let block_ua = idd*1e6
  echo temp_c = $t
  print ptat_p_ua ptat_n_ua vref_p_ua vref_n_ua block_ua
end
set temp=27

* start-up from 1 us and 1 ms ramps, settling to 1% after vdd passes 1.62 V
foreach r 1u 1m
  alterparam ramp=$r
  reset
  tran 0.1u 2.5m
  meas tran t162 when v(vdd)=1.62 rise=1
  meas tran ptatfinal find i(vptatp) at=2.49m
  meas tran vreffinal find i(vvrefp) at=2.49m
  let ptaterror = abs(i(vptatp)/ptatfinal - 1)
  let vreferror = abs(i(vvrefp)/vreffinal - 1)
  meas tran tptat when ptaterror=0.01 fall=last
  meas tran tvref when vreferror=0.01 fall=last
  let settle_ptat_us = (tptat - t162)*1e6
  let settle_vref_us = (tvref - t162)*1e6
  echo ramp = $r
  print settle_ptat_us settle_vref_us
end

* disabled
alterparam ramp=10u
reset
alter ven pwl = [ 0 0 1u 0 ]
tran 0.1u 100u
meas tran idden find i(vblock) at=99u
let disabled_na = idden*1e9
print disabled_na
.endc
.end
