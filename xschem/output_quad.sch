v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------
output_quad.sch  output cascode quad, eight units a side
-------------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=vbp}
C {ipin.sym} -200 0 0 0 {name=p6 lab=vbn}
C {opin.sym} -200 40 0 0 {name=p7 lab=vcasc}
C {iopin.sym} -200 80 0 0 {name=p8 lab=vcc}
C {iopin.sym} -200 120 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=Q1 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=mp}
C {lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {common emitter p: 8 units at 1.2 mA, 9.6 mA a side} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 -200 0 0 {name=Q2 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l5 sig_type=std_logic lab=mp}
C {lab_pin.sym} 440 -200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 480 -170 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 -200 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 -200 0 0 {name=Q3 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 -230 0 1 {name=l9 sig_type=std_logic lab=mp}
C {lab_pin.sym} 800 -200 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 840 -170 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 -200 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 -200 0 0 {name=Q4 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l13 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1160 -200 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1200 -170 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 -200 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 -200 0 0 {name=Q5 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 -230 0 1 {name=l17 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1520 -200 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1560 -170 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 -200 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 -200 0 0 {name=Q6 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l21 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1880 -200 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1920 -170 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 -200 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q7 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l25 sig_type=std_logic lab=mp}
C {lab_pin.sym} 80 0 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 30 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 0 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Q8 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l29 sig_type=std_logic lab=mp}
C {lab_pin.sym} 440 0 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 480 30 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 0 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 0 0 0 {name=Q9 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l33 sig_type=std_logic lab=mn}
C {lab_pin.sym} 800 0 0 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 840 30 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 0 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {common emitter n: 8 units at 1.2 mA, 9.6 mA a side} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 0 0 0 {name=Q10 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l37 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1160 0 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1200 30 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 0 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 0 0 0 {name=Q11 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l41 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1520 0 0 0 {name=l42 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1560 30 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 0 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 0 0 0 {name=Q12 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l45 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1880 0 0 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1920 30 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 0 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q13 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l49 sig_type=std_logic lab=mn}
C {lab_pin.sym} 80 200 0 0 {name=l50 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 230 0 1 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 200 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 200 0 0 {name=Q14 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l53 sig_type=std_logic lab=mn}
C {lab_pin.sym} 440 200 0 0 {name=l54 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 230 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 200 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 200 0 0 {name=Q15 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l57 sig_type=std_logic lab=mn}
C {lab_pin.sym} 800 200 0 0 {name=l58 sig_type=std_logic lab=inn}
C {lab_pin.sym} 840 230 0 1 {name=l59 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 200 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 200 0 0 {name=Q16 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l61 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1160 200 0 0 {name=l62 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1200 230 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 200 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 200 0 0 {name=Q17 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 1 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1520 200 0 0 {name=l66 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1560 230 0 1 {name=l67 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1560 200 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {common base p: same unit as the common emitter} 1600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 200 0 0 {name=Q18 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1880 200 0 0 {name=l70 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1920 230 0 1 {name=l71 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1920 200 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=Q19 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 400 0 0 {name=l74 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 120 430 0 1 {name=l75 sig_type=std_logic lab=mp}
C {lab_pin.sym} 120 400 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 400 0 0 {name=Q20 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 400 0 0 {name=l78 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 480 430 0 1 {name=l79 sig_type=std_logic lab=mp}
C {lab_pin.sym} 480 400 0 1 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 400 0 0 {name=Q21 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 400 0 0 {name=l82 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 840 430 0 1 {name=l83 sig_type=std_logic lab=mp}
C {lab_pin.sym} 840 400 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 400 0 0 {name=Q22 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1160 400 0 0 {name=l86 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1200 430 0 1 {name=l87 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1200 400 0 1 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 400 0 0 {name=Q23 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 1 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1520 400 0 0 {name=l90 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1560 430 0 1 {name=l91 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1560 400 0 1 {name=l92 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 400 0 0 {name=Q24 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1880 400 0 0 {name=l94 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1920 430 0 1 {name=l95 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1920 400 0 1 {name=l96 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 600 0 0 {name=Q25 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l97 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 600 0 0 {name=l98 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 120 630 0 1 {name=l99 sig_type=std_logic lab=mn}
C {lab_pin.sym} 120 600 0 1 {name=l100 sig_type=std_logic lab=gnd}
T {common base n: same unit as the common emitter} 160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 600 0 0 {name=Q26 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 600 0 0 {name=l102 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 480 630 0 1 {name=l103 sig_type=std_logic lab=mn}
C {lab_pin.sym} 480 600 0 1 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 600 0 0 {name=Q27 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 600 0 0 {name=l106 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 840 630 0 1 {name=l107 sig_type=std_logic lab=mn}
C {lab_pin.sym} 840 600 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 600 0 0 {name=Q28 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l109 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1160 600 0 0 {name=l110 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1200 630 0 1 {name=l111 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1200 600 0 1 {name=l112 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 600 0 0 {name=Q29 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 1 {name=l113 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 600 0 0 {name=l114 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1560 630 0 1 {name=l115 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1560 600 0 1 {name=l116 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 600 0 0 {name=Q30 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l117 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1880 600 0 0 {name=l118 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1920 630 0 1 {name=l119 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1920 600 0 1 {name=l120 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 800 0 0 {name=Q31 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l121 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 800 0 0 {name=l122 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 120 830 0 1 {name=l123 sig_type=std_logic lab=mn}
C {lab_pin.sym} 120 800 0 1 {name=l124 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 800 0 0 {name=Q32 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 770 0 1 {name=l125 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 800 0 0 {name=l126 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 480 830 0 1 {name=l127 sig_type=std_logic lab=mn}
C {lab_pin.sym} 480 800 0 1 {name=l128 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 820 800 0 0 {name=R1 model=rppd body=gnd w=2e-6 l=1.865e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l129 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 830 0 1 {name=l130 sig_type=std_logic lab=inp}
T {ballast p: R1 with R11 to R13, 70 ohm, small enough that the follower sees the base swing} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 800 0 0 {name=R2 model=rppd body=gnd w=2e-6 l=1.865e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 770 0 1 {name=l131 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 830 0 1 {name=l132 sig_type=std_logic lab=inn}
T {ballast n: R2 with R21 to R23} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 800 0 0 {name=R3 model=rppd body=gnd w=2e-6 l=3.73e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 770 0 1 {name=l133 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1540 830 0 1 {name=l134 sig_type=std_logic lab=vcasc}
T {divider top 560 ohm: cascode base at 0.80 vcc, resting CB Vce 1.5 V at 2.7 V} 1600 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 800 0 0 {name=R4 model=rppd body=gnd w=2e-6 l=14.94e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l135 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1900 830 0 1 {name=l136 sig_type=std_logic lab=gnd}
T {divider bottom 2 kohm: 1.1 mA, 0.26 kohm source against the base current; 2 um wide for its current (1.2 mA/um) and its head vias} 1960 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1000 0 0 {name=R5 model=rppd body=gnd w=2e-6 l=1.27e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 1 {name=l137 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 100 1030 0 1 {name=l138 sig_type=std_logic lab=cbp}
T {feed p 200 ohm: isolates the two cascode bases} 160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 1000 0 0 {name=R6 model=rppd body=gnd w=2e-6 l=1.27e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 460 970 0 1 {name=l139 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 460 1030 0 1 {name=l140 sig_type=std_logic lab=cbn}
T {feed n 200 ohm} 520 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 820 1000 0 0 {name=C1 wfeed=5e-6 model=cap_rfcmim w=10.5e-6 l=10.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l141 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 820 1030 0 1 {name=l142 sig_type=std_logic lab=gnd}
T {cascode base bypass p: C1 with C11 to C15, 6 x 0.17 pF rfcmim, self-resonance near 140 GHz} 880 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1180 1000 0 0 {name=C2 wfeed=5e-6 model=cap_rfcmim w=10.5e-6 l=10.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 970 0 1 {name=l143 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1180 1030 0 1 {name=l144 sig_type=std_logic lab=gnd}
T {bypass n: C2 with C21 to C25} 1240 1040 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 100 1230 0 0 {name=R11 model=rppd body=gnd w=2e-6 l=1.865e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1200 0 1 {name=l145 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 1260 0 1 {name=l146 sig_type=std_logic lab=inp}
C {sg13g2_pr/rppd.sym} 1180 1230 0 0 {name=R21 model=rppd body=gnd w=2e-6 l=1.865e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 1 {name=l147 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 1260 0 1 {name=l148 sig_type=std_logic lab=inn}
C {sg13g2_pr/rppd.sym} 460 1230 0 0 {name=R12 model=rppd body=gnd w=2e-6 l=1.865e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 460 1200 0 1 {name=l149 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 1260 0 1 {name=l150 sig_type=std_logic lab=inp}
C {sg13g2_pr/rppd.sym} 1540 1230 0 0 {name=R22 model=rppd body=gnd w=2e-6 l=1.865e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 1200 0 1 {name=l151 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1540 1260 0 1 {name=l152 sig_type=std_logic lab=inn}
C {sg13g2_pr/rppd.sym} 820 1230 0 0 {name=R13 model=rppd body=gnd w=2e-6 l=1.865e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1200 0 1 {name=l153 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 1260 0 1 {name=l154 sig_type=std_logic lab=inp}
C {sg13g2_pr/rppd.sym} 1900 1230 0 0 {name=R23 model=rppd body=gnd w=2e-6 l=1.865e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1200 0 1 {name=l155 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1900 1260 0 1 {name=l156 sig_type=std_logic lab=inn}
C {lab_pin.sym} 790 1000 0 0 {name=l157 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1150 1000 0 0 {name=l158 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 100 1430 0 0 {name=C11 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 100 1400 0 1 {name=l159 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 100 1460 0 1 {name=l160 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 70 1430 0 0 {name=l161 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 460 1430 0 0 {name=C12 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 460 1400 0 1 {name=l162 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 460 1460 0 1 {name=l163 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 430 1430 0 0 {name=l164 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 820 1430 0 0 {name=C13 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 820 1400 0 1 {name=l165 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 820 1460 0 1 {name=l166 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 790 1430 0 0 {name=l167 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 1180 1430 0 0 {name=C14 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 1 {name=l168 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1180 1460 0 1 {name=l169 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1150 1430 0 0 {name=l170 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 1540 1430 0 0 {name=C15 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1540 1400 0 1 {name=l171 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1540 1460 0 1 {name=l172 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1510 1430 0 0 {name=l173 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 100 1630 0 0 {name=C21 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 100 1600 0 1 {name=l174 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 100 1660 0 1 {name=l175 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 70 1630 0 0 {name=l176 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 460 1630 0 0 {name=C22 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 460 1600 0 1 {name=l177 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 460 1660 0 1 {name=l178 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 430 1630 0 0 {name=l179 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 820 1630 0 0 {name=C23 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 820 1600 0 1 {name=l180 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 820 1660 0 1 {name=l181 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 790 1630 0 0 {name=l182 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 1180 1630 0 0 {name=C24 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 1 {name=l183 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1180 1660 0 1 {name=l184 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1150 1630 0 0 {name=l185 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 1540 1630 0 0 {name=C25 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1540 1600 0 1 {name=l186 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1540 1660 0 1 {name=l187 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1510 1630 0 0 {name=l188 sig_type=std_logic lab=gnd}
T {drawn in the output core layout, so no wire loads here: its extraction carries them} 100 1810 0 0 0.3 0.3 {}