vanbor reference and vdd dividers
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/vanbor_refdiv.spice
.include ../../spice/vanbor_vdddiv.spice
.param vdd=1.8
* the supply as a vector for the control section
.csparam vs={vdd}

* reference divider
vref vref 0 1.234
xref vref 0 vr vanbor_refdiv

* vdd divider
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel sel_fall 0 {vdd}
vseln sel_fall_n 0 0
xvdd vdd 0 en sel_fall sel_fall_n vd vanbor_vdddiv
cw_vd vd 0 1p

.control
set num_threads=1
op
let ref_ratio = v(vr)/v(vref)
let ref_ua = -i(vref)*1e6
echo "vr_v = $&v(vr)"
echo "ref_ratio = $&ref_ratio"
echo "ref_current_ua = $&ref_ua"

let fall_ratio = v(vd)/v(vdd)
let vdd_ua = -i(vdd)*1e6
let vfall = 0.6/fall_ratio
echo "fall_ratio = $&fall_ratio"
echo "fall_threshold_v = $&vfall"
echo "vdd_current_ua = $&vdd_ua"

alter vsel dc=0
alter vseln dc=$&vs
op
let rise_ratio = v(vd)/v(vdd)
let vrise = 0.6/rise_ratio
echo "rise_ratio = $&rise_ratio"
echo "rise_threshold_v = $&vrise"

* off current
alter ven dc=0
op
let off_na = -i(vdd)*1e9
echo "vdd_off_current_na = $&off_na"
.endc
.end
