.subckt vanbor_schmitt vdd vss in out

* inverting schmitt
xmpin1 upper in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long, the slow input draws little crowbar current
xmpin2 out in upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as mpin1
xmnin1 out in lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same length as the pull-up
xmnin2 lower in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; same as mnin1
xmpback upper out vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback sets the upper threshold
xmnback lower out vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback sets the lower threshold

cwout out vss 2f ; wire load estimate
.ends vanbor_schmitt
