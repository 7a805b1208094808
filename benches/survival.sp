dhatu-drive survival of a -2 dBm 60 GHz overdrive
* ---------------------------------------------------------------------------
* survival.sp  overdrive, junction peaks and quiescent recovery
* ---------------------------------------------------------------------------

.param vdd=2.5 vddl=1.2
.include analog.inc

* drive: available power, on from 1 to 6 ns
.param pavail_dbm=-2 freq=60e9
.param vpeak={sqrt(8 * 100 * 1e-3 * 10^(pavail_dbm / 10))}
.csparam freq={freq}

* supplies, each with its own probe
vcc     vcc     0 {vdd}
vdrv    vcc_drv 0 {vdd}
vout    vcc_out 0 {vdd}
vddl    vddl    0 {vddl}
iref    vcc     iref 100u
ven     en      0 {vddl}
vclk    cmp_clk 0 0

* 100 ohm source, 2 x 50 ohm to ground
venv    envelope 0 pwl(0 0 1n 0 1.1n {vpeak} 6n {vpeak} 6.1n 0)
btone_p src_p 0 v = 0.5 * v(envelope) * sin(2*pi*freq*time)
btone_n src_n 0 v = -0.5 * v(envelope) * sin(2*pi*freq*time)
rsrc_p  src_p in_p 50
rsrc_n  src_n in_n 50

xdut in_p in_n out_p out_n iref en code4 code3 code2 code1 code0 cmp_clk cmp
+ vcc_drv vcc_out vcc vddl 0 dhatu_analog

* load: 2 x 50 ohm to ground
rload_p out_p 0 50
rload_n out_n 0 50

* collector-emitter voltages, worse side of each pair
bce1 vce_ce1 0 v = max(v(xdut.xdriver.mp), v(xdut.xdriver.mn))
bcb1 vce_cb1 0 v = max(v(xdut.c1p) - v(xdut.xdriver.mp), v(xdut.c1n) - v(xdut.xdriver.mn))
bce2 vce_ce2 0 v = max(v(xdut.xcore.xquad_mp), v(xdut.xcore.xquad_mn))
bcb2 vce_cb2 0 v = max(v(xdut.c2cp) - v(xdut.xcore.xquad_mp), v(xdut.c2cn) - v(xdut.xcore.xquad_mn))

* collector-base voltages of the common-base devices
bvcb1 vcb_cb1 0 v = max(v(xdut.c1p) - v(xdut.xdriver.cbp), v(xdut.c1n) - v(xdut.xdriver.cbn))
bvcb2 vcb_cb2 0 v = max(v(xdut.c2cp) - v(xdut.xcore.xquad_cbp), v(xdut.c2cn) - v(xdut.xcore.xquad_cbn))

.include trim.inc

.control
set num_threads=1

* Gear integration damps the ringing that stopped trapezoidal runs under
* hard drive; no figure here needs the trapezoidal rule's phase accuracy.
save v(out_p) v(out_n) i(vout) v(vce_ce1) v(vce_cb1) v(vce_ce2) v(vce_cb2)
+ v(vcb_cb1) v(vcb_cb2)
option method=gear
tran 0.1p 206n 0 50p

* output power over the last nanosecond of drive
let vout_diff = v(out_p) - v(out_n)
meas tran vout_rms rms vout_diff from=5n to=6n
let pout_dbm = 10 * log10(vout_rms^2 / 100 / 1e-3)
print pout_dbm

* junction peaks under drive
meas tran vce_ce1_peak max v(vce_ce1) from=1n to=6.1n
meas tran vce_cb1_peak max v(vce_cb1) from=1n to=6.1n
meas tran vce_ce2_peak max v(vce_ce2) from=1n to=6.1n
meas tran vce_cb2_peak max v(vce_cb2) from=1n to=6.1n
meas tran vcb_cb1_peak max v(vcb_cb1) from=1n to=6.1n
meas tran vcb_cb2_peak max v(vcb_cb2) from=1n to=6.1n
compose vce_peaks values $&vce_ce1_peak $&vce_cb1_peak $&vce_ce2_peak $&vce_cb2_peak
compose vcb_peaks values $&vcb_cb1_peak $&vcb_cb2_peak
let vce_peak_v = vecmax(vce_peaks)
let vcb_peak_v = vecmax(vcb_peaks)
print vce_peak_v vcb_peak_v

* output-stage supply current before the drive, 25 ns and 200 ns after it
meas tran iq_before avg i(vout) from=0.5n to=1n
meas tran iq_early avg i(vout) from=26n to=31n
meas tran iq_after avg i(vout) from=201n to=206n
let iq_shift_25ns_pct = 100 * (iq_early / iq_before - 1)
let iq_recovery_pct = 100 * abs(iq_after / iq_before - 1)
print iq_shift_25ns_pct iq_recovery_pct

* survived: the kit's vbc_max of 5.1 V held and the current back within 1 %
* after 200 ns
let survived = (vcb_peak_v lt 5.1) * (iq_recovery_pct lt 1)
print survived
rusage time
.endc

.end
