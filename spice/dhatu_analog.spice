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
xcore    b2p b2n c2p c2n idac2 vsense vref vcc gcore output_core
xt3      c2p c2n vcc_out rf_outp rf_outn gnd      coil_t3

* Ground lead of the drawn core, which its extraction lacks: TopMetal2,
* 20 um wide and 40 um long to the IP ground. Only common-mode current
* and the core's DC current flow in it.
rgcore   gcore gcore_l 0.1
lgcore   gcore_l gnd   10p

* calibration
xdac     iref en code4 code3 code2 code1 code0 idac1 idac2 vref vcc vddl gnd current_dac
xcmp     vsense vref cmp_clk cmp vcc vddl gnd     comparator

.ends dhatu_analog
