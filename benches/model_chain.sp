dhatu-drive chain at the trimmed code, adaptive and held, for the model's fit
* ---------------------------------------------------------------------------
* model_chain.sp  the chain's band and stepped drive, bias adaptive and held
* ---------------------------------------------------------------------------
* dhatu.model writes this deck into a run folder with $ROOT filled in,
* beside the corner's header, the cells and model_steps.inc, which holds the
* drive envelope, tstop, the flags held and probe, and anchor_dbm.

.include header.spice
.include cells.spice
.include $ROOT/spice/dhatu_analog.spice
.include $ROOT/benches/code.inc
.include model_steps.inc

.param freq=60e9 tstep=1p
.param ftone={atan(3.141592653589793*freq*tstep)/(3.141592653589793*tstep)}
.csparam freq={freq} tstep={tstep} tstop={tstop} probe={probe} anchor_dbm={anchor_dbm}

* supplies
vcc     vcc     0 {vdd}
vdrv    vcc_drv 0 {vdd}
vout    vcc_out 0 {vdd}
vddl    vddl    0 {vddl}
iref    vcc     iref 100u
ven     en      0 {vddl}
vclk    cmp_clk 0 0

* drive: the step envelope in units of the 0 dB step, and a constant probe
vscale  scale    0 0
vprobe  probe    0 0
bdrive  drive    0 v = v(scale) * v(envelope) + v(probe)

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

* bias nodes of both stages
bvb1 vb1 0 v = 0.5 * (v(xdut.vb1p) + v(xdut.vb1n))
bvb  vb  0 v = 0.5 * (v(xdut.xcore.vbp) + v(xdut.xcore.vbn))

* Bias hold. Each follower output gets 1 uF through 3 nH, which keeps its
* trimmed voltage through the run (5 us against a node of a few ohms) and
* is 1.1 kohm at 60 GHz. The capacitor is open at DC, so the held chain
* has the adaptive chain's operating point.
.if (held == 1)
lhold1p xdut.vb1p      hold1p 3n
chold1p hold1p         0      1u
lhold1n xdut.vb1n      hold1n 3n
chold1n hold1n         0      1u
lhold2p xdut.xcore.vbp hold2p 3n
chold2p hold2p         0      1u
lhold2n xdut.xcore.vbn hold2n 3n
chold2n hold2n         0      1u
.endif

.include $ROOT/benches/trim.inc

.control
set num_threads=1

save v(src_p) v(src_n) v(out_p) v(out_n) v(drive) v(vb1) v(vb)

* band, 1 GHz steps
ac lin 41 40e9 80e9
write model_ac.raw v(src_p) v(src_n) v(out_p) v(out_n)
let s21_ss_db = db(2 * (v(out_p)[20] - v(out_n)[20]) / (v(src_p)[20] - v(src_n)[20]))
print s21_ss_db
set s21 = "$&s21_ss_db"

* The probe run holds a constant drive 8 dB above the one for 5 dBm at S21
* for 1.5 ns, from whose output dhatu.model reads the chain's saturated
* power to place the steps. The stepped run scales its envelope so that the
* 0 dB step gives anchor_dbm at S21.
let drive_0db = sqrt(8 * 100 * 1e-3 * 10^(($&anchor_dbm - $s21) / 10))
if $&probe
  let drive_probe = drive_0db * 10^(8 / 20)
  alter vprobe dc = $&drive_probe
  * So far into compression the default reltol of 1e-3 reads the saturated
  * output 0.5 dB low (slow) and can stop the run ('timestep too small' in
  * the driver, typical at 105 C); 1e-4 reads within 0.03 dB of 5e-5.
  option reltol=1e-4
  tran 0.1p 1.5n 0 $&tstep
  write model_probe.raw v(out_p) v(out_n)
else
  alter vscale dc = $&drive_0db
  tran 0.1p $&tstop 0 $&tstep
  write model_chain.raw v(src_p) v(src_n) v(out_p) v(out_n) v(drive) v(vb1) v(vb)
end
rusage time
.endc

.end
