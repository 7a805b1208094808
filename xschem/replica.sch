v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------
replica.sch  scaled replica cascode with sense and reference resistors
-------------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {opin.sym} -200 -200 0 0 {name=p1 lab=vsense}
C {opin.sym} -200 -160 0 0 {name=p2 lab=vref}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=vbp}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=vbn}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=vcasc}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=Q1 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=m}
C {lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=bp}
C {lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {replica common emitter: 8 units with Q9 to Q12, 1/2 of the quad, so its ratio to the quad spreads 4.3 % under the kit's mismatch} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 -200 0 0 {name=Q2 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l5 sig_type=std_logic lab=m}
C {lab_pin.sym} 440 -200 0 0 {name=l6 sig_type=std_logic lab=bp}
C {lab_pin.sym} 480 -170 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 -200 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 -200 0 0 {name=Q3 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 -230 0 1 {name=l9 sig_type=std_logic lab=m}
C {lab_pin.sym} 800 -200 0 0 {name=l10 sig_type=std_logic lab=bn}
C {lab_pin.sym} 840 -170 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 -200 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {half the units hang on each follower, so both sides load alike} 880 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 -200 0 0 {name=Q4 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l13 sig_type=std_logic lab=m}
C {lab_pin.sym} 1160 -200 0 0 {name=l14 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1200 -170 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 -200 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 -200 0 0 {name=Q5 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 -230 0 1 {name=l17 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1520 -200 0 0 {name=l18 sig_type=std_logic lab=cr}
C {lab_pin.sym} 1560 -170 0 1 {name=l19 sig_type=std_logic lab=m}
C {lab_pin.sym} 1560 -200 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {replica common base: 8 units with Q13 to Q16} 1600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 -200 0 0 {name=Q6 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l21 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1880 -200 0 0 {name=l22 sig_type=std_logic lab=cr}
C {lab_pin.sym} 1920 -170 0 1 {name=l23 sig_type=std_logic lab=m}
C {lab_pin.sym} 1920 -200 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q7 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l25 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 80 0 0 0 {name=l26 sig_type=std_logic lab=cr}
C {lab_pin.sym} 120 30 0 1 {name=l27 sig_type=std_logic lab=m}
C {lab_pin.sym} 120 0 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Q8 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l29 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 440 0 0 0 {name=l30 sig_type=std_logic lab=cr}
C {lab_pin.sym} 480 30 0 1 {name=l31 sig_type=std_logic lab=m}
C {lab_pin.sym} 480 0 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 820 0 0 0 {name=R1 model=rppd body=gnd w=2e-6 l=1.865e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 30 0 1 {name=l34 sig_type=std_logic lab=bp}
T {ballast p: two 280 ohm units (R1, R2) for 4 units, four of which make the quad ballast} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R5 model=rppd body=gnd w=2e-6 l=1.865e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 230 0 1 {name=l42 sig_type=std_logic lab=bn}
T {ballast n: R5, R6} 160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 200 0 0 {name=R9 model=rppd body=gnd w=1e-6 l=1.28e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 170 0 1 {name=l49 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1540 230 0 1 {name=l50 sig_type=std_logic lab=cr}
T {cascode base feed 400 ohm} 1600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 200 0 0 {name=R10 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1900 230 0 1 {name=l52 sig_type=std_logic lab=vsense}
T {Rs: 8 units of 250 ohm in parallel (with R26 to R29), 0.3 V at 9.6 mA} 1960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=R11 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l53 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 430 0 1 {name=l54 sig_type=std_logic lab=vsense}
C {sg13g2_pr/rppd.sym} 460 400 0 0 {name=R12 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 460 370 0 1 {name=l55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 460 430 0 1 {name=l56 sig_type=std_logic lab=vsense}
C {sg13g2_pr/rppd.sym} 820 400 0 0 {name=R13 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l57 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 430 0 1 {name=l58 sig_type=std_logic lab=vsense}
C {sg13g2_pr/rppd.sym} 1180 400 0 0 {name=R14 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 370 0 1 {name=l59 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1180 430 0 1 {name=l60 sig_type=std_logic lab=rr1}
T {Rr: 12 units in series, 0.3 V at the 100 uA iref copy} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 400 0 0 {name=R15 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 370 0 1 {name=l61 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 1540 430 0 1 {name=l62 sig_type=std_logic lab=rr2}
C {sg13g2_pr/rppd.sym} 1900 400 0 0 {name=R16 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l63 sig_type=std_logic lab=rr2}
C {lab_pin.sym} 1900 430 0 1 {name=l64 sig_type=std_logic lab=rr3}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=R17 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 1 {name=l65 sig_type=std_logic lab=rr3}
C {lab_pin.sym} 100 630 0 1 {name=l66 sig_type=std_logic lab=rr4}
C {sg13g2_pr/rppd.sym} 460 600 0 0 {name=R18 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l67 sig_type=std_logic lab=rr4}
C {lab_pin.sym} 460 630 0 1 {name=l68 sig_type=std_logic lab=rr5}
C {sg13g2_pr/rppd.sym} 820 600 0 0 {name=R19 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l69 sig_type=std_logic lab=rr5}
C {lab_pin.sym} 820 630 0 1 {name=l70 sig_type=std_logic lab=rr6}
C {sg13g2_pr/rppd.sym} 1180 600 0 0 {name=R20 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 570 0 1 {name=l71 sig_type=std_logic lab=rr6}
C {lab_pin.sym} 1180 630 0 1 {name=l72 sig_type=std_logic lab=rr7}
C {sg13g2_pr/rppd.sym} 1540 600 0 0 {name=R21 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 570 0 1 {name=l73 sig_type=std_logic lab=rr7}
C {lab_pin.sym} 1540 630 0 1 {name=l74 sig_type=std_logic lab=rr8}
C {sg13g2_pr/rppd.sym} 1900 600 0 0 {name=R22 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l75 sig_type=std_logic lab=rr8}
C {lab_pin.sym} 1900 630 0 1 {name=l76 sig_type=std_logic lab=rr9}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=R23 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 100 770 0 1 {name=l77 sig_type=std_logic lab=rr9}
C {lab_pin.sym} 100 830 0 1 {name=l78 sig_type=std_logic lab=rr10}
C {sg13g2_pr/rppd.sym} 460 800 0 0 {name=R24 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 460 770 0 1 {name=l79 sig_type=std_logic lab=rr10}
C {lab_pin.sym} 460 830 0 1 {name=l80 sig_type=std_logic lab=rr11}
C {sg13g2_pr/rppd.sym} 820 800 0 0 {name=R25 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l81 sig_type=std_logic lab=rr11}
C {lab_pin.sym} 820 830 0 1 {name=l82 sig_type=std_logic lab=vref}

C {sg13g2_pr/npn13G2.sym} 100 1030 0 0 {name=Q9 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 1000 0 1 {name=l83 sig_type=std_logic lab=m}
C {lab_pin.sym} 80 1030 0 0 {name=l84 sig_type=std_logic lab=bp}
C {lab_pin.sym} 120 1060 0 1 {name=l85 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 1030 0 1 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 1030 0 0 {name=Q10 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 1000 0 1 {name=l87 sig_type=std_logic lab=m}
C {lab_pin.sym} 440 1030 0 0 {name=l88 sig_type=std_logic lab=bp}
C {lab_pin.sym} 480 1060 0 1 {name=l89 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 1030 0 1 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 1030 0 0 {name=Q11 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 1000 0 1 {name=l91 sig_type=std_logic lab=m}
C {lab_pin.sym} 800 1030 0 0 {name=l92 sig_type=std_logic lab=bn}
C {lab_pin.sym} 840 1060 0 1 {name=l93 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 1030 0 1 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 1030 0 0 {name=Q12 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 1000 0 1 {name=l95 sig_type=std_logic lab=m}
C {lab_pin.sym} 1160 1030 0 0 {name=l96 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1200 1060 0 1 {name=l97 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 1030 0 1 {name=l98 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 1230 0 0 {name=Q13 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 1200 0 1 {name=l99 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 80 1230 0 0 {name=l100 sig_type=std_logic lab=cr}
C {lab_pin.sym} 120 1260 0 1 {name=l101 sig_type=std_logic lab=m}
C {lab_pin.sym} 120 1230 0 1 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 1230 0 0 {name=Q14 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 1200 0 1 {name=l103 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 440 1230 0 0 {name=l104 sig_type=std_logic lab=cr}
C {lab_pin.sym} 480 1260 0 1 {name=l105 sig_type=std_logic lab=m}
C {lab_pin.sym} 480 1230 0 1 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 1230 0 0 {name=Q15 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 1200 0 1 {name=l107 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 800 1230 0 0 {name=l108 sig_type=std_logic lab=cr}
C {lab_pin.sym} 840 1260 0 1 {name=l109 sig_type=std_logic lab=m}
C {lab_pin.sym} 840 1230 0 1 {name=l110 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 1230 0 0 {name=Q16 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 1200 0 1 {name=l111 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1160 1230 0 0 {name=l112 sig_type=std_logic lab=cr}
C {lab_pin.sym} 1200 1260 0 1 {name=l113 sig_type=std_logic lab=m}
C {lab_pin.sym} 1200 1230 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 100 1430 0 0 {name=R2 model=rppd body=gnd w=2e-6 l=1.865e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1400 0 1 {name=l115 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 1460 0 1 {name=l116 sig_type=std_logic lab=bp}
C {sg13g2_pr/rppd.sym} 460 1430 0 0 {name=R6 model=rppd body=gnd w=2e-6 l=1.865e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 460 1400 0 1 {name=l117 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 460 1460 0 1 {name=l118 sig_type=std_logic lab=bn}
C {sg13g2_pr/rppd.sym} 820 1430 0 0 {name=R26 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1400 0 1 {name=l119 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 1460 0 1 {name=l120 sig_type=std_logic lab=vsense}
C {sg13g2_pr/rppd.sym} 1180 1430 0 0 {name=R27 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 1 {name=l121 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1180 1460 0 1 {name=l122 sig_type=std_logic lab=vsense}
C {sg13g2_pr/rppd.sym} 1540 1430 0 0 {name=R28 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 1400 0 1 {name=l123 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1540 1460 0 1 {name=l124 sig_type=std_logic lab=vsense}
C {sg13g2_pr/rppd.sym} 1900 1430 0 0 {name=R29 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1400 0 1 {name=l125 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1900 1460 0 1 {name=l126 sig_type=std_logic lab=vsense}