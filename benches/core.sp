dhatu-drive output core alone: quad current at the replica's balance point
* ---------------------------------------------------------------------------
* core.sp  replica balance against the bench reference current
* ---------------------------------------------------------------------------

.include ../build/xschem/output_core.spice

.param vdd=2.5

vcc    vcc  0 {vdd}
vop    vcc  outp 0
von    vcc  outn 0

* DAC output into the bias stack, reference copy out of Rr
iidac  vcc  idac 1m
iref   vref 0    100u

* comparator inputs and base loads
cvs    vsense 0 20f
cvr    vref   0 20f
cinp   inp    0 50f
cinn   inn    0 50f

xdut inp inn outp outn idac vsense vref vcc 0 output_core

.control
set num_threads=1
dc iidac 100u 6m 10u
let iq = i(vop) + i(von)
let drop = v(vref) - v(vsense)
meas dc idac_bal when drop=0 cross=1
meas dc iq_bal find iq when drop=0 cross=1
* Rr over Rs (96) times quad over replica units (2)
let target = 192 * 100u
let iq_balance_ma = 1000 * iq_bal
let iq_unit_ua = 1e6 * iq_bal / 16
let idac_balance_ua = 1e6 * idac_bal
let replica_error_pct = 100 * abs(iq_bal / target - 1)
print iq_balance_ma iq_unit_ua idac_balance_ua replica_error_pct
rusage time
.endc

.end
