v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------
output_core.sch  output quad, its adaptive bias and the replica
-------------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=idac}
C {opin.sym} -200 0 0 0 {name=p6 lab=vsense}
C {opin.sym} -200 40 0 0 {name=p7 lab=vref}
C {iopin.sym} -200 80 0 0 {name=p8 lab=vcc}
C {iopin.sym} -200 120 0 0 {name=p9 lab=gnd}
C {output_quad.sym} 100 -200 0 0 {name=Xquad}
C {lab_pin.sym} -20 -280 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 -240 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 -280 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -240 0 1 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 -200 0 1 {name=l7 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 220 -160 0 1 {name=l8 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 220 -120 0 1 {name=l9 sig_type=std_logic lab=gnd}
T {output cascode quad, 8 units a side} 160 -160 0 0 0.2 0.2 {}
C {adaptive_bias.sym} 460 -200 0 0 {name=Xbias}
C {lab_pin.sym} 340 -260 0 0 {name=l10 sig_type=std_logic lab=idac}
C {lab_pin.sym} 580 -260 0 1 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 -220 0 1 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 -180 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 580 -140 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {adaptive bias of the output stage} 520 -160 0 0 0.2 0.2 {}
C {replica.sym} 820 -200 0 0 {name=Xreplica}
C {lab_pin.sym} 940 -260 0 1 {name=l15 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 940 -220 0 1 {name=l16 sig_type=std_logic lab=vref}
C {lab_pin.sym} 700 -260 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 -220 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 700 -180 0 0 {name=l19 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 940 -180 0 1 {name=l20 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 940 -140 0 1 {name=l21 sig_type=std_logic lab=gnd}
T {replica on the same followers and cascode divider} 880 -160 0 0 0.2 0.2 {}
