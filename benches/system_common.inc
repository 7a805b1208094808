* ---------------------------------------------------------------------------
* system_common.inc  whole-circuit netlist and measurements of the system benches
* ---------------------------------------------------------------------------

.include power_up.inc

* 60 GHz tones from 2 x 50 ohm
* Clock edge 1 after reset release is at 225 ns and done rises at edge 41,
* near 2228 ns after the logic bridges. RF is on at the next two rising
* edges, 42 (2275 ns) and 43 (2325 ns), in two bursts:
*   2271 to 2280 ns  small tone (-30 dBm available) across edge 42
*   2280 to 2285 ns  large tone (-12 dBm), the bias climb
*   2285 to 2322 ns  no RF
*   2322 to 2329 ns  small tone across edge 43
* Under the large tone the step control takes about 0.23 ps and a
* nanosecond costs about a minute at typical (0.7 ps and 17 s under the
* small tone), so the tone is off between the bursts; the bias node settles
* within 0.1 ns of a drive step (pout at slow). A code step under the large
* tone stopped the transient with "timestep too small" in the quad, so no
* edge falls in it. small and large are differential open-circuit peaks.
* The source and load midpoints go to ground through mid_r, which the
* including deck sets.
.param freq=60e9 small=28.28m large=0.2245
.param rf_start=2271n rf_large=2280n rf_off=2285n rf_on2=2322n rf_stop=2329n
.csparam rf_start={rf_start} rf_large={rf_large} rf_off={rf_off} rf_on2={rf_on2}
.csparam rf_stop={rf_stop} small={small} freq={freq}
venv envelope 0 pwl(0 0 {rf_start} 0 {rf_start+0.1n} {small} {rf_large} {small}
+ {rf_large+0.1n} {large} {rf_off} {large} {rf_off+0.1n} 0 {rf_on2} 0
+ {rf_on2+0.1n} {small} {rf_stop} {small})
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

* output-stage bias node, both followers
bvb vb 0 v = 0.5 * (v(xdut.xanalog.xcore.vbp) + v(xdut.xanalog.xcore.vbn))

* collector-emitter voltage of each HBT class, worst device
* The output core runs from its extraction, whose inner nets are flat
* (xquad_mp for xquad/mp).
bquad_ce   quad_ce   0 v = max(v(xdut.xanalog.xcore.xquad_mp), v(xdut.xanalog.xcore.xquad_mn))
bquad_cb   quad_cb   0 v = max(v(xdut.xanalog.c2cp) - v(xdut.xanalog.xcore.xquad_mp),
+                              v(xdut.xanalog.c2cn) - v(xdut.xanalog.xcore.xquad_mn))
bdriver_ce driver_ce 0 v = max(v(xdut.xanalog.xdriver.mp), v(xdut.xanalog.xdriver.mn))
bdriver_cb driver_cb 0 v = max(v(xdut.xanalog.c1p) - v(xdut.xanalog.xdriver.mp),
+                              v(xdut.xanalog.c1n) - v(xdut.xanalog.xdriver.mn))
bfollower  follower  0 v = max(max(v(xdut.xanalog.xcore.xbias_vcfp) - v(xdut.xanalog.xcore.vbp),
+                                  v(xdut.xanalog.xcore.xbias_vcfn) - v(xdut.xanalog.xcore.vbn)),
+                              max(v(xdut.xanalog.xbias1.vcfp) - v(xdut.xanalog.vb1p),
+                                  v(xdut.xanalog.xbias1.vcfn) - v(xdut.xanalog.vb1n)))
breplica   replica   0 v = max(v(xdut.xanalog.xcore.xreplica_m),
+                              v(xdut.xanalog.vsense) - v(xdut.xanalog.xcore.xreplica_m))
bdiode     diode     0 v = max(max(v(xdut.xanalog.xcore.xbias_mid), v(xdut.xanalog.xbias1.mid)),
+                              max(v(xdut.xanalog.idac2) - v(xdut.xanalog.xcore.xbias_mid),
+                                  v(xdut.xanalog.idac1) - v(xdut.xanalog.xbias1.mid)))

* KLU takes about 22 % less time than the default solver over this long
* transient (384 against 492 s at typical). The benches with trim searches
* keep the default, which converges in fewer iterations and more often
* (design notes, section 7.7).
.options klu

.control
set num_threads=1
* ngspice cuts the truncation-error tolerance trtol from 7 to 1 when a deck
* holds XSPICE devices, as the logic's co-simulation is. At 2 the small
* tone's gain reads as at 1 (22.349 against 22.345 dB at typical) in half
* the time; at 3 it reads 0.05 dB low and at 7 0.43 dB low (design notes,
* section 7.7).
set xtrtol=2
save v(clk) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(rf_outp) v(rf_outn) v(vb) v(quad_ce) v(quad_cb) v(driver_ce) v(driver_cb)
+ v(follower) v(replica) v(diode)

* The 5 ns step limit serves the calibration (the same code and current as
* with 1 ns). Under the tones the step control alone sets the step, and the
* small tone's gain then matches S21 within 0.02 dB.
tran 0.1n $&rf_stop 0 5n

* windows: quiet before the tones, small-tone gain, large-tone bias
let rf_from = rf_start
let rf_to = rf_stop
let quiet_from = rf_from - 30n
let quiet_to = rf_from - 2n
let gain_from = rf_from + 1.5n
let gain_to = gain_from + 100 / freq
let large_from = rf_large + 2n
let large_to = rf_off - 0.5n

* calibration done before the tones, two rising edges under them
meas tran t_done when v(done)=0.6 rise=1
meas tran t_edge1 when v(clk)=0.6 rise=1 td=$&rf_from
meas tran t_edge2 when v(clk)=0.6 rise=2 td=$&rf_from
let done_ns = t_done * 1e9
print done_ns
let code_at = t_done + 20n
meas tran c4 find v(code4) at=$&code_at
meas tran c3 find v(code3) at=$&code_at
meas tran c2 find v(code2) at=$&code_at
meas tran c1 find v(code1) at=$&code_at
meas tran c0 find v(code0) at=$&code_at
let final_code = 16*(c4 gt 0.6) + 8*(c3 gt 0.6) + 4*(c2 gt 0.6) + 2*(c1 gt 0.6) + (c0 gt 0.6)
print final_code

* The RF figures are printed only when done rose before the tones and both
* edges, each with its code update, fall in the small-tone bursts, so that a
* missing figure fails its row.
let edge1_limit = rf_large - 3n
let edge2_limit = rf_to - 3n
let placed = (t_done lt quiet_from) * (t_edge1 gt rf_from) * (t_edge1 lt edge1_limit)
let placed = placed * (t_edge2 gt rf_on2) * (t_edge2 lt edge2_limit)
if placed eq 0
  echo "error: done at $&t_done s or clock edges at $&t_edge1 and $&t_edge2 s do not fit the RF window"
else
  * transducer gain of the small tone: load power over available power
  let vout_diff = v(rf_outp) - v(rf_outn)
  meas tran vout_rms rms vout_diff from=$&gain_from to=$&gain_to
  let sys_gain_db = 10 * log10((vout_rms^2 / 100) / (small^2 / 800))
  print sys_gain_db

  * code and done held from the first burst to the end of the second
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
  meas tran vb_quiet avg v(vb) from=$&quiet_from to=$&quiet_to
  meas tran vb_large avg v(vb) from=$&large_from to=$&large_to
  let vb_rise_mv = 1000 * (vb_large - vb_quiet)
  print vb_rise_mv

  * largest resting collector-emitter voltage of each HBT class
  meas tran vce_rest_quad_ce_v   max v(quad_ce)   from=$&quiet_from to=$&quiet_to
  meas tran vce_rest_quad_cb_v   max v(quad_cb)   from=$&quiet_from to=$&quiet_to
  meas tran vce_rest_driver_ce_v max v(driver_ce) from=$&quiet_from to=$&quiet_to
  meas tran vce_rest_driver_cb_v max v(driver_cb) from=$&quiet_from to=$&quiet_to
  meas tran vce_rest_follower_v  max v(follower)  from=$&quiet_from to=$&quiet_to
  meas tran vce_rest_replica_v   max v(replica)   from=$&quiet_from to=$&quiet_to
  meas tran vce_rest_diode_v     max v(diode)     from=$&quiet_from to=$&quiet_to
  compose vce_rest values $&vce_rest_quad_ce_v $&vce_rest_quad_cb_v $&vce_rest_driver_ce_v
+ $&vce_rest_driver_cb_v $&vce_rest_follower_v $&vce_rest_replica_v $&vce_rest_diode_v
  let vce_rest_max_v = vecmax(vce_rest)
  print vce_rest_max_v
end
rusage time
.endc
