dhatu-drive small-signal S-parameters, 1 to 150 GHz
* ---------------------------------------------------------------------------
* sp.sp  S21, mu and bandwidth after an operating-point trim
* ---------------------------------------------------------------------------

.param vdd=2.5 vddl=1.2
.include analog.inc

* supplies, each with its own probe
vcc     vcc     0 {vdd}
vdrv    vcc_drv 0 {vdd}
vout    vcc_out 0 {vdd}
vddl    vddl    0 {vddl}
ireff   vcc     iref_f 100u
irefg   vcc     iref_g 100u
ven     en      0 {vddl}
vclk    cmp_clk 0 0

* floating terminations: 100 ohm differential ports 1 and 2
xdut fin_p fin_n fout_p fout_n iref_f en code4 code3 code2 code1 code0 cmp_clk cmpf
+ vcc_drv vcc_out vcc vddl 0 dhatu_analog
rfi1 fin_p  0 1g
rfi2 fin_n  0 1g
rfo1 fout_p 0 1g
rfo2 fout_n 0 1g
vp1 fin_p  fin_n  dc 0 ac 1 portnum 1 z0 100
vp2 fout_p fout_n dc 0 ac 1 portnum 2 z0 100

* ground-referenced terminations: 2 x 50 ohm, ports 3 to 6
xground gin_p gin_n gout_p gout_n iref_g en code4 code3 code2 code1 code0 cmp_clk cmpg
+ vcc_drv vcc_out vcc vddl 0 dhatu_analog
vp3 gin_p  0 dc 0 ac 1 portnum 3 z0 50
vp4 gin_n  0 dc 0 ac 1 portnum 4 z0 50
vp5 gout_p 0 dc 0 ac 1 portnum 5 z0 50
vp6 gout_n 0 dc 0 ac 1 portnum 6 z0 50

.include trim.inc

.control
set num_threads=1

* both terminations in one sweep, 1 GHz steps
sp lin 150 1e9 150e9
write sp_float.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
write sp_ground.raw frequency s_3_3 s_3_4 s_3_5 s_3_6 s_4_3 s_4_4 s_4_5 s_4_6 s_5_3 s_5_4 s_5_5 s_5_6 s_6_3 s_6_4 s_6_5 s_6_6

* cascode base swing over collector swing at 60 GHz, input port driven
alter vp2 ac = 0
alter vp3 ac = 0
alter vp4 ac = 0
alter vp5 ac = 0
alter vp6 ac = 0
ac lin 1 60e9 60e9
let ripple_driver = db(mag(v(xdut.xdriver.cbp)) / mag(v(xdut.c1p)))
let ripple_output = db(mag(v(xdut.xcore.xquad_cbp)) / mag(v(xdut.c2cp)))
let cb_ripple_db = ripple_driver
if ripple_output > ripple_driver
  let cb_ripple_db = ripple_output
end
print cb_ripple_db
rusage time
.endc

.end
