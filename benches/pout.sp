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

* Step lengths. The HBTs heat themselves with a 4.9 ns time constant, and
* the post refuses a step whose slope, carried over three of them, leaves
* its band. At fast the gain creeps by about 0.02 dB a step with a 10 ns
* tail, and a ladder of short steps adds the tails up, so the steps after
* the first jump are 6 to 8 ns. hold, when set by the long-step record,
* replaces every length.
.param hold=0
.param h0={hold > 0 ? hold : 4n}
.param h1={hold > 0 ? hold : 10n}
.param h2={hold > 0 ? hold : 8n}
.param h3={hold > 0 ? hold : 6n}
.param h4={hold > 0 ? hold : 6n}
.param h5={hold > 0 ? hold : 6n}
.param h6={hold > 0 ? hold : 8n}
.param h7={hold > 0 ? hold : 8n}
.param e1={0.5n+h0} e2={e1+h1} e3={e2+h2} e4={e3+h3} e5={e4+h4}
.param e6={e5+h5} e7={e6+h6} e8={e7+h7}
.csparam tstop={e8+0.1n}

* supplies, each with its own probe
vcc     vcc     0 {vdd}
vdrv    vcc_drv 0 {vdd}
vout    vcc_out 0 {vdd}
vddl    vddl    0 {vddl}
iref    vcc     iref 100u
ven     en      0 {vddl}
vclk    cmp_clk 0 0

* drive steps relative to the level for 5 dBm output at S21
*   dB       -30  -4  -1   0  +1  +2  +4  +6
* No figure reads the flat range between -30 and -4 dB, so it holds no step.
* Each step opens with a 100 ps ramp, and the drive falls to zero after the
* last step so that the post can tell a finished step from a cut one. The
* control section scales the envelope through vscale, whose value is the
* differential open-circuit peak of the 0 dB step.
venv    envelope 0 pwl(0 0 0.5n 0 0.6n 0.031623 {e1} 0.031623
+ {e1+0.1n} 0.630957 {e2} 0.630957 {e2+0.1n} 0.891251 {e3} 0.891251
+ {e3+0.1n} 1 {e4} 1 {e4+0.1n} 1.122018 {e5} 1.122018
+ {e5+0.1n} 1.258925 {e6} 1.258925 {e6+0.1n} 1.584893 {e7} 1.584893
+ {e7+0.1n} 1.995262 {e8} 1.995262 {e8+0.1n} 0)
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

* bias nodes of both stages, both followers each
bvb1 vb1 0 v = 0.5 * (v(xdut.vb1p) + v(xdut.vb1n))
bvb  vb  0 v = 0.5 * (v(xdut.xcore.vbp) + v(xdut.xcore.vbn))

* collector-emitter voltages, worse side of each pair
bce1 vce_ce1 0 v = max(v(xdut.xdriver.mp), v(xdut.xdriver.mn))
bcb1 vce_cb1 0 v = max(v(xdut.c1p) - v(xdut.xdriver.mp), v(xdut.c1n) - v(xdut.xdriver.mn))
bce2 vce_ce2 0 v = max(v(xdut.xcore.xquad_mp), v(xdut.xcore.xquad_mn))
bcb2 vce_cb2 0 v = max(v(xdut.c2cp) - v(xdut.xcore.xquad_mp), v(xdut.c2cn) - v(xdut.xcore.xquad_mn))

.include trim.inc

.control
set num_threads=1

* small-signal transducer gain at the trimmed code
save v(src_p) v(src_n) v(out_p) v(out_n) v(drive) v(vb1) v(vb)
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
tran 0.1p $&tstop 0 $&tstep
write pout.raw v(src_p) v(src_n) v(out_p) v(out_n) v(drive) v(vb1) v(vb)
+ v(vce_ce1) v(vce_cb1) v(vce_ce2) v(vce_cb2)
rusage time
.endc

.end
