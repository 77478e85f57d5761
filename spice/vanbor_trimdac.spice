.subckt vanbor_trimdac_stack drain gate vss
xmc1 drain gate s vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series act as l=40, the longest bin is 20
xmc2 s gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 40 um2 in all, sigma about 2.2 percent in weak inversion
.ends

.subckt vanbor_trimdac_cell vss gate left right sel sel_n
xstack c gate vss vanbor_trimdac_stack
xml left sel c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; steering switch, small for charge injection
xmr right sel_n c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6 ; steering switch
.ends

.subckt vanbor_trimdac vdd vss pb_vref d1 n1 cal cal_n code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4

* reference, vref over res_high_po divided by 256
* Every ratio is a count of one unit device with a shared gate and bulk, so it holds in any inversion
* level and at any temperature. Sixteen pfet units in series take 1/16 of the pb_vref unit, and sixteen
* cell stacks in parallel give each cell 1/16 of that, about 0.98 na at 0.25 ua.
xmp1 p1 pb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; the pb_vref unit of the bias
xmp2 p2 pb_vref p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp3 p3 pb_vref p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp4 p4 pb_vref p3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp5 p5 pb_vref p4 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp6 p6 pb_vref p5 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp7 p7 pb_vref p6 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp8 p8 pb_vref p7 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp9 p9 pb_vref p8 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp10 p10 pb_vref p9 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp11 p11 pb_vref p10 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp12 p12 pb_vref p11 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp13 p13 pb_vref p12 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp14 p14 pb_vref p13 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp15 p15 pb_vref p14 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp16 ref pb_vref p15 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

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

* thermometer decode of the upper two bits
xnor1 code3 code4 vss vss vdd vdd therm_n0 sky130_fd_sc_hd__nor2_1
xinv1 therm_n0 vss vss vdd vdd therm0 sky130_fd_sc_hd__inv_1
xnand1 code3 code4 vss vss vdd vdd therm_n2 sky130_fd_sc_hd__nand2_1
xinv2 therm_n2 vss vss vdd vdd therm2 sky130_fd_sc_hd__inv_1

* a set bit steers its cells into d1, which lowers the equivalent input offset
xb0 vss ref d1 n1 code0 code_n0 vanbor_trimdac_cell
xb1a vss ref d1 n1 code1 code_n1 vanbor_trimdac_cell
xb1b vss ref d1 n1 code1 code_n1 vanbor_trimdac_cell
xb2a vss ref d1 n1 code2 code_n2 vanbor_trimdac_cell
xb2b vss ref d1 n1 code2 code_n2 vanbor_trimdac_cell
xb2c vss ref d1 n1 code2 code_n2 vanbor_trimdac_cell
xb2d vss ref d1 n1 code2 code_n2 vanbor_trimdac_cell

* thermometer cells of eight units
xt0a vss ref d1 n1 therm0 therm_n0 vanbor_trimdac_cell
xt0b vss ref d1 n1 therm0 therm_n0 vanbor_trimdac_cell
xt0c vss ref d1 n1 therm0 therm_n0 vanbor_trimdac_cell
xt0d vss ref d1 n1 therm0 therm_n0 vanbor_trimdac_cell
xt0e vss ref d1 n1 therm0 therm_n0 vanbor_trimdac_cell
xt0f vss ref d1 n1 therm0 therm_n0 vanbor_trimdac_cell
xt0g vss ref d1 n1 therm0 therm_n0 vanbor_trimdac_cell
xt0h vss ref d1 n1 therm0 therm_n0 vanbor_trimdac_cell
xt1a vss ref d1 n1 code4 code_n4 vanbor_trimdac_cell
xt1b vss ref d1 n1 code4 code_n4 vanbor_trimdac_cell
xt1c vss ref d1 n1 code4 code_n4 vanbor_trimdac_cell
xt1d vss ref d1 n1 code4 code_n4 vanbor_trimdac_cell
xt1e vss ref d1 n1 code4 code_n4 vanbor_trimdac_cell
xt1f vss ref d1 n1 code4 code_n4 vanbor_trimdac_cell
xt1g vss ref d1 n1 code4 code_n4 vanbor_trimdac_cell
xt1h vss ref d1 n1 code4 code_n4 vanbor_trimdac_cell
xt2a vss ref d1 n1 therm2 therm_n2 vanbor_trimdac_cell
xt2b vss ref d1 n1 therm2 therm_n2 vanbor_trimdac_cell
xt2c vss ref d1 n1 therm2 therm_n2 vanbor_trimdac_cell
xt2d vss ref d1 n1 therm2 therm_n2 vanbor_trimdac_cell
xt2e vss ref d1 n1 therm2 therm_n2 vanbor_trimdac_cell
xt2f vss ref d1 n1 therm2 therm_n2 vanbor_trimdac_cell
xt2g vss ref d1 n1 therm2 therm_n2 vanbor_trimdac_cell
xt2h vss ref d1 n1 therm2 therm_n2 vanbor_trimdac_cell

* offset cell: one unit fixed into n1 puts code 10000 at zero
xfix vss ref n1 d1 vdd vss vanbor_trimdac_cell

* half-lsb cell, into d1 in the run state and dumped to vdd during the search
xhalf vss ref d1 vdd cal_n cal vanbor_trimdac_cell
.ends
