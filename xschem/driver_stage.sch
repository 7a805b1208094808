v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver_stage.sch} -200 -360 0 0 0.5 0.5 {}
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
T {common emitter p: 4 units at 1.2 mA, 4.8 mA a side} 160 -160 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1560 -230 0 1 {name=l17 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1520 -200 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1560 -170 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 -200 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {common emitter n: 4 units at 1.2 mA, 4.8 mA a side} 1600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 -200 0 0 {name=Q6 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l21 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1880 -200 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1920 -170 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 -200 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q7 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l25 sig_type=std_logic lab=mn}
C {lab_pin.sym} 80 0 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 30 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 0 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Q8 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l29 sig_type=std_logic lab=mn}
C {lab_pin.sym} 440 0 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 30 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 0 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 0 0 0 {name=Q9 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 0 0 0 {name=l34 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 840 30 0 1 {name=l35 sig_type=std_logic lab=mp}
C {lab_pin.sym} 840 0 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {common base p: same unit as the common emitter} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 0 0 0 {name=Q10 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1160 0 0 0 {name=l38 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1200 30 0 1 {name=l39 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1200 0 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 0 0 0 {name=Q11 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1520 0 0 0 {name=l42 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1560 30 0 1 {name=l43 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1560 0 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 0 0 0 {name=Q12 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1880 0 0 0 {name=l46 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1920 30 0 1 {name=l47 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1920 0 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q13 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 200 0 0 {name=l50 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 120 230 0 1 {name=l51 sig_type=std_logic lab=mn}
C {lab_pin.sym} 120 200 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {common base n: same unit as the common emitter} 160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 200 0 0 {name=Q14 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 200 0 0 {name=l54 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 480 230 0 1 {name=l55 sig_type=std_logic lab=mn}
C {lab_pin.sym} 480 200 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 200 0 0 {name=Q15 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 200 0 0 {name=l58 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 840 230 0 1 {name=l59 sig_type=std_logic lab=mn}
C {lab_pin.sym} 840 200 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 200 0 0 {name=Q16 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1160 200 0 0 {name=l62 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1200 230 0 1 {name=l63 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1200 200 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1540 200 0 0 {name=R1 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 170 0 1 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1540 230 0 1 {name=l66 sig_type=std_logic lab=balp1}
T {ballast p: 2 x 250 ohm, 6 mV at the base current} 1600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 200 0 0 {name=R2 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l67 sig_type=std_logic lab=balp1}
C {lab_pin.sym} 1900 230 0 1 {name=l68 sig_type=std_logic lab=inp}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=R3 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 430 0 1 {name=l70 sig_type=std_logic lab=baln1}
T {ballast n: 2 x 250 ohm, 6 mV at the base current} 160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 400 0 0 {name=R4 model=rppd body=gnd w=2e-6 l=1.665e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 460 370 0 1 {name=l71 sig_type=std_logic lab=baln1}
C {lab_pin.sym} 460 430 0 1 {name=l72 sig_type=std_logic lab=inn}
C {sg13g2_pr/rppd.sym} 820 400 0 0 {name=R5 model=rppd body=gnd w=2e-6 l=2.045e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l73 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 430 0 1 {name=l74 sig_type=std_logic lab=vcasc}
T {divider top 300 ohm: cascode base at 0.87 vcc keeps the CE device out of saturation at slow} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 400 0 0 {name=R6 model=rppd body=gnd w=1e-6 l=7.47e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 370 0 1 {name=l75 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1180 430 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {divider bottom 2 kohm: 1.1 mA, 0.26 kohm source against the base current} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 400 0 0 {name=R7 model=rppd body=gnd w=1e-6 l=1.28e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 370 0 1 {name=l77 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1540 430 0 1 {name=l78 sig_type=std_logic lab=cbp}
T {feed p 400 ohm: isolates the two cascode bases} 1600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 400 0 0 {name=R8 model=rppd body=gnd w=1e-6 l=1.28e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l79 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1900 430 0 1 {name=l80 sig_type=std_logic lab=cbn}
T {feed n 400 ohm} 1960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 1 {name=l81 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 100 630 0 1 {name=l82 sig_type=std_logic lab=gnd}
T {1 pF: cascode base at RF ground up to 150 GHz, keeps mu above 1} 160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 600 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l83 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 460 630 0 1 {name=l84 sig_type=std_logic lab=gnd}
T {1 pF n} 520 640 0 0 0.2 0.2 {}
