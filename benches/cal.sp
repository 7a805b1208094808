dhatu-drive power-up calibration with the logic co-simulated
* ---------------------------------------------------------------------------
* cal.sp  trim search, trimmed and untrimmed quiescent current, power
* ---------------------------------------------------------------------------

.include power_up.inc

* RF ports terminated, no drive
rin_p  rf_inp  0 50
rin_n  rf_inn  0 50
rout_p rf_outp 0 50
rout_n rf_outn 0 50

xdut rf_inp rf_inn rf_outp rf_outn iref clk rst_n en done code4 code3 code2 code1 code0
+ vcc_drv vcc_out vcc vddl 0 dhatu_drive

* logic loads on the outputs
cdone  done  0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f

.control
set num_threads=1
* Gear integration: with the trapezoidal rule a DAC step stopped the run at
* fast ('timestep too small' in the driver) once the core's leads carried
* their inductance; gear gives the same code and currents.
option method=gear
save v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vcc) i(vdrv) i(vout) i(vddl) v(vddl) v(vcc)
* A 2 ns step limit: with 5 ns, a DAC step at 1.528 us stops the nominal
* run at fast and 2.3 V ('timestep too small' at the driver's Q1), and in
* the other 127 runs 2 ns gives the codes of 5 ns and their errors within
* 0.0001 %, for about 5 % more time (design notes, section 9.7). The clock
* edges set most time points.
* Done rises at 2.228 us at every corner, and the run ends 72 ns later: the
* current after done is read from 20 to 50 ns after it, which gives the
* currents and power that 20 to 100 ns gave (design notes, section 7.8).
tran 0.1n 2.3u 0 2n

* cycles from reset release to done
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_first when v(clk)=0.6 rise=1 td=t_release
meas tran t_done when v(done)=0.6 rise=1
let cal_cycles = floor((t_done - t_first) / 50n + 0.5) + 1
print cal_cycles

* quiescent current of the output stage: settle window at mid-scale, then after done
let raw_from = t_first + 200n
let raw_to = t_first + 450n
let trim_from = t_done + 20n
let trim_to = t_done + 50n
let code_at = t_done + 30n
meas tran iq_raw avg i(vout) from=$&raw_from to=$&raw_to
meas tran iq_trim avg i(vout) from=$&trim_from to=$&trim_to
let target = 192 * 100u
let iq_raw_err_pct = 100 * abs(-iq_raw / target - 1)
let iq_trim_err_pct = 100 * abs(-iq_trim / target - 1)
let iq_trim_ma = -1000 * iq_trim
print iq_raw_err_pct iq_trim_err_pct iq_trim_ma

* power after done, every supply
meas tran i_vcc avg i(vcc) from=$&trim_from to=$&trim_to
meas tran i_drv avg i(vdrv) from=$&trim_from to=$&trim_to
meas tran i_out avg i(vout) from=$&trim_from to=$&trim_to
meas tran i_ddl avg i(vddl) from=$&trim_from to=$&trim_to
meas tran v_cc avg v(vcc) from=$&trim_from to=$&trim_to
meas tran v_dl avg v(vddl) from=$&trim_from to=$&trim_to
let pdc_mw = -1000 * ((i_vcc + i_drv + i_out) * v_cc + i_ddl * v_dl)
print pdc_mw

* final code
meas tran c4 find v(code4) at=$&code_at
meas tran c3 find v(code3) at=$&code_at
meas tran c2 find v(code2) at=$&code_at
meas tran c1 find v(code1) at=$&code_at
meas tran c0 find v(code0) at=$&code_at
let final_code = 16*(c4 gt 0.6) + 8*(c3 gt 0.6) + 4*(c2 gt 0.6) + 2*(c1 gt 0.6) + (c0 gt 0.6)
print final_code
rusage time
.endc

.end
