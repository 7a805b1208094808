v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------
driver_stage.sch  driver cascode pair, six units a side
-------------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=vbp}
C {ipin.sym} -200 0 0 0 {name=p6 lab=vbn}
C {iopin.sym} -200 40 0 0 {name=p7 lab=vcc}
C {iopin.sym} -200 80 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=Q1 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=mp}
C {lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {common emitter p: 6 units at 1.2 mA, 7.2 mA a side for the swing stage 2 needs} 160 -160 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 120 -30 0 1 {name=l25 sig_type=std_logic lab=mn}
C {lab_pin.sym} 80 0 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 30 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 0 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {common emitter n: 6 units at 1.2 mA, 7.2 mA a side for the swing stage 2 needs} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Q8 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l29 sig_type=std_logic lab=mn}
C {lab_pin.sym} 440 0 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 30 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 0 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 0 0 0 {name=Q9 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l33 sig_type=std_logic lab=mn}
C {lab_pin.sym} 800 0 0 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 840 30 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 0 0 1 {name=l36 sig_type=std_logic lab=gnd}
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
C {lab_pin.sym} 120 170 0 1 {name=l49 sig_type=std_logic lab=colp}
C {lab_pin.sym} 80 200 0 0 {name=l50 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 120 230 0 1 {name=l51 sig_type=std_logic lab=mp}
C {lab_pin.sym} 120 200 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {common base p: same unit as the common emitter} 160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 200 0 0 {name=Q14 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l53 sig_type=std_logic lab=colp}
C {lab_pin.sym} 440 200 0 0 {name=l54 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 480 230 0 1 {name=l55 sig_type=std_logic lab=mp}
C {lab_pin.sym} 480 200 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 200 0 0 {name=Q15 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l57 sig_type=std_logic lab=colp}
C {lab_pin.sym} 800 200 0 0 {name=l58 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 840 230 0 1 {name=l59 sig_type=std_logic lab=mp}
C {lab_pin.sym} 840 200 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 200 0 0 {name=Q16 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l61 sig_type=std_logic lab=colp}
C {lab_pin.sym} 1160 200 0 0 {name=l62 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1200 230 0 1 {name=l63 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1200 200 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 200 0 0 {name=Q17 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 1 {name=l65 sig_type=std_logic lab=colp}
C {lab_pin.sym} 1520 200 0 0 {name=l66 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1560 230 0 1 {name=l67 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1560 200 0 1 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 200 0 0 {name=Q18 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l69 sig_type=std_logic lab=colp}
C {lab_pin.sym} 1880 200 0 0 {name=l70 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1920 230 0 1 {name=l71 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1920 200 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=Q19 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l73 sig_type=std_logic lab=coln}
C {lab_pin.sym} 80 400 0 0 {name=l74 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 120 430 0 1 {name=l75 sig_type=std_logic lab=mn}
C {lab_pin.sym} 120 400 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {common base n: same unit as the common emitter} 160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 400 0 0 {name=Q20 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l77 sig_type=std_logic lab=coln}
C {lab_pin.sym} 440 400 0 0 {name=l78 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 480 430 0 1 {name=l79 sig_type=std_logic lab=mn}
C {lab_pin.sym} 480 400 0 1 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 400 0 0 {name=Q21 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l81 sig_type=std_logic lab=coln}
C {lab_pin.sym} 800 400 0 0 {name=l82 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 840 430 0 1 {name=l83 sig_type=std_logic lab=mn}
C {lab_pin.sym} 840 400 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 400 0 0 {name=Q22 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l85 sig_type=std_logic lab=coln}
C {lab_pin.sym} 1160 400 0 0 {name=l86 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1200 430 0 1 {name=l87 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1200 400 0 1 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 400 0 0 {name=Q23 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 1 {name=l89 sig_type=std_logic lab=coln}
C {lab_pin.sym} 1520 400 0 0 {name=l90 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1560 430 0 1 {name=l91 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1560 400 0 1 {name=l92 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 400 0 0 {name=Q24 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l93 sig_type=std_logic lab=coln}
C {lab_pin.sym} 1880 400 0 0 {name=l94 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1920 430 0 1 {name=l95 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1920 400 0 1 {name=l96 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=R1 model=rppd body=gnd w=2e-6 l=1.867e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 1 {name=l97 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 630 0 1 {name=l98 sig_type=std_logic lab=inp}
T {ballast p: R1 with R11, R12, 93 ohm, 8/6 of the quad ballast} 160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 600 0 0 {name=R2 model=rppd body=gnd w=2e-6 l=1.867e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l99 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 460 630 0 1 {name=l100 sig_type=std_logic lab=inn}
T {ballast n: R2 with R21, R22} 520 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 600 0 0 {name=R3 model=rppd body=gnd w=2e-6 l=3.73e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l101 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 630 0 1 {name=l102 sig_type=std_logic lab=vcasc}
T {divider top 560 ohm: cascode base at 0.80 vcc, resting CB Vce 1.5 V at 2.7 V} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 600 0 0 {name=R4 model=rppd body=gnd w=1e-6 l=7.47e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 570 0 1 {name=l103 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1180 630 0 1 {name=l104 sig_type=std_logic lab=gnd}
T {divider bottom 2 kohm: 1.1 mA, 0.26 kohm source against the base current} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 600 0 0 {name=R5 model=rppd body=gnd w=2e-6 l=1.79e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 570 0 1 {name=l105 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1540 630 0 1 {name=l106 sig_type=std_logic lab=cbp}
T {feed p 267 ohm: isolates the two cascode bases} 1600 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 600 0 0 {name=R6 model=rppd body=gnd w=2e-6 l=1.79e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l107 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1900 630 0 1 {name=l108 sig_type=std_logic lab=cbn}
T {feed n 267 ohm} 1960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 100 800 0 0 {name=C1 wfeed=5e-6 model=cap_rfcmim w=10.5e-6 l=10.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 770 0 1 {name=l109 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 100 830 0 1 {name=l110 sig_type=std_logic lab=bret}
T {cascode base bypass p: C1 with C11 to C15, 6 x 0.17 pF rfcmim, self-resonance near 140 GHz} 160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 460 800 0 0 {name=C2 wfeed=5e-6 model=cap_rfcmim w=10.5e-6 l=10.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 770 0 1 {name=l111 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 460 830 0 1 {name=l112 sig_type=std_logic lab=bret}
T {bypass n: C2 with C21 to C25} 520 840 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 100 1030 0 0 {name=R11 model=rppd body=gnd w=2e-6 l=1.867e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1000 0 1 {name=l113 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 1060 0 1 {name=l114 sig_type=std_logic lab=inp}
C {sg13g2_pr/rppd.sym} 1180 1030 0 0 {name=R21 model=rppd body=gnd w=2e-6 l=1.867e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 1 {name=l115 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 1060 0 1 {name=l116 sig_type=std_logic lab=inn}
C {sg13g2_pr/rppd.sym} 460 1030 0 0 {name=R12 model=rppd body=gnd w=2e-6 l=1.867e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 460 1000 0 1 {name=l117 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 1060 0 1 {name=l118 sig_type=std_logic lab=inp}
C {sg13g2_pr/rppd.sym} 1540 1030 0 0 {name=R22 model=rppd body=gnd w=2e-6 l=1.867e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 1000 0 1 {name=l119 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1540 1060 0 1 {name=l120 sig_type=std_logic lab=inn}
C {lab_pin.sym} 70 800 0 0 {name=l121 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 430 800 0 0 {name=l122 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 100 1230 0 0 {name=C11 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 100 1200 0 1 {name=l123 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 100 1260 0 1 {name=l124 sig_type=std_logic lab=bret}
C {lab_pin.sym} 70 1230 0 0 {name=l125 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 460 1230 0 0 {name=C12 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 460 1200 0 1 {name=l126 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 460 1260 0 1 {name=l127 sig_type=std_logic lab=bret}
C {lab_pin.sym} 430 1230 0 0 {name=l128 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 820 1230 0 0 {name=C13 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 820 1200 0 1 {name=l129 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 820 1260 0 1 {name=l130 sig_type=std_logic lab=bret}
C {lab_pin.sym} 790 1230 0 0 {name=l131 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 1180 1230 0 0 {name=C14 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 1 {name=l132 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1180 1260 0 1 {name=l133 sig_type=std_logic lab=bret}
C {lab_pin.sym} 1150 1230 0 0 {name=l134 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 1540 1230 0 0 {name=C15 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1540 1200 0 1 {name=l135 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1540 1260 0 1 {name=l136 sig_type=std_logic lab=bret}
C {lab_pin.sym} 1510 1230 0 0 {name=l137 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 100 1430 0 0 {name=C21 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 100 1400 0 1 {name=l138 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 100 1460 0 1 {name=l139 sig_type=std_logic lab=bret}
C {lab_pin.sym} 70 1430 0 0 {name=l140 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 460 1430 0 0 {name=C22 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 460 1400 0 1 {name=l141 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 460 1460 0 1 {name=l142 sig_type=std_logic lab=bret}
C {lab_pin.sym} 430 1430 0 0 {name=l143 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 820 1430 0 0 {name=C23 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 820 1400 0 1 {name=l144 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 820 1460 0 1 {name=l145 sig_type=std_logic lab=bret}
C {lab_pin.sym} 790 1430 0 0 {name=l146 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 1180 1430 0 0 {name=C24 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 1 {name=l147 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1180 1460 0 1 {name=l148 sig_type=std_logic lab=bret}
C {lab_pin.sym} 1150 1430 0 0 {name=l149 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 1540 1430 0 0 {name=C25 model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1540 1400 0 1 {name=l150 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1540 1460 0 1 {name=l151 sig_type=std_logic lab=bret}
C {lab_pin.sym} 1510 1430 0 0 {name=l152 sig_type=std_logic lab=gnd}
C {res.sym} 100 1630 0 0 {name=Rret value=0.2 m=1}
C {lab_pin.sym} 100 1600 0 1 {name=l153 sig_type=std_logic lab=bret}
C {lab_pin.sym} 100 1660 0 1 {name=l154 sig_type=std_logic lab=bretl}
T {bypass return: TopMetal1 10 um wide, 30 um to the emitter ground strap, 0.2 ohm} 160 1670 0 0 0.2 0.2 {}
C {ind.sym} 820 1630 0 0 {name=Lret value=15p m=1}
C {lab_pin.sym} 820 1600 0 1 {name=l155 sig_type=std_logic lab=bretl}
C {lab_pin.sym} 820 1660 0 1 {name=l156 sig_type=std_logic lab=gnd}
T {its inductance, 15 pH} 880 1670 0 0 0.2 0.2 {}
C {res.sym} 1540 1630 0 0 {name=Rlp value=0.5 m=1}
C {lab_pin.sym} 1540 1600 0 1 {name=l157 sig_type=std_logic lab=colp}
C {lab_pin.sym} 1540 1660 0 1 {name=l158 sig_type=std_logic lab=outp}
T {collector lead p: TopMetal2 2.5 um, 60 um, 0.5 ohm} 1600 1670 0 0 0.2 0.2 {}
C {res.sym} 100 1830 0 0 {name=Rln value=0.5 m=1}
C {lab_pin.sym} 100 1800 0 1 {name=l159 sig_type=std_logic lab=coln}
C {lab_pin.sym} 100 1860 0 1 {name=l160 sig_type=std_logic lab=outn}
T {collector lead n, same} 160 1870 0 0 0.2 0.2 {}
T {wire loads, from the extraction of the drawn output core (bases 9.5, collectors 15.3, emitters 17.0, cascode bases 17.6 fF)} 100 1970 0 0 0.2 0.2 {}
C {capa.sym} 100 2030 0 0 {name=Cwinp value=10f m=1}
C {lab_pin.sym} 100 2000 0 1 {name=l161 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 2060 0 1 {name=l162 sig_type=std_logic lab=gnd}
T {inp 10 fF} 160 2070 0 0 0.2 0.2 {}
C {capa.sym} 460 2030 0 0 {name=Cwinn value=10f m=1}
C {lab_pin.sym} 460 2000 0 1 {name=l163 sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 2060 0 1 {name=l164 sig_type=std_logic lab=gnd}
T {inn 10 fF} 520 2070 0 0 0.2 0.2 {}
C {capa.sym} 820 2030 0 0 {name=Cwmp value=17f m=1}
C {lab_pin.sym} 820 2000 0 1 {name=l165 sig_type=std_logic lab=mp}
C {lab_pin.sym} 820 2060 0 1 {name=l166 sig_type=std_logic lab=gnd}
T {mp 17 fF} 880 2070 0 0 0.2 0.2 {}
C {capa.sym} 1180 2030 0 0 {name=Cwmn value=17f m=1}
C {lab_pin.sym} 1180 2000 0 1 {name=l167 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1180 2060 0 1 {name=l168 sig_type=std_logic lab=gnd}
T {mn 17 fF} 1240 2070 0 0 0.2 0.2 {}
C {capa.sym} 1540 2030 0 0 {name=Cwcolp value=15f m=1}
C {lab_pin.sym} 1540 2000 0 1 {name=l169 sig_type=std_logic lab=colp}
C {lab_pin.sym} 1540 2060 0 1 {name=l170 sig_type=std_logic lab=gnd}
T {colp 15 fF} 1600 2070 0 0 0.2 0.2 {}
C {capa.sym} 1900 2030 0 0 {name=Cwcoln value=15f m=1}
C {lab_pin.sym} 1900 2000 0 1 {name=l171 sig_type=std_logic lab=coln}
C {lab_pin.sym} 1900 2060 0 1 {name=l172 sig_type=std_logic lab=gnd}
T {coln 15 fF} 1960 2070 0 0 0.2 0.2 {}
C {capa.sym} 100 2230 0 0 {name=Cwcbp value=18f m=1}
C {lab_pin.sym} 100 2200 0 1 {name=l173 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 100 2260 0 1 {name=l174 sig_type=std_logic lab=gnd}
T {cbp 18 fF} 160 2270 0 0 0.2 0.2 {}
C {capa.sym} 460 2230 0 0 {name=Cwcbn value=18f m=1}
C {lab_pin.sym} 460 2200 0 1 {name=l175 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 460 2260 0 1 {name=l176 sig_type=std_logic lab=gnd}
T {cbn 18 fF} 520 2270 0 0 0.2 0.2 {}