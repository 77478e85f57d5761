.subckt vanbor_refdiv vref vss vr

* tap at 53 of 109 units, moved by renaming one node
xunit1 r1 vss vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit2 r2 r1 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit3 r3 r2 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit4 r4 r3 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit5 r5 r4 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit6 r6 r5 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit7 r7 r6 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit8 r8 r7 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit9 r9 r8 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit10 r10 r9 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit11 r11 r10 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit12 r12 r11 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit13 r13 r12 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit14 r14 r13 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit15 r15 r14 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit16 r16 r15 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit17 r17 r16 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit18 r18 r17 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit19 r19 r18 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit20 r20 r19 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit21 r21 r20 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit22 r22 r21 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit23 r23 r22 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit24 r24 r23 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit25 r25 r24 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit26 r26 r25 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit27 r27 r26 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit28 r28 r27 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit29 r29 r28 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit30 r30 r29 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit31 r31 r30 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit32 r32 r31 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit33 r33 r32 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit34 r34 r33 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit35 r35 r34 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit36 r36 r35 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit37 r37 r36 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit38 r38 r37 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit39 r39 r38 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit40 r40 r39 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit41 r41 r40 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit42 r42 r41 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit43 r43 r42 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit44 r44 r43 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit45 r45 r44 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit46 r46 r45 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit47 r47 r46 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit48 r48 r47 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit49 r49 r48 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit50 r50 r49 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit51 r51 r50 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit52 r52 r51 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit53 vr r52 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit54 r54 vr vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit55 r55 r54 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit56 r56 r55 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit57 r57 r56 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit58 r58 r57 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit59 r59 r58 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit60 r60 r59 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit61 r61 r60 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit62 r62 r61 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit63 r63 r62 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit64 r64 r63 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit65 r65 r64 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit66 r66 r65 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit67 r67 r66 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit68 r68 r67 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit69 r69 r68 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit70 r70 r69 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit71 r71 r70 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit72 r72 r71 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit73 r73 r72 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit74 r74 r73 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit75 r75 r74 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit76 r76 r75 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit77 r77 r76 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit78 r78 r77 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit79 r79 r78 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit80 r80 r79 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit81 r81 r80 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit82 r82 r81 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit83 r83 r82 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit84 r84 r83 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit85 r85 r84 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit86 r86 r85 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit87 r87 r86 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit88 r88 r87 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit89 r89 r88 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit90 r90 r89 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit91 r91 r90 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit92 r92 r91 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit93 r93 r92 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit94 r94 r93 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit95 r95 r94 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit96 r96 r95 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit97 r97 r96 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit98 r98 r97 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit99 r99 r98 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit100 r100 r99 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit101 r101 r100 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit102 r102 r101 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit103 r103 r102 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit104 r104 r103 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit105 r105 r104 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit106 r106 r105 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit107 r107 r106 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit108 r108 r107 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua
xunit109 vref r108 vss sky130_fd_pr__res_high_po w=2 l=115 ; equal unit, 109 in series give 0.6 ua

.ends
