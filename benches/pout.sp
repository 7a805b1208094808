dhatu-drive 60 GHz stepped-drive compression
* ---------------------------------------------------------------------------
* pout.sp  gain against output power, stepped 60 GHz drive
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

.param vdd=2.5 vddl=1.2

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

* drive: 60 GHz from 2 x 50 ohm, available power -35 to -2 dBm in 3 dB steps
* of 5 ns after a 2 ns start. Each step opens with a 100 ps ramp, so the
* settled end of a step never holds the next step's edge.
.param freq=60e9
venv envelope 0 pwl(0 0 2e-09 0 2.1e-09 0.0079527 7e-09 0.0079527 7.1e-09 0.011233 1.2e-08 0.011233 1.21e-08 0.015868 1.7e-08 0.015868 1.71e-08 0.022414 2.2e-08 0.022414 2.21e-08 0.03166 2.7e-08 0.03166 2.71e-08 0.044721 3.2e-08 0.044721 3.21e-08 0.063171 3.7e-08 0.063171 3.71e-08 0.089231 4.2e-08 0.089231 4.21e-08 0.12604 4.7e-08 0.12604 4.71e-08 0.17804 5.2e-08 0.17804 5.21e-08 0.25149 5.7e-08 0.25149 5.71e-08 0.35523 6.2e-08 0.35523)
bsrc_p src_p 0 v = v(envelope) * sin(2*pi*freq*time)
bsrc_n src_n 0 v = -v(envelope) * sin(2*pi*freq*time)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

xdut in_p in_n out_p out_n iref en code4 code3 code2 code1 code0 cmp_clk cmp
+ vcc_drv vcc_out vcc vddl 0 dhatu_analog

* load: 2 x 50 ohm to ground
rload_p out_p 0 50
rload_n out_n 0 50

* output-stage bias node, both followers
bvb vb 0 v = 0.5 * (v(xdut.xcore.vbp) + v(xdut.xcore.vbn))

.control
set num_threads=1

* trim search on operating points, bit 4 first, as the logic does it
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
let trim_code = $code
print trim_code

save v(in_p) v(in_n) v(out_p) v(out_n) v(vb)
tran 0.5p 62n 0 0.5p
write pout.raw v(in_p) v(in_n) v(out_p) v(out_n) v(vb)
rusage time
.endc

.end
