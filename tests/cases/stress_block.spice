.subckt stress_inner drain gate vss
xn drain gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

* a and b reach the pfet alone, hv only a g5v0d10v5 device, a resistor and a capacitor
.subckt stress_block vdd vss in a b
xp a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
+ as=0.29 ad=0.29 ps=2.58 pd=2.58 ; continued card
xinv in vss vss vdd vdd mid sky130_fd_sc_hd__inv_1
xdeep mid low vss stress_inner
xhigh hv in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcap hv vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
rload hv low 1k
.ends
