v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
current_dac_shifter.sch  vddl to vcc level shifter
--------------------------------------------------------------------} -80 -460 0 0 0.4 0.4 {}
C {ipin.sym} -60 -300 0 0 {name=p1 lab=in}
C {opin.sym} -60 -270 0 0 {name=p2 lab=out}
C {opin.sym} -60 -240 0 0 {name=p3 lab=outb}
C {iopin.sym} -60 -210 0 0 {name=p4 lab=vcc}
C {iopin.sym} -60 -180 0 0 {name=p5 lab=vddl}
C {iopin.sym} -60 -150 0 0 {name=p6 lab=gnd}
T {Complement on vddl} 40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MIP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=inb}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 140 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 110 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 80 140 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 170 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 140 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {Cross-coupled shift to vcc} 360 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MPA l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 440 30 0 1 {name=l11 sig_type=std_logic lab=outb}
C {lab_pin.sym} 440 0 0 1 {name=l12 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 0 0 0 {name=MPB l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 640 0 0 0 {name=l14 sig_type=std_logic lab=outb}
C {lab_pin.sym} 680 30 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 140 0 0 {name=MNA l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 110 0 1 {name=l17 sig_type=std_logic lab=outb}
C {lab_pin.sym} 400 140 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 170 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 140 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 140 0 0 {name=MNB l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 110 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 140 0 0 {name=l22 sig_type=std_logic lab=inb}
C {lab_pin.sym} 680 170 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 680 140 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {MIP, MIN: minimum inverter on vddl, it only drives the gate of MNB.
MNA, MNB: W 4 um (2 fingers) at L 0.45 um, so a 1.08 V gate at slow_cold
overpowers MPA or MPB with margin.
MPA, MPB: W 0.5 um L 1 um, weak loads so the pull-down wins. Once the latch
has flipped, the side held low has its load off, so no static current flows.
out follows in, outb is its complement, both at vcc.} 40 240 0 0 0.2 0.2 {}
