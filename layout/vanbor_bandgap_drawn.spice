* vanbor_bandgap, the part drawn so far in layout/vanbor_bandgap.tcl

.subckt vanbor_bandgap vss a top b vdd nb_ptat oa_out n1
+ oa_ret cal cal_n miller_on miller_n preset preset_n cal_src calsrc_n pb_ptat nb_vref

* pnp array
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* r2a, twenty units from top to a
xr2au1 top r2am1 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au2 r2am1 r2am2 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au3 r2am2 r2am3 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au4 r2am3 r2am4 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au5 r2am4 r2am5 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au6 r2am5 r2am6 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au7 r2am6 r2am7 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au8 r2am7 r2am8 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au9 r2am8 r2am9 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au10 r2am9 r2am10 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au11 r2am10 r2am11 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au12 r2am11 r2am12 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au13 r2am12 r2am13 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au14 r2am13 r2am14 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au15 r2am14 r2am15 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au16 r2am15 r2am16 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au17 r2am16 r2am17 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au18 r2am17 r2am18 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au19 r2am18 r2am19 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2au20 r2am19 a vss sky130_fd_pr__res_high_po_2p85 l=111

* r2b, twenty units from top to b
xr2bu1 top r2bm1 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu2 r2bm1 r2bm2 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu3 r2bm2 r2bm3 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu4 r2bm3 r2bm4 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu5 r2bm4 r2bm5 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu6 r2bm5 r2bm6 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu7 r2bm6 r2bm7 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu8 r2bm7 r2bm8 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu9 r2bm8 r2bm9 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu10 r2bm9 r2bm10 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu11 r2bm10 r2bm11 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu12 r2bm11 r2bm12 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu13 r2bm12 r2bm13 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu14 r2bm13 r2bm14 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu15 r2bm14 r2bm15 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu16 r2bm15 r2bm16 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu17 r2bm16 r2bm17 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu18 r2bm17 r2bm18 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu19 r2bm18 r2bm19 vss sky130_fd_pr__res_high_po_2p85 l=111
xr2bu20 r2bm19 b vss sky130_fd_pr__res_high_po_2p85 l=111

* r1, two units from b to e2
xr1u1 b r1m1 vss sky130_fd_pr__res_high_po_2p85 l=111
xr1u2 r1m1 e2 vss sky130_fd_pr__res_high_po_2p85 l=111

* dummies at both ends of the array
xrd1 vss vss vss sky130_fd_pr__res_high_po_2p85 l=111
xrd2 vss vss vss sky130_fd_pr__res_high_po_2p85 l=111

* op-amp, pair in halves, load in stacks of units
xm1a d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=16
xm1b d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=16
xm2a n1 a tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=16
xm2b n1 a tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=16
xm3a1 d1a1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm3a2 d1a2 d1 d1a1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm3a3 d1a3 d1 d1a2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm3a4 d1 d1 d1a3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm3b1 d1b1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm3b2 d1b2 d1 d1b1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm3b3 d1b3 d1 d1b2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm3b4 d1 d1 d1b3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm4a1 n1a1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm4a2 n1a2 d1 n1a1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm4a3 n1a3 d1 n1a2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm4a4 n1 d1 n1a3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm4b1 n1b1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm4b2 n1b2 d1 n1b1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm4b3 n1b3 d1 n1b2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm4b4 n1 d1 n1b3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xmt1 tail nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
xmt2 tail nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
xm5a oa_out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm5b oa_out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm5c oa_out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm5d oa_out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm5e oa_out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm5f oa_out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm5g oa_out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm5h oa_out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm5i oa_out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xm5j oa_out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5
xcc n1 cc sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* loop switch, input select, miller switch, preset switch
xsln oa_ret cal_n top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xslp oa_ret cal top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xsbn b cal_n inm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsbp b cal inm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xsan a cal inm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsap a cal_n inm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xsmn cc miller_on top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsmp cc miller_n top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xspn n1 preset oa_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xspp n1 preset_n oa_out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* calibration source and sink
xcsp cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=20
xcss cs calsrc_n top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xckp ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=17
xckv ck nb_vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=3
xcks oa_out cal_src ck vss sky130_fd_pr__nfet_01v8 w=2 l=0.15

.ends
