.subckt stress_block vdd vss in a b
xp a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xother a b vss stress_missing
.ends
