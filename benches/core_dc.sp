dhatu-drive output core with its DC straps: trimmed quad current
* ---------------------------------------------------------------------------
* core_dc.sp  trim shift caused by the core's DC straps
* ---------------------------------------------------------------------------

.include core_straps.inc
.include ../build/xschem/output_core.spice

.param vdd=2.5

* supplies and output probes
vcc     vcc    0      {vdd}
vop     vcc    outp   0
von     vcc    outn   0
vopx    vcc    outpx  0
vonx    vcc    outnx  0

* DAC current, copied into the core as the sign-off supplies it
iidac   vcc    dac    1m
vdac    dac    idac   0
fdac    vcc    idacx  vdac  1

* reference current out of each Rr
iref    vref   0      100u
irefx   vrefx  0      100u

xcore   inp  inn  outp  outn  idac  vsense  vref  vcc 0 core_straps
xdut    inpx innx outpx outnx idacx vsensex vrefx vcc 0 output_core

.control
set num_threads=1

* with straps
dc iidac 100u 6m 10u
let drop = v(vref) - v(vsense)
let iq = i(vop) + i(von)
let ip = i(vop)
let in = i(von)
* A measure that finds nothing keeps what its name held, so each starts
* at -1 and the figures are printed only when every one was found.
let idac_straps = -1
let iq_straps = -1
let ip_straps = -1
let in_straps = -1
meas dc idac_straps when drop=0 cross=1
meas dc iq_straps find iq when drop=0 cross=1
meas dc ip_straps find ip when drop=0 cross=1
meas dc in_straps find in when drop=0 cross=1

* without straps, and the core as the sign-off supplies it
alterparam straps=1e-4
reset
dc iidac 100u 6m 10u
let drop = v(vref) - v(vsense)
let dropx = v(vrefx) - v(vsensex)
let iq = i(vop) + i(von)
let iqx = i(vopx) + i(vonx)
let idac_ideal = -1
let iq_ideal = -1
let iq_core = -1
let idac_core = -1
meas dc idac_ideal when drop=0 cross=1
meas dc iq_ideal find iq when drop=0 cross=1
meas dc iq_core find iqx when dropx=0 cross=1
meas dc idac_core when dropx=0 cross=1

* figures
let found = (dc1.idac_straps gt 0) * (dc1.iq_straps gt 0) * (dc1.ip_straps gt 0) * (dc1.in_straps gt 0)
let found = found * (idac_ideal gt 0) * (iq_ideal gt 0) * (iq_core gt 0) * (idac_core gt 0)
if found gt 0
  let iq_straps_ma = 1000 * dc1.iq_straps
  let iq_ideal_ma = 1000 * iq_ideal
  let idac_straps_ua = 1e6 * dc1.idac_straps
  let idac_ideal_ua = 1e6 * idac_ideal
  let trim_shift_pct = 100 * abs(dc1.iq_straps / iq_ideal - 1)
  let half_ratio = dc1.ip_straps / dc1.in_straps
  let copy_error_pct = 100 * abs(iq_ideal / iq_core - 1)
  let copy_dac_error_pct = 100 * abs(idac_ideal / idac_core - 1)
  print copy_error_pct copy_dac_error_pct
  * The flat copy must match the core that the sign-off supplies, or its
  * figures mean nothing. The quad current at balance is the replica's, so
  * only the DAC current there shows a stale bias cell.
  let copy_worst = copy_error_pct + copy_dac_error_pct
  if copy_worst lt 0.01
    print iq_straps_ma iq_ideal_ma idac_straps_ua idac_ideal_ua trim_shift_pct half_ratio
  else
    echo "core_dc: the flat core differs from the supplied one, no figures"
  end
else
  echo "core_dc: no balance point in the sweep, no figures"
end
rusage time
.endc

.end
