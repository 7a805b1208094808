dhatu-drive quad half currents, p over n, at the trimmed code
* ---------------------------------------------------------------------------
* half_ratio.sp  quad p/n half-current ratio after the trim search
* ---------------------------------------------------------------------------

.param vdd=2.5 vddl=1.2
.include analog.inc

* supplies and references
vcc     vcc     0 {vdd}
vdrv    vcc_drv 0 {vdd}
vout    vcc_out 0 {vdd}
vddl    vddl    0 {vddl}
iref    vcc     iref 100u
ven     en      0 {vddl}
vclk    cmp_clk 0 0

* RF ports terminated
rin_p   in_p    0 50
rin_n   in_n    0 50
rload_p out_p   0 50
rload_n out_n   0 50

xdut in_p in_n out_p out_n iref en code4 code3 code2 code1 code0 cmp_clk cmp
+ vcc_drv vcc_out vcc vddl 0 dhatu_analog

.save all @r.xdut.rlout_p[i] @r.xdut.rlout_n[i]
.include trim.inc

.control
set num_threads=1
* Each half's collector current is the current in its output lead.
op
let i_p = @r.xdut.rlout_p[i]
let i_n = @r.xdut.rlout_n[i]
let half_ratio = i_p / i_n
let iq_ma = 1000 * abs(i_p + i_n)
print half_ratio iq_ma
rusage time
.endc

.end
