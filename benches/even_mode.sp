dhatu-drive even-mode ringing at the centre taps
* ---------------------------------------------------------------------------
* even_mode.sp  common-mode kick into each stage, decay at the taps
* ---------------------------------------------------------------------------

.param vdd=2.5 vddl=1.2
.include analog.inc

* ---------------------------------------------------------------------------
* Supplies and ground through estimated on-chip leads
* ---------------------------------------------------------------------------

* Each supply pin is fed over 300 um of TopMetal2, 10 um wide, above the
* Metal1 ground: 30 squares at 14.5 mohm and about 0.4 pH/um.
.param rline=0.44 lline=120p

* The ground pin reaches the chip's ground bus over 100 um of TopMetal1 and
* Metal1 mesh, 50 um wide: 2 squares at 21 mohm and about 0.3 pH/um.
.param rground=0.04 lground=30p

vcc_s   vcc_s   0 {vdd}
vdrv_s  vdrv_s  0 {vdd}
vout_s  vout_s  0 {vdd}
vddl_s  vddl_s  0 {vddl}

rvcc    vcc_s   vcc_m   {rline}
lvcc    vcc_m   vcc     {lline}
rvdrv   vdrv_s  vdrv_m  {rline}
lvdrv   vdrv_m  vcc_drv {lline}
rvout   vout_s  vout_m  {rline}
lvout   vout_m  vcc_out {lline}
rvddl   vddl_s  vddl_m  {rline}
lvddl   vddl_m  vddl    {lline}
rgnd    gnd     gnd_m   {rground}
lgnd    gnd_m   0       {lground}

iref    vcc_s   iref    100u
ven     en      0       {vddl}
vclk    cmp_clk 0       0

* ---------------------------------------------------------------------------
* Amplifier with ground-referenced 2 x 50 ohm ports
* ---------------------------------------------------------------------------

xdut rf_inp rf_inn rf_outp rf_outn iref en code4 code3 code2 code1 code0 cmp_clk cmp
+ vcc_drv vcc_out vcc vddl gnd dhatu_analog
rin_p  rf_inp  0 50
rin_n  rf_inn  0 50
rout_p rf_outp 0 50
rout_n rf_outn 0 50

* ---------------------------------------------------------------------------
* Common-mode kicks
* ---------------------------------------------------------------------------

* 2 mA for 5 ps with 3 ps edges into each centre tap from the amplifier's own
* ground, the driver's tap first and the output stage's 1 ns later. The post
* line of the bench repeats both times, so they change together.
.param kick=2m kick_drv=50p kick_out=1.05n
ikdrv gnd vcc_drv pulse(0 {kick} {kick_drv} 3p 3p 5p 1)
ikout gnd vcc_out pulse(0 {kick} {kick_out} 3p 3p 5p 1)

* Gear integration, because the trapezoidal rule rings at the step size
* against the capacitors' feed inductance after each kick edge.
.options method=gear

.include trim.inc

.control
set num_threads=1

* kicks; the step is held at 0.5 ps to follow ringing up to 150 GHz
save v(vcc_drv) v(vcc_out)
tran 0.5p 2.05n 0 0.5p
write even_mode.raw v(vcc_drv) v(vcc_out)
rusage time
.endc

.end
