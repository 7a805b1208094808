v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------
coil_t2.sch  interstage transformer T2, lumped
-------------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=pp}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=pn}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=ct}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=sp}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=sn}
C {iopin.sym} -200 0 0 0 {name=p6 lab=gnd}
C {ind.sym} 100 -200 0 0 {name=La value=163.5p m=1}
C {lab_pin.sym} 100 -230 0 1 {name=l1 sig_type=std_logic lab=pp}
C {lab_pin.sym} 100 -170 0 1 {name=l2 sig_type=std_logic lab=xa}
T {primary half: 327 pH across the winding, centre tap to the supply} 160 -160 0 0 0.2 0.2 {}
C {res.sym} 460 -200 0 0 {name=Ra value=4.109 m=1}
C {lab_pin.sym} 460 -230 0 1 {name=l3 sig_type=std_logic lab=xa}
C {lab_pin.sym} 460 -170 0 1 {name=l4 sig_type=std_logic lab=ct}
T {series loss for Q 15 at 60 GHz} 520 -160 0 0 0.2 0.2 {}
C {ind.sym} 820 -200 0 0 {name=Lb value=163.5p m=1}
C {lab_pin.sym} 820 -230 0 1 {name=l5 sig_type=std_logic lab=ct}
C {lab_pin.sym} 820 -170 0 1 {name=l6 sig_type=std_logic lab=xb}
T {primary half n} 880 -160 0 0 0.2 0.2 {}
C {res.sym} 1180 -200 0 0 {name=Rb value=4.109 m=1}
C {lab_pin.sym} 1180 -230 0 1 {name=l7 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1180 -170 0 1 {name=l8 sig_type=std_logic lab=pn}
T {series loss} 1240 -160 0 0 0.2 0.2 {}
C {ind.sym} 1540 -200 0 0 {name=Ls value=900p m=1}
C {lab_pin.sym} 1540 -230 0 1 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1540 -170 0 1 {name=l10 sig_type=std_logic lab=xs}
T {secondary 900 pH, no centre tap} 1600 -160 0 0 0.2 0.2 {}
C {res.sym} 1900 -200 0 0 {name=Rs value=22.619 m=1}
C {lab_pin.sym} 1900 -230 0 1 {name=l11 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1900 -170 0 1 {name=l12 sig_type=std_logic lab=sn}
T {series loss} 1960 -160 0 0 0.2 0.2 {}
C {k.sym} 100 0 0 0 {name=Ka L1=La L2=Ls K=0.5303}
T {each half couples 0.53, so the whole primary couples 0.75} 160 40 0 0 0.2 0.2 {}
C {k.sym} 460 0 0 0 {name=Kb L1=Lb L2=Ls K=0.5303}
T {coupling of half b} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 0 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 sig_type=std_logic lab=pp}
C {lab_pin.sym} 820 30 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {tuning: smallest cmim, 75 fF a side} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 0 0 0 {name=C2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l15 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1180 30 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1540 0 0 0 {name=C3 model=cap_cmim w=12.36e-6 l=12.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1540 30 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {tuning: 231 fF a side, with the stage-2 input resonates the secondary at 60 GHz} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=C4 model=cap_cmim w=12.36e-6 l=12.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l19 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1900 30 0 1 {name=l20 sig_type=std_logic lab=gnd}
