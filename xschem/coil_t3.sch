v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------
coil_t3.sch  output transformer T3, lumped
-------------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=pp}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=pn}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=ct}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=sp}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=sn}
C {iopin.sym} -200 0 0 0 {name=p6 lab=gnd}
C {ind.sym} 100 -200 0 0 {name=La value=299.01p m=1}
C {lab_pin.sym} 100 -230 0 1 {name=l1 sig_type=std_logic lab=pp}
C {lab_pin.sym} 100 -170 0 1 {name=l2 sig_type=std_logic lab=xa}
T {primary half: 903 pH across the winding with Kab, centre tap to the supply; holds the output load line near 205 ohm} 160 -160 0 0 0.2 0.2 {}
C {res.sym} 460 -200 0 0 {name=Ra value=11.348 m=1}
C {lab_pin.sym} 460 -230 0 1 {name=l3 sig_type=std_logic lab=xa}
C {lab_pin.sym} 460 -170 0 1 {name=l4 sig_type=std_logic lab=ct}
T {series loss for Q 15 at 60 GHz} 520 -160 0 0 0.2 0.2 {}
C {ind.sym} 820 -200 0 0 {name=Lb value=299.01p m=1}
C {lab_pin.sym} 820 -230 0 1 {name=l5 sig_type=std_logic lab=ct}
C {lab_pin.sym} 820 -170 0 1 {name=l6 sig_type=std_logic lab=xb}
T {primary half n} 880 -160 0 0 0.2 0.2 {}
C {res.sym} 1180 -200 0 0 {name=Rb value=11.348 m=1}
C {lab_pin.sym} 1180 -230 0 1 {name=l7 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1180 -170 0 1 {name=l8 sig_type=std_logic lab=pn}
T {series loss} 1240 -160 0 0 0.2 0.2 {}
C {ind.sym} 1540 -200 0 0 {name=Ls value=435.31p m=1}
C {lab_pin.sym} 1540 -230 0 1 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1540 -170 0 1 {name=l10 sig_type=std_logic lab=xs}
T {secondary 435 pH, no centre tap, tuned with the 82 fF that the smallest rfcmim shows at 60 GHz} 1600 -160 0 0 0.2 0.2 {}
C {res.sym} 1900 -200 0 0 {name=Rs value=10.941 m=1}
C {lab_pin.sym} 1900 -230 0 1 {name=l11 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1900 -170 0 1 {name=l12 sig_type=std_logic lab=sn}
T {series loss} 1960 -160 0 0 0.2 0.2 {}
C {k.sym} 100 0 0 0 {name=Kab L1=La L2=Lb K=0.51}
T {halves couple 0.51: Neumann integral of a two-turn symmetric spiral, 72 um outer radius, 6 um lines at 6 um spacing} 160 40 0 0 0.2 0.2 {}
C {k.sym} 100 160 0 0 {name=Ka L1=La L2=Ls K=0.652}
T {each half couples 0.652, so the whole primary couples 0.75} 160 200 0 0 0.2 0.2 {}
C {k.sym} 460 160 0 0 {name=Kb L1=Lb L2=Ls K=0.652}
T {coupling of half b} 520 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 820 0 0 0 {name=C1 model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5.8e-6 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 sig_type=std_logic lab=sp_t}
C {lab_pin.sym} 820 30 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 790 0 0 0 {name=l15 sig_type=std_logic lab=gnd}
T {tuning: smallest rfcmim, 82 fF a side at 60 GHz, on the output} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1180 0 0 0 {name=C2 model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5.8e-6 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l16 sig_type=std_logic lab=sn_t}
C {lab_pin.sym} 1180 30 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1150 0 0 0 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 100 400 0 0 {name=Ch1 model=cap_rfcmim w=10e-6 l=10e-6 wfeed=6e-6 spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l19 sig_type=std_logic lab=ct}
C {lab_pin.sym} 100 430 0 1 {name=l20 sig_type=std_logic lab=hr1}
C {lab_pin.sym} 70 400 0 0 {name=l21 sig_type=std_logic lab=gnd}
T {decoupling, undamped: 10 um units stay capacitive to about 90 GHz with their leads} 160 440 0 0 0.2 0.2 {}
C {ind.sym} 100 600 0 0 {name=Lh1 value=12p m=1}
C {lab_pin.sym} 100 570 0 1 {name=l22 sig_type=std_logic lab=hr1}
C {lab_pin.sym} 100 630 0 1 {name=l23 sig_type=std_logic lab=hm1}
T {return lead of each unit: via stack and 20 um of Metal1, 5 um wide, to the ground mesh: 4 squares at 0.135 ohm and 0.1 ohm of vias, about 0.6 pH/um} 160 640 0 0 0.2 0.2 {}
C {res.sym} 100 800 0 0 {name=Rh1 value=0.64 m=1}
C {lab_pin.sym} 100 770 0 1 {name=l24 sig_type=std_logic lab=hm1}
C {lab_pin.sym} 100 830 0 1 {name=l25 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 460 400 0 0 {name=Ch2 model=cap_rfcmim w=10e-6 l=10e-6 wfeed=6e-6 spiceprefix=X}
C {lab_pin.sym} 460 370 0 1 {name=l26 sig_type=std_logic lab=ct}
C {lab_pin.sym} 460 430 0 1 {name=l27 sig_type=std_logic lab=hr2}
C {lab_pin.sym} 430 400 0 0 {name=l28 sig_type=std_logic lab=gnd}
C {ind.sym} 460 600 0 0 {name=Lh2 value=12p m=1}
C {lab_pin.sym} 460 570 0 1 {name=l29 sig_type=std_logic lab=hr2}
C {lab_pin.sym} 460 630 0 1 {name=l30 sig_type=std_logic lab=hm2}
C {res.sym} 460 800 0 0 {name=Rh2 value=0.64 m=1}
C {lab_pin.sym} 460 770 0 1 {name=l31 sig_type=std_logic lab=hm2}
C {lab_pin.sym} 460 830 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 820 400 0 0 {name=Ch3 model=cap_rfcmim w=10e-6 l=10e-6 wfeed=6e-6 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l33 sig_type=std_logic lab=ct}
C {lab_pin.sym} 820 430 0 1 {name=l34 sig_type=std_logic lab=hr3}
C {lab_pin.sym} 790 400 0 0 {name=l35 sig_type=std_logic lab=gnd}
C {ind.sym} 820 600 0 0 {name=Lh3 value=12p m=1}
C {lab_pin.sym} 820 570 0 1 {name=l36 sig_type=std_logic lab=hr3}
C {lab_pin.sym} 820 630 0 1 {name=l37 sig_type=std_logic lab=hm3}
C {res.sym} 820 800 0 0 {name=Rh3 value=0.64 m=1}
C {lab_pin.sym} 820 770 0 1 {name=l38 sig_type=std_logic lab=hm3}
C {lab_pin.sym} 820 830 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 1180 400 0 0 {name=Ch4 model=cap_rfcmim w=10e-6 l=10e-6 wfeed=6e-6 spiceprefix=X}
C {lab_pin.sym} 1180 370 0 1 {name=l40 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1180 430 0 1 {name=l41 sig_type=std_logic lab=hr4}
C {lab_pin.sym} 1150 400 0 0 {name=l42 sig_type=std_logic lab=gnd}
C {ind.sym} 1180 600 0 0 {name=Lh4 value=12p m=1}
C {lab_pin.sym} 1180 570 0 1 {name=l43 sig_type=std_logic lab=hr4}
C {lab_pin.sym} 1180 630 0 1 {name=l44 sig_type=std_logic lab=hm4}
C {res.sym} 1180 800 0 0 {name=Rh4 value=0.64 m=1}
C {lab_pin.sym} 1180 770 0 1 {name=l45 sig_type=std_logic lab=hm4}
C {lab_pin.sym} 1180 830 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 100 1100 0 0 {name=Cd1 model=cap_rfcmim w=20e-6 l=20e-6 wfeed=16e-6 spiceprefix=X}
C {lab_pin.sym} 100 1070 0 1 {name=l47 sig_type=std_logic lab=ct}
C {lab_pin.sym} 100 1130 0 1 {name=l48 sig_type=std_logic lab=da1}
C {lab_pin.sym} 70 1100 0 0 {name=l49 sig_type=std_logic lab=gnd}
T {decoupling, damped: 0.6 pF units} 160 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 1300 0 0 {name=Rq1 model=rsil body=gnd w=2e-6 l=10.4e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1270 0 1 {name=l50 sig_type=std_logic lab=da1}
C {lab_pin.sym} 100 1330 0 1 {name=l51 sig_type=std_logic lab=dr1}
T {about 40 ohm a unit, 10 ohm for the bank: damps the supply lead against the decoupling} 160 1340 0 0 0.2 0.2 {}
C {ind.sym} 100 1500 0 0 {name=Ld1 value=12p m=1}
C {lab_pin.sym} 100 1470 0 1 {name=l52 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 100 1530 0 1 {name=l53 sig_type=std_logic lab=dm1}
T {return lead of each unit: via stack and 20 um of Metal1, 5 um wide, to the ground mesh: 4 squares at 0.135 ohm and 0.1 ohm of vias, about 0.6 pH/um} 160 1540 0 0 0.2 0.2 {}
C {res.sym} 100 1700 0 0 {name=Rd1 value=0.64 m=1}
C {lab_pin.sym} 100 1670 0 1 {name=l54 sig_type=std_logic lab=dm1}
C {lab_pin.sym} 100 1730 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 460 1100 0 0 {name=Cd2 model=cap_rfcmim w=20e-6 l=20e-6 wfeed=16e-6 spiceprefix=X}
C {lab_pin.sym} 460 1070 0 1 {name=l56 sig_type=std_logic lab=ct}
C {lab_pin.sym} 460 1130 0 1 {name=l57 sig_type=std_logic lab=da2}
C {lab_pin.sym} 430 1100 0 0 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 460 1300 0 0 {name=Rq2 model=rsil body=gnd w=2e-6 l=10.4e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 460 1270 0 1 {name=l59 sig_type=std_logic lab=da2}
C {lab_pin.sym} 460 1330 0 1 {name=l60 sig_type=std_logic lab=dr2}
C {ind.sym} 460 1500 0 0 {name=Ld2 value=12p m=1}
C {lab_pin.sym} 460 1470 0 1 {name=l61 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 460 1530 0 1 {name=l62 sig_type=std_logic lab=dm2}
C {res.sym} 460 1700 0 0 {name=Rd2 value=0.64 m=1}
C {lab_pin.sym} 460 1670 0 1 {name=l63 sig_type=std_logic lab=dm2}
C {lab_pin.sym} 460 1730 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 820 1100 0 0 {name=Cd3 model=cap_rfcmim w=20e-6 l=20e-6 wfeed=16e-6 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l65 sig_type=std_logic lab=ct}
C {lab_pin.sym} 820 1130 0 1 {name=l66 sig_type=std_logic lab=da3}
C {lab_pin.sym} 790 1100 0 0 {name=l67 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 820 1300 0 0 {name=Rq3 model=rsil body=gnd w=2e-6 l=10.4e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l68 sig_type=std_logic lab=da3}
C {lab_pin.sym} 820 1330 0 1 {name=l69 sig_type=std_logic lab=dr3}
C {ind.sym} 820 1500 0 0 {name=Ld3 value=12p m=1}
C {lab_pin.sym} 820 1470 0 1 {name=l70 sig_type=std_logic lab=dr3}
C {lab_pin.sym} 820 1530 0 1 {name=l71 sig_type=std_logic lab=dm3}
C {res.sym} 820 1700 0 0 {name=Rd3 value=0.64 m=1}
C {lab_pin.sym} 820 1670 0 1 {name=l72 sig_type=std_logic lab=dm3}
C {lab_pin.sym} 820 1730 0 1 {name=l73 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 1180 1100 0 0 {name=Cd4 model=cap_rfcmim w=20e-6 l=20e-6 wfeed=16e-6 spiceprefix=X}
C {lab_pin.sym} 1180 1070 0 1 {name=l74 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1180 1130 0 1 {name=l75 sig_type=std_logic lab=da4}
C {lab_pin.sym} 1150 1100 0 0 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1180 1300 0 0 {name=Rq4 model=rsil body=gnd w=2e-6 l=10.4e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 1270 0 1 {name=l77 sig_type=std_logic lab=da4}
C {lab_pin.sym} 1180 1330 0 1 {name=l78 sig_type=std_logic lab=dr4}
C {ind.sym} 1180 1500 0 0 {name=Ld4 value=12p m=1}
C {lab_pin.sym} 1180 1470 0 1 {name=l79 sig_type=std_logic lab=dr4}
C {lab_pin.sym} 1180 1530 0 1 {name=l80 sig_type=std_logic lab=dm4}
C {res.sym} 1180 1700 0 0 {name=Rd4 value=0.64 m=1}
C {lab_pin.sym} 1180 1670 0 1 {name=l81 sig_type=std_logic lab=dm4}
C {lab_pin.sym} 1180 1730 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1540 0 0 0 {name=Rt1 model=rsil body=gnd w=7.5e-6 l=3e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l83 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1540 30 0 1 {name=l84 sig_type=std_logic lab=sp_t}
T {tuning loss: 4 ohm rsil (7.5 x 3 um) across a 6 pH strap, 1.0 ohm at 60 GHz and 2.7 ohm at 150 GHz; abuts C1, no wire load} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1900 0 0 0 {name=Rt2 model=rsil body=gnd w=7.5e-6 l=3e-6 b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l85 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1900 30 0 1 {name=l86 sig_type=std_logic lab=sn_t}
C {ind.sym} 1720 0 0 0 {name=Lt1 value=6p m=1}
C {lab_pin.sym} 1720 -30 0 1 {name=l87 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1720 30 0 1 {name=l88 sig_type=std_logic lab=sp_t}
T {strap: about 11 um of TopMetal1 beside Rt1} 1780 80 0 0 0.2 0.2 {}
C {ind.sym} 2080 0 0 0 {name=Lt2 value=6p m=1}
C {lab_pin.sym} 2080 -30 0 1 {name=l89 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2080 30 0 1 {name=l90 sig_type=std_logic lab=sn_t}
