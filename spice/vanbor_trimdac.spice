.subckt vanbor_trimdac_stack drain gate vss
xmc drain gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 10 um2, sigma about 4 percent of a step, small gate for a fast ref line
.ends

.subckt vanbor_trimdac_cell vss gate left right sel sel_n
xstack c gate vss vanbor_trimdac_stack
xml left sel c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; steering switch, small for charge injection
xmr right sel_n c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; steering switch
.ends

.subckt vanbor_trimdac_divider sum gate out dump vss
xout out gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 16 um2, wide for a low gate drive, the divider's gain error is absorbed by the search
xdump1 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump2 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump3 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump4 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump5 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump6 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump7 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump8 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump9 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump10 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump11 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump12 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump13 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump14 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump15 dump gate sum vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

.subckt vanbor_trimdac vdd vss pb_vref d1 n1 cal cal_n code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4

* reference
* Every ratio is a count of one unit device with a shared gate and bulk, so it holds in any inversion
* level and at any temperature. One pb_vref unit feeds sixteen cell stacks, about 16 na each. The cells
* run at sixteen times the current of one step and a 1:16 divider scales their sum, because at 1 na
* the ref line took about 150 us to charge and 22 us to settle.
xmref ref pb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; the pb_vref unit of the bias

xdiode1 ref ref vss vanbor_trimdac_stack ; the cell stack, diode connected
xdiode2 ref ref vss vanbor_trimdac_stack
xdiode3 ref ref vss vanbor_trimdac_stack
xdiode4 ref ref vss vanbor_trimdac_stack
xdiode5 ref ref vss vanbor_trimdac_stack
xdiode6 ref ref vss vanbor_trimdac_stack
xdiode7 ref ref vss vanbor_trimdac_stack
xdiode8 ref ref vss vanbor_trimdac_stack
xdiode9 ref ref vss vanbor_trimdac_stack
xdiode10 ref ref vss vanbor_trimdac_stack
xdiode11 ref ref vss vanbor_trimdac_stack
xdiode12 ref ref vss vanbor_trimdac_stack
xdiode13 ref ref vss vanbor_trimdac_stack
xdiode14 ref ref vss vanbor_trimdac_stack
xdiode15 ref ref vss vanbor_trimdac_stack
xdiode16 ref ref vss vanbor_trimdac_stack

* divider gate
* One long diode on a pb_vref unit puts the cell sums about 0.2 v up, which leaves the divider's out units
* about 0.5 v below d1 and n1 at 1.46 v, slow and cold.
xmcasc cg pb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; the pb_vref unit
xmcg cg cg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; narrow and long for a gate above the divider units

* current dividers, one of sixteen common-gate units to the op-amp node and fifteen to vdd
xsplit_d sd cg d1 vdd vss vanbor_trimdac_divider
xsplit_n sn cg n1 vdd vss vanbor_trimdac_divider

* thermometer decode of the upper two bits
xnor1 code3 code4 vss vss vdd vdd therm_n0 sky130_fd_sc_hd__nor2_1
xinv1 therm_n0 vss vss vdd vdd therm0 sky130_fd_sc_hd__inv_1
xnand1 code3 code4 vss vss vdd vdd therm_n2 sky130_fd_sc_hd__nand2_1
xinv2 therm_n2 vss vss vdd vdd therm2 sky130_fd_sc_hd__inv_1

* a set bit steers its cells into d1, which lowers the equivalent input offset
xb0 vss ref sd sn code0 code_n0 vanbor_trimdac_cell
xb1a vss ref sd sn code1 code_n1 vanbor_trimdac_cell
xb1b vss ref sd sn code1 code_n1 vanbor_trimdac_cell
xb2a vss ref sd sn code2 code_n2 vanbor_trimdac_cell
xb2b vss ref sd sn code2 code_n2 vanbor_trimdac_cell
xb2c vss ref sd sn code2 code_n2 vanbor_trimdac_cell
xb2d vss ref sd sn code2 code_n2 vanbor_trimdac_cell

* thermometer cells of eight units
xt0a vss ref sd sn therm0 therm_n0 vanbor_trimdac_cell
xt0b vss ref sd sn therm0 therm_n0 vanbor_trimdac_cell
xt0c vss ref sd sn therm0 therm_n0 vanbor_trimdac_cell
xt0d vss ref sd sn therm0 therm_n0 vanbor_trimdac_cell
xt0e vss ref sd sn therm0 therm_n0 vanbor_trimdac_cell
xt0f vss ref sd sn therm0 therm_n0 vanbor_trimdac_cell
xt0g vss ref sd sn therm0 therm_n0 vanbor_trimdac_cell
xt0h vss ref sd sn therm0 therm_n0 vanbor_trimdac_cell
xt1a vss ref sd sn code4 code_n4 vanbor_trimdac_cell
xt1b vss ref sd sn code4 code_n4 vanbor_trimdac_cell
xt1c vss ref sd sn code4 code_n4 vanbor_trimdac_cell
xt1d vss ref sd sn code4 code_n4 vanbor_trimdac_cell
xt1e vss ref sd sn code4 code_n4 vanbor_trimdac_cell
xt1f vss ref sd sn code4 code_n4 vanbor_trimdac_cell
xt1g vss ref sd sn code4 code_n4 vanbor_trimdac_cell
xt1h vss ref sd sn code4 code_n4 vanbor_trimdac_cell
xt2a vss ref sd sn therm2 therm_n2 vanbor_trimdac_cell
xt2b vss ref sd sn therm2 therm_n2 vanbor_trimdac_cell
xt2c vss ref sd sn therm2 therm_n2 vanbor_trimdac_cell
xt2d vss ref sd sn therm2 therm_n2 vanbor_trimdac_cell
xt2e vss ref sd sn therm2 therm_n2 vanbor_trimdac_cell
xt2f vss ref sd sn therm2 therm_n2 vanbor_trimdac_cell
xt2g vss ref sd sn therm2 therm_n2 vanbor_trimdac_cell
xt2h vss ref sd sn therm2 therm_n2 vanbor_trimdac_cell

* offset cell: one unit fixed into n1 puts code 10000 at zero
xfix vss ref sn sd vdd vss vanbor_trimdac_cell

* half-lsb cell, into d1 in the run state and dumped to vdd during the search
xhalf vss ref sd vdd cal_n cal vanbor_trimdac_cell
.ends
