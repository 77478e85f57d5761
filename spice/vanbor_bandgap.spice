.subckt vanbor_bandgap vdd vss nb_ptat pb_ptat pb_vref nb_vref top a oa_out oa_ret cal cal_n preset preset_n
+ miller_on miller_n cal_src calsrc_n code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4 b n1 rtop

* pnp array, q1 in the centre of the 3x3
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 ; one unit, 2 ua
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; eight units around q1, ratio 8 for dvbe 54 mv
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* rtop is the joined top of R2a and R2b; the top level ties it to top, the stability bench breaks the loop there

* core resistors, one 2.85 um unit segment as drawn, 38.9 squares and about 13.4 kohm
xr1u1 b r1m1 vss sky130_fd_pr__res_high_po_2p85 l=111 ; r1 is two units, 26.9 kohm for 2 ua at 54 mv
xr1u2 r1m1 e2 vss sky130_fd_pr__res_high_po_2p85 l=111

xr2au1 rtop r2am1 vss sky130_fd_pr__res_high_po_2p85 l=111 ; twenty units, r2/r1 = 10 near zero tc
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

xr2bu1 rtop r2bm1 vss sky130_fd_pr__res_high_po_2p85 l=111 ; matches r2a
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

* op-amp and trim
xoa vdd vss nb_ptat a inm d1 n1 oa_out cc vanbor_opamp
xdac vdd vss pb_vref d1 n1 cal cal_n code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4 vanbor_trimdac

* loop switch, open during the search
* oa_ret is joined to oa_out at the top level. The stability bench breaks the loop between them.
xsln oa_ret cal_n top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum length, the pfet carries the current at 1.2 v
xslp oa_ret cal top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; few kohm at 5 ua, drop is inside the loop

* input select, b in run, a during the search
* At ss, -20 C and 1.46 V, b sits near 0.79 V, where a standard nfet and pfet are both near threshold;
* the switch then reached megohms and put a pole at the loop's crossover (phase margin 47 deg).
xsbn b cal_n inm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; gate load only, minimum size
xsbp b cal inm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; lvt conducts at 0.6 v source-gate, lvt minimum length
xsan a cal inm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsap a cal_n inm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as xsbp

* miller switch, capacitor from n1 to the core top
xsmn cc miller_on top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; in series with the miller cap, adds a harmless zero
xsmp cc miller_n top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* preset switch, first-stage output to op-amp output
xspn n1 preset oa_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; diode-connects the output pfet at the sink current
xspp n1 preset_n oa_out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* calibration source into the top, core plus divider current
* unit copies, because a single wide pfet gives about half the current per micron of the w=2 unit
* ptat units only: vref units here would close a loop through the vref bias, which oscillated in calibration
xcsp1 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 17.5 ptat units, the core's two branches and the divider at 27 c
xcsp2 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp3 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp4 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp5 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp6 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp7 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp8 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp9 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp10 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp11 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp12 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp13 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp14 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp15 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp16 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsp17 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsh1 cs pb_ptat csh vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; two units in series for the half unit
xcsh2 csh pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcss cs calsrc_n top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series switch

* calibration sink on the op-amp output, the output stage's run current
xckp1 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 13.5 ptat and 4 vref units, fitted to the run current of the output stage
xckp2 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckp3 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckp4 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckp5 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckp6 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckp7 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckp8 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckp9 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckp10 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckp11 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckp12 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckp13 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckv1 ck nb_vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckv2 ck nb_vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckv3 ck nb_vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckv4 ck nb_vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckh1 ck nb_ptat ckh vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two units in series for the half unit
xckh2 ckh nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcks oa_out cal_src ck vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series switch

.ends
