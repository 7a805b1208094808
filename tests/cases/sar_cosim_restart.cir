sar_cal co-simulation smoke test, enable dropped during the search
* ---------------------------------------------------------------------------
* sar_cosim_restart.cir  sar_cal search restart after en low
* ---------------------------------------------------------------------------

.param vddl     = 1.2
.param target   = 21
.param period   = 50n
.param t_reset  = 210n
.param t_en_off = 1.0u
.param t_en_on  = 1.41u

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

adc_in [clk_a rst_a en_a cmp_a] [clk_d rst_d en_d cmp_d] adc_vddl
acosim [clk_d rst_d en_d cmp_d] [done_d cmpclk_d c4 c3 c2 c1 c0] sar_model
adac   [done_d cmpclk_d c4 c3 c2 c1 c0] [done_a cmpclk_a code4 code3 code2 code1 code0] dac_vddl

.model adc_vddl  adc_bridge(in_low={0.3*vddl} in_high={0.7*vddl})
.model dac_vddl  dac_bridge(out_low=0 out_high={vddl} t_rise=100p t_fall=100p)
.model sar_model d_cosim(simulation="$ROOT/build/cosim/sar_cal_cosim.so")

* ---------------------------------------------------------------------------
* DAC and comparator
* ---------------------------------------------------------------------------

bdac   code_value 0  v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)) / {vddl}
rdac   code_value settled  1k
cdac   settled    0  20p

bcmp   above_a 0  v = v(settled) > {target + 0.5} ? {vddl} : 0
acmp_in [above_a cmpclk_a] [above_d strobe_d] adc_vddl
alatch above_d strobe_d null null cmp_q cmp_qn latch_model
acmp_out [cmp_q] [cmp_a] dac_vddl

.model latch_model d_dff

.control
set num_threads=1
save clk_a rst_a en_a done_a cmpclk_a code_value
tran 0.5n 3.8u

* Search under way, then parked at mid-scale while en is low
meas tran code_running find v(code_value) at=0.99u
meas tran code_paused  find v(code_value) at=1.35u
meas tran cmpclk_paused max v(cmpclk_a)   from=1.15u to=1.45u
meas tran done_early   max  v(done_a)     from=25n to=3.4u

* Cycle count from en rising again, edge 1 being the first clk rise after it
meas tran t_enable   when v(en_a)=0.6 rise=1
meas tran t_first    when v(clk_a)=0.6 rise=1 td=$&t_enable
meas tran t_done     when v(done_a)=0.6 rise=1
meas tran clk_period trig v(clk_a) val=0.6 rise=2 targ v(clk_a) val=0.6 rise=3
let done_cycle = floor((t_done - t_first) / clk_period) + 1
print done_cycle

meas tran code_final   find v(code_value) at=3.7u
meas tran cmpclk_after max  v(cmpclk_a)   from=3.5u to=3.8u
.endc

.end
