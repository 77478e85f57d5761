.subckt vanbor_startup vdd vss en pb_ptat a top bg_ready

* enable
xmpenable en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; logic inverter
xmnenable en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum logic device

* core current detector
xmpsense1 dead pb_ptat sensemid vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; two units in series for about 0.12 uA
xmpsense2 sensemid pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit
xmnsense dead a vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; wide lvt so a near 0.35 V sinks the pull-up
xmnoffdead dead en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; switch, minimum size

* logic
xmpinvert dead_n dead vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; logic inverter
xmninvert dead_n dead vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum logic device
xmpready1 readymid dead vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; nor of dead and en_n
xmpready2 bg_ready en_n readymid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; nor of dead and en_n
xmnready1 bg_ready dead vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum logic device
xmnready2 bg_ready en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum logic device

* injection
xmpinject1 inject pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy, eight give 2 uA
xmpinject2 inject pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy, eight give 2 uA
xmpinject3 inject pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy, eight give 2 uA
xmpinject4 inject pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy, eight give 2 uA
xmpinject5 inject pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy, eight give 2 uA
xmpinject6 inject pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy, eight give 2 uA
xmpinject7 inject pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy, eight give 2 uA
xmpinject8 inject pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit copy, eight give 2 uA
xmpinjectswitch top dead_n inject vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; switch, wide for low drop

cwdead dead vss 2f ; wire load estimate
.ends vanbor_startup
