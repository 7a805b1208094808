sar_cal co-simulation smoke test, search to a fixed target
* ---------------------------------------------------------------------------
* sar_cosim.cir  sar_cal in d_cosim against an ideal comparator
* ---------------------------------------------------------------------------

.param vddl     = 1.2
.param target   = 11
.param period   = 50n
.param t_reset  = 210n
.param t_en_off = 2.6u
.param t_en_on  = 2.9u

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

vclk   clk_s  0  pulse(0 {vddl} 25n 1n 1n {period/2-1n} {period})
rclk   clk_s  clk_a  50
cclk   clk_a  0  10f

vrst   rst_s  0  pwl(0 0 {t_reset} 0 {t_reset+1n} {vddl})
rrst   rst_s  rst_a  50
crst   rst_a  0  10f

ven    en_s   0  pwl(0 {vddl} {t_en_off} {vddl} {t_en_off+1n} 0 {t_en_on} 0 {t_en_on+1n} {vddl})
ren    en_s   en_a  50
cen    en_a   0  10f

* ---------------------------------------------------------------------------
* Logic under test
* ---------------------------------------------------------------------------

* The first listed pin of each d_cosim vector is the wrapper's most
* significant bit, so the code is listed from bit 4 down.
adc_in [clk_a rst_a en_a cmp_a] [clk_d rst_d en_d cmp_d] adc_vddl
acosim [clk_d rst_d en_d cmp_d] [done_d cmpclk_d c4 c3 c2 c1 c0] sar_model
adac   [done_d cmpclk_d c4 c3 c2 c1 c0] [done_a cmpclk_a code4 code3 code2 code1 code0] dac_vddl

.model adc_vddl  adc_bridge(in_low={0.3*vddl} in_high={0.7*vddl})
.model dac_vddl  dac_bridge(out_low=0 out_high={vddl} t_rise=100p t_fall=100p)
.model sar_model d_cosim(simulation="$ROOT/build/cosim/sar_cal_cosim.so")

* ---------------------------------------------------------------------------
* DAC and comparator
* ---------------------------------------------------------------------------

* v(code_value) reads the code in LSB, and the 20 ns RC stands for the
* settling of the bias loop.
bdac   code_value 0  v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)) / {vddl}
rdac   code_value settled  1k
cdac   settled    0  20p

* Decision latched on the rise of cmp_clk, high when the code is above target
bcmp   above_a 0  v = v(settled) > {target + 0.5} ? {vddl} : 0
acmp_in [above_a cmpclk_a] [above_d strobe_d] adc_vddl
alatch above_d strobe_d null null cmp_q cmp_qn latch_model
acmp_out [cmp_q] [cmp_a] dac_vddl

.model latch_model d_dff

.control
set num_threads=1
save clk_a rst_a en_a done_a cmpclk_a code_value
tran 0.5n 3.2u

* Reset state
meas tran code_reset find v(code_value) at=150n
meas tran done_reset max  v(done_a)     from=25n to=200n
meas tran cmpclk_reset max v(cmpclk_a)  from=25n to=200n

* Cycle count from reset release, edge 1 being the first clk rise after it
meas tran t_release when v(rst_a)=0.6 rise=1
meas tran t_first   when v(clk_a)=0.6 rise=1 td=$&t_release
meas tran t_done    when v(done_a)=0.6 rise=1
meas tran t_strobe1 when v(cmpclk_a)=0.6 rise=1
meas tran t_strobe5 when v(cmpclk_a)=0.6 rise=5
meas tran strobe_width trig v(cmpclk_a) val=0.6 rise=1 targ v(cmpclk_a) val=0.6 fall=1
meas tran clk_period   trig v(clk_a) val=0.6 rise=2 targ v(clk_a) val=0.6 rise=3
let done_cycle    = floor((t_done - t_first) / clk_period) + 1
let strobe1_cycle = floor((t_strobe1 - t_first) / clk_period) + 1
let strobe5_cycle = floor((t_strobe5 - t_first) / clk_period) + 1
print done_cycle strobe1_cycle strobe5_cycle

* Result, held after done and across en low
meas tran code_done    find v(code_value) at=2.4u
meas tran code_en_off  find v(code_value) at=2.8u
meas tran code_final   find v(code_value) at=3.15u
meas tran done_final   min  v(done_a)     from=2.3u to=3.2u
meas tran cmpclk_after max  v(cmpclk_a)   from=2.3u to=3.2u
.endc

.end
