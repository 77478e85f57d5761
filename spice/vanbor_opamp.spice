.subckt vanbor_opamp vdd vss nb_ptat inp inm d1 n1 out cc cd

* tail, two ptat units
xmt1 tail nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; unit copy of nb_ptat, 0.25 ua
xmt2 tail nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; second unit, tail 0.5 ua ptat

* input pair
xm1 d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.6 pd=10.6 ; 80 um2, sigma about 0.6 mv, long for first-stage gain over 200
xm2 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.6 pd=10.6 ; matched to xm1

* mirror load, two stacks of four units a side, the w/l of one 4/20 device in 80 um2
xm3a1 d1a1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; the output-stage unit, lvt keeps d1 high at 1.5 v
xm3a2 d1a2 d1 d1a1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm3a3 d1a3 d1 d1a2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm3a4 d1 d1 d1a3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm3b1 d1b1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm3b2 d1b2 d1 d1b1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm3b3 d1b3 d1 d1b2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm3b4 d1 d1 d1b3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4a1 n1a1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; matched to xm3
xm4a2 n1a2 d1 n1a1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4a3 n1a3 d1 n1a2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4a4 n1 d1 n1a3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4b1 n1b1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4b2 n1b2 d1 n1b1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4b3 n1b3 d1 n1b2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4b4 n1 d1 n1b3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output stage, ten units in parallel
* The run current is about twenty times the 0.25 ua of a mirror side, so ten units put the gate at the
* mirror's voltage and n1 sits on d1 at every temperature, which keeps the systematic offset flat.
xm5a out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 5 ua at an inversion coefficient near 10, gm about 45 us
xm5b out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5c out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5d out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5e out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5f out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5g out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5h out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5i out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5j out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* miller capacitor, far plate switched in the bandgap
xcc n1 cc sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pf, kept small because vdd slew through it shows up as input offset

* slew balance
* n1 and d1 both follow vdd, so a vdd edge drives cc*dvdd/dt through the miller capacitor into n1.
* The same capacitor on d1 draws the same current from the diode, and the mirror hands it to n1.
* Its far plate, cd, is switched to vss with the miller capacitor's, so that while the search holds
* both open a rising supply draws no current from d1 alone, which the open-loop decision would read
* as input offset (0.2 pf at 18 mv/us is 3.6 na, about 0.4 mv).
xcd d1 cd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends
