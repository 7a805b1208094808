dhatu-drive whole circuit: calibration, then 60 GHz tones
* ---------------------------------------------------------------------------
* system.sp  calibrated gain, code hold, bias climb, cascode voltage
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
.include ../spice/dhatu_drive.spice

.model sar_cal_cosim d_cosim(simulation="$ROOT/build/cosim/sar_cal_cosim.so")

.param vdd=2.5 vddl=1.2
.param period=50n release=210n rf_start=2.3u
.param mid_r=1g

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

* 60 GHz drive from 2 x 50 ohm: a small tone (-30 dBm available) for 4 ns, then a
* large one (-12 dBm) for 6 ns. small and large are differential open-circuit peaks.
* The source and load midpoints go to ground through mid_r, 1 mohm for
* ground-referenced ports and 1 Gohm for floating ones.
.param freq=60e9 small=28m large=0.2245
venv envelope 0 pwl(0 0 {rf_start} 0 {rf_start+0.1n} {small} {rf_start+4n} {small} {rf_start+4.1n} {large} 1 {large})
bsrc_p src_p src_m v = 0.5 * v(envelope) * sin(2*pi*freq*time)
bsrc_n src_m src_n v = 0.5 * v(envelope) * sin(2*pi*freq*time)
rsrc_m src_m 0 {mid_r}
rin_p  src_p rf_inp 50
rin_n  src_n rf_inn 50
rout_p rf_outp load_m 50
rout_n rf_outn load_m 50
rload_m load_m 0 {mid_r}

xdut rf_inp rf_inn rf_outp rf_outn iref clk rst_n en done code4 code3 code2 code1 code0
+ vcc_drv vcc_out vcc vddl 0 dhatu_drive

* logic loads on the outputs
cdone  done  0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f

* output-stage bias node, both followers; common-base collector-emitter voltages
bvb   vb    0 v = 0.5 * (v(xdut.xanalog.xcore.vbp) + v(xdut.xanalog.xcore.vbn))
bvce2 vce2  0 v = max(v(xdut.xanalog.c2p) - v(xdut.xanalog.xcore.xquad.mp), v(xdut.xanalog.c2n) - v(xdut.xanalog.xcore.xquad.mn))
bvce1 vce1  0 v = max(v(xdut.xanalog.c1p) - v(xdut.xanalog.xdriver.mp), v(xdut.xanalog.c1n) - v(xdut.xanalog.xdriver.mn))

.control
set num_threads=1
save v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(rf_inp) v(rf_inn) v(rf_outp) v(rf_outn) v(vb) v(vce1) v(vce2)

foreach termination 1e-3 1e9
  alterparam mid_r = $termination
  reset
  tran 0.1n 2.31u 0 1n
  echo termination midpoint $termination ohm

  meas tran t_done when v(done)=0.6 rise=1
  let code_at = t_done + 20n
  meas tran c4 find v(code4) at=$&code_at
  meas tran c3 find v(code3) at=$&code_at
  meas tran c2 find v(code2) at=$&code_at
  meas tran c1 find v(code1) at=$&code_at
  meas tran c0 find v(code0) at=$&code_at
  let final_code = 16*(c4 gt 0.6) + 8*(c3 gt 0.6) + 4*(c2 gt 0.6) + 2*(c1 gt 0.6) + (c0 gt 0.6)
  print final_code

  * gain from the small tone, 120 periods after 2 ns of settling
  let small_from = 2.302u
  let small_to = small_from + 120 / 60e9
  let vin_diff = v(rf_inp) - v(rf_inn)
  let vout_diff = v(rf_outp) - v(rf_outn)
  meas tran vin_rms rms vin_diff from=$&small_from to=$&small_to
  meas tran vout_rms rms vout_diff from=$&small_from to=$&small_to
  let sys_gain_db = 20 * log10(vout_rms / vin_rms)
  print sys_gain_db

  * code held while RF runs
  let rf_from = 2.3u
  let rf_to = 2.31u
  let code_moves = 0
  foreach bit code4 code3 code2 code1 code0 done
    meas tran bit_max max v($bit) from=$&rf_from to=$&rf_to
    meas tran bit_min min v($bit) from=$&rf_from to=$&rf_to
    if bit_max - bit_min gt 0.6
      let code_moves = code_moves + 1
    end
  end
  print code_moves

  * bias climb under the large tone, against its quiescent value
  let quiet_from = 2.26u
  let quiet_to = 2.299u
  let large_from = 2.308u
  meas tran vb_quiet avg v(vb) from=$&quiet_from to=$&quiet_to
  meas tran vb_large avg v(vb) from=$&large_from to=$&rf_to
  let vb_rise_mv = 1000 * (vb_large - vb_quiet)
  print vb_rise_mv

  * largest quiescent collector-emitter voltage of the cascode devices
  meas tran vce2_quiet avg v(vce2) from=$&quiet_from to=$&quiet_to
  meas tran vce1_quiet avg v(vce1) from=$&quiet_from to=$&quiet_to
  let cb_vce_max = max(vce1_quiet, vce2_quiet)
  print cb_vce_max
end
rusage time
.endc

.end
