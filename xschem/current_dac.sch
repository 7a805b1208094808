v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
current_dac.sch  5-bit PMOS current DAC with iref mirror
--------------------------------------------------------------------} -600 -1640 0 0 0.4 0.4 {}
T {Ports} -600 -1420 0 0 0.4 0.4 {}
C {ipin.sym} -560 -1370 0 0 {name=p1 lab=iref}
C {ipin.sym} -560 -1340 0 0 {name=p2 lab=en}
C {ipin.sym} -560 -1310 0 0 {name=p3 lab=code4}
C {ipin.sym} -560 -1280 0 0 {name=p4 lab=code3}
C {ipin.sym} -560 -1250 0 0 {name=p5 lab=code2}
C {ipin.sym} -560 -1220 0 0 {name=p6 lab=code1}
C {ipin.sym} -560 -1190 0 0 {name=p7 lab=code0}
C {opin.sym} -560 -1160 0 0 {name=p8 lab=idac1}
C {opin.sym} -560 -1130 0 0 {name=p9 lab=idac2}
C {opin.sym} -560 -1100 0 0 {name=p10 lab=irefcopy}
C {iopin.sym} -560 -1070 0 0 {name=p11 lab=vcc}
C {iopin.sym} -560 -1040 0 0 {name=p12 lab=vddl}
C {iopin.sym} -560 -1010 0 0 {name=p13 lab=gnd}
T {Level shifters} -140 -1420 0 0 0.4 0.4 {}
C {current_dac_shifter.sym} 0 -1240 0 0 {name=xlsen}
C {lab_pin.sym} -80 -1240 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 80 -1260 0 1 {name=l2 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 80 -1220 0 1 {name=l3 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -20 -1300 0 0 {name=l4 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 -1300 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 -1180 0 1 {name=l6 sig_type=std_logic lab=gnd}
C {current_dac_shifter.sym} 320 -1240 0 0 {name=xls4}
C {lab_pin.sym} 240 -1240 0 0 {name=l7 sig_type=std_logic lab=code4}
C {lab_pin.sym} 400 -1260 0 1 {name=l8 sig_type=std_logic lab=c4_h}
C {lab_pin.sym} 400 -1220 0 1 {name=l9 sig_type=std_logic lab=c4_hb}
C {lab_pin.sym} 300 -1300 0 0 {name=l10 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 340 -1300 0 1 {name=l11 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 320 -1180 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {current_dac_shifter.sym} 640 -1240 0 0 {name=xls3}
C {lab_pin.sym} 560 -1240 0 0 {name=l13 sig_type=std_logic lab=code3}
C {lab_pin.sym} 720 -1260 0 1 {name=l14 sig_type=std_logic lab=c3_h}
C {lab_pin.sym} 720 -1220 0 1 {name=l15 sig_type=std_logic lab=c3_hb}
C {lab_pin.sym} 620 -1300 0 0 {name=l16 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 660 -1300 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 640 -1180 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {current_dac_shifter.sym} 960 -1240 0 0 {name=xls2}
C {lab_pin.sym} 880 -1240 0 0 {name=l19 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1040 -1260 0 1 {name=l20 sig_type=std_logic lab=c2_h}
C {lab_pin.sym} 1040 -1220 0 1 {name=l21 sig_type=std_logic lab=c2_hb}
C {lab_pin.sym} 940 -1300 0 0 {name=l22 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 980 -1300 0 1 {name=l23 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 960 -1180 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {current_dac_shifter.sym} 1280 -1240 0 0 {name=xls1}
C {lab_pin.sym} 1200 -1240 0 0 {name=l25 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1360 -1260 0 1 {name=l26 sig_type=std_logic lab=c1_h}
C {lab_pin.sym} 1360 -1220 0 1 {name=l27 sig_type=std_logic lab=c1_hb}
C {lab_pin.sym} 1260 -1300 0 0 {name=l28 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1300 -1300 0 1 {name=l29 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 -1180 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {current_dac_shifter.sym} 1600 -1240 0 0 {name=xls0}
C {lab_pin.sym} 1520 -1240 0 0 {name=l31 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1680 -1260 0 1 {name=l32 sig_type=std_logic lab=c0_h}
C {lab_pin.sym} 1680 -1220 0 1 {name=l33 sig_type=std_logic lab=c0_hb}
C {lab_pin.sym} 1580 -1300 0 0 {name=l34 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1620 -1300 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 -1180 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {xlsen, xls4 to xls0: one shifter a bit (current_dac_shifter), no static current once switched.
*_h follows the input at vcc level, *_hb is its complement.} -140 -1130 0 0 0.2 0.2 {}
T {iref mirror and cascode bias} -140 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -700 0 0 {name=MN1 l=10u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l37 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 -700 0 0 {name=l38 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -670 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -700 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -840 0 0 {name=MN2C l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -870 0 1 {name=l41 sig_type=std_logic lab=irefcopy}
C {lab_pin.sym} 220 -840 0 0 {name=l42 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 260 -810 0 1 {name=l43 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 260 -840 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -700 0 0 {name=MN2 l=10u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -730 0 1 {name=l45 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 220 -700 0 0 {name=l46 sig_type=std_logic lab=iref}
C {lab_pin.sym} 260 -670 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 260 -700 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -840 0 0 {name=MNBC l=1u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -870 0 1 {name=l49 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 460 -840 0 0 {name=l50 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 500 -810 0 1 {name=l51 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 -840 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -700 0 0 {name=MNB l=5u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -730 0 1 {name=l53 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 460 -700 0 0 {name=l54 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 -670 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 500 -700 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -700 0 0 {name=MN3 l=10u w=100u ng=10 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -730 0 1 {name=l57 sig_type=std_logic lab=nref}
C {lab_pin.sym} 700 -700 0 0 {name=l58 sig_type=std_logic lab=iref}
C {lab_pin.sym} 740 -670 0 1 {name=l59 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 -700 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {MN1: iref diode, W 100 um (10 fingers) L 10 um, Vov about 0.4 V.
The large area and moderate Vov hold the MN1 to MN2 copy to 0.13% sigma.
MN2: 1:1 copy of MN1 into irefcopy. MN2C: W 100 um L 1 um cascode.
MNB, MNBC: 24 uA from MPB sets vbnc. MNBC matches the MN2C current density.
MNB runs at twice the MN1 density, so MN2 sits about 0.13 V below the MN1 Vds.
That keeps MPB above 0.25 V Vsd at slow_cold, for -0.09% in the copy.
MN3: 15 units of MN1, sinks 1.5 mA (125 PMOS units) from MPR.
MN3 has no cascode, so the bias starts without help. Its Vds error
moves the DAC gain by under 1%, which the trim absorbs.} -140 -620 0 0 0.2 0.2 {}
T {PMOS reference and enable} 1000 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -840 0 0 {name=MPR l=2u w=16u ng=2 m=125 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -870 0 1 {name=l61 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1040 -840 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 -810 0 1 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 -840 0 1 {name=l64 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -840 0 0 {name=MPB l=2u w=16u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -870 0 1 {name=l65 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 -840 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 -810 0 1 {name=l67 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1320 -840 0 1 {name=l68 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -840 0 0 {name=MPG l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -870 0 1 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1520 -840 0 0 {name=l70 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 1560 -810 0 1 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1560 -840 0 1 {name=l72 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -700 0 0 {name=MNG1 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -730 0 1 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1040 -700 0 0 {name=l74 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 1080 -670 0 1 {name=l75 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1080 -700 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -700 0 0 {name=MNG3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 1 {name=l77 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1280 -700 0 0 {name=l78 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 1320 -670 0 1 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 -700 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {MPR: 125 units of W 16 um, diode at 1.5 mA (15 iref), sets vbp. The large current
slews the gate lines of the wide output devices within 50 ns of a code step.
MPB: 2 units, 24 uA for the cascode bias.
Enable low: MNG1 opens the MN3 drain, MPG lifts vbp to vcc and MNG3 grounds
vbnc, so both outputs and irefcopy stop. The MN1 to MN3 gates stay charged
by iref, but when en rises both outputs overshoot and do not settle within 50 ns.
MNG1: W 100 um L 0.45 um, drops 0.2 to 0.3 V at 1.5 mA, which MN3 can spare.
MPG and MNG3 carry no current once switched.} 1000 -620 0 0 0.2 0.2 {}
T {Bit switches (gate switching)} -140 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MS4 l=0.4u w=96u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l81 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -120 0 0 {name=l82 sig_type=std_logic lab=c4_hb}
C {lab_pin.sym} 20 -90 0 1 {name=l83 sig_type=std_logic lab=g4}
C {lab_pin.sym} 20 -120 0 1 {name=l84 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -120 0 0 {name=MU4 l=0.4u w=96u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -150 0 1 {name=l85 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 220 -120 0 0 {name=l86 sig_type=std_logic lab=c4_h}
C {lab_pin.sym} 260 -90 0 1 {name=l87 sig_type=std_logic lab=g4}
C {lab_pin.sym} 260 -120 0 1 {name=l88 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -120 0 0 {name=MS3 l=0.4u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -150 0 1 {name=l89 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 -120 0 0 {name=l90 sig_type=std_logic lab=c3_hb}
C {lab_pin.sym} 500 -90 0 1 {name=l91 sig_type=std_logic lab=g3}
C {lab_pin.sym} 500 -120 0 1 {name=l92 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -120 0 0 {name=MU3 l=0.4u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -150 0 1 {name=l93 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 -120 0 0 {name=l94 sig_type=std_logic lab=c3_h}
C {lab_pin.sym} 740 -90 0 1 {name=l95 sig_type=std_logic lab=g3}
C {lab_pin.sym} 740 -120 0 1 {name=l96 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -120 0 0 {name=MS2 l=0.4u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -150 0 1 {name=l97 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 -120 0 0 {name=l98 sig_type=std_logic lab=c2_hb}
C {lab_pin.sym} 980 -90 0 1 {name=l99 sig_type=std_logic lab=g2}
C {lab_pin.sym} 980 -120 0 1 {name=l100 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -120 0 0 {name=MU2 l=0.4u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l101 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1180 -120 0 0 {name=l102 sig_type=std_logic lab=c2_h}
C {lab_pin.sym} 1220 -90 0 1 {name=l103 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1220 -120 0 1 {name=l104 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -120 0 0 {name=MS1 l=0.4u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -150 0 1 {name=l105 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -120 0 0 {name=l106 sig_type=std_logic lab=c1_hb}
C {lab_pin.sym} 1460 -90 0 1 {name=l107 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1460 -120 0 1 {name=l108 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -120 0 0 {name=MU1 l=0.4u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -150 0 1 {name=l109 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1660 -120 0 0 {name=l110 sig_type=std_logic lab=c1_h}
C {lab_pin.sym} 1700 -90 0 1 {name=l111 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1700 -120 0 1 {name=l112 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -120 0 0 {name=MS0 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -150 0 1 {name=l113 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1900 -120 0 0 {name=l114 sig_type=std_logic lab=c0_hb}
C {lab_pin.sym} 1940 -90 0 1 {name=l115 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1940 -120 0 1 {name=l116 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -120 0 0 {name=MU0 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -150 0 1 {name=l117 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2140 -120 0 0 {name=l118 sig_type=std_logic lab=c0_h}
C {lab_pin.sym} 2180 -90 0 1 {name=l119 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2180 -120 0 1 {name=l120 sig_type=std_logic lab=vcc}
T {A bit's unit gates sit on line g<k>. MS<k> ties it to vbp when the bit is set,
MU<k> ties it to vcc when it is clear. No switch carries output current, so the
0.35 V compliance is left to the output devices alone.
Widths 6 to 96 um (L 0.4 um) scale with the gate load of the bit devices.
After the largest step (code 15 to 16) the outputs settle to 0.1 LSB
within 140 ns at slow_cold.} -140 -30 0 0 0.2 0.2 {}
T {Stage-1 output idac1 (60 uA a device)} -140 160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MF1A l=2u w=80u ng=10 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l121 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 320 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 350 0 1 {name=l123 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 20 320 0 1 {name=l124 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 320 0 0 {name=MF1B l=2u w=80u ng=10 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l125 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 180 320 0 0 {name=l126 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 350 0 1 {name=l127 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 220 320 0 1 {name=l128 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=MF1C l=2u w=80u ng=10 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l129 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 380 320 0 0 {name=l130 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 350 0 1 {name=l131 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 420 320 0 1 {name=l132 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 320 0 0 {name=MF1D l=2u w=80u ng=10 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l133 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 580 320 0 0 {name=l134 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 350 0 1 {name=l135 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 620 320 0 1 {name=l136 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=MF1E l=2u w=80u ng=10 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l137 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 780 320 0 0 {name=l138 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 350 0 1 {name=l139 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 820 320 0 1 {name=l140 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 320 0 0 {name=M1B0 l=2u w=40u ng=5 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l141 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1060 320 0 0 {name=l142 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1100 350 0 1 {name=l143 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 1100 320 0 1 {name=l144 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 320 0 0 {name=M1B1 l=2u w=40u ng=5 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l145 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 320 0 0 {name=l146 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1300 350 0 1 {name=l147 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 1300 320 0 1 {name=l148 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 320 0 0 {name=M1B2 l=2u w=40u ng=5 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 290 0 1 {name=l149 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1460 320 0 0 {name=l150 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1500 350 0 1 {name=l151 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 1500 320 0 1 {name=l152 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 320 0 0 {name=M1B3 l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l153 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1660 320 0 0 {name=l154 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1700 350 0 1 {name=l155 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 1700 320 0 1 {name=l156 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 320 0 0 {name=M1B4A l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l157 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1860 320 0 0 {name=l158 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1900 350 0 1 {name=l159 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 1900 320 0 1 {name=l160 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 320 0 0 {name=M1B4B l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 290 0 1 {name=l161 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2060 320 0 0 {name=l162 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2100 350 0 1 {name=l163 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 2100 320 0 1 {name=l164 sig_type=std_logic lab=vcc}
T {Stage-2 output idac2 (twice the devices at half the width)} -140 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MF2A l=2u w=40u ng=5 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l165 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 660 0 0 {name=l166 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 690 0 1 {name=l167 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 20 660 0 1 {name=l168 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 660 0 0 {name=MF2B l=2u w=40u ng=5 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l169 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 180 660 0 0 {name=l170 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 690 0 1 {name=l171 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 220 660 0 1 {name=l172 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 660 0 0 {name=MF2C l=2u w=40u ng=5 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l173 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 380 660 0 0 {name=l174 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 690 0 1 {name=l175 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 420 660 0 1 {name=l176 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 660 0 0 {name=MF2D l=2u w=40u ng=5 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l177 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 580 660 0 0 {name=l178 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 690 0 1 {name=l179 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 620 660 0 1 {name=l180 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 660 0 0 {name=MF2E l=2u w=40u ng=5 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l181 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 780 660 0 0 {name=l182 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 690 0 1 {name=l183 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 820 660 0 1 {name=l184 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 660 0 0 {name=MF2F l=2u w=40u ng=5 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l185 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 980 660 0 0 {name=l186 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 690 0 1 {name=l187 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 1020 660 0 1 {name=l188 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 660 0 0 {name=MF2G l=2u w=40u ng=5 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l189 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1180 660 0 0 {name=l190 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 690 0 1 {name=l191 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 1220 660 0 1 {name=l192 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 660 0 0 {name=MF2H l=2u w=40u ng=5 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l193 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1380 660 0 0 {name=l194 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 690 0 1 {name=l195 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 1420 660 0 1 {name=l196 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 660 0 0 {name=MF2I l=2u w=40u ng=5 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l197 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1580 660 0 0 {name=l198 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 690 0 1 {name=l199 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 1620 660 0 1 {name=l200 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 660 0 0 {name=MF2J l=2u w=40u ng=5 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l201 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 660 0 0 {name=l202 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 690 0 1 {name=l203 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 1820 660 0 1 {name=l204 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 660 0 0 {name=M2B0 l=2u w=40u ng=5 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 630 0 1 {name=l205 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2060 660 0 0 {name=l206 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2100 690 0 1 {name=l207 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 2100 660 0 1 {name=l208 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 660 0 0 {name=M2B1 l=2u w=40u ng=5 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 630 0 1 {name=l209 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2260 660 0 0 {name=l210 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2300 690 0 1 {name=l211 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 2300 660 0 1 {name=l212 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 660 0 0 {name=M2B2 l=2u w=40u ng=5 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 630 0 1 {name=l213 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2460 660 0 0 {name=l214 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2500 690 0 1 {name=l215 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 2500 660 0 1 {name=l216 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 660 0 0 {name=M2B3A l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 630 0 1 {name=l217 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2660 660 0 0 {name=l218 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2700 690 0 1 {name=l219 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 2700 660 0 1 {name=l220 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 660 0 0 {name=M2B3B l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 630 0 1 {name=l221 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2860 660 0 0 {name=l222 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2900 690 0 1 {name=l223 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 2900 660 0 1 {name=l224 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 660 0 0 {name=M2B4A l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 630 0 1 {name=l225 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3060 660 0 0 {name=l226 sig_type=std_logic lab=g4}
C {lab_pin.sym} 3100 690 0 1 {name=l227 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 3100 660 0 1 {name=l228 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 660 0 0 {name=M2B4B l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 630 0 1 {name=l229 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3260 660 0 0 {name=l230 sig_type=std_logic lab=g4}
C {lab_pin.sym} 3300 690 0 1 {name=l231 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 3300 660 0 1 {name=l232 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 660 0 0 {name=M2B4C l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3500 630 0 1 {name=l233 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3460 660 0 0 {name=l234 sig_type=std_logic lab=g4}
C {lab_pin.sym} 3500 690 0 1 {name=l235 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 3500 660 0 1 {name=l236 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 660 0 0 {name=M2B4D l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3700 630 0 1 {name=l237 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3660 660 0 0 {name=l238 sig_type=std_logic lab=g4}
C {lab_pin.sym} 3700 690 0 1 {name=l239 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 3700 660 0 1 {name=l240 sig_type=std_logic lab=vcc}
T {Unit PMOS of MPR: W 16 um (2 fingers) L 2 um, 12 uA, |Vov| about 0.35 V.
Output devices keep that density: stage 1 uses W 80 um (10 fingers, 60 uA), stage 2 W 40 um
(5 fingers, 30 uA), so each output gives 60 uA x (25 + 1.5 code), 1.5 to 4.29 mA, and one LSB is 90 uA.
They stay saturated down to 0.3 V Vsd at slow_cold, where they give 1% less than the MPR diode.
L 2 um keeps the output current within 1% from 0.4 V to 1 V Vsd.
MF1A to MF1E: the fixed part, 25 devices as 5 instances of m 5. Bits: 3, 6, 12, 24 and 48 devices of W 40 um.
MF2A to MF2J: 50 devices as 10 instances of m 5. Bits: 3, 6, 12, 24 and 48 devices of W 40 um.
No instance holds more than 8 units, because m copies share one mismatch draw
and the kit's length mismatch does not shrink with m.
Source and drain areas are left at zero, so the model computes them from W and ng.} -140 760 0 0 0.2 0.2 {}

T {Bit devices added for the 1.5-unit LSB (W 40 um, 30 uA each)} -140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 990 0 0 {name=M1B2B l=2u w=40u ng=5 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l241 sig_type=std_logic lab=idac1}
C {lab_pin.sym} -20 990 0 0 {name=l242 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 960 0 1 {name=l243 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 990 0 1 {name=l244 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 990 0 0 {name=M1B3B l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1020 0 1 {name=l245 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 180 990 0 0 {name=l246 sig_type=std_logic lab=g3}
C {lab_pin.sym} 220 960 0 1 {name=l247 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 220 990 0 1 {name=l248 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 990 0 0 {name=M1B3C l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1020 0 1 {name=l249 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 380 990 0 0 {name=l250 sig_type=std_logic lab=g3}
C {lab_pin.sym} 420 960 0 1 {name=l251 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 990 0 1 {name=l252 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 990 0 0 {name=M1B4C l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1020 0 1 {name=l253 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 580 990 0 0 {name=l254 sig_type=std_logic lab=g4}
C {lab_pin.sym} 620 960 0 1 {name=l255 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 990 0 1 {name=l256 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 990 0 0 {name=M1B4D l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1020 0 1 {name=l257 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 780 990 0 0 {name=l258 sig_type=std_logic lab=g4}
C {lab_pin.sym} 820 960 0 1 {name=l259 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 990 0 1 {name=l260 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 990 0 0 {name=M1B4E l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 1 {name=l261 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 980 990 0 0 {name=l262 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1020 960 0 1 {name=l263 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1020 990 0 1 {name=l264 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 990 0 0 {name=M1B4F l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 1 {name=l265 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 1180 990 0 0 {name=l266 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1220 960 0 1 {name=l267 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1220 990 0 1 {name=l268 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 990 0 0 {name=M2B2B l=2u w=40u ng=5 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1020 0 1 {name=l269 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 1380 990 0 0 {name=l270 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1420 960 0 1 {name=l271 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 990 0 1 {name=l272 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 990 0 0 {name=M2B3C l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1020 0 1 {name=l273 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 1580 990 0 0 {name=l274 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1620 960 0 1 {name=l275 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1620 990 0 1 {name=l276 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 990 0 0 {name=M2B4E l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1020 0 1 {name=l277 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 1780 990 0 0 {name=l278 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1820 960 0 1 {name=l279 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1820 990 0 1 {name=l280 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1190 0 0 {name=M2B4F l=2u w=40u ng=5 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l281 sig_type=std_logic lab=idac2}
C {lab_pin.sym} -20 1190 0 0 {name=l282 sig_type=std_logic lab=g4}
C {lab_pin.sym} 20 1160 0 1 {name=l283 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1190 0 1 {name=l284 sig_type=std_logic lab=vcc}