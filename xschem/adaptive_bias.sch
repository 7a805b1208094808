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
C {lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=ub}
C {lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {upper reference diode: 2 units at a quad unit's 1.2 mA, so that their ohmic drop, knee and self-heating follow the quad's} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 -200 0 0 {name=Q2 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l5 sig_type=std_logic lab=idac}
C {lab_pin.sym} 440 -200 0 0 {name=l6 sig_type=std_logic lab=ub}
C {lab_pin.sym} 480 -170 0 1 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 -200 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 820 -200 0 0 {name=R2 model=rppd body=gnd w=2e-6 l=5.595e-6 m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l9 sig_type=std_logic lab=idac}
C {lab_pin.sym} 820 -170 0 1 {name=l10 sig_type=std_logic lab=ub}
T {three ballast lengths: one drops what a quad base's ballast drops, two what the quad's base current adds to the follower's Vbe (6 Vt over the sink current)} 880 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 -200 0 0 {name=Q3 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l11 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1160 -200 0 0 {name=l12 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1200 -170 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 -200 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {lower reference diode: 16 units at the followers' density} 1240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1540 -200 0 0 {name=Q4 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 -230 0 1 {name=l15 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1520 -200 0 0 {name=l16 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1560 -170 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 -200 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 -200 0 0 {name=Q5 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1880 -200 0 0 {name=l20 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1920 -170 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 -200 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q6 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l23 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 0 0 0 {name=l24 sig_type=std_logic lab=lb}
C {lab_pin.sym} 120 30 0 1 {name=l25 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 0 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Q7 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l27 sig_type=std_logic lab=mid}
C {lab_pin.sym} 440 0 0 0 {name=l28 sig_type=std_logic lab=lb}
C {lab_pin.sym} 480 30 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 0 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 0 0 0 {name=Q8 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l31 sig_type=std_logic lab=mid}
C {lab_pin.sym} 800 0 0 0 {name=l32 sig_type=std_logic lab=lb}
C {lab_pin.sym} 840 30 0 1 {name=l33 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 0 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 0 0 0 {name=Q9 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l35 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1160 0 0 0 {name=l36 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1200 30 0 1 {name=l37 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 0 0 1 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 0 0 0 {name=Q10 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l39 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1520 0 0 0 {name=l40 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1560 30 0 1 {name=l41 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 0 0 1 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 0 0 0 {name=Q11 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1880 0 0 0 {name=l44 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1920 30 0 1 {name=l45 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 0 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q12 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l47 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 200 0 0 {name=l48 sig_type=std_logic lab=lb}
C {lab_pin.sym} 120 230 0 1 {name=l49 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 200 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 200 0 0 {name=Q13 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l51 sig_type=std_logic lab=mid}
C {lab_pin.sym} 440 200 0 0 {name=l52 sig_type=std_logic lab=lb}
C {lab_pin.sym} 480 230 0 1 {name=l53 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 200 0 1 {name=l54 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 200 0 0 {name=Q14 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l55 sig_type=std_logic lab=mid}
C {lab_pin.sym} 800 200 0 0 {name=l56 sig_type=std_logic lab=lb}
C {lab_pin.sym} 840 230 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 200 0 1 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 200 0 0 {name=Q15 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l59 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1160 200 0 0 {name=l60 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1200 230 0 1 {name=l61 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 200 0 1 {name=l62 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 200 0 0 {name=Q16 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 1 {name=l63 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1520 200 0 0 {name=l64 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1560 230 0 1 {name=l65 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 200 0 1 {name=l66 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 200 0 0 {name=Q17 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l67 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1880 200 0 0 {name=l68 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1920 230 0 1 {name=l69 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 200 0 1 {name=l70 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=Q18 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l71 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 400 0 0 {name=l72 sig_type=std_logic lab=lb}
C {lab_pin.sym} 120 430 0 1 {name=l73 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 400 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 460 400 0 0 {name=R3 model=rsil body=gnd w=0.5e-6 l=28.8e-6 m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 460 370 0 1 {name=l75 sig_type=std_logic lab=mid}
C {lab_pin.sym} 460 430 0 1 {name=l76 sig_type=std_logic lab=lb}
T {a fifth of R1: the 20 units on lb draw five times the base current of the 4 followers} 520 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 820 400 0 0 {name=R1 model=rsil body=gnd w=0.5e-6 l=144e-6 m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l77 sig_type=std_logic lab=idac}
C {lab_pin.sym} 820 430 0 1 {name=l78 sig_type=std_logic lab=fb}
T {isolation 2 kohm: no RF path back into the stack} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 400 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 370 0 1 {name=l79 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1180 430 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {0.5 pF: tau 1 ns with R1, holds the follower base} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1540 400 0 0 {name=Q19 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 1 {name=l81 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 1520 400 0 0 {name=l82 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1560 430 0 1 {name=l83 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1560 400 0 1 {name=l84 sig_type=std_logic lab=gnd}
T {follower p: 2 units, as many as its sink, so that each runs at a lower diode's density} 1600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 400 0 0 {name=Q20 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l85 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 1880 400 0 0 {name=l86 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1920 430 0 1 {name=l87 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1920 400 0 1 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 600 0 0 {name=Q21 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l89 sig_type=std_logic lab=vcfn}
C {lab_pin.sym} 80 600 0 0 {name=l90 sig_type=std_logic lab=fb}
C {lab_pin.sym} 120 630 0 1 {name=l91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 600 0 1 {name=l92 sig_type=std_logic lab=gnd}
T {follower n: 2 units, as many as its sink, so that each runs at a lower diode's density} 160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 600 0 0 {name=Q22 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l93 sig_type=std_logic lab=vcfn}
C {lab_pin.sym} 440 600 0 0 {name=l94 sig_type=std_logic lab=fb}
C {lab_pin.sym} 480 630 0 1 {name=l95 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 600 0 1 {name=l96 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 600 0 0 {name=Q23 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l97 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 800 600 0 0 {name=l98 sig_type=std_logic lab=lb}
C {lab_pin.sym} 840 630 0 1 {name=l99 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 600 0 1 {name=l100 sig_type=std_logic lab=gnd}
T {follower sink p: 2 units, 1/8 of the DAC current, about four times the quad's base current at slow and 105 C} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 600 0 0 {name=Q24 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l101 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 600 0 0 {name=l102 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1200 630 0 1 {name=l103 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1200 600 0 1 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 600 0 0 {name=Q25 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 1 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 600 0 0 {name=l106 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1560 630 0 1 {name=l107 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 600 0 1 {name=l108 sig_type=std_logic lab=gnd}
T {follower sink n: 2 units, 1/8 of the DAC current, about four times the quad's base current at slow and 105 C} 1600 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 600 0 0 {name=Q26 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l109 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1880 600 0 0 {name=l110 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1920 630 0 1 {name=l111 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 600 0 1 {name=l112 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=R4 model=rppd body=gnd w=1e-6 l=5e-6 m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 100 770 0 1 {name=l113 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 830 0 1 {name=l114 sig_type=std_logic lab=vcfp}
T {follower collector 1.5 kohm: resting Vce under 1.6 V at 2.7 V} 160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 800 0 0 {name=R5 model=rppd body=gnd w=1e-6 l=5e-6 m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 460 770 0 1 {name=l115 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 460 830 0 1 {name=l116 sig_type=std_logic lab=vcfn}
T {follower collector n} 520 840 0 0 0.2 0.2 {}
