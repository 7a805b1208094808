* ---------------------------------------------------------------------------
* dhatu_analog.spice  analog blocks of dhatu-drive, wired
* ---------------------------------------------------------------------------

.subckt dhatu_analog rf_inp rf_inn rf_outp rf_outn iref en code4 code3 code2 code1 code0
+ cmp_clk cmp vcc_drv vcc_out vcc vddl gnd

* stage 1
xt1      rf_inp rf_inn b1p b1n                    coil_t1
xdriver  b1p b1n c1p c1n vb1p vb1n vcc gnd        driver_stage
xbias1   idac1 vb1p vb1n vcc gnd                  adaptive_bias

* stage 2
xt2      c1p c1n vcc_drv b2p b2n gnd              coil_t2
xcore    b2cp b2cn c2cp c2cn idac2 vsense vref vcore gcore output_core
xt3      c2p c2n vcc_out rf_outp rf_outn gnd      coil_t3

* Leads of the drawn core, whose capacitance-only extraction lacks their
* resistance and inductance. Lanes: TopMetal2 3 um wide, 0.011 ohm/sq,
* doubled at 60 GHz by a 0.37 um skin depth; inductance is the partial
* self-inductance of a flat bar, with the mutual of each pair.
rlin_p   b2p     b2lp      0.35                 ; inp lane, 47.5 um
llin_p   b2lp    b2cp      31p
rlin_n   b2n     b2ln      0.35                 ; inn lane, 47.5 um
llin_n   b2ln    b2cn      31p
klin     llin_p  llin_n    0.21                 ; 6.7 pH at 53.6 um apart
rlout_p  c2cp    c2lp      0.36                 ; outp lane, 50.3 um
llout_p  c2lp    c2p       34p
rlout_n  c2cn    c2ln      0.36                 ; outn lane, 50.3 um
llout_n  c2ln    c2n       34p
klout    llout_p llout_n   0.41                 ; 13.7 pH at 12 um apart

* Ground: from the plate to the ground bar through two columns of Metal3 to
* Metal5, 6.5 um by 38.9 um (0.175 ohm, 21 pH each), and two centre straps
* of TopMetal1 and Metal5, 12 um by 37.7 um (0.057 ohm, 17 pH each), all
* in parallel.
rgcore   gcore   gcore_l   0.022
lgcore   gcore_l gnd       5p

* Supply: the TopMetal1 feed of Rs, 3 um by 26.6 um
rvcore   vcc     vcore_l   0.16
lvcore   vcore_l vcore     15p

* calibration
xdac     iref en code4 code3 code2 code1 code0 idac1 idac2 vref vcc vddl gnd current_dac
xcmp     vsense vref cmp_clk cmp vcc vddl gnd     comparator

.ends dhatu_analog
