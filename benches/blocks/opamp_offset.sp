op-amp offset at the decision point, calibration sink on and off
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/vanbor_opamp.spice
.param vdd=1.8

vdd vdd 0 {vdd}
inb vdd nb_ptat 0.25u
xnb nb_ptat nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* both inputs near the unit-branch vbe, the difference swept
vcm cm 0 0.699
vdif inp cm 0
xoa vdd 0 nb_ptat inp cm d1 n1 out cc 0 vanbor_opamp

* calibration sink, 20 units as in the bandgap, split so that 4 units (1 ua) stay on when the sink is off,
* which is the second stage's own bias of a plan without the sink
xkeep1 out nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkeep2 out nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkeep3 out nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkeep4 out nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink1 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink2 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink3 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink4 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink5 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink6 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink7 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink8 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink9 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink10 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink11 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink12 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink13 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink14 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink15 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink16 ck nb_ptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xswitch out sw ck 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
vsw sw 0 {vdd}
vcc cc 0 1.24

.control
set num_threads=1
dc vdif -20m 20m 5u
meas dc on_v when v(out)=1.24
let on_uv = -on_v*1e6
echo "offset_sink_on_uv = $&on_uv"

* sink off
alter vsw dc=0
dc vdif -20m 20m 5u
meas dc off_v when v(out)=1.24
let off_uv = -off_v*1e6
let shift_uv = off_uv - dc1.on_uv
echo "offset_sink_off_uv = $&off_uv"
echo "offset_shift_uv = $&shift_uv"
.endc
.end
