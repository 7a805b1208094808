dhatu-drive 60 GHz stepped-drive compression against small-signal S21
* ---------------------------------------------------------------------------
* pout.sp  transducer gain against output power at 60 GHz
* ---------------------------------------------------------------------------

.param vdd=2.5 vddl=1.2
.include analog.inc
* The trapezoidal rule at a fixed step h answers a tone at f as the circuit
* answers tan(pi f h) / (pi h), 0.72 GHz high at 1 ps, which read the lowest
* step 0.33 dB under S21 at slow. The tone is set low by that warp so that
* the transient sees the circuit at freq. The post takes the same step.
.param freq=60e9 tstep=1p
.param ftone={atan(3.141592653589793*freq*tstep)/(3.141592653589793*tstep)}
.csparam freq={freq} tstep={tstep}

* drive offset in dB, raised by the overdrive record
.param offset_db=0
.csparam offset_db={offset_db}

* supplies, each with its own probe
vcc     vcc     0 {vdd}
vdrv    vcc_drv 0 {vdd}
vout    vcc_out 0 {vdd}
vddl    vddl    0 {vddl}
iref    vcc     iref 100u
ven     en      0 {vddl}
vclk    cmp_clk 0 0

* drive steps relative to the level for 5 dBm output at S21, 1.5 ns each
*   dB       -30  -5  -3  -2  -1   0  +1  +2  +4  +6
* No figure reads the flat range between -30 and -5 dB, so it holds no step.
* The bias node settles within 0.11 ns and the output within 0.61 ns of a
* step at slow, so 1.5 ns, less its 100 ps ramp, leaves at least 0.79 ns
* (46 periods of the tone) to measure;
* the post still refuses a step that has not settled with 20 periods left.
* Each step opens with a 100 ps ramp, and the drive falls to zero after the
* last step so that the post can tell a finished step from a cut one. The
* control section scales the envelope through vscale, whose value is the
* differential open-circuit peak of the 0 dB step.
venv    envelope 0 pwl(0 0 0.5n 0 0.6n 0.031623 2n 0.031623 2.1n 0.562341
+ 3.5n 0.562341 3.6n 0.707946 5n 0.707946 5.1n 0.794328 6.5n 0.794328
+ 6.6n 0.891251 8n 0.891251 8.1n 1 9.5n 1 9.6n 1.122018 11n 1.122018
+ 11.1n 1.258925 12.5n 1.258925 12.6n 1.584893 14n 1.584893 14.1n 1.995262
+ 15.5n 1.995262 15.6n 0)
vscale  scale    0 0
bdrive  drive    0 v = v(scale) * v(envelope)

* 100 ohm source, 2 x 50 ohm to ground; the ac sources give 1 V differential
* open-circuit for the small-signal point and are shorts in the transient
btone_p tone_p 0 v = 0.5 * v(drive) * sin(2*pi*ftone*time)
btone_n tone_n 0 v = -0.5 * v(drive) * sin(2*pi*ftone*time)
vac_p   src_p tone_p dc 0 ac 0.5
vac_n   src_n tone_n dc 0 ac 0.5 180
rsrc_p  src_p in_p 50
rsrc_n  src_n in_n 50

xdut in_p in_n out_p out_n iref en code4 code3 code2 code1 code0 cmp_clk cmp
+ vcc_drv vcc_out vcc vddl 0 dhatu_analog

* load: 2 x 50 ohm to ground
rload_p out_p 0 50
rload_n out_n 0 50

* output-stage bias node, both followers
bvb vb 0 v = 0.5 * (v(xdut.xcore.vbp) + v(xdut.xcore.vbn))

* collector-emitter voltages, worse side of each pair
bce1 vce_ce1 0 v = max(v(xdut.xdriver.mp), v(xdut.xdriver.mn))
bcb1 vce_cb1 0 v = max(v(xdut.c1p) - v(xdut.xdriver.mp), v(xdut.c1n) - v(xdut.xdriver.mn))
bce2 vce_ce2 0 v = max(v(xdut.xcore.xquad_mp), v(xdut.xcore.xquad_mn))
bcb2 vce_cb2 0 v = max(v(xdut.c2cp) - v(xdut.xcore.xquad_mp), v(xdut.c2cn) - v(xdut.xcore.xquad_mn))

.include trim.inc

.control
set num_threads=1

* small-signal transducer gain at the trimmed code
save v(src_p) v(src_n) v(out_p) v(out_n) v(drive) v(vb)
+ v(vce_ce1) v(vce_cb1) v(vce_ce2) v(vce_cb2)
ac lin 1 $&freq $&freq
let s21_ss_db = db(2 * (v(out_p) - v(out_n)) / (v(src_p) - v(src_n)))
print s21_ss_db
write pout_ac.raw v(src_p) v(src_n) v(out_p) v(out_n)

* 0 dB step: available power 5 dBm less S21, Vs^2 / 8R = P into R = 100 ohm
let drive_0db = sqrt(8 * 100 * 1e-3 * 10^((5 + offset_db - s21_ss_db) / 10))
alter vscale dc = $&drive_0db

* The step is held at tstep. Limits of 2 and 5 ps let the step control
* read the lowest step 0.4 and 0.6 dB under S21 at typical.
tran 0.1p 15.6n 0 $&tstep
write pout.raw v(src_p) v(src_n) v(out_p) v(out_n) v(drive) v(vb)
+ v(vce_ce1) v(vce_cb1) v(vce_ce2) v(vce_cb2)
rusage time
.endc

.end
