.subckt vanbor_refdiv_eight top bottom vss
xr1 top m1 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal units, 108.5 in series carry 0.6 ua from vref
xr2 m1 m2 vss sky130_fd_pr__res_high_po w=2 l=115
xr3 m2 m3 vss sky130_fd_pr__res_high_po w=2 l=115
xr4 m3 m4 vss sky130_fd_pr__res_high_po w=2 l=115
xr5 m4 m5 vss sky130_fd_pr__res_high_po w=2 l=115
xr6 m5 m6 vss sky130_fd_pr__res_high_po w=2 l=115
xr7 m6 m7 vss sky130_fd_pr__res_high_po w=2 l=115
xr8 m7 bottom vss sky130_fd_pr__res_high_po w=2 l=115
.ends

.subckt vanbor_refdiv vref vss vr

* lower leg, 52.5 units
* 52.5 of 108.5 centres the falling threshold on 1.500 v over the seeds at tt; 52 of 108 gave a mean of
* 1.4935 v on the extracted core. The half unit is two units in parallel.
xlow1 l1 vss vss vanbor_refdiv_eight
xlow2 l2 l1 vss vanbor_refdiv_eight
xlow3 l3 l2 vss vanbor_refdiv_eight
xlow4 l4 l3 vss vanbor_refdiv_eight
xlow5 l5 l4 vss vanbor_refdiv_eight
xlow6 l6 l5 vss vanbor_refdiv_eight
xlow7 l7 l6 vss sky130_fd_pr__res_high_po w=2 l=115
xlow8 l8 l7 vss sky130_fd_pr__res_high_po w=2 l=115
xlow9 l9 l8 vss sky130_fd_pr__res_high_po w=2 l=115
xlow10 l10 l9 vss sky130_fd_pr__res_high_po w=2 l=115
xhalf1 vr l10 vss sky130_fd_pr__res_high_po w=2 l=115
xhalf2 vr l10 vss sky130_fd_pr__res_high_po w=2 l=115

* upper leg, 56 units
xup1 u1 vr vss vanbor_refdiv_eight
xup2 u2 u1 vss vanbor_refdiv_eight
xup3 u3 u2 vss vanbor_refdiv_eight
xup4 u4 u3 vss vanbor_refdiv_eight
xup5 u5 u4 vss vanbor_refdiv_eight
xup6 u6 u5 vss vanbor_refdiv_eight
xup7 vref u6 vss vanbor_refdiv_eight

cw1 vr vss 10f ; wire load estimate, tap to the comparators

.ends
