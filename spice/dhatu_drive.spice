* ---------------------------------------------------------------------------
* dhatu_drive.spice  top cell: analog blocks and calibration logic
* ---------------------------------------------------------------------------

* The deck that uses this cell defines the model sar_cal_cosim, a d_cosim
* model naming build/cosim/sar_cal_cosim.so by its absolute path.

.subckt dhatu_drive rf_inp rf_inn rf_outp rf_outn iref clk rst_n en done
+ code4 code3 code2 code1 code0 vcc_drv vcc_out vcc vddl gnd

xanalog rf_inp rf_inn rf_outp rf_outn iref en code4 code3 code2 code1 code0
+ cmp_clk cmp vcc_drv vcc_out vcc vddl gnd dhatu_analog

* logic interface
ain   [clk rst_n en cmp] [clk_d rst_d en_d cmp_d] logic_in
acal  [clk_d rst_d en_d cmp_d] [done_d cmpclk_d c4 c3 c2 c1 c0] sar_cal_cosim
aout  [done_d cmpclk_d c4 c3 c2 c1 c0] [done cmp_clk code4 code3 code2 code1 code0] logic_out

.model logic_in  adc_bridge(in_low={0.3*vddl} in_high={0.7*vddl})
.model logic_out dac_bridge(out_low=0 out_high={vddl} t_rise=100p t_fall=100p)

.ends dhatu_drive
