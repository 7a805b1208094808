v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------
coil_t1.sch  input transformer T1, lumped
-------------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=pp}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=pn}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=sp}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=sn}
C {ind.sym} 100 -200 0 0 {name=Lp value=253.84p m=1}
C {lab_pin.sym} 100 -230 0 1 {name=l1 sig_type=std_logic lab=pp}
C {lab_pin.sym} 100 -170 0 1 {name=l2 sig_type=std_logic lab=xp}
T {primary 254 pH, centre tap open} 160 -160 0 0 0.2 0.2 {}
C {res.sym} 460 -200 0 0 {name=Rp value=6.380 m=1}
C {lab_pin.sym} 460 -230 0 1 {name=l3 sig_type=std_logic lab=xp}
C {lab_pin.sym} 460 -170 0 1 {name=l4 sig_type=std_logic lab=pn}
T {series loss for Q 15 at 60 GHz} 520 -160 0 0 0.2 0.2 {}
C {ind.sym} 820 -200 0 0 {name=Ls value=190.47p m=1}
C {lab_pin.sym} 820 -230 0 1 {name=l5 sig_type=std_logic lab=sp}
C {lab_pin.sym} 820 -170 0 1 {name=l6 sig_type=std_logic lab=xs}
T {secondary 190 pH} 880 -160 0 0 0.2 0.2 {}
C {res.sym} 1180 -200 0 0 {name=Rs value=4.787 m=1}
C {lab_pin.sym} 1180 -230 0 1 {name=l7 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1180 -170 0 1 {name=l8 sig_type=std_logic lab=sn}
T {series loss} 1240 -160 0 0 0.2 0.2 {}
C {k.sym} 1540 -200 0 0 {name=K1 L1=Lp L2=Ls K=0.75}
T {coupling} 1600 -160 0 0 0.2 0.2 {}
