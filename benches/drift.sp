dhatu-drive quiescent current after a cold trim, die warmed to 105 C
* ---------------------------------------------------------------------------
* drift.sp  trim at -40 C, hold the code, read Iq at 105 C
* ---------------------------------------------------------------------------

.include ../build/xschem/coil_t1.spice
.include ../build/xschem/coil_t2.spice
.include ../build/xschem/coil_t3.spice
.include ../build/xschem/driver_stage.spice
.include ../build/xschem/adaptive_bias.spice
.include ../build/xschem/output_core.spice
.include ../build/xschem/current_dac.spice
.include ../build/xschem/comparator.spice
.include ../spice/dhatu_analog.spice

.param vdd=2.3 vddl=1.08

* supplies, each with its own probe
vcc     vcc     0 {vdd}
vdrv    vcc_drv 0 {vdd}
vout    vcc_out 0 {vdd}
vddl    vddl    0 {vddl}
iref    vcc     iref 100u
ven     en      0 {vddl}
vclk    cmp_clk 0 0

* trim code, set by the search below
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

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
op
let level = v(vddl)
set high = "$&level"
set code = 0
foreach bit 4 3 2 1 0
  alter vc$bit dc = $high
  op
  if v(xdut.vsense) < v(xdut.vref)
    alter vc$bit dc = 0
  else
    let sum = $code + 2^$bit
    set code = "$&sum"
  end
end
op
let trim_code = $code
print trim_code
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
