* ---------------------------------------------------------------------------
* power_up.inc  the whole IP with its logic, supplies, clock, reset and
*               enable, for the benches that calibrate it (cal, system)
* ---------------------------------------------------------------------------
* The including deck instantiates dhatu_drive as xdut and terminates it.

.include chain.inc
.include ../spice/dhatu_drive.spice

.model sar_cal_cosim d_cosim(simulation="$ROOT/build/cosim/sar_cal_cosim.so")

.param vdd=2.5 vddl=1.2
.param period=50n release=210n

* supplies, each with its own probe
vcc     vcc     0 {vdd}
vdrv    vcc_drv 0 {vdd}
vout    vcc_out 0 {vdd}
vddl    vddl    0 {vddl}
iref    vcc     iref 100u

* clock, reset and enable with 1 ns edges through 100 ohm
vclk  clk_s 0 pulse(0 {vddl} 25n 1n 1n {period/2-1n} {period})
vrst  rst_s 0 pwl(0 0 {release} 0 {release+1n} {vddl})
ven   en_s  0 pwl(0 {vddl} 1 {vddl})
rclk  clk_s clk   100
rrst  rst_s rst_n 100
ren   en_s  en    100
