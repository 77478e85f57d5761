vanbor_bias VREF-current loop gain, broken at the amplifier input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/vanbor_bias.spice
.param vdd=1.8

vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 1.234

* ptat lines for the tail
xbias vdd 0 en vref pb_ptat nb_ptat pb_spare nb_spare vanbor_bias

* loop under test, enabled
* The amplifier input is a gate, so the series source alone gives the loop gain.
xloop vdd 0 en 0 vref sense rv pb_ptat nb_ptat pb_vref nb_vref vanbor_bias_vref
vbreak sense rv dc 0 ac 1

* next stages as in the core, two trim dac units on pb_vref and four calibration sink units on nb_vref
xdacref dacref pb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdaccg daccg pb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vdacref dacref 0 0.5
vdaccg daccg 0 0.7
xsink1 sink nb_vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink2 sink nb_vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink3 sink nb_vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink4 sink nb_vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
vsink sink 0 0.9

* wiring to the core
cwirep pb_vref vdd 20f
cwiren nb_vref 0 20f

.control
set num_threads=1
ac dec 40 0.1 1g
let gain = -v(rv)/v(sense)
let gain_db = db(gain)
let phase = 180*cph(gain)/pi
let loop_gain = gain_db[0]
let pole_level = loop_gain - 3
meas ac pole when gain_db=pole_level fall=1
meas ac crossover when gain_db=0 fall=last
meas ac crossing_phase find phase at=crossover
let crossover_khz = crossover/1e3
let pm = 180 + crossing_phase
echo "loop_gain_db = $&loop_gain"
echo "pole_hz = $&pole"
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&pm"
.endc
.end
