dhatu-drive quiescent current with the trim code held across the temperature range
* ---------------------------------------------------------------------------
* drift.sp  trim at one end of the range, read Iq at the other, both ways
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

* The corner's process and supply hold, and the die temperature is set
* here: each search runs at one end of the range and its code is kept while
* the die moves to the other end. The target is 192 times the reference
* current.

* trimmed cold
.control
set num_threads=1
option temp=-40
.endc

.include trim.inc

.control
let code_cold = trim_code
print code_cold
op
let iq_cold_ma = -1000 * i(vout)
print iq_cold_ma
option temp=105
op
let iq_warmed_ma = -1000 * i(vout)
let iq_warm_pct = 100 * abs(iq_warmed_ma / 19.2 - 1)
print iq_warmed_ma iq_warm_pct
.endc

* trimmed hot
.control
option temp=105
.endc

.include trim.inc

.control
let code_hot = trim_code
print code_hot
op
let iq_hot_ma = -1000 * i(vout)
print iq_hot_ma
option temp=-40
op
let iq_cooled_ma = -1000 * i(vout)
let iq_cool_pct = 100 * abs(iq_cooled_ma / 19.2 - 1)
print iq_cooled_ma iq_cool_pct
rusage time
.endc

.end
