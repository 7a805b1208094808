v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------
comparator.sch  preamplified StrongARM comparator with output latch
-------------------------------------------------------------------} -1400 -1330 0 0 0.4 0.4 {}
T {All MOS are sg13_hv (thick oxide). The symbols pass no as, ad, ps or pd,
so the kit model derives the junction areas from w and ng.} -1400 -1200 0 0 0.25 0.25 {}
T {Input filter} -1400 -900 0 0 0.45 0.45 {}
T {RS1 to RS15: rppd unit, w 2 um, l 1.665 um, 250 ohm.
RS1 to RS11 in series, then RS12 across RS13 to RS15, give 11.75 units (2937.5 ohm).
With the 0.25 unit of the sense resistor, vsense sees 12 units from vcc, the same
12 units that feed vref, so the two source impedances match at every corner.} -1400 -680 0 0 0.25 0.25 {}
T {C1, C2: cap_cmim 40 x 40 um, 2.4 pF (2.16 pF at bcs),
a 7.3 to 9.9 ns pole with 3 kohm and the preamplifier gate.
MINUS plate to vcc: both inputs are drops below vcc, so a
supply step moves both plates alike, and the bottom
plate's substrate parasitic stays off the inputs.} 0 -680 0 0 0.25 0.25 {}
T {Preamplifier} 440 -900 0 0 0.45 0.45 {}
T {MA1, MA2: W 120 um, L 1 um, ng 12. 120 um2 for 0.9 mV offset sigma, and
W/L 120 keeps 40 to 70 uA a side near weak inversion, gain 9 to 12.
RL1, RL2: rppd 2 x 120 um, 15.6 kohm. The 0.8 V drop puts the StrongARM
input near 1.7 V, where its pair stays saturated while it integrates.
RT: rppd 1 x 45 um, 11.7 kohm, 80 to 135 uA over the corners.
C3, C4: cap_cmim 20 x 20 um, 0.6 pF, an 8 to 13 ns pole. They absorb the kick
of the StrongARM, which MA1 and MA2 would pass back to the inputs through Cgd.} 440 -490 0 0 0.25 0.25 {}
T {Clock level shifter} -1400 -200 0 0 0.45 0.45 {}
T {MC1: N 1 um, P 2 um, complement of the strobe on vddl for ML2 alone.
ML1, ML2: W 4 um, ng 2, overpower ML3, ML4 with a 1.08 V gate at slow_cold.
ML3, ML4: W 0.5 um, L 1 um, weak cross-coupled loads.
MD1: N 2 um, P 4 um, drives MT and the four reset gates. clk_h is taken
from ls_a, which ML1 pulls down, so the rising strobe edge passes one
pull-down and one inverter (0.15 to 0.4 ns).} -1400 170 0 0 0.25 0.25 {}
T {StrongARM} -300 -200 0 0 0.45 0.45 {}
T {MI1, MI2: W 24 um, L 1 um, ng 4. The long L keeps length mismatch
small, and the preamplifier divides their offset by about 11.
MN1, MN2, MP1, MP2: W 4 um at minimum L for fast regeneration.
MR1 to MR4: W 1 um, reset complete within 4 ns of the falling strobe.
MT: W 4 um, tail switch, a decision within 2.6 ns at the slow corner.} -300 600 0 0 0.25 0.25 {}
T {Output latch and shift to vddl} 480 -200 0 0 0.45 0.45 {}
T {MV1, MV2: N 1 um, P 0.5 um. Light equal loads on o_s and o_r, and a low
threshold, so the dip of the losing node (1.3 V or more) never sets them.
MQ, MQB: NOR latch, P 2 um in series and N 1 um for even edges. It holds
while the StrongARM resets, because set and rst are then low.
MO1: N 1 um, P 2 um, on vddl. Its thick-oxide gate takes q at vcc level,
and MO1P stays off with its gate above vddl.
MO2: N 2 um, P 4 um, drives cmp into the logic.} 480 320 0 0 0.25 0.25 {}
N -1380 -790 -1380 -810 {lab=vsense}
N -1380 -730 -1380 -710 {lab=ser1}
N -1290 -790 -1290 -810 {lab=ser1}
N -1290 -730 -1290 -710 {lab=ser2}
N -1200 -790 -1200 -810 {lab=ser2}
N -1200 -730 -1200 -710 {lab=ser3}
N -1110 -790 -1110 -810 {lab=ser3}
N -1110 -730 -1110 -710 {lab=ser4}
N -1020 -790 -1020 -810 {lab=ser4}
N -1020 -730 -1020 -710 {lab=ser5}
N -930 -790 -930 -810 {lab=ser5}
N -930 -730 -930 -710 {lab=ser6}
N -840 -790 -840 -810 {lab=ser6}
N -840 -730 -840 -710 {lab=ser7}
N -750 -790 -750 -810 {lab=ser7}
N -750 -730 -750 -710 {lab=ser8}
N -660 -790 -660 -810 {lab=ser8}
N -660 -730 -660 -710 {lab=ser9}
N -570 -790 -570 -810 {lab=ser9}
N -570 -730 -570 -710 {lab=ser10}
N -480 -790 -480 -810 {lab=ser10}
N -480 -730 -480 -710 {lab=ser11}
N -390 -790 -390 -810 {lab=ser11}
N -390 -730 -390 -710 {lab=in_s}
N -300 -790 -300 -810 {lab=ser11}
N -300 -730 -300 -710 {lab=ser12}
N -210 -790 -210 -810 {lab=ser12}
N -210 -730 -210 -710 {lab=ser13}
N -120 -790 -120 -810 {lab=ser13}
N -120 -730 -120 -710 {lab=in_s}
N 20 -790 20 -810 {lab=in_s}
N 20 -730 20 -710 {lab=vcc}
N 160 -790 160 -810 {lab=vref}
N 160 -730 160 -710 {lab=vcc}
N 500 -790 500 -810 {lab=vcc}
N 500 -730 500 -710 {lab=a_s}
N 820 -790 820 -810 {lab=vcc}
N 820 -730 820 -710 {lab=a_r}
N 960 -790 960 -810 {lab=a_s}
N 960 -730 960 -710 {lab=vcc}
N 1080 -790 1080 -810 {lab=a_r}
N 1080 -730 1080 -710 {lab=vcc}
N 620 -620 620 -640 {lab=a_s}
N 620 -560 620 -540 {lab=a_t}
N 580 -590 560 -590 {lab=in_s}
N 620 -590 640 -590 {lab=gnd}
N 760 -620 760 -640 {lab=a_r}
N 760 -560 760 -540 {lab=a_t}
N 720 -590 700 -590 {lab=vref}
N 760 -590 780 -590 {lab=gnd}
N 960 -620 960 -640 {lab=a_t}
N 960 -560 960 -540 {lab=gnd}
N -1320 -90 -1320 -110 {lab=vddl}
N -1320 -30 -1320 -10 {lab=clk_n}
N -1360 -60 -1380 -60 {lab=cmp_clk}
N -1320 -60 -1300 -60 {lab=vddl}
N -1320 50 -1320 30 {lab=clk_n}
N -1320 110 -1320 130 {lab=gnd}
N -1360 80 -1380 80 {lab=cmp_clk}
N -1320 80 -1300 80 {lab=gnd}
N -1080 -90 -1080 -110 {lab=vcc}
N -1080 -30 -1080 -10 {lab=ls_a}
N -1120 -60 -1140 -60 {lab=ls_b}
N -1080 -60 -1060 -60 {lab=vcc}
N -920 -90 -920 -110 {lab=vcc}
N -920 -30 -920 -10 {lab=ls_b}
N -960 -60 -980 -60 {lab=ls_a}
N -920 -60 -900 -60 {lab=vcc}
N -1080 50 -1080 30 {lab=ls_a}
N -1080 110 -1080 130 {lab=gnd}
N -1120 80 -1140 80 {lab=cmp_clk}
N -1080 80 -1060 80 {lab=gnd}
N -920 50 -920 30 {lab=ls_b}
N -920 110 -920 130 {lab=gnd}
N -960 80 -980 80 {lab=clk_n}
N -920 80 -900 80 {lab=gnd}
N -680 -90 -680 -110 {lab=vcc}
N -680 -30 -680 -10 {lab=clk_h}
N -720 -60 -740 -60 {lab=ls_a}
N -680 -60 -660 -60 {lab=vcc}
N -680 50 -680 30 {lab=clk_h}
N -680 110 -680 130 {lab=gnd}
N -720 80 -740 80 {lab=ls_a}
N -680 80 -660 80 {lab=gnd}
N -260 -90 -260 -110 {lab=vcc}
N -260 -30 -260 -10 {lab=o_s}
N -300 -60 -320 -60 {lab=clk_h}
N -260 -60 -240 -60 {lab=vcc}
N -100 -90 -100 -110 {lab=vcc}
N -100 -30 -100 -10 {lab=o_s}
N -140 -60 -160 -60 {lab=o_r}
N -100 -60 -80 -60 {lab=vcc}
N 60 -90 60 -110 {lab=vcc}
N 60 -30 60 -10 {lab=o_r}
N 20 -60 0 -60 {lab=o_s}
N 60 -60 80 -60 {lab=vcc}
N 220 -90 220 -110 {lab=vcc}
N 220 -30 220 -10 {lab=o_r}
N 180 -60 160 -60 {lab=clk_h}
N 220 -60 240 -60 {lab=vcc}
N -100 50 -100 30 {lab=o_s}
N -100 110 -100 130 {lab=d_s}
N -140 80 -160 80 {lab=o_r}
N -100 80 -80 80 {lab=gnd}
N 60 50 60 30 {lab=o_r}
N 60 110 60 130 {lab=d_r}
N 20 80 0 80 {lab=o_s}
N 60 80 80 80 {lab=gnd}
N -260 190 -260 170 {lab=vcc}
N -260 250 -260 270 {lab=d_s}
N -300 220 -320 220 {lab=clk_h}
N -260 220 -240 220 {lab=vcc}
N 220 190 220 170 {lab=vcc}
N 220 250 220 270 {lab=d_r}
N 180 220 160 220 {lab=clk_h}
N 220 220 240 220 {lab=vcc}
N -100 330 -100 310 {lab=d_s}
N -100 390 -100 410 {lab=tail}
N -140 360 -160 360 {lab=a_s}
N -100 360 -80 360 {lab=gnd}
N 60 330 60 310 {lab=d_r}
N 60 390 60 410 {lab=tail}
N 20 360 0 360 {lab=a_r}
N 60 360 80 360 {lab=gnd}
N -20 470 -20 450 {lab=tail}
N -20 530 -20 550 {lab=gnd}
N -60 500 -80 500 {lab=clk_h}
N -20 500 0 500 {lab=gnd}
N 500 -90 500 -110 {lab=vcc}
N 500 -30 500 -10 {lab=set}
N 460 -60 440 -60 {lab=o_s}
N 500 -60 520 -60 {lab=vcc}
N 500 50 500 30 {lab=set}
N 500 110 500 130 {lab=gnd}
N 460 80 440 80 {lab=o_s}
N 500 80 520 80 {lab=gnd}
N 660 -90 660 -110 {lab=vcc}
N 660 -30 660 -10 {lab=rst}
N 620 -60 600 -60 {lab=o_r}
N 660 -60 680 -60 {lab=vcc}
N 660 50 660 30 {lab=rst}
N 660 110 660 130 {lab=gnd}
N 620 80 600 80 {lab=o_r}
N 660 80 680 80 {lab=gnd}
N 900 -90 900 -110 {lab=vcc}
N 900 -30 900 -10 {lab=q_m}
N 860 -60 840 -60 {lab=rst}
N 900 -60 920 -60 {lab=vcc}
N 900 50 900 30 {lab=q_m}
N 900 110 900 130 {lab=q}
N 860 80 840 80 {lab=q_b}
N 900 80 920 80 {lab=vcc}
N 840 190 840 170 {lab=q}
N 840 250 840 270 {lab=gnd}
N 800 220 780 220 {lab=rst}
N 840 220 860 220 {lab=gnd}
N 980 190 980 170 {lab=q}
N 980 250 980 270 {lab=gnd}
N 940 220 920 220 {lab=q_b}
N 980 220 1000 220 {lab=gnd}
N 1220 -90 1220 -110 {lab=vcc}
N 1220 -30 1220 -10 {lab=qb_m}
N 1180 -60 1160 -60 {lab=set}
N 1220 -60 1240 -60 {lab=vcc}
N 1220 50 1220 30 {lab=qb_m}
N 1220 110 1220 130 {lab=q_b}
N 1180 80 1160 80 {lab=q}
N 1220 80 1240 80 {lab=vcc}
N 1160 190 1160 170 {lab=q_b}
N 1160 250 1160 270 {lab=gnd}
N 1120 220 1100 220 {lab=set}
N 1160 220 1180 220 {lab=gnd}
N 1300 190 1300 170 {lab=q_b}
N 1300 250 1300 270 {lab=gnd}
N 1260 220 1240 220 {lab=q}
N 1300 220 1320 220 {lab=gnd}
N 1520 -90 1520 -110 {lab=vddl}
N 1520 -30 1520 -10 {lab=cmp_n}
N 1480 -60 1460 -60 {lab=q}
N 1520 -60 1540 -60 {lab=vddl}
N 1520 50 1520 30 {lab=cmp_n}
N 1520 110 1520 130 {lab=gnd}
N 1480 80 1460 80 {lab=q}
N 1520 80 1540 80 {lab=gnd}
N 1680 -90 1680 -110 {lab=vddl}
N 1680 -30 1680 -10 {lab=cmp}
N 1640 -60 1620 -60 {lab=cmp_n}
N 1680 -60 1700 -60 {lab=vddl}
N 1680 50 1680 30 {lab=cmp}
N 1680 110 1680 130 {lab=gnd}
N 1640 80 1620 80 {lab=cmp_n}
N 1680 80 1700 80 {lab=gnd}
C {ipin.sym} -1300 -1100 0 0 {name=p1 lab=vsense}
C {ipin.sym} -1300 -1070 0 0 {name=p2 lab=vref}
C {ipin.sym} -1300 -1040 0 0 {name=p3 lab=cmp_clk}
C {opin.sym} -1200 -1010 0 0 {name=p4 lab=cmp}
C {iopin.sym} -1200 -980 0 0 {name=p5 lab=vcc}
C {iopin.sym} -1200 -950 0 0 {name=p6 lab=vddl}
C {iopin.sym} -1200 -920 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} -1380 -760 0 0 {name=RS1 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1380 -810 0 1 {name=l1 sig_type=std_logic lab=vsense}
C {lab_pin.sym} -1380 -710 0 1 {name=l2 sig_type=std_logic lab=ser1}
C {sg13g2_pr/rppd.sym} -1290 -760 0 0 {name=RS2 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1290 -810 0 1 {name=l3 sig_type=std_logic lab=ser1}
C {lab_pin.sym} -1290 -710 0 1 {name=l4 sig_type=std_logic lab=ser2}
C {sg13g2_pr/rppd.sym} -1200 -760 0 0 {name=RS3 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 -810 0 1 {name=l5 sig_type=std_logic lab=ser2}
C {lab_pin.sym} -1200 -710 0 1 {name=l6 sig_type=std_logic lab=ser3}
C {sg13g2_pr/rppd.sym} -1110 -760 0 0 {name=RS4 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1110 -810 0 1 {name=l7 sig_type=std_logic lab=ser3}
C {lab_pin.sym} -1110 -710 0 1 {name=l8 sig_type=std_logic lab=ser4}
C {sg13g2_pr/rppd.sym} -1020 -760 0 0 {name=RS5 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1020 -810 0 1 {name=l9 sig_type=std_logic lab=ser4}
C {lab_pin.sym} -1020 -710 0 1 {name=l10 sig_type=std_logic lab=ser5}
C {sg13g2_pr/rppd.sym} -930 -760 0 0 {name=RS6 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -930 -810 0 1 {name=l11 sig_type=std_logic lab=ser5}
C {lab_pin.sym} -930 -710 0 1 {name=l12 sig_type=std_logic lab=ser6}
C {sg13g2_pr/rppd.sym} -840 -760 0 0 {name=RS7 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -840 -810 0 1 {name=l13 sig_type=std_logic lab=ser6}
C {lab_pin.sym} -840 -710 0 1 {name=l14 sig_type=std_logic lab=ser7}
C {sg13g2_pr/rppd.sym} -750 -760 0 0 {name=RS8 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -750 -810 0 1 {name=l15 sig_type=std_logic lab=ser7}
C {lab_pin.sym} -750 -710 0 1 {name=l16 sig_type=std_logic lab=ser8}
C {sg13g2_pr/rppd.sym} -660 -760 0 0 {name=RS9 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -660 -810 0 1 {name=l17 sig_type=std_logic lab=ser8}
C {lab_pin.sym} -660 -710 0 1 {name=l18 sig_type=std_logic lab=ser9}
C {sg13g2_pr/rppd.sym} -570 -760 0 0 {name=RS10 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -570 -810 0 1 {name=l19 sig_type=std_logic lab=ser9}
C {lab_pin.sym} -570 -710 0 1 {name=l20 sig_type=std_logic lab=ser10}
C {sg13g2_pr/rppd.sym} -480 -760 0 0 {name=RS11 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 -810 0 1 {name=l21 sig_type=std_logic lab=ser10}
C {lab_pin.sym} -480 -710 0 1 {name=l22 sig_type=std_logic lab=ser11}
C {sg13g2_pr/rppd.sym} -390 -760 0 0 {name=RS12 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -390 -810 0 1 {name=l23 sig_type=std_logic lab=ser11}
C {lab_pin.sym} -390 -710 0 1 {name=l24 sig_type=std_logic lab=in_s}
C {sg13g2_pr/rppd.sym} -300 -760 0 0 {name=RS13 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -810 0 1 {name=l25 sig_type=std_logic lab=ser11}
C {lab_pin.sym} -300 -710 0 1 {name=l26 sig_type=std_logic lab=ser12}
C {sg13g2_pr/rppd.sym} -210 -760 0 0 {name=RS14 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -210 -810 0 1 {name=l27 sig_type=std_logic lab=ser12}
C {lab_pin.sym} -210 -710 0 1 {name=l28 sig_type=std_logic lab=ser13}
C {sg13g2_pr/rppd.sym} -120 -760 0 0 {name=RS15 w=2e-6 l=1.665e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -810 0 1 {name=l29 sig_type=std_logic lab=ser13}
C {lab_pin.sym} -120 -710 0 1 {name=l30 sig_type=std_logic lab=in_s}
C {sg13g2_pr/cap_cmim.sym} 20 -760 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -810 0 1 {name=l31 sig_type=std_logic lab=in_s}
C {lab_pin.sym} 20 -710 0 1 {name=l32 sig_type=std_logic lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 160 -760 0 0 {name=C2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -810 0 1 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 160 -710 0 1 {name=l34 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 500 -760 0 0 {name=RL1 w=2e-6 l=120e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -810 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 500 -710 0 1 {name=l36 sig_type=std_logic lab=a_s}
C {sg13g2_pr/rppd.sym} 820 -760 0 0 {name=RL2 w=2e-6 l=120e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -810 0 1 {name=l37 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 -710 0 1 {name=l38 sig_type=std_logic lab=a_r}
C {sg13g2_pr/cap_cmim.sym} 960 -760 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -810 0 1 {name=l39 sig_type=std_logic lab=a_s}
C {lab_pin.sym} 960 -710 0 1 {name=l40 sig_type=std_logic lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1080 -760 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -810 0 1 {name=l41 sig_type=std_logic lab=a_r}
C {lab_pin.sym} 1080 -710 0 1 {name=l42 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -590 0 0 {name=MA1 l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -640 0 1 {name=l43 sig_type=std_logic lab=a_s}
C {lab_pin.sym} 620 -540 0 1 {name=l44 sig_type=std_logic lab=a_t}
C {lab_pin.sym} 560 -590 0 0 {name=l45 sig_type=std_logic lab=in_s}
C {lab_pin.sym} 640 -590 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -590 0 0 {name=MA2 l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -640 0 1 {name=l47 sig_type=std_logic lab=a_r}
C {lab_pin.sym} 760 -540 0 1 {name=l48 sig_type=std_logic lab=a_t}
C {lab_pin.sym} 700 -590 0 0 {name=l49 sig_type=std_logic lab=vref}
C {lab_pin.sym} 780 -590 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 960 -590 0 0 {name=RT w=1e-6 l=45e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -640 0 1 {name=l51 sig_type=std_logic lab=a_t}
C {lab_pin.sym} 960 -540 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1340 -60 0 0 {name=MC1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -110 0 1 {name=l53 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -1320 -10 0 1 {name=l54 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} -1380 -60 0 0 {name=l55 sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} -1300 -60 0 1 {name=l56 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} -1340 80 0 0 {name=MC1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1320 30 0 1 {name=l57 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} -1320 130 0 1 {name=l58 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -1380 80 0 0 {name=l59 sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} -1300 80 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -60 0 0 {name=ML3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -110 0 1 {name=l61 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -1080 -10 0 1 {name=l62 sig_type=std_logic lab=ls_a}
C {lab_pin.sym} -1140 -60 0 0 {name=l63 sig_type=std_logic lab=ls_b}
C {lab_pin.sym} -1060 -60 0 1 {name=l64 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -940 -60 0 0 {name=ML4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -110 0 1 {name=l65 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -920 -10 0 1 {name=l66 sig_type=std_logic lab=ls_b}
C {lab_pin.sym} -980 -60 0 0 {name=l67 sig_type=std_logic lab=ls_a}
C {lab_pin.sym} -900 -60 0 1 {name=l68 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 80 0 0 {name=ML1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 30 0 1 {name=l69 sig_type=std_logic lab=ls_a}
C {lab_pin.sym} -1080 130 0 1 {name=l70 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -1140 80 0 0 {name=l71 sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} -1060 80 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -940 80 0 0 {name=ML2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -920 30 0 1 {name=l73 sig_type=std_logic lab=ls_b}
C {lab_pin.sym} -920 130 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -980 80 0 0 {name=l75 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} -900 80 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -60 0 0 {name=MD1P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -110 0 1 {name=l77 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -680 -10 0 1 {name=l78 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} -740 -60 0 0 {name=l79 sig_type=std_logic lab=ls_a}
C {lab_pin.sym} -660 -60 0 1 {name=l80 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 80 0 0 {name=MD1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 30 0 1 {name=l81 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} -680 130 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -740 80 0 0 {name=l83 sig_type=std_logic lab=ls_a}
C {lab_pin.sym} -660 80 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -60 0 0 {name=MR1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -110 0 1 {name=l85 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -260 -10 0 1 {name=l86 sig_type=std_logic lab=o_s}
C {lab_pin.sym} -320 -60 0 0 {name=l87 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} -240 -60 0 1 {name=l88 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -60 0 0 {name=MP1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -110 0 1 {name=l89 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -100 -10 0 1 {name=l90 sig_type=std_logic lab=o_s}
C {lab_pin.sym} -160 -60 0 0 {name=l91 sig_type=std_logic lab=o_r}
C {lab_pin.sym} -80 -60 0 1 {name=l92 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -60 0 0 {name=MP2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -110 0 1 {name=l93 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 60 -10 0 1 {name=l94 sig_type=std_logic lab=o_r}
C {lab_pin.sym} 0 -60 0 0 {name=l95 sig_type=std_logic lab=o_s}
C {lab_pin.sym} 80 -60 0 1 {name=l96 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MR2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l97 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 220 -10 0 1 {name=l98 sig_type=std_logic lab=o_r}
C {lab_pin.sym} 160 -60 0 0 {name=l99 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} 240 -60 0 1 {name=l100 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 80 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 30 0 1 {name=l101 sig_type=std_logic lab=o_s}
C {lab_pin.sym} -100 130 0 1 {name=l102 sig_type=std_logic lab=d_s}
C {lab_pin.sym} -160 80 0 0 {name=l103 sig_type=std_logic lab=o_r}
C {lab_pin.sym} -80 80 0 1 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 80 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 30 0 1 {name=l105 sig_type=std_logic lab=o_r}
C {lab_pin.sym} 60 130 0 1 {name=l106 sig_type=std_logic lab=d_r}
C {lab_pin.sym} 0 80 0 0 {name=l107 sig_type=std_logic lab=o_s}
C {lab_pin.sym} 80 80 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 220 0 0 {name=MR3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 170 0 1 {name=l109 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -260 270 0 1 {name=l110 sig_type=std_logic lab=d_s}
C {lab_pin.sym} -320 220 0 0 {name=l111 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} -240 220 0 1 {name=l112 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MR4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l113 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 220 270 0 1 {name=l114 sig_type=std_logic lab=d_r}
C {lab_pin.sym} 160 220 0 0 {name=l115 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} 240 220 0 1 {name=l116 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 360 0 0 {name=MI1 l=1u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 310 0 1 {name=l117 sig_type=std_logic lab=d_s}
C {lab_pin.sym} -100 410 0 1 {name=l118 sig_type=std_logic lab=tail}
C {lab_pin.sym} -160 360 0 0 {name=l119 sig_type=std_logic lab=a_s}
C {lab_pin.sym} -80 360 0 1 {name=l120 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 360 0 0 {name=MI2 l=1u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 310 0 1 {name=l121 sig_type=std_logic lab=d_r}
C {lab_pin.sym} 60 410 0 1 {name=l122 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 360 0 0 {name=l123 sig_type=std_logic lab=a_r}
C {lab_pin.sym} 80 360 0 1 {name=l124 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 500 0 0 {name=MT l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 1 {name=l125 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 550 0 1 {name=l126 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -80 500 0 0 {name=l127 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} 0 500 0 1 {name=l128 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -60 0 0 {name=MV1P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -110 0 1 {name=l129 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 500 -10 0 1 {name=l130 sig_type=std_logic lab=set}
C {lab_pin.sym} 440 -60 0 0 {name=l131 sig_type=std_logic lab=o_s}
C {lab_pin.sym} 520 -60 0 1 {name=l132 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 80 0 0 {name=MV1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l133 sig_type=std_logic lab=set}
C {lab_pin.sym} 500 130 0 1 {name=l134 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 80 0 0 {name=l135 sig_type=std_logic lab=o_s}
C {lab_pin.sym} 520 80 0 1 {name=l136 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -60 0 0 {name=MV2P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -110 0 1 {name=l137 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 660 -10 0 1 {name=l138 sig_type=std_logic lab=rst}
C {lab_pin.sym} 600 -60 0 0 {name=l139 sig_type=std_logic lab=o_r}
C {lab_pin.sym} 680 -60 0 1 {name=l140 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 80 0 0 {name=MV2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l141 sig_type=std_logic lab=rst}
C {lab_pin.sym} 660 130 0 1 {name=l142 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 600 80 0 0 {name=l143 sig_type=std_logic lab=o_r}
C {lab_pin.sym} 680 80 0 1 {name=l144 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -60 0 0 {name=MQP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -110 0 1 {name=l145 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 900 -10 0 1 {name=l146 sig_type=std_logic lab=q_m}
C {lab_pin.sym} 840 -60 0 0 {name=l147 sig_type=std_logic lab=rst}
C {lab_pin.sym} 920 -60 0 1 {name=l148 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 80 0 0 {name=MQP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l149 sig_type=std_logic lab=q_m}
C {lab_pin.sym} 900 130 0 1 {name=l150 sig_type=std_logic lab=q}
C {lab_pin.sym} 840 80 0 0 {name=l151 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 920 80 0 1 {name=l152 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 220 0 0 {name=MQN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l153 sig_type=std_logic lab=q}
C {lab_pin.sym} 840 270 0 1 {name=l154 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 780 220 0 0 {name=l155 sig_type=std_logic lab=rst}
C {lab_pin.sym} 860 220 0 1 {name=l156 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 220 0 0 {name=MQN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l157 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 270 0 1 {name=l158 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 220 0 0 {name=l159 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1000 220 0 1 {name=l160 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -60 0 0 {name=MQBP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l161 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1220 -10 0 1 {name=l162 sig_type=std_logic lab=qb_m}
C {lab_pin.sym} 1160 -60 0 0 {name=l163 sig_type=std_logic lab=set}
C {lab_pin.sym} 1240 -60 0 1 {name=l164 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 80 0 0 {name=MQBP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l165 sig_type=std_logic lab=qb_m}
C {lab_pin.sym} 1220 130 0 1 {name=l166 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1160 80 0 0 {name=l167 sig_type=std_logic lab=q}
C {lab_pin.sym} 1240 80 0 1 {name=l168 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 220 0 0 {name=MQBN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 170 0 1 {name=l169 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1160 270 0 1 {name=l170 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1100 220 0 0 {name=l171 sig_type=std_logic lab=set}
C {lab_pin.sym} 1180 220 0 1 {name=l172 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 220 0 0 {name=MQBN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l173 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1300 270 0 1 {name=l174 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1240 220 0 0 {name=l175 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 220 0 1 {name=l176 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -60 0 0 {name=MO1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 1 {name=l177 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1520 -10 0 1 {name=l178 sig_type=std_logic lab=cmp_n}
C {lab_pin.sym} 1460 -60 0 0 {name=l179 sig_type=std_logic lab=q}
C {lab_pin.sym} 1540 -60 0 1 {name=l180 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 80 0 0 {name=MO1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l181 sig_type=std_logic lab=cmp_n}
C {lab_pin.sym} 1520 130 0 1 {name=l182 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1460 80 0 0 {name=l183 sig_type=std_logic lab=q}
C {lab_pin.sym} 1540 80 0 1 {name=l184 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -60 0 0 {name=MO2P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -110 0 1 {name=l185 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1680 -10 0 1 {name=l186 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1620 -60 0 0 {name=l187 sig_type=std_logic lab=cmp_n}
C {lab_pin.sym} 1700 -60 0 1 {name=l188 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 80 0 0 {name=MO2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 30 0 1 {name=l189 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1680 130 0 1 {name=l190 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1620 80 0 0 {name=l191 sig_type=std_logic lab=cmp_n}
C {lab_pin.sym} 1700 80 0 1 {name=l192 sig_type=std_logic lab=gnd}
