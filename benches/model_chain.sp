dhatu-drive chain at the trimmed code, for the model's fit
* ---------------------------------------------------------------------------
* model_chain.sp  S21 sweep and a short stepped drive of the chain
* ---------------------------------------------------------------------------
* dhatu.model writes this deck into the run folder with $ROOT filled in,
* beside the corner's header and cells.

.include header.spice
.include cells.spice
.include $ROOT/spice/dhatu_analog.spice
.include $ROOT/benches/code.inc

.param freq=60e9 tstep=1p
.param ftone={atan(3.141592653589793*freq*tstep)/(3.141592653589793*tstep)}
.csparam freq={freq} tstep={tstep}

* supplies
vcc     vcc     0 {vdd}
vdrv    vcc_drv 0 {vdd}
vout    vcc_out 0 {vdd}
vddl    vddl    0 {vddl}
iref    vcc     iref 100u
ven     en      0 {vddl}
vclk    cmp_clk 0 0

* drive steps relative to the level for 5 dBm output at S21, 1.5 ns each
*   dB       -10   0  +2  +4  +6
venv    envelope 0 pwl(0 0 0.5n 0 0.6n 0.316228 2n 0.316228 2.1n 1 3.5n 1
+ 3.6n 1.258925 5n 1.258925 5.1n 1.584893 6.5n 1.584893 6.6n 1.995262
+ 8n 1.995262 8.1n 0)
vscale  scale    0 0
bdrive  drive    0 v = v(scale) * v(envelope)

* 100 ohm source
btone_p tone_p 0 v = 0.5 * v(drive) * sin(2*pi*ftone*time)
btone_n tone_n 0 v = -0.5 * v(drive) * sin(2*pi*ftone*time)
vac_p   src_p tone_p dc 0 ac 0.5
vac_n   src_n tone_n dc 0 ac 0.5 180
rsrc_p  src_p in_p 50
rsrc_n  src_n in_n 50

xdut in_p in_n out_p out_n iref en code4 code3 code2 code1 code0 cmp_clk cmp
+ vcc_drv vcc_out vcc vddl 0 dhatu_analog

* 100 ohm load
rload_p out_p 0 50
rload_n out_n 0 50

bvb vb 0 v = 0.5 * (v(xdut.xcore.vbp) + v(xdut.xcore.vbn))

.include $ROOT/benches/trim.inc

.control
set num_threads=1
save v(src_p) v(src_n) v(out_p) v(out_n) v(drive) v(vb)

* the band for the fit, 1 GHz steps
ac lin 41 40e9 80e9
write model_ac.raw v(src_p) v(src_n) v(out_p) v(out_n)
let s21_db = db(2 * (v(out_p) - v(out_n)) / (v(src_p) - v(src_n)))
let s21_ss_db = s21_db[20]
print s21_ss_db

* 0 dB step: 5 dBm at S21, from an available power of Vs^2 / 8R
let drive_0db = sqrt(8 * 100 * 1e-3 * 10^((5 - s21_ss_db) / 10))
alter vscale dc = $&drive_0db
tran 0.1p 8.1n 0 $&tstep
write model_chain.raw v(src_p) v(src_n) v(out_p) v(out_n) v(drive) v(vb)
rusage time
.endc

.end
