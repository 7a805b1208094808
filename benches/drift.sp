dhatu-drive quiescent current after a cold trim, die warmed to 105 C
* ---------------------------------------------------------------------------
* drift.sp  trim at -40 C, hold the code, read Iq at 105 C
* ---------------------------------------------------------------------------

.param vdd=2.3 vddl=1.08
.include analog.inc

* supplies, each with its own probe
vcc     vcc     0 {vdd}
vdrv    vcc_drv 0 {vdd}
vout    vcc_out 0 {vdd}
vddl    vddl    0 {vddl}
iref    vcc     iref 100u
ven     en      0 {vddl}
vclk    cmp_clk 0 0

xdut in_p in_n out_p out_n iref en code4 code3 code2 code1 code0 cmp_clk cmp
+ vcc_drv vcc_out vcc vddl 0 dhatu_analog
rin_p  in_p  0 50
rin_n  in_n  0 50
rout_p out_p 0 50
rout_n out_n 0 50

.control
set num_threads=1
* The corner's process and supply hold, and the die temperature is swept
* here: the code is found cold and kept while the die warms.
option temp=-40
.endc

.include trim.inc

.control
op
let iq_cold_ma = -1000 * i(vout)
print iq_cold_ma

* the target is 192 times the reference current
option temp=105
op
let iq_hot_ma = -1000 * i(vout)
print iq_hot_ma
let iq_drift_pct = 100 * abs(iq_hot_ma - 19.2) / 19.2
print iq_drift_pct
rusage time
.endc

.end
