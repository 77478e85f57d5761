.subckt vanbor_opamp vdd vss nb_ptat inp inm d1 n1 out cc

* tail, two ptat units
xmt1 tail nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; unit copy of nb_ptat, 0.25 ua
xmt2 tail nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; second unit, tail 0.5 ua ptat

* input pair
xm1 d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.6 pd=10.6 ; 80 um2, sigma about 0.6 mv, long for first-stage gain over 200
xm2 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.6 pd=10.6 ; matched to xm1

* mirror load
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 as=1.16 ad=1.16 ps=8.6 pd=8.6 ; 80 um2 like the pair, lvt keeps d1 high at 1.5 v
xm4 n1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 as=1.16 ad=1.16 ps=8.6 pd=8.6 ; matched to xm3

* output stage
xm5 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.6 pd=80.6 ; weak inversion at 5 ua for the most gm into the core load

* miller capacitor, far plate switched in the bandgap
xcc n1 cc sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pf, kept small because vdd slew through it shows up as input offset

cw1 n1 vss 5f ; wire load estimate
cw2 out vss 10f ; wire load estimate
.ends
