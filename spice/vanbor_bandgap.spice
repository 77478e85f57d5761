.subckt vanbor_bandgap_r2_five top bottom vss
xu1 top m1 vss sky130_fd_pr__res_high_po_2p85 l=111
xu2 m1 m2 vss sky130_fd_pr__res_high_po_2p85 l=111
xu3 m2 m3 vss sky130_fd_pr__res_high_po_2p85 l=111
xu4 m3 m4 vss sky130_fd_pr__res_high_po_2p85 l=111
xu5 m4 bottom vss sky130_fd_pr__res_high_po_2p85 l=111
.ends

* unit copies, because a single wide pfet gives about half the current per micron of the w=2 unit
.subckt vanbor_bandgap_pfet_four drain gate vdd
xu1 drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xu2 drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xu3 drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xu4 drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends

.subckt vanbor_bandgap_nfet_four drain gate vss
xu1 drain gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xu2 drain gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xu3 drain gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xu4 drain gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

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

* core resistors, one 2.85 um unit segment as drawn, 111 um long and 12.74 kohm by the kit
xr1u1 b r1m1 vss sky130_fd_pr__res_high_po_2p85 l=111 ; r1 is two units, 26.9 kohm for 2 ua at 54 mv
xr1u2 r1m1 e2 vss sky130_fd_pr__res_high_po_2p85 l=111

xr2a1 rtop r2am5 vss vanbor_bandgap_r2_five ; twenty units, r2/r1 = 10 near zero tc
xr2a2 r2am5 r2am10 vss vanbor_bandgap_r2_five
xr2a3 r2am10 r2am15 vss vanbor_bandgap_r2_five
xr2a4 r2am15 a vss vanbor_bandgap_r2_five

xr2b1 rtop r2bm5 vss vanbor_bandgap_r2_five ; matches r2a
xr2b2 r2bm5 r2bm10 vss vanbor_bandgap_r2_five
xr2b3 r2bm10 r2bm15 vss vanbor_bandgap_r2_five
xr2b4 r2bm15 b vss vanbor_bandgap_r2_five

* op-amp and trim
xoa vdd vss nb_ptat a inm d1 n1 oa_out cc cd vanbor_opamp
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

* slew-balance switch, the balance capacitor's far plate to vss with the miller capacitor
xsdn cd miller_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; a few kohm to vss, its zero with 0.2 pf lies above 100 mhz

* preset switch, first-stage output to op-amp output
xspn n1 preset oa_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; diode-connects the output pfet at the sink current
xspp n1 preset_n oa_out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* calibration source into the top, core plus divider current
* 17.5 ptat units, a count fitted in whole-circuit runs so that the calibration state holds the run state's
* core top, close to the core's two branches and the divider at 27 c
* ptat units only: vref units here would close a loop through the vref bias, which oscillated in calibration
xcsp1 cs pb_ptat vdd vanbor_bandgap_pfet_four
xcsp2 cs pb_ptat vdd vanbor_bandgap_pfet_four
xcsp3 cs pb_ptat vdd vanbor_bandgap_pfet_four
xcsp4 cs pb_ptat vdd vanbor_bandgap_pfet_four
xcsp5 cs pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcsh1 cs pb_ptat csh vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; two units in series for the half unit
xcsh2 csh pb_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcss cs calsrc_n top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series switch

* calibration sink on the op-amp output, the output stage's run current
* 13.5 ptat and 4 vref units, fitted to the run current of the output stage
xckp1 ck nb_ptat vss vanbor_bandgap_nfet_four
xckp2 ck nb_ptat vss vanbor_bandgap_nfet_four
xckp3 ck nb_ptat vss vanbor_bandgap_nfet_four
xckp4 ck nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xckv ck nb_vref vss vanbor_bandgap_nfet_four
xckh1 ck nb_ptat ckh vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two units in series for the half unit
xckh2 ckh nb_ptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcks oa_out cal_src ck vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series switch

.ends
