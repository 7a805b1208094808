v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------
adaptive_bias.sch  emitter-follower adaptive bias with open-loop reference
-------------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=idac}
C {opin.sym} -200 -160 0 0 {name=p2 lab=vbp}
C {opin.sym} -200 -120 0 0 {name=p3 lab=vbn}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vcc}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=Q1 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=idac}
C {lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=idac}
C {lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {upper reference diode: 5 units. Four units, at 1/4 of the DAC current each, raise fb by 4.6 mV through their ohmic drop and lower the DAC current at balance by 9 %} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 -200 0 0 {name=Q2 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l5 sig_type=std_logic lab=idac}
C {lab_pin.sym} 440 -200 0 0 {name=l6 sig_type=std_logic lab=idac}
C {lab_pin.sym} 480 -170 0 1 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 -200 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 -200 0 0 {name=Q3 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 -230 0 1 {name=l9 sig_type=std_logic lab=idac}
C {lab_pin.sym} 800 -200 0 0 {name=l10 sig_type=std_logic lab=idac}
C {lab_pin.sym} 840 -170 0 1 {name=l11 sig_type=std_logic lab=mid}
C {lab_pin.sym} 840 -200 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 -200 0 0 {name=Q4 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l13 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1160 -200 0 0 {name=l14 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1200 -170 0 1 {name=l15 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1200 -200 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 -200 0 0 {name=Q5 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 -230 0 1 {name=l17 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1520 -200 0 0 {name=l18 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1560 -170 0 1 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1560 -200 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 -200 0 0 {name=Q6 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1880 -200 0 0 {name=l22 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1920 -170 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 -200 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q7 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l25 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 0 0 0 {name=l26 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 30 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 0 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Q8 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l29 sig_type=std_logic lab=mid}
C {lab_pin.sym} 440 0 0 0 {name=l30 sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 30 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 0 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 0 0 0 {name=Q9 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l33 sig_type=std_logic lab=mid}
C {lab_pin.sym} 800 0 0 0 {name=l34 sig_type=std_logic lab=mid}
C {lab_pin.sym} 840 30 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 0 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {lower reference diode: 16 units with Q6 to Q8 and Q35 to Q39, stands for the RF device junction} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 0 0 0 {name=Q10 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l37 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1160 0 0 0 {name=l38 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1200 30 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 0 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 0 0 0 {name=Q11 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l41 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1520 0 0 0 {name=l42 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1560 30 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 0 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 0 0 0 {name=Q12 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l45 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1880 0 0 0 {name=l46 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1920 30 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 0 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q13 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l49 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 200 0 0 {name=l50 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 230 0 1 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 200 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 200 0 0 {name=Q14 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l53 sig_type=std_logic lab=mid}
C {lab_pin.sym} 440 200 0 0 {name=l54 sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 230 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 200 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 200 0 0 {name=Q15 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l57 sig_type=std_logic lab=mid}
C {lab_pin.sym} 800 200 0 0 {name=l58 sig_type=std_logic lab=mid}
C {lab_pin.sym} 840 230 0 1 {name=l59 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 200 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 200 0 0 {name=Q16 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l61 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1160 200 0 0 {name=l62 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1200 230 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 200 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1540 200 0 0 {name=R1 model=rsil body=gnd w=0.5e-6 l=144e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 170 0 1 {name=l65 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1540 230 0 1 {name=l66 sig_type=std_logic lab=fb}
T {isolation 2 kohm: no RF path back into the stack} 1600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 200 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l67 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1900 230 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {0.5 pF: tau 1 ns with R1, holds the follower base} 1960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=Q17 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l69 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 80 400 0 0 {name=l70 sig_type=std_logic lab=fb}
C {lab_pin.sym} 120 430 0 1 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 400 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {follower p: 10 units with Q25 to Q28, Q40 and Q41, at 1/80 of the DAC current each} 160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 400 0 0 {name=Q18 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l73 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 440 400 0 0 {name=l74 sig_type=std_logic lab=fb}
C {lab_pin.sym} 480 430 0 1 {name=l75 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 400 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 400 0 0 {name=Q19 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l77 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 800 400 0 0 {name=l78 sig_type=std_logic lab=fb}
C {lab_pin.sym} 840 430 0 1 {name=l79 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 840 400 0 1 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 400 0 0 {name=Q20 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l81 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 1160 400 0 0 {name=l82 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1200 430 0 1 {name=l83 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1200 400 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 400 0 0 {name=Q21 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 1 {name=l85 sig_type=std_logic lab=vcfn}
C {lab_pin.sym} 1520 400 0 0 {name=l86 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1560 430 0 1 {name=l87 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1560 400 0 1 {name=l88 sig_type=std_logic lab=gnd}
T {follower n: its own junction sees this side's swing} 1600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 400 0 0 {name=Q22 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l89 sig_type=std_logic lab=vcfn}
C {lab_pin.sym} 1880 400 0 0 {name=l90 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1920 430 0 1 {name=l91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1920 400 0 1 {name=l92 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 600 0 0 {name=Q23 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l93 sig_type=std_logic lab=vcfn}
C {lab_pin.sym} 80 600 0 0 {name=l94 sig_type=std_logic lab=fb}
C {lab_pin.sym} 120 630 0 1 {name=l95 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 600 0 1 {name=l96 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 600 0 0 {name=Q24 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l97 sig_type=std_logic lab=vcfn}
C {lab_pin.sym} 440 600 0 0 {name=l98 sig_type=std_logic lab=fb}
C {lab_pin.sym} 480 630 0 1 {name=l99 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 600 0 1 {name=l100 sig_type=std_logic lab=gnd}

C {sg13g2_pr/rppd.sym} 100 830 0 0 {name=R4 model=rppd body=gnd w=1e-6 l=5e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 100 800 0 1 {name=l105 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 860 0 1 {name=l106 sig_type=std_logic lab=vcfp}
T {follower collector 1.5 kohm: resting Vce under 1.6 V at 2.7 V} 160 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 830 0 0 {name=R5 model=rppd body=gnd w=1e-6 l=5e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 460 800 0 1 {name=l107 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 460 860 0 1 {name=l108 sig_type=std_logic lab=vcfn}
T {follower collector n} 520 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 1060 0 0 {name=Q25 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 1030 0 1 {name=l109 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 80 1060 0 0 {name=l110 sig_type=std_logic lab=fb}
C {lab_pin.sym} 120 1090 0 1 {name=l111 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 1060 0 1 {name=l112 sig_type=std_logic lab=gnd}
T {followers p 5 to 10: a quad unit runs at the DAC current over 5 times 10/2} 160 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 1060 0 0 {name=Q26 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 1030 0 1 {name=l113 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 440 1060 0 0 {name=l114 sig_type=std_logic lab=fb}
C {lab_pin.sym} 480 1090 0 1 {name=l115 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 1060 0 1 {name=l116 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 1060 0 0 {name=Q27 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 1030 0 1 {name=l117 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 800 1060 0 0 {name=l118 sig_type=std_logic lab=fb}
C {lab_pin.sym} 840 1090 0 1 {name=l119 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 840 1060 0 1 {name=l120 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 1060 0 0 {name=Q28 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 1030 0 1 {name=l121 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 1160 1060 0 0 {name=l122 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1200 1090 0 1 {name=l123 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1200 1060 0 1 {name=l124 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 1260 0 0 {name=Q29 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 1230 0 1 {name=l125 sig_type=std_logic lab=vcfn}
C {lab_pin.sym} 80 1260 0 0 {name=l126 sig_type=std_logic lab=fb}
C {lab_pin.sym} 120 1290 0 1 {name=l127 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 1260 0 1 {name=l128 sig_type=std_logic lab=gnd}
T {followers n 5 to 10 with Q42 and Q43} 160 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 1260 0 0 {name=Q30 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 1230 0 1 {name=l129 sig_type=std_logic lab=vcfn}
C {lab_pin.sym} 440 1260 0 0 {name=l130 sig_type=std_logic lab=fb}
C {lab_pin.sym} 480 1290 0 1 {name=l131 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 1260 0 1 {name=l132 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 1260 0 0 {name=Q31 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 1230 0 1 {name=l133 sig_type=std_logic lab=vcfn}
C {lab_pin.sym} 800 1260 0 0 {name=l134 sig_type=std_logic lab=fb}
C {lab_pin.sym} 840 1290 0 1 {name=l135 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 840 1260 0 1 {name=l136 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 1260 0 0 {name=Q32 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 1230 0 1 {name=l137 sig_type=std_logic lab=vcfn}
C {lab_pin.sym} 1160 1260 0 0 {name=l138 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1200 1290 0 1 {name=l139 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1200 1260 0 1 {name=l140 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 1460 0 0 {name=Q33 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 1430 0 1 {name=l141 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 1460 0 0 {name=l142 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 1490 0 1 {name=l143 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 1460 0 1 {name=l144 sig_type=std_logic lab=gnd}
T {follower sink p: 2 units with Q44 on the lower reference diode, 1/8 of the DAC current, about five times the base current, so Iq hardly follows beta. Two units halve what one area draw moves vbp against vbn} 160 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 1460 0 0 {name=Q34 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 1430 0 1 {name=l145 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1160 1460 0 0 {name=l146 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1200 1490 0 1 {name=l147 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 1460 0 1 {name=l148 sig_type=std_logic lab=gnd}
T {follower sink n: 2 units with Q45} 1240 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1540 1060 0 0 {name=Q40 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 1030 0 1 {name=l149 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 1520 1060 0 0 {name=l150 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1560 1090 0 1 {name=l151 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1560 1060 0 1 {name=l152 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 1060 0 0 {name=Q41 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 1030 0 1 {name=l153 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 1880 1060 0 0 {name=l154 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1920 1090 0 1 {name=l155 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1920 1060 0 1 {name=l156 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 1260 0 0 {name=Q42 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 1230 0 1 {name=l157 sig_type=std_logic lab=vcfn}
C {lab_pin.sym} 1520 1260 0 0 {name=l158 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1560 1290 0 1 {name=l159 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1560 1260 0 1 {name=l160 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 1260 0 0 {name=Q43 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 1230 0 1 {name=l161 sig_type=std_logic lab=vcfn}
C {lab_pin.sym} 1880 1260 0 0 {name=l162 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1920 1290 0 1 {name=l163 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1920 1260 0 1 {name=l164 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 1460 0 0 {name=Q44 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 1430 0 1 {name=l165 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 1460 0 0 {name=l166 sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 1490 0 1 {name=l167 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 1460 0 1 {name=l168 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 1460 0 0 {name=Q45 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 1430 0 1 {name=l169 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 1460 0 0 {name=l170 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1560 1490 0 1 {name=l171 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 1460 0 1 {name=l172 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 1660 0 0 {name=Q35 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 1630 0 1 {name=l173 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 1660 0 0 {name=l174 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 1690 0 1 {name=l175 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 1660 0 1 {name=l176 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 1660 0 0 {name=Q36 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 1630 0 1 {name=l177 sig_type=std_logic lab=mid}
C {lab_pin.sym} 440 1660 0 0 {name=l178 sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 1690 0 1 {name=l179 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 1660 0 1 {name=l180 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 1660 0 0 {name=Q37 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 1630 0 1 {name=l181 sig_type=std_logic lab=mid}
C {lab_pin.sym} 800 1660 0 0 {name=l182 sig_type=std_logic lab=mid}
C {lab_pin.sym} 840 1690 0 1 {name=l183 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 1660 0 1 {name=l184 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 1660 0 0 {name=Q38 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 1630 0 1 {name=l185 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1160 1660 0 0 {name=l186 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1200 1690 0 1 {name=l187 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 1660 0 1 {name=l188 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 1660 0 0 {name=Q39 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 1630 0 1 {name=l189 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1520 1660 0 0 {name=l190 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1560 1690 0 1 {name=l191 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 1660 0 1 {name=l192 sig_type=std_logic lab=gnd}
T {lower reference diode, units 12 to 16} 160 1700 0 0 0.2 0.2 {}
